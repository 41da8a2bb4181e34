module dll_ctrl #(
  parameter int         WD_TIMEOUT = 32,      // cfg_clk cycles without clk_ctl's return
  parameter logic [2:0] FL_PATTERN = 3'b000   // fl at T/2 lock
) (
  input  logic       rst_n,
  input  logic       clk_ctl,
  input  logic       late,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic       win_hm,
  input  logic [2:0] fl,
  input  logic       cfg_clk,
  input  logic       cfg_we,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  output logic       hold,
  output logic       pfd_rst,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic [3:0] sela,
  output logic [3:0] selb,
  output logic [7:0] w,
  output logic       lock,
  output logic       fail,
  output logic       lol
);
  // resets
  logic cfg_rst_n;
  logic ctl_rst_n;   // registers, PI, watchdog return
  logic seq_rst_n;   // sequencer, also on ref_lost
  logic ref_lost;    // cfg_clk flop

  dll_rst_sync u_rs_cfg (.clk(cfg_clk), .arst_n(rst_n),             .rst_n(cfg_rst_n));
  dll_rst_sync u_rs_ctl (.clk(clk_ctl), .arst_n(rst_n),             .rst_n(ctl_rst_n));
  dll_rst_sync u_rs_seq (.clk(clk_ctl), .arst_n(rst_n & ~ref_lost), .rst_n(seq_rst_n));

  // register port
  logic [16:0] cw_cfg, cw_ctl;   // {restart toggle, trim, band, hold, manual, pi}
  logic        cw_load, cw_busy;
  logic [10:0] st_ctl, st_cfg;   // {trim, band, lol, fail, lock}
  logic        st_load, st_busy;
  logic [10:0] st_sent_q;

  dll_regs u_regs (
    .clk(cfg_clk), .rst_n(cfg_rst_n), .we(cfg_we), .addr(cfg_addr),
    .wdata(cfg_wdata), .rdata(cfg_rdata), .cfg_word(cw_cfg),
    .cfg_load(cw_load), .cfg_busy(cw_busy), .st_word(st_cfg),
    .ref_lost(ref_lost));

  // reset value equal to the registers' reset value
  dll_xfer #(.W(17), .INIT({1'b0, 5'd16, 3'd0, 1'b0, 1'b0, 6'd0})) u_cw (
    .a_clk(cfg_clk), .a_rst_n(cfg_rst_n), .a_load(cw_load), .a_data(cw_cfg),
    .a_busy(cw_busy), .b_clk(clk_ctl), .b_rst_n(ctl_rst_n), .b_data(cw_ctl));

  // status sent whenever it differs from the last word sent
  assign st_load = (st_ctl != st_sent_q);
  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n)               st_sent_q <= {5'd16, 6'd0};
    else if (st_load && !st_busy) st_sent_q <= st_ctl;

  dll_xfer #(.W(11), .INIT({5'd16, 6'd0})) u_st (
    .a_clk(clk_ctl), .a_rst_n(ctl_rst_n), .a_load(st_load), .a_data(st_ctl),
    .a_busy(st_busy), .b_clk(cfg_clk), .b_rst_n(cfg_rst_n), .b_data(st_cfg));

  dll_watchdog #(.TIMEOUT(WD_TIMEOUT)) u_wd (
    .cfg_clk(cfg_clk), .cfg_rst_n(cfg_rst_n), .ctl_clk(clk_ctl),
    .ctl_rst_n(ctl_rst_n), .ref_lost(ref_lost));

  // clk_ctl copy of the configuration
  logic [5:0] pi_code;
  logic       manual, hold_m, rst_tgl, rst_seen_q, restart;
  logic [2:0] band_m;
  logic [4:0] trim_m;

  assign {rst_tgl, trim_m, band_m, hold_m, manual, pi_code} = cw_ctl;
  assign restart = rst_tgl ^ rst_seen_q;

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n) rst_seen_q <= 1'b0;
    else            rst_seen_q <= rst_tgl;

  // decisions, one flop each
  logic       late_q, win_hi_q, win_lo_q, win_hm_q;
  logic [2:0] fl_q;

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n) {late_q, win_hi_q, win_lo_q, win_hm_q, fl_q} <= '0;
    else            {late_q, win_hi_q, win_lo_q, win_hm_q, fl_q} <=
                    {late, win_hi, win_lo, win_hm, fl};

  logic hold_q, pfd_rst_q, lock_q, fail_q, lol_ev, lol_q;

  dll_seq #(.FL_PATTERN(FL_PATTERN)) u_seq (
    .clk(clk_ctl), .rst_n(seq_rst_n), .manual(manual), .hold_m(hold_m),
    .band_m(band_m), .trim_m(trim_m), .restart(restart), .late(late_q),
    .win_hi(win_hi_q), .win_lo(win_lo_q), .win_hm(win_hm_q), .fl(fl_q), .hold(hold_q),
    .pfd_rst(pfd_rst_q), .band(band), .trim(trim), .lock(lock_q),
    .fail(fail_q), .lol_ev(lol_ev));

  // ref_lost falls only after the watchdog's toggle has passed two clk_ctl
  // flops, so its synchronised copy is seen for at least one clk_ctl edge.
  logic ref_lost_ctl;

  dll_sync2 u_rl (.clk(clk_ctl), .rst_n(ctl_rst_n), .d(ref_lost), .q(ref_lost_ctl));

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n)                   lol_q <= 1'b0;
    else if (lol_ev || ref_lost_ctl)  lol_q <= 1'b1;
    else if (restart)                 lol_q <= 1'b0;

  // hold forced while the sequencer is in reset or the reference is lost
  assign hold    = hold_q    | ~seq_rst_n | ref_lost;
  assign pfd_rst = pfd_rst_q | ~seq_rst_n | ref_lost;
  assign lock    = lock_q & seq_rst_n & ~ref_lost;
  assign fail    = fail_q;
  assign lol     = lol_q | ref_lost;

  assign st_ctl = {trim, band, lol_q, fail_q, lock_q};

  logic [5:0] pi_applied;

  dll_pi_step u_pi (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .target(pi_code), .code(pi_applied),
    .sela(sela), .selb(selb), .w(w));

  logic unused;
  assign unused = ^pi_applied;

`ifndef SYNTHESIS
  always @(negedge cfg_clk)
    if (!$isunknown(ref_lost))
      assert (!ref_lost || (hold && pfd_rst && !lock && lol))
        else $error("dll_ctrl: reference lost without forced hold");
`endif
endmodule
