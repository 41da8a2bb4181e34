`timescale 1ps/1fs
module dll_bench;
  import dll_fit::*;

  localparam real CFG_PERIOD_PS = 20000.0;

  logic rst_n = 1'b0, cfg_clk = 1'b0;
  logic hold, pfd_rst, lock, fail, lol, clk_ctl, late, win_hi, win_lo, win_hm;
  logic [2:0] band, fl;
  logic [4:0] trim;
  logic [3:0] sela, selb;
  logic [7:0] w, cfg_rdata;

  dll_ctrl u_ctrl (
    .rst_n(rst_n), .clk_ctl(clk_ctl), .late(late), .win_hi(win_hi), .win_lo(win_lo),
    .win_hm(win_hm), .fl(fl), .cfg_clk(cfg_clk), .cfg_we(1'b0), .cfg_addr(3'd0),
    .cfg_wdata(8'd0), .cfg_rdata(cfg_rdata), .hold(hold), .pfd_rst(pfd_rst), .band(band),
    .trim(trim), .sela(sela), .selb(selb), .w(w), .lock(lock), .fail(fail), .lol(lol));

  dll_afe u_afe (
    .hold(hold), .pfd_rst(pfd_rst), .band(band), .trim(trim), .clk_ctl(clk_ctl),
    .late(late), .win_hi(win_hi), .win_lo(win_lo), .win_hm(win_hm), .fl(fl));

  always #(CFG_PERIOD_PS / 2.0) cfg_clk = !cfg_clk;

  // case
  real fref = 300.0e6, tmax_us = 12.0, hold_us = 0.0, after_us = 0.0, vstart = -1.0, dcc_ps = 0.0;
  real duty_limit_ps = 5.0, span_limit_ps = 20.0;
  real offset = 0.0, offset_drift = 0.0, temp_drift = 0.0, bb_sigma = 0.0, win_sigma = 0.0;
  int  div_count = 0, pfd_flops = 0, seed = 1, stop_on_fail = 1;
  string trace_file;
  int  trace = 0;

  // results
  real  release_ps = -1.0, lock_ps = -1.0, fail_ps = -1.0, hold_start_ps = -1.0;
  int   lol_events = 0, lock_events = 0, assert_failures = 0;
  logic holding = 1'b0;

  // checks
  real both_ps;
  always @(posedge clk_ctl) if (rst_n) begin
    if (hold && !pfd_rst) begin
      assert_failures++;
      $display("model: assertion hold without pfd_rst at %0.3f us", $realtime * 1e-6);
    end
    if (lock && (hold || fail)) begin
      assert_failures++;
      $display("model: assertion lock with hold or fail at %0.3f us", $realtime * 1e-6);
    end
    if (u_afe.vctrl < -0.05 || u_afe.vctrl > SUPPLY_V + 0.05) begin
      assert_failures++;
      $display("model: assertion vctrl %0.4f V outside the supply", u_afe.vctrl);
    end
  end

  // one overlap at a time: a flop set alone after the reset and cleared
  // later (pfd_rst) is not an overlap
  always @(posedge u_afe.up or posedge u_afe.dn) if (u_afe.up && u_afe.dn) both_ps = $realtime;
  always @(negedge u_afe.up or negedge u_afe.dn)
    if (both_ps > 0.0) begin
      if ($realtime - both_ps > PFD_RESET_PS + 1.0) begin
        assert_failures++;
        $display("model: assertion up and dn overlap %0.1f ps", $realtime - both_ps);
      end
      both_ps = 0.0;
    end

  // events
  always @(posedge lock) if (rst_n) begin
    lock_events++;
    if (lock_ps < 0.0) begin
      lock_ps = $realtime;
      $display("model: locked t_us=%0.4f band=%0d trim=%0d vctrl=%0.5f", (lock_ps - release_ps) * 1e-6,
               band, trim, u_afe.vctrl);
    end
  end

  always @(negedge lock) if (holding) begin
    lol_events++;
    $display("model: lol t_us=%0.4f vctrl=%0.5f band=%0d trim=%0d", ($realtime - hold_start_ps) * 1e-6,
             u_afe.vctrl, band, trim);
  end

  always @(posedge fail) if (rst_n) begin
    fail_ps = $realtime;
    $display("model: fail t_us=%0.4f band=%0d vctrl=%0.5f", (fail_ps - release_ps) * 1e-6, band,
             u_afe.vctrl);
  end

  // trim changes in the hold after its first microsecond
  int trim_changes = 0;
  always @(trim) if (holding && $realtime - hold_start_ps >= 1.0e6) trim_changes++;

  // tap 0's high time and the span tap 0 to tap 4, each less T/2, every
  // period; the last time either was outside its limit
  real rise0_ps = -1.0, fall0_ps = -1.0, duty_ps = 0.0, span_err_ps = 0.0;
  real duty_out_ps = 0.0, span_out_ps = 0.0, duty_trim_ps = 0.0, duty_lock_ps = 0.0;
  always @(negedge u_afe.tap0) fall0_ps = $realtime;
  always @(posedge u_afe.tap0) begin
    if (rise0_ps >= 0.0 && fall0_ps > rise0_ps) begin
      duty_ps = (fall0_ps - rise0_ps) - 0.5 * ($realtime - rise0_ps);
      if (duty_ps > duty_limit_ps || duty_ps < -duty_limit_ps) duty_out_ps = $realtime;
    end
    rise0_ps = $realtime;
  end
  always @(posedge u_afe.tap4) if (rise0_ps >= 0.0) begin
    span_err_ps = $realtime - rise0_ps - 0.5e12 / u_afe.fref_hz;
    if (span_err_ps > span_limit_ps || span_err_ps < -span_limit_ps) span_out_ps = $realtime;
  end

  // tap 0's duty where the last trim search starts and at the lock flag
  logic trimming = 1'b0;
  always @(posedge clk_ctl) begin
    if (u_ctrl.u_seq.state_q == 3'd3 && !trimming) duty_trim_ps = duty_ps;
    trimming = (u_ctrl.u_seq.state_q == 3'd3);
  end
  always @(posedge lock) if (rst_n && lock_ps < 0.0) duty_lock_ps = duty_ps;

  // trace, one line a reference cycle
  integer fd;
  always @(posedge u_afe.tap0) if (trace)
    $fdisplay(fd, "%0.1f %0.5f %0d %0d %0d %0d %0d %0.2f %0.3f", $realtime, u_afe.vctrl, band,
              trim, hold, lock, fail, u_afe.td_ps, u_afe.duty_error_ps);

  initial begin
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("tmax_us=%f", tmax_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("after_us=%f", after_us));
    void'($value$plusargs("duty_limit_ps=%f", duty_limit_ps));
    void'($value$plusargs("span_limit_ps=%f", span_limit_ps));
    void'($value$plusargs("vstart=%f", vstart));
    void'($value$plusargs("dcc_ps=%f", dcc_ps));
    void'($value$plusargs("div=%d", div_count));
    void'($value$plusargs("pfd=%d", pfd_flops));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("offset_drift=%f", offset_drift));
    void'($value$plusargs("temp_drift=%f", temp_drift));
    void'($value$plusargs("bb_sigma=%f", bb_sigma));
    void'($value$plusargs("win_sigma=%f", win_sigma));
    void'($value$plusargs("stop_on_fail=%d", stop_on_fail));
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = 1;
      fd = $fopen(trace_file, "w");
    end

    u_afe.fref_hz         = fref;
    u_afe.offset_ps       = offset;
    u_afe.bbpd_sigma_ps   = bb_sigma;
    u_afe.sampler_sigma_v = win_sigma;
    u_afe.seed            = seed;
    u_afe.power_up(vstart < 0.0 ? BIAS_V_HOLD : vstart, dcc_ps, div_count[1:0], pfd_flops[3:0]);

    #(100.0e3);
    @(posedge cfg_clk);
    rst_n = 1'b1;
    release_ps = $realtime;

    fork
      begin
        wait (lock_ps >= 0.0 || (fail_ps >= 0.0 && stop_on_fail));
        if (lock_ps >= 0.0 && hold_us > 0.0) begin
          hold_start_ps                = $realtime;
          holding                      = 1'b1;
          u_afe.offset_drift_ps_per_us = offset_drift;
          u_afe.temp_drift_c_per_us    = temp_drift;
          #(hold_us * 1.0e6);
        end else if (lock_ps >= 0.0) begin
          #(after_us * 1.0e6);
        end
      end
      #(tmax_us * 1.0e6);
    join_any

    $display("model: end t_us=%0.4f locked=%0d lock_us=%0.4f fail=%0d band=%0d trim=%0d vctrl=%0.5f lol_events=%0d lock_events=%0d held_us=%0.3f asserts=%0d duty_out_us=%0.4f span_out_us=%0.4f duty_trim_ps=%0.3f duty_lock_ps=%0.3f duty_ps=%0.3f span_ps=%0.3f trim_changes=%0d",
             ($realtime - release_ps) * 1e-6, lock, lock_ps < 0.0 ? -1.0 : (lock_ps - release_ps) * 1e-6,
             fail, band, trim, u_afe.vctrl, lol_events, lock_events,
             holding ? ($realtime - hold_start_ps) * 1e-6 : 0.0, assert_failures,
             (duty_out_ps - release_ps) * 1e-6, (span_out_ps - release_ps) * 1e-6, duty_trim_ps,
             duty_lock_ps, duty_ps, span_err_ps, trim_changes);
    if (trace) $fclose(fd);
    $finish;
  end
endmodule
