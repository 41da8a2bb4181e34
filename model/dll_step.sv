`timescale 1ps/1fs
module dll_step;
  import dll_fit::*;

  logic hold = 1'b0, pfd_rst = 1'b1;
  logic [2:0] band = 3'd0;
  logic [4:0] trim = 5'd16;
  logic clk_ctl, late, win_hi, win_lo, win_hm;
  logic [2:0] fl;

  dll_afe u_afe (
    .hold(hold), .pfd_rst(pfd_rst), .band(band), .trim(trim), .clk_ctl(clk_ctl),
    .late(late), .win_hi(win_hi), .win_lo(win_lo), .win_hm(win_hm), .fl(fl));

  real fref = 400.0e6, vstart = 1.0, settle_us = 2.0, duration_us = 1.0, step = 100.0;
  int  band_arg = 0, trim_arg = 16, base_cycles = 64;

  real tap0_ps, span_ps, fb_ps = -1.0e9, ref_ps, base_sum, base_ps, step_ps, step_rise_ps;
  int  base_count, span_index = 0;
  logic recording = 1'b0, averaging = 1'b0, waiting = 1'b0, spanning = 1'b0;

  always @(posedge u_afe.tap0) tap0_ps = $realtime;

  always @(posedge u_afe.tap4) begin
    span_ps = $realtime - tap0_ps;
    if (averaging) begin
      base_sum += span_ps;
      base_count++;
    end
    // spans counted from the stepped pulse's own, as a transistor run counts them
    if (spanning && tap0_ps > step_rise_ps) begin
      $display("span: %0d %0.4f", span_index, span_ps - base_ps);
      span_index++;
    end
  end

  // the detector pairs each reference edge with the nearer feedback edge
  always @(posedge u_afe.refc) begin
    ref_ps = $realtime;
    if (recording && $realtime - fb_ps < 0.5e12 / fref)
      $display("step: %0.3f %0.4f %0.4f", $realtime - step_ps, span_ps - base_ps, fb_ps - ref_ps);
    else
      waiting = recording;
  end

  always @(posedge u_afe.fbc) begin
    fb_ps = $realtime;
    if (waiting) begin
      $display("step: %0.3f %0.4f %0.4f", $realtime - step_ps, span_ps - base_ps, fb_ps - ref_ps);
      waiting = 1'b0;
    end
  end

  initial begin
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("vstart=%f", vstart));
    void'($value$plusargs("settle_us=%f", settle_us));
    void'($value$plusargs("duration_us=%f", duration_us));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("band=%d", band_arg));
    void'($value$plusargs("trim=%d", trim_arg));
    band = band_arg[2:0];
    trim = trim_arg[4:0];
    u_afe.fref_hz = fref;
    u_afe.power_up(vstart, 1.0e12 / fref * (0.5 - u_afe.ref_duty), 2'd0, 4'b0000);

    #(20.0e3);
    pfd_rst = 1'b0;
    #(settle_us * 1.0e6);
    base_sum   = 0.0;
    base_count = 0;
    averaging  = 1'b1;
    #(base_cycles * 1.0e12 / fref);
    averaging = 1'b0;
    base_ps   = base_sum / base_count;
    $display("step: base %0.4f vctrl %0.5f", base_ps, u_afe.vctrl);
    step_ps   = $realtime;
    recording = 1'b1;
    u_afe.phase_step(step);
    @(posedge u_afe.ref_in);
    step_rise_ps = $realtime;
    spanning     = 1'b1;
    #(duration_us * 1.0e6);
    $finish;
  end
endmodule
