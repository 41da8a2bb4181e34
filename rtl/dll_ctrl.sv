// dll_ctrl: the logic of withinfabric_dll (architecture, section "Logic").
//
// Two clocks: clk_ctl = fref / 4 from the analog divider (75 to 100 MHz),
// and cfg_clk, the host's, for the register port (dll_regs). One reset
// input rst_n; each domain asserts it asynchronously and releases it
// synchronously. The sequencer's reset is rst_n or ref_lost (watchdog), so a
// lost reference puts it back in its start-up HOLD at once; it leaves HOLD
// synchronously in clk_ctl once the reference is back.
//
// Registers (dll_regs): 0 PI code; 1 control (bit 0 restart, bit 1 manual
// mode, bit 2 hold in manual mode); 2 status (bit 0 lock, 1 fail, 2 lol,
// 3 ref_lost, bits 6:4 band); 3 band; 4 trim.
//
// Senses (doc/interfaces.md): hold = 1 ties vctrl to V_hold; pfd_rst = 1
// holds the PFD in reset; band 0 is the fastest; trim 16 matches up to
// down; late = 1 when feedback comes after reference; win_hi = 1 above V_hi,
// win_lo = 1 below V_lo; win_hm = 1 above V_hi less a drift margin (the
// search's step-up threshold, second review case 4); fl[2:0] = false-lock
// samplers of taps 3..1. The decisions are taken by one flop each at clk_ctl
// (a related clock).
//
// Ports: as the project's brief lists them, plus win_hm, for which the
// analog core has no sampler yet and the cosim map no bit (dll_ctrl_cosim
// ties it to win_hi).
module dll_ctrl #(
  parameter int         WD_TIMEOUT = 32,      // cfg_clk cycles without clk_ctl's return
  parameter logic [2:0] FL_PATTERN = 3'b000   // fl at T/2 lock: taps 1..3 low at tap 0's rise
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
  // ---------------------------------------------------------------- resets
  logic cfg_rst_n;   // cfg_clk domain
  logic ctl_rst_n;   // clk_ctl domain: registers, PI, watchdog return
  logic seq_rst_n;   // clk_ctl domain: the sequencer (also on ref_lost)
  logic ref_lost;    // cfg_clk domain flop

  dll_rst_sync u_rs_cfg (.clk(cfg_clk), .arst_n(rst_n),             .rst_n(cfg_rst_n));
  dll_rst_sync u_rs_ctl (.clk(clk_ctl), .arst_n(rst_n),             .rst_n(ctl_rst_n));
  dll_rst_sync u_rs_seq (.clk(clk_ctl), .arst_n(rst_n & ~ref_lost), .rst_n(seq_rst_n));

  // -------------------------------------------------------- register port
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

  // configuration to clk_ctl; its reset value is the registers' reset value
  dll_xfer #(.W(17), .INIT({1'b0, 5'd16, 3'd0, 1'b0, 1'b0, 6'd0})) u_cw (
    .a_clk(cfg_clk), .a_rst_n(cfg_rst_n), .a_load(cw_load), .a_data(cw_cfg),
    .a_busy(cw_busy), .b_clk(clk_ctl), .b_rst_n(ctl_rst_n), .b_data(cw_ctl));

  // status to cfg_clk: a word is sent whenever it differs from the last sent
  assign st_load = (st_ctl != st_sent_q);
  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n)               st_sent_q <= {5'd16, 6'd0};
    else if (st_load && !st_busy) st_sent_q <= st_ctl;

  dll_xfer #(.W(11), .INIT({5'd16, 6'd0})) u_st (
    .a_clk(clk_ctl), .a_rst_n(ctl_rst_n), .a_load(st_load), .a_data(st_ctl),
    .a_busy(st_busy), .b_clk(cfg_clk), .b_rst_n(cfg_rst_n), .b_data(st_cfg));

  // ------------------------------------------------------------- watchdog
  dll_watchdog #(.TIMEOUT(WD_TIMEOUT)) u_wd (
    .cfg_clk(cfg_clk), .cfg_rst_n(cfg_rst_n), .ctl_clk(clk_ctl),
    .ctl_rst_n(ctl_rst_n), .ref_lost(ref_lost));

  // ------------------------------------------------ clk_ctl configuration
  logic [5:0] pi_code;
  logic       manual, hold_m, rst_tgl, rst_seen_q, restart;
  logic [2:0] band_m;
  logic [4:0] trim_m;

  assign {rst_tgl, trim_m, band_m, hold_m, manual, pi_code} = cw_ctl;
  assign restart = rst_tgl ^ rst_seen_q;

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n) rst_seen_q <= 1'b0;
    else            rst_seen_q <= rst_tgl;

  // ------------------------------------------------ decisions: one flop each
  logic       late_q, win_hi_q, win_lo_q, win_hm_q;
  logic [2:0] fl_q;

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n) {late_q, win_hi_q, win_lo_q, win_hm_q, fl_q} <= '0;
    else            {late_q, win_hi_q, win_lo_q, win_hm_q, fl_q} <=
                    {late, win_hi, win_lo, win_hm, fl};

  // ------------------------------------------------------------ sequencer
  logic hold_q, pfd_rst_q, lock_q, fail_q, lol_ev, lol_q;

  dll_seq #(.FL_PATTERN(FL_PATTERN)) u_seq (
    .clk(clk_ctl), .rst_n(seq_rst_n), .manual(manual), .hold_m(hold_m),
    .band_m(band_m), .trim_m(trim_m), .restart(restart), .late(late_q),
    .win_hi(win_hi_q), .win_lo(win_lo_q), .win_hm(win_hm_q), .fl(fl_q), .hold(hold_q),
    .pfd_rst(pfd_rst_q), .band(band), .trim(trim), .lock(lock_q),
    .fail(fail_q), .lol_ev(lol_ev));

  // lol: sticky until restart; set by a loss of lock, and by ref_lost seen
  // in clk_ctl. ref_lost falls only after the watchdog's toggle has passed
  // two clk_ctl flops, so its synchronised copy is 1 for at least one
  // clk_ctl edge once the reference is back.
  logic ref_lost_ctl;

  dll_sync2 u_rl (.clk(clk_ctl), .rst_n(ctl_rst_n), .d(ref_lost), .q(ref_lost_ctl));

  always_ff @(posedge clk_ctl or negedge ctl_rst_n)
    if (!ctl_rst_n)                   lol_q <= 1'b0;
    else if (lol_ev || ref_lost_ctl)  lol_q <= 1'b1;
    else if (restart)                 lol_q <= 1'b0;

  // forced hold (R7): the sequencer in reset, or no reference
  assign hold    = hold_q    | ~seq_rst_n | ref_lost;
  assign pfd_rst = pfd_rst_q | ~seq_rst_n | ref_lost;
  assign lock    = lock_q & seq_rst_n & ~ref_lost;
  assign fail    = fail_q;
  assign lol     = lol_q | ref_lost;

  assign st_ctl = {trim, band, lol_q, fail_q, lock_q};

  // ----------------------------------------------------------- interpolator
  logic [5:0] pi_applied;

  dll_pi_step u_pi (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .target(pi_code), .code(pi_applied),
    .sela(sela), .selb(selb), .w(w));

  logic unused;
  assign unused = ^pi_applied;
endmodule
