`timescale 1ps/1fs
module dll_dcc_model (
  input  logic ref_in,
  output logic tap0,
  output real  duty_error_ps
);
  import dll_fit::*;
  import dll_model_pkg::*;

  real correction_ps, detected_ps;
  real rise_ps, fall_ps, period_ps, edge_ps, returned_ps;
  logic seen;

  // power-on: the integrator at its reference, no correction
  initial begin
    tap0          = 1'b0;
    correction_ps = 0.0;
    detected_ps   = 0.0;
    duty_error_ps = 0.0;
    seen          = 1'b0;
    edge_ps       = -1.0e15;
    returned_ps   = 0.0;
  end

  always @(posedge ref_in) tap0 <= #(DCC_DELAY_PS) 1'b1;
  always @(negedge ref_in) tap0 <= #(DCC_DELAY_PS + correction_ps) 1'b0;

  // missing-edge timer: no edge for DCC_TIMER_NS freezes the integrator,
  // which runs again DCC_RELEASE_NS after the edge that ends the gap
  always @(ref_in) begin
    if ($realtime - edge_ps > DCC_TIMER_NS * 1.0e3) returned_ps = $realtime;
    edge_ps = $realtime;
  end

  // once a period: d += (T / lag) (H0 - T/2 - residual - d), c -= (T / tau) d;
  // a gap in this period tied the detector's filters (d = 0), and c moves
  // only once released
  always @(posedge tap0) begin
    if (seen) begin
      period_ps     = $realtime - rise_ps;
      duty_error_ps = (fall_ps - rise_ps) - period_ps / 2.0 - DCC_RESIDUAL_PS;
      if (returned_ps > rise_ps)
        detected_ps = 0.0;
      else
        detected_ps = detected_ps + (duty_error_ps - detected_ps) *
                      clip(period_ps / (DCC_LAG_NS * 1.0e3), 0.0, 1.0);
      if ($realtime - returned_ps >= DCC_RELEASE_NS * 1.0e3)
        correction_ps = clip(correction_ps - detected_ps * period_ps / (DCC_TAU_NS * 1.0e3),
                             -DCC_RANGE_PS, DCC_RANGE_PS);
    end
    rise_ps = $realtime;
    seen    = 1'b1;
  end

  always @(negedge tap0) fall_ps = $realtime;
endmodule
