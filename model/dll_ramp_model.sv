`timescale 1ps/1fs
module dll_ramp_model #(
  parameter real STEP_PS = 10000.0
) (
  input  real start,
  input  real rate_per_us,
  output real value
);
  real t0_ps, last_start, last_rate;

  initial begin
    t0_ps      = 0.0;
    last_start = 0.0;
    last_rate  = 0.0;
    value      = 0.0;
  end

  // value = start + rate (t - t0), t0 the last change of start or rate
  always #(STEP_PS) begin
    if (start != last_start || rate_per_us != last_rate) begin
      t0_ps      = $realtime;
      last_start = start;
      last_rate  = rate_per_us;
    end
    value = start + rate_per_us * ($realtime - t0_ps) * 1.0e-6;
  end
endmodule
