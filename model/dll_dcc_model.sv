`timescale 1ps/1fs
module dll_dcc_model (
  input  logic ref_in,
  input  logic hold,
  output logic tap0,
  output real  duty_error_ps
);
  import dll_fit::*;
  import dll_model_pkg::*;

`ifdef DLL_FIT_DCC_LAG
  localparam real LAG_NS = DCC_LAG_NS;
`else
  // a fit written before the detector's lag was measured: no lag
  localparam real LAG_NS = 0.0;
`endif

  real correction_ps, detected_ps;
  real rise_ps, fall_ps, period_ps;
  logic seen;

  initial begin
    tap0          = 1'b0;
    correction_ps = 0.0;
    detected_ps   = 0.0;
    duty_error_ps = 0.0;
    seen          = 1'b0;
  end

  always @(posedge ref_in) tap0 <= #(DCC_DELAY_PS) 1'b1;
  always @(negedge ref_in) tap0 <= #(DCC_DELAY_PS + correction_ps) 1'b0;

  // once a period: d += (T / lag) (high - T/2 - residual - d), c -= (T / tau) d;
  // c held by hold (review R17)
  always @(posedge tap0) begin
    if (seen) begin
      period_ps     = $realtime - rise_ps;
      duty_error_ps = (fall_ps - rise_ps) - period_ps / 2.0 - DCC_RESIDUAL_PS;
      detected_ps   = (LAG_NS > 0.0) ? detected_ps + (duty_error_ps - detected_ps) * period_ps / (LAG_NS * 1.0e3)
                                     : duty_error_ps;
      if (!hold)
        correction_ps = clip(correction_ps - detected_ps * period_ps / (DCC_TAU_NS * 1.0e3),
                             -DCC_RANGE_PS, DCC_RANGE_PS);
    end
    rise_ps = $realtime;
    seen    = 1'b1;
  end

  always @(negedge tap0) fall_ps = $realtime;
endmodule
