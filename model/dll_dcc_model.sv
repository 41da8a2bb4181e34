`timescale 1ps/1fs
module dll_dcc_model (
  input  logic ref_in,
  input  logic hold,
  output logic tap0,
  output real  duty_error_ps
);
  import dll_fit::*;
  import dll_model_pkg::*;

  real correction_ps, detected_ps;
  real rise_ps, fall_ps, period_ps, last_ps;
  logic seen;

  initial begin
    tap0          = 1'b0;
    correction_ps = 0.0;
    detected_ps   = 0.0;
    duty_error_ps = 0.0;
    seen          = 1'b0;
    last_ps       = 0.0;
  end

  always @(posedge ref_in) tap0 <= #(DCC_DELAY_PS) 1'b1;
  always @(negedge ref_in) tap0 <= #(DCC_DELAY_PS + correction_ps) 1'b0;

  // once a period: d += (T / lag) (high - T/2 - residual - d), c -= (T / tau) d;
  // c held by hold (review R17)
  always @(posedge tap0) begin
    if (seen) begin
      period_ps     = $realtime - rise_ps;
      duty_error_ps = (fall_ps - rise_ps) - period_ps / 2.0 - DCC_RESIDUAL_PS;

      // a reference outage is one long period: the detector's filters see at
      // most a whole period's worth of duty, and their lag is a decay, never
      // an overshoot
      if (last_ps > 0.0 && period_ps > 2.0 * last_ps)
        duty_error_ps = clip(duty_error_ps, -last_ps / 2.0, last_ps / 2.0);
      else
        last_ps = period_ps;
      detected_ps   = detected_ps + (duty_error_ps - detected_ps) * clip(period_ps / (DCC_LAG_NS * 1.0e3), 0.0, 1.0);
      // hold turns the detector's amplifier off and parks its output, so
      // it restarts from no drive
      if (hold)
        detected_ps = 0.0;
      else
        correction_ps = clip(correction_ps - detected_ps * period_ps / (DCC_TAU_NS * 1.0e3),
                             -DCC_RANGE_PS, DCC_RANGE_PS);
    end
    rise_ps = $realtime;
    seen    = 1'b1;
  end

  always @(negedge tap0) fall_ps = $realtime;
endmodule
