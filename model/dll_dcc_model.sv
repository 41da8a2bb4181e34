`timescale 1ps/1fs
module dll_dcc_model (
  input  logic ref_in,
  input  logic hold,
  output logic tap0,
  output real  duty_error_ps
);
  import dll_fit::*;
  import dll_model_pkg::*;

  real correction_ps;
  real rise_ps, fall_ps, period_ps, ref_rise_ps, ref_high_ps, fall_delay_ps;
  logic seen;

  initial begin
    tap0          = 1'b0;
    correction_ps = 0.0;
    duty_error_ps = 0.0;
    seen          = 1'b0;
    period_ps     = 1.0e12 / 400.0e6;
    ref_rise_ps   = 0.0;
  end

  // within a period, tap 0's high time is kept between T/8 and 7T/8: a
  // correction as large as the range would otherwise reorder tap 0's edges
  // far above 400 MHz
  always @(posedge ref_in) begin
    ref_rise_ps = $realtime;
    tap0 <= #(DCC_DELAY_PS) 1'b1;
  end
  always @(negedge ref_in) begin
    ref_high_ps = $realtime - ref_rise_ps;
    fall_delay_ps = DCC_DELAY_PS + (ref_high_ps < period_ps ?
                    clip(correction_ps, period_ps / 8.0 - ref_high_ps, 7.0 * period_ps / 8.0 - ref_high_ps)
                    : correction_ps);
    tap0 <= #(fall_delay_ps > 0.0 ? fall_delay_ps : 0.0) 1'b0;
  end

  // c -= (T / tau) (high - T/2 - residual) once a period, held by hold (review R17)
  always @(posedge tap0) begin
    if (seen) begin
      period_ps     = $realtime - rise_ps;
      duty_error_ps = (fall_ps - rise_ps) - period_ps / 2.0 - DCC_RESIDUAL_PS;
      if (!hold)
        correction_ps = clip(correction_ps - duty_error_ps * period_ps / (DCC_TAU_NS * 1.0e3),
                             -DCC_RANGE_PS, DCC_RANGE_PS);
    end
    rise_ps = $realtime;
    seen    = 1'b1;
  end

  always @(negedge tap0) fall_ps = $realtime;
endmodule
