`timescale 1ps/1fs
module dll_line_model (
  input  logic       tap0,
  input  real        vctrl,
  input  logic [2:0] band,
  input  real        temp_c,
  output logic       tap1,
  output logic       tap2,
  output logic       tap3,
  output logic       tap4,
  output real        td_ps
);
  import dll_fit::*;
  import dll_model_pkg::*;

  localparam real T300_PS   = 1.0e12 / 300.0e6;
  localparam real T400_PS   = 1.0e12 / 400.0e6;
  localparam real VX_MARGIN = 0.02;
  localparam real GUARD_PS  = 0.001;   // read vctrl after the filter's update at this edge
  localparam real PERIOD_AVERAGE = 16.0;   // a phase step must not read as a new frequency

  real period_ps, rise_ps, delay_ps;

  function automatic real hyperbola(input real d0, input real a, input real vx, input real v);
    return d0 + a / (vx - v);
  endfunction

  // td = (d0 + a / (vx - vctrl)) (1 + tc dT), d0, a, vx linear in the band,
  // interpolated in the period between the 300 and 400 MHz fits
  function automatic real cell_delay(input int b, input real v, input real period);
    real vx300, vx400, t300, t400, w;
    vx300 = LINE_VX_300 + LINE_VXB_300 * b;
    vx400 = LINE_VX_400 + LINE_VXB_400 * b;
    if (v >= vx300 - VX_MARGIN || v >= vx400 - VX_MARGIN) return -1.0;
    t300 = hyperbola(LINE_D0_300 + LINE_D0B_300 * b, LINE_A_300 + LINE_AB_300 * b, vx300, v);
    t400 = hyperbola(LINE_D0_400 + LINE_D0B_400 * b, LINE_A_400 + LINE_AB_400 * b, vx400, v);
    w = clip((period - T400_PS) / (T300_PS - T400_PS), 0.0, 1.0);
    return (t400 + w * (t300 - t400)) * (1.0 + LINE_TC_PER_C * temp_c);
  endfunction

  initial begin
    {tap1, tap2, tap3, tap4} = 4'b0;
    period_ps = T400_PS;
    rise_ps   = -1.0;
    td_ps     = 0.0;
  end

  // one delayed assignment for each edge: Verilator takes the value of a
  // delayed assignment when it is applied
  always @(posedge tap0) begin
    if (rise_ps >= 0.0) period_ps += ($realtime - rise_ps - period_ps) / PERIOD_AVERAGE;
    rise_ps = $realtime;
    #(GUARD_PS);
    delay_ps = cell_delay(band, vctrl, period_ps);
    if (delay_ps > 0.0) begin
      td_ps = delay_ps;
      tap1 <= #(1.0 * delay_ps - GUARD_PS) 1'b1;
      tap2 <= #(2.0 * delay_ps - GUARD_PS) 1'b1;
      tap3 <= #(3.0 * delay_ps - GUARD_PS) 1'b1;
      tap4 <= #(4.0 * delay_ps - GUARD_PS) 1'b1;
    end
  end

  always @(negedge tap0) begin
    #(GUARD_PS);
    delay_ps = cell_delay(band, vctrl, period_ps);
    if (delay_ps > 0.0) begin
      td_ps = delay_ps;
      tap1 <= #(1.0 * delay_ps - GUARD_PS) 1'b0;
      tap2 <= #(2.0 * delay_ps - GUARD_PS) 1'b0;
      tap3 <= #(3.0 * delay_ps - GUARD_PS) 1'b0;
      tap4 <= #(4.0 * delay_ps - GUARD_PS) 1'b0;
    end
  end
endmodule
