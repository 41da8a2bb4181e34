// tb_dll_ctrl: Verilator bench of the logic. The checked instance is
// dll_ctrl; a second instance, dll_ctrl_cosim, gets the same inputs and its
// output vector is compared bit for bit every cycle (so the d_cosim map is
// checked too), except while win_hm differs from win_hi (the map ties them).
// Every check counts; the bench ends by $finish with `failures = N` printed
// (so its line coverage is written even when checks failed) and tb/run.py
// reports N as the figure of row logic_failures (max 0). Only the time-out
// ends by $fatal.
//
// A behavioural loop in the bench (not the analog core) answers the logic:
// band b spans s_lo[b] (vctrl at V_lo) to s_hi[b] (at V_hi); vctrl, scaled
// so V_lo = 0 and V_hi = 1, sits at -0.3 (V_hold) while hold = 1, stays while
// pfd_rst = 1, and otherwise moves 30 % of the way to the lock point
// (T/2 - s_lo) / (s_hi - s_lo) each clk_ctl cycle, clamped to -0.3..1.3.
// win_hi = vctrl > 1, win_lo = vctrl < 0, win_hm = vctrl > 1 - margin. The
// arbiter says late when off_ps + 3 ps x (trim - 16) plus a seeded uniform
// noise is above 0. The false-lock samplers read the T/2 pattern (000) while
// vctrl is inside the window, unless a case forces a harmonic (010).
//
// Monitors, every clk_ctl cycle: sela and selb one-hot, w a thermometer, the
// applied code moving at most one LSB a cycle between adjacent phases, a
// select changing only on a side whose weight is zero before and after and
// never on the same edge as w (review R8), pfd_rst high whenever hold is.
`timescale 1ns / 1ps
module tb_dll_ctrl;
  // ------------------------------------------------------------- stimulus
  logic       clk_ctl = 1'b0, rst_n = 1'b0, late = 1'b0;
  logic       win_hi = 1'b0, win_lo = 1'b0, win_hm = 1'b0;
  logic [2:0] fl = 3'd0;
  logic       cfg_clk = 1'b0, cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;

  logic [20:0] din;
  logic [36:0] dout;

  assign din = {cfg_wdata, cfg_addr, cfg_we, cfg_clk, fl, win_lo, win_hi,
                late, rst_n, clk_ctl};

  logic       hold, pfd_rst, lock, fail, lol;
  logic [2:0] band;
  logic [4:0] trim;
  logic [3:0] sela, selb;
  logic [7:0] w, cfg_rdata;

  dll_ctrl dut (
    .rst_n(rst_n), .clk_ctl(clk_ctl), .late(late), .win_hi(win_hi),
    .win_lo(win_lo), .win_hm(win_hm), .fl(fl), .cfg_clk(cfg_clk),
    .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
    .cfg_rdata(cfg_rdata), .hold(hold), .pfd_rst(pfd_rst), .band(band),
    .trim(trim), .sela(sela), .selb(selb), .w(w), .lock(lock), .fail(fail),
    .lol(lol));

  dll_ctrl_cosim dut_cosim (.din(din), .dout(dout));

  // ---------------------------------------------------------------- clocks
  realtime t_ctl = 10.0;    // clk_ctl period, ns (100 MHz)
  realtime t_cfg = 40.0;    // cfg_clk period, ns
  bit      ctl_run = 1'b1;  // 0 stops clk_ctl (low): the reference is lost
  longint  ctl_edges = 0;   // rising edges of clk_ctl so far

  always begin
    #(t_ctl / 2.0);
    clk_ctl = ctl_run ? ~clk_ctl : 1'b0;
  end
  always @(posedge clk_ctl) ctl_edges++;

  always begin
    #(t_cfg / 2.0);
    cfg_clk = ~cfg_clk;
  end

  // ---------------------------------------------------------------- checks
  int failures = 0;
  int checks   = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // The interpolator map of doc/interfaces.md, written here from its text:
  // {sela, selb, w} for code c.
  function automatic logic [15:0] pi_map(input int c);
    int s, r, pa, pb, n;
    s = c / 8;
    r = c % 8;
    if (s % 2 == 0) begin pa = s;           pb = (s + 1) % 8; n = r;     end
    else            begin pa = (s + 1) % 8; pb = s;           n = 8 - r; end
    pi_map = {4'(1 << (pa / 2)), 4'(1 << (pb / 2)), 8'((1 << n) - 1)};
  endfunction

  // The code that {sela, selb, w} stands for, or -1 if it stands for none
  // (A and B not adjacent while both carry weight).
  function automatic int pi_code(input logic [3:0] a, input logic [3:0] b,
                                 input logic [7:0] wv);
    int pa, pb, n;
    pa = 2 * $clog2(a);
    pb = 2 * $clog2(b) + 1;
    n  = $countones(wv);
    if (n == 0)                      return 8 * pa;
    if (n == 8)                      return 8 * pb;
    if (pb == (pa + 1) % 8)          return 8 * pa + n;
    if (pa == (pb + 1) % 8)          return 8 * pb + 8 - n;
    return -1;
  endfunction

  // ------------------------------------------------------------- monitors
  bit         mon_on = 1'b0;
  logic [3:0] sela_p, selb_p;
  logic [7:0] w_p;
  logic       hold_p;
  int         code_now = 0;

  bit rst_seen = 1'b0;     // a reset since the last sample: PI may jump to 0
  always @(negedge rst_n) rst_seen = 1'b1;
  always @(negedge clk_ctl) begin
    int code_p, n, n_p, d;
    if (mon_on && !rst_seen && rst_n) begin
      check($onehot(sela), "sela one-hot");
      check($onehot(selb), "selb one-hot");
      check((w & (w + 8'd1)) == 8'd0, "w thermometer");
      check(!hold || pfd_rst, "pfd_rst high while hold is high");
      n   = $countones(w);
      n_p = $countones(w_p);
      code_now = pi_code(sela, selb, w);
      code_p   = pi_code(sela_p, selb_p, w_p);
      check(code_now >= 0, $sformatf("PI state names no code: %b %b %b", sela, selb, w));
      d = (code_now - code_p + 64) % 64;
      check(d == 0 || d == 1 || d == 63, $sformatf("PI code jumped %0d -> %0d", code_p, code_now));
      if (sela != sela_p) begin
        check(n_p == 8 && n == 8, "R8: sela switched on a side carrying weight");
        check(w == w_p, "R8: sela and w changed on one edge");
      end
      if (selb != selb_p) begin
        check(n_p == 0 && n == 0, "R8: selb switched on a side carrying weight");
        check(w == w_p, "R8: selb and w changed on one edge");
      end
      check(n - n_p <= 1 && n_p - n <= 1, "w moved more than one unit");
    end
    sela_p = sela;
    selb_p = selb;
    w_p    = w;
    hold_p = hold;
    if (rst_n) rst_seen = 1'b0;
  end


  // cosim wrapper against dll_ctrl, bit for bit; both see the same inputs
  // except win_hm (tied to win_hi in the wrapper): cmp_on falls when they
  // differ and rises again at the next reset, which puts both in one state
  bit cmp_on = 1'b1;
  always @(posedge clk_ctl) if (win_hm !== win_hi) cmp_on = 1'b0;
  always @(negedge rst_n) cmp_on = 1'b1;
  always @(negedge clk_ctl) if (mon_on && cmp_on)
    check(dout === {cfg_rdata, lol, fail, lock, w, selb, sela, trim, band, pfd_rst, hold},
          $sformatf("cosim wrapper differs: %h", dout ^ {cfg_rdata, lol, fail, lock, w,
                                                         selb, sela, trim, band, pfd_rst, hold}));

  // sequencer invariants; auto_on: automatic mode with no restart pending
  bit         auto_on = 1'b0;
  logic [2:0] band_p;
  always @(negedge clk_ctl) begin
    if (mon_on) begin
      check(!lock || (!hold && !fail), "lock with hold or fail");
      check(!fail || (hold && !lock), "fail without hold");
      if (auto_on && band != band_p && !dut.u_seq.start_q) begin
        check(band == band_p + 3'd1 || band == band_p - 3'd1,
              $sformatf("band moved %0d -> %0d", band_p, band));
        check(!(band_p == 3'd7 && band == 3'd0) && !(band_p == 3'd0 && band == 3'd7),
              "band wrapped");
      end
    end
    band_p = band;
  end

  // ----------------------------------------------------------- loop model
  real    s_lo[8], s_hi[8];   // span of each band at V_lo and V_hi, ps
  real    half_t  = 1250.0;   // T/2, ps
  real    x       = -0.3;     // vctrl, V_lo = 0, V_hi = 1
  real    margin  = 0.1;      // win_hm: V_hi less this
  real    off_ps  = 0.0;      // offset before trim, ps
  real    noise_ps = 2.0;     // arbiter noise, uniform +- this
  real    x_force = 0.0;      // with force_x: vctrl settles here in any band
  bit     force_x = 1'b0;
  bit     fl_bad  = 1'b0;     // false-lock samplers read a harmonic's pattern
  bit     model_on = 1'b0;
  bit     late_force = 1'b0;  // arbiter stuck at late_value
  bit     late_value = 1'b0;
  int unsigned seed = 32'd12345;

  function automatic real urand();     // 0..1, from the bench's own seed
    seed = seed * 32'd1664525 + 32'd1013904223;
    return real'(seed >> 8) / 16777216.0;
  endfunction

  task automatic bands_default();
    for (int b = 0; b < 8; b++) begin
      s_lo[b] = 1150.0 + 80.0 * b;
      s_hi[b] = 1300.0 + 80.0 * b;
    end
  endtask

  always @(negedge clk_ctl) if (model_on) begin
    real xs, spe;
    if (hold) x = -0.3;
    else if (!pfd_rst) begin
      xs = force_x ? x_force : (half_t - s_lo[band]) / (s_hi[band] - s_lo[band]);
      x  = x + 0.3 * (xs - x);
      if (x < -0.3) x = -0.3;
      if (x > 1.3)  x = 1.3;
    end
    win_hi = (x > 1.0);
    win_lo = (x < 0.0);
    win_hm = (x > 1.0 - margin);
    spe  = off_ps + 3.0 * (real'(trim) - 16.0) + noise_ps * (2.0 * urand() - 1.0);
    late = late_force ? late_value : (spe > 0.0);
    fl   = (fl_bad || x < 0.0 || x > 1.0) ? 3'b010 : 3'b000;
  end

  task automatic wait_lock(input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if (lock) begin waited = i; return; end
    end
  endtask

  task automatic wait_fail(input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if (fail) begin waited = i; return; end
    end
  endtask

  // restart (control bit 0) in automatic mode, and wait until it acts
  task automatic restart_auto();
    cfg_write(3'd1, 8'b001);
    for (int i = 0; i < 200 && !(hold && !fail); i++) @(negedge clk_ctl);
    check(hold && !fail, "restart: HOLD");
  endtask

  // a fresh start of the automatic mode from reset, with band register b
  task automatic auto_start(input logic [2:0] b);
    auto_on = 1'b0;
    do_reset();
    if (b != 3'd0) begin
      cfg_write(3'd3, 8'(b));
      cfg_write(3'd1, 8'b001);           // restart: the start HOLD takes it
      ctl_cycles(20);
    end
    auto_on = 1'b1;
  endtask

  // -------------------------------------------------------------- helpers
  task automatic ctl_cycles(input int n);
    repeat (n) @(posedge clk_ctl);
  endtask

  task automatic cfg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge cfg_clk);
    cfg_we    = 1'b1;
    cfg_addr  = a;
    cfg_wdata = d;
    @(negedge cfg_clk);
    cfg_we    = 1'b0;
  endtask

  task automatic cfg_read(input logic [2:0] a, output logic [7:0] d);
    @(negedge cfg_clk);
    cfg_addr = a;
    #0.1;
    d = cfg_rdata;
  endtask

  // waits up to n clk_ctl cycles for a condition; returns cycles waited or -1
  task automatic wait_hold(input logic v, input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      if (hold === v) begin waited = i; return; end
      @(posedge clk_ctl); #0.1;
    end
  endtask

  // cycles from now until the PI outputs rest at code c (or -1)
  task automatic wait_pi(input int c, input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if ({sela, selb, w} == pi_map(c)) begin waited = i; return; end
    end
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    #(3 * t_ctl + 3 * t_cfg);
    @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (3) @(posedge cfg_clk);     // cfg_clk domain out of reset
  endtask

  // ----------------------------------------------------------------- cases
  // reset: hold and pfd_rst high in reset; automatic HOLD for 16 cycles after
  // the sequencer's reset leaves (2 clk_ctl edges after rst_n rises); then
  // pfd_rst 2 cycles more; trim 16, band from register 3, lock 0.
  task automatic case_reset();
    longint e0, e_hold, e_pfd;
    rst_n = 1'b0;
    #(2 * t_ctl);
    check(hold && pfd_rst, "hold and pfd_rst high in reset");
    check(!lock && !fail, "lock and fail low in reset");
    @(negedge clk_ctl);
    rst_n = 1'b1;
    e0 = ctl_edges;
    while (hold && ctl_edges < e0 + 100) @(posedge clk_ctl) #0.1;
    e_hold = ctl_edges;
    check(trim == 5'd16, "trim 16 after HOLD");
    while (pfd_rst && ctl_edges < e0 + 100) @(posedge clk_ctl) #0.1;
    e_pfd = ctl_edges;
    check(e_hold - e0 == 18, $sformatf("HOLD after reset: hold fell at edge %0d, want 18 (2 + 16)", e_hold - e0));
    check(e_pfd - e_hold == 2, $sformatf("pfd_rst fell %0d edges after hold, want 2", e_pfd - e_hold));
    check(band == 3'd0 && !lock, "band 0 (register 3), lock 0 after HOLD");
    mon_on = 1'b1;
    ctl_cycles(20);
    check(!hold && !pfd_rst && !lock, "released after HOLD, no lock yet");
  endtask

  // restart in automatic mode: 16 cycles of HOLD again
  task automatic case_restart();
    longint e_up, e_dn;
    cfg_write(3'd3, 8'd5);                 // band 5 for the automatic cut
    cfg_write(3'd1, 8'b001);               // restart
    for (int i = 0; i < 200 && (!hold); i++) @(posedge clk_ctl) #0.1;
    e_up = ctl_edges;
    check(band == 3'd5, "automatic HOLD takes band from register 3");
    check(trim == 5'd16, "automatic HOLD sets trim 16");
    for (int i = 0; i < 200 && (hold); i++) @(posedge clk_ctl) #0.1;
    e_dn = ctl_edges;
    check(e_dn - e_up == 16, $sformatf("restart HOLD lasted %0d cycles, want 16", e_dn - e_up));
    ctl_cycles(4);
    check(!pfd_rst, "pfd_rst low after restart HOLD");
  endtask

  // manual mode: band 3, trim 21 with hold; then hold 0; pfd_rst 2 cycles
  task automatic case_manual();
    longint e_h, e_p;
    logic [7:0] d;
    cfg_write(3'd3, 8'd3);
    cfg_write(3'd4, 8'd21);
    cfg_write(3'd1, 8'b110);               // manual, hold
    for (int i = 0; i < 200 && (!hold); i++) @(posedge clk_ctl) #0.1;
    ctl_cycles(2); #0.1;
    check(band == 3'd3 && trim == 5'd21, $sformatf("manual band %0d trim %0d, want 3, 21", band, trim));
    check(pfd_rst, "manual hold: pfd_rst high");
    cfg_read(3'd1, d); check(d == 8'b110, $sformatf("control reads %b", d));
    cfg_read(3'd3, d); check(d == 8'd3, "band reads 3");
    cfg_read(3'd4, d); check(d == 8'd21, "trim reads 21 in manual mode");
    for (int a = 5; a < 8; a++) begin  // no register: writes ignored, reads 0
      cfg_write(3'(a), 8'hFF);
      cfg_read(3'(a), d); check(d == 8'd0, $sformatf("address %0d reads %h", a, d));
    end
    cfg_read(3'd3, d); check(d == 8'd3, "band unchanged by writes to 5..7");
    cfg_read(3'd1, d); check(d == 8'b110, "control unchanged by writes to 5..7");
    cfg_write(3'd1, 8'b010);               // manual, hold 0
    for (int i = 0; i < 200 && (hold); i++) @(posedge clk_ctl) #0.1;
    e_h = ctl_edges;
    for (int i = 0; i < 200 && (pfd_rst); i++) @(posedge clk_ctl) #0.1;
    e_p = ctl_edges;
    check(e_p - e_h == 2, $sformatf("manual: pfd_rst fell %0d cycles after hold, want 2", e_p - e_h));
    ctl_cycles(20);
    check(!hold && !pfd_rst && band == 3'd3 && trim == 5'd21, "manual released state holds");
    // trim and band follow their registers in manual mode, hold stays 0
    cfg_write(3'd4, 8'd16);
    cfg_write(3'd3, 8'd6);
    ctl_cycles(12); #0.1;
    check(band == 3'd6 && trim == 5'd16, "manual band and trim follow writes");
    check(!hold, "manual hold stays 0");
    // back to automatic: HOLD 16 cycles
    cfg_write(3'd1, 8'b000);
    for (int i = 0; i < 200 && (!hold); i++) @(posedge clk_ctl) #0.1;
    e_h = ctl_edges;
    check(trim == 5'd16, "leaving manual: trim 16 in HOLD");
    for (int i = 0; i < 200 && (hold); i++) @(posedge clk_ctl) #0.1;
    check(ctl_edges - e_h == 16, "leaving manual: HOLD 16 cycles");
    // entering manual mode with hold 0 arms the PFD: pfd_rst for 2 cycles
    cfg_write(3'd1, 8'b010);
    for (int i = 0; i < 200 && (!pfd_rst); i++) @(posedge clk_ctl) #0.1;
    e_p = ctl_edges;
    check(!hold, "entering manual with hold 0: hold stays 0");
    for (int i = 0; i < 200 && (pfd_rst); i++) @(posedge clk_ctl) #0.1;
    check(ctl_edges - e_p == 2, $sformatf("entering manual: pfd_rst %0d cycles, want 2", ctl_edges - e_p));
    // restart in manual mode re-arms the PFD the same way
    cfg_write(3'd1, 8'b011);
    cfg_read(3'd1, d); check(d == 8'b011, $sformatf("restart pending: control reads %b", d));
    for (int i = 0; i < 200 && (!pfd_rst); i++) @(posedge clk_ctl) #0.1;
    e_p = ctl_edges;
    for (int i = 0; i < 200 && (pfd_rst); i++) @(posedge clk_ctl) #0.1;
    check(ctl_edges - e_p == 2, "restart in manual: pfd_rst 2 cycles");
    // the restart bit reads 1 until clk_ctl's acknowledge is back
    for (int i = 0; i < 8 && d[0]; i++) cfg_read(3'd1, d);
    check(d == 8'b010, $sformatf("restart bit self-clears: control reads %b", d));
  endtask

  // PI: code 5 from 0 in 5 cycles; then every pair of codes both ways
  task automatic case_pi();
    int waited, from, to, span, limit;
    logic [7:0] d;
    cfg_write(3'd0, 8'd0);
    wait_pi(0, 200, waited);
    check(waited >= 0, "PI rests at 0");
    ctl_cycles(4);
    cfg_write(3'd0, 8'd5);
    cfg_read(3'd0, d); check(d == 8'd5, "PI code reads 5");
    // steps: one LSB a cycle once the write has crossed
    begin
      int first, last, seen;
      first = -1; last = -1; seen = 0;
      for (int i = 0; i < 60; i++) begin
        @(negedge clk_ctl);
        if (code_now != seen) begin
          if (first < 0) first = i;
          last = i;
          check(code_now == seen + 1, $sformatf("PI 0->5 step to %0d after %0d", code_now, seen));
          seen = code_now;
        end
      end
      check(seen == 5 && last - first == 4, $sformatf("PI 0->5: reached %0d in %0d cycles", seen, last - first + 1));
      check({sela, selb, w} == pi_map(5), "PI code 5 map");
    end
    // every ordered pair of codes: a -> b and b -> a for every a < b
    from = 5;
    for (int a = 0; a < 64; a++)
      for (int b = a + 1; b < 64; b++)
        for (int leg = 0; leg < 2; leg++) begin
          to = (leg == 0) ? b : a;
          if (to == from) continue;
          cfg_write(3'd0, 8'(to));
          span = (to - from + 64) % 64;
          if (span >= 32) span = 64 - span;
          limit = 14 + span + span / 8 + 2;  // crossing + steps + selects
          wait_pi(to, limit, waited);
          check(waited >= 0, $sformatf("PI %0d -> %0d not reached in %0d cycles", from, to, limit));
          from = to;
        end
    // targets changed while moving
    for (int k = 0; k < 200; k++) begin
      cfg_write(3'd0, 8'($urandom_range(63)));
      repeat ($urandom_range(6)) @(negedge cfg_clk);
    end
    cfg_write(3'd0, 8'd40);
    wait_pi(40, 80, waited);
    check(waited >= 0, "PI settles after moving targets");
  endtask

  // writes crossing at swept cfg_clk periods and phases; back-to-back writes
  task automatic case_cdc();
    realtime periods[6] = '{40.0, 20.0, 5.0, 13.7, 7.3, 31.1};
    logic [7:0] d;
    int waited;
    cfg_write(3'd1, 8'b010);               // manual
    foreach (periods[i]) begin
      for (int ph = 0; ph < 4; ph++) begin
        t_cfg = periods[i];
        #(t_ctl * (0.13 + 0.29 * ph));
        for (int k = 0; k < 6; k++) begin
          logic [2:0] b;
          logic [4:0] t;
          b = 3'($urandom);
          t = 5'($urandom);
          cfg_write(3'd3, 8'(b));
          cfg_write(3'd4, 8'(t));           // back to back with the band
          cfg_write(3'd0, 8'(b * 8 + 3));
          ctl_cycles(8 + int'(4.0 * t_cfg / t_ctl));
          #0.1;
          check(band == b && trim == t, $sformatf("cfg %.1f ns: band %0d trim %0d, want %0d %0d",
                                                  t_cfg, band, trim, b, t));
          cfg_read(3'd4, d);
          check(d == 8'(t), "trim reads back");
          wait_pi(b * 8 + 3, 80, waited);
          check(waited >= 0, "PI code crossed intact");
        end
      end
    end
    t_cfg = 40.0;
  endtask


  // ------------------------------------------------------- phase 2 cases
  int out_of_range_ok = 1;    // every out-of-range case ended flagged

  // read the status register: {band, ref_lost, lol, fail, lock}
  // (after the status word's crossing: 4 clk_ctl and 6 cfg_clk cycles)
  task automatic status(output logic [7:0] d);
    #(4 * t_ctl);                      // (clk_ctl may be stopped)
    repeat (6) @(posedge cfg_clk);
    cfg_read(3'd2, d);
  endtask

  // lock from reset at fref = 4 / t_ctl; checks band, trim, flags; returns
  // the cycles from rst_n to lock
  task automatic lock_case(input string name, input real ht, input logic [2:0] b0,
                           input logic [2:0] want_band, output int cycles);
    int waited;
    logic [7:0] d;
    real ideal;
    half_t = ht;
    model_on = 1'b1;
    auto_start(b0);
    wait_lock(3000, waited);
    cycles = waited;
    check(waited >= 0, {name, ": no lock"});
    check(band == want_band, $sformatf("%s: locked in band %0d, want %0d", name, band, want_band));
    ideal = 16.0 - off_ps / 3.0;
    check(real'(trim) > ideal - 1.5 && real'(trim) < ideal + 1.5,
          $sformatf("%s: trim %0d, want %.1f +- 1", name, trim, ideal));
    check(!fail && !lol, {name, ": fail or lol set"});
    status(d);
    check(d == {1'b0, want_band, 4'b0001}, $sformatf("%s: status reads %b", name, d));
  endtask

  // trim calibration over offsets; and an offset beyond the trim's reach
  task automatic case_trim();
    real offs[6] = '{-40.0, -21.0, 0.0, 13.0, 30.0, 38.0};
    int cyc, waited;
    bands_default();
    foreach (offs[i]) begin
      off_ps = offs[i];
      lock_case($sformatf("offset %.0f ps", offs[i]), 1250.0, 3'd0, 3'd0, cyc);
    end
    // 60 ps: the search ends at code 0, outside 2..29: loss of lock, no lock
    off_ps = 60.0;
    half_t = 1250.0;
    auto_start(3'd0);
    wait_lock(1500, waited);
    check(waited < 0, "offset 60 ps: no lock");
    check(lol, "offset 60 ps: lol set");
    off_ps = 7.0;
  endtask

  task automatic case_search();
    int cyc, waited;
    logic [7:0] d;
    bands_default();
    off_ps = 7.0;
    lock_case("400 MHz", 1250.0, 3'd0, 3'd0, cyc);
    $display("info: lock at 400 MHz (T/2 1250 ps) from reset: %0d clk_ctl cycles", cyc);
    // 300 MHz with clk_ctl at 75 MHz: band 5; lock time against 10 us
    t_ctl = 13.333;
    lock_case("300 MHz", 1666.7, 3'd0, 3'd5, cyc);
    $display("info: lock at 300 MHz (T/2 1667 ps) from reset: %0d clk_ctl cycles = %.2f us",
             cyc, cyc * 13.333e-3);
    check(cyc * 13.333e-3 < 10.0, "lock time at 300 MHz under 10 us");
    t_ctl = 10.0;
    // R4: below V_lo in band 3 goes to band 2
    lock_case("start band 3", 1330.0, 3'd3, 3'd2, cyc);
  endtask

  // a reference outside the bands' range ends flagged as failed
  task automatic fail_case(input string name, input logic [2:0] want_band);
    int waited;
    logic [7:0] d;
    wait_fail(3000, waited);
    check(waited >= 0, {name, ": no FAIL"});
    check(band == want_band, $sformatf("%s: failed in band %0d, want %0d", name, band, want_band));
    ctl_cycles(100);
    check(fail && hold && !lock, {name, ": FAIL does not stay"});
    status(d);
    check(d[1] == 1'b1 && d[0] == 1'b0, $sformatf("%s: status reads %b", name, d));
    if (!(waited >= 0 && fail && d[1] && band == want_band)) out_of_range_ok = 0;
  endtask

  task automatic case_out_of_range();
    int waited;
    bands_default();
    model_on = 1'b1;
    // too slow (250 MHz): up to band 7, above V_hi there
    half_t = 2000.0;
    auto_start(3'd0);
    fail_case("250 MHz", 3'd7);
    // too fast (500 MHz): below V_lo in band 0
    half_t = 1000.0;
    auto_start(3'd0);
    fail_case("500 MHz", 3'd0);
    // too fast, locking on a harmonic in every band: false lock, retry, up;
    // the second failure in band 7 fails, and the band never wraps to 0
    force_x = 1'b1;
    x_force = 0.5;
    fl_bad  = 1'b1;
    auto_start(3'd0);
    fail_case("harmonic in every band", 3'd7);
    force_x = 1'b0;
    fl_bad  = 1'b0;
    // a gap between bands 2 and 3: up from 2, down from 3: a band left both ways
    s_hi[2] = 1400.0;
    s_lo[3] = 1420.0;
    half_t  = 1410.0;
    auto_start(3'd0);
    fail_case("gap between bands 2 and 3", 3'd3);
    bands_default();
    // restart clears fail and searches again
    half_t = 1250.0;
    restart_auto();
    check(!fail, "restart clears fail");
    wait_lock(2000, waited);
    check(waited >= 0 && !fail, "restart after FAIL: lock, fail cleared");
  endtask

  // one false-lock reading: retry in the same band, then lock there
  task automatic case_false_lock_once();
    int waited, n_hold;
    bands_default();
    half_t = 1330.0;                   // band 2
    fl_bad = 1'b1;
    auto_start(3'd0);
    // stay bad through the first FALSE-LOCK pass in band 2 only
    n_hold = 0;
    for (int i = 0; i < 2000 && n_hold == 0; i++) begin
      @(negedge clk_ctl);
      if (band == 3'd2 && dut.u_seq.state_q == 3'd2) begin
        // in FALSE-LOCK in band 2: let the pass end, then clear
        for (int j = 0; j < 100 && dut.u_seq.state_q == 3'd2; j++) @(negedge clk_ctl);
        n_hold = 1;
      end
    end
    check(n_hold == 1, "false lock once: FALSE-LOCK reached in band 2");
    check(hold, "false lock once: HOLD for the retry");
    fl_bad = 1'b0;
    wait_lock(500, waited);
    check(waited >= 0 && band == 3'd2, $sformatf("false lock once: lock in band %0d, want 2", band));
  endtask

  // LOCKED: drift tracked by the trim; equal decisions never drop lock (R3)
  task automatic case_locked();
    int waited, lol_seen;
    logic [4:0] t0;
    bands_default();
    off_ps = 0.0;
    lock_case("before drift", 1250.0, 3'd0, 3'd0, waited);
    // slow drift of 12 ps: the trim follows down by about 4 codes
    t0 = trim;
    for (int i = 0; i < 120; i++) begin
      off_ps += 0.1;
      ctl_cycles(25);
    end
    check(lock && !lol, "drift: lock kept");
    check(trim <= t0 - 3 && trim >= t0 - 5, $sformatf("drift 12 ps: trim %0d from %0d", trim, t0));
    // 10,000 cycles of late only, then of early only: trim held at 2 and 29
    lol_seen = 0;
    late_force = 1'b1;
    late_value = 1'b1;
    for (int i = 0; i < 10000; i++) begin @(negedge clk_ctl); if (!lock || lol) lol_seen++; end
    check(lol_seen == 0 && trim == 5'd2, $sformatf("10,000 late: trim %0d, cycles out of lock %0d", trim, lol_seen));
    late_value = 1'b0;
    for (int i = 0; i < 10000; i++) begin @(negedge clk_ctl); if (!lock || lol) lol_seen++; end
    check(lol_seen == 0 && trim == 5'd29, $sformatf("10,000 early: trim %0d, cycles out of lock %0d", trim, lol_seen));
    late_force = 1'b0;
    off_ps = 0.0;
    ctl_cycles(2000);
    check(lock && !lol, "decisions back: lock kept");
  endtask

  // loss of lock: window crossed up and down; false-lock pattern broken
  task automatic case_lol();
    int waited;
    logic [7:0] d;
    bands_default();
    off_ps = 0.0;
    lock_case("before loss", 1400.0, 3'd0, 3'd2, waited);
    // the line gets faster (T/2 now above band 2's top): above V_hi, loss,
    // search up, relock in band 3
    half_t = 1470.0;
    for (int i = 0; i < 50 && lock; i++) @(negedge clk_ctl);
    ctl_cycles(2);
    check(!lock && lol, "window above V_hi: lock lost, lol set");
    wait_lock(2000, waited);
    check(waited >= 0 && band == 3'd3, $sformatf("relock above: band %0d, want 3", band));
    check(lol, "lol sticky after relock");
    status(d);
    check(d == 8'b0011_0101, $sformatf("status after relock: %b", d));
    restart_auto();                    // restart clears lol, searches from band 0
    wait_lock(2000, waited);
    check(waited >= 0 && !lol && band == 3'd3, "restart clears lol; lock in band 3");
    // the line gets slower: below V_lo, loss, search down to band 2
    half_t = 1380.0;
    for (int i = 0; i < 50 && lock; i++) @(negedge clk_ctl);
    ctl_cycles(2);
    check(!lock && lol, "window below V_lo: lock lost");
    wait_lock(2000, waited);
    check(waited >= 0 && band == 3'd2, $sformatf("relock below: band %0d, want 2", band));
    // false-lock pattern: 7 of 16 broken keeps lock, all broken drops it
    restart_auto();
    wait_lock(2000, waited);
    check(waited >= 0, "lock before the false-lock pattern case");
    for (int k = 0; k < 20; k++) begin
      fl_bad = 1'b1;
      repeat (7) @(negedge clk_ctl);
      fl_bad = 1'b0;
      repeat (9) @(negedge clk_ctl);
    end
    check(lock && !lol, "7 of 16 broken: lock kept");
    fl_bad = 1'b1;
    for (int i = 0; i < 40 && lock; i++) @(negedge clk_ctl);
    ctl_cycles(2);
    check(!lock && lol, "pattern broken: lock lost");
    fl_bad = 1'b0;
    wait_lock(2000, waited);
    check(waited >= 0, "relock after false-lock loss");
  endtask

  // the window crossed during FALSE-LOCK or TRIM: back to ACQUIRE (same
  // band, same search); vctrl then returns and the loop locks in band 0
  task automatic case_window_midway();
    int waited, seen;
    bands_default();
    off_ps = 0.0;
    half_t = 1250.0;
    model_on = 1'b1;
    for (int st = 2; st <= 3; st++) begin
      auto_start(3'd0);
      for (int i = 0; i < 2000 && dut.u_seq.state_q != 3'(st); i++) @(negedge clk_ctl);
      check(dut.u_seq.state_q == 3'(st), $sformatf("state %0d reached", st));
      repeat (3) @(negedge clk_ctl);
      force_x = 1'b1;
      x_force = 1.25;
      seen = 0;
      for (int i = 0; i < 20 && seen == 0; i++) begin
        @(negedge clk_ctl);
        if (dut.u_seq.state_q == 3'd1) seen = 1;
      end
      check(seen == 1, $sformatf("window crossed in state %0d: back to ACQUIRE", st));
      force_x = 1'b0;                  // vctrl comes back inside the window
      wait_lock(2000, waited);
      check(waited >= 0 && band == 3'd0, $sformatf("after the crossing in state %0d: lock in band %0d, want 0",
                                                   st, band));
    end
  endtask

  // step-up threshold inside V_hi (second review, case 4)
  task automatic case_margin();
    int waited;
    bands_default();
    off_ps = 0.0;
    // band 2 would settle at 0.95 (inside V_hi, above V_hi - 0.1): step up
    half_t = 1310.0 + 0.95 * 150.0;
    model_on = 1'b1;
    auto_start(3'd0);
    wait_lock(2000, waited);
    check(waited >= 0 && band == 3'd3, $sformatf("margin: locked in band %0d, want 3", band));
    // LOCKED reads V_hi itself: a drift to 0.95 keeps lock
    force_x = 1'b1;
    x_force = 0.95;
    ctl_cycles(300);
    check(lock && !lol, "margin: drift to 0.95 in LOCKED keeps lock");
    force_x = 1'b0;
  endtask

  // reference lost (R7, second review cases 1 and 3), cfg_clk slow and fast
  task automatic case_watchdog();
    realtime ratios[4] = '{2.0, 4.0, 1.0 / 2.3, 1.0 / 4.0};  // t_cfg / t_ctl
    int waited, lost;
    logic [7:0] d;
    bands_default();
    off_ps = 0.0;
    half_t = 1250.0;
    model_on = 1'b1;
    foreach (ratios[i]) begin
      t_cfg = t_ctl * ratios[i];
      auto_start(3'd0);
      wait_lock(2000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: lock", ratios[i]));
      // running: no false alarm over 3000 cycles
      lost = 0;
      for (int k = 0; k < 3000; k++) begin @(negedge clk_ctl); if (dut.ref_lost || !lock) lost++; end
      check(lost == 0, $sformatf("cfg/ctl %.2f: ref_lost or lock loss while running (%0d)", ratios[i], lost));
      // stop the reference for 200 cfg_clk cycles
      ctl_run = 1'b0;
      repeat (60) @(posedge cfg_clk);
      #0.1;
      check(dut.ref_lost, $sformatf("cfg/ctl %.2f: ref_lost not set", ratios[i]));
      check(!lock && lol && hold && pfd_rst, $sformatf("cfg/ctl %.2f: outputs in outage lock %b lol %b hold %b",
                                                       ratios[i], lock, lol, hold));
      status(d);
      check(d[3] && d[2] && !d[0], $sformatf("cfg/ctl %.2f: status in outage %b", ratios[i], d));
      repeat (140) @(posedge cfg_clk);
      ctl_run = 1'b1;
      // back: ref_lost clears, the sequencer starts from HOLD and relocks
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: relock after outage", ratios[i]));
      check(!dut.ref_lost && lol, $sformatf("cfg/ctl %.2f: after outage ref_lost %b lol %b",
                                            ratios[i], dut.ref_lost, lol));
      status(d);
      check(!d[3] && d[2] && d[0], $sformatf("cfg/ctl %.2f: status after outage %b", ratios[i], d));
      // a short outage of 40 clk_ctl cycles is seen too (fast cfg_clk)
      ctl_run = 1'b0;
      #(40 * t_ctl);
      ctl_run = 1'b1;
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: relock after a short outage", ratios[i]));
    end
    t_cfg = 40.0;
  endtask

  initial begin
    do_reset();
    case_reset();
    case_restart();
    case_manual();
    case_pi();
    case_cdc();
    cfg_write(3'd1, 8'b000);           // back to automatic mode
    case_search();
    case_trim();
    case_out_of_range();
    case_false_lock_once();
    case_locked();
    case_lol();
    case_window_midway();
    case_watchdog();
    case_margin();
    $display("out_of_range_flagged = %0d", out_of_range_ok);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $display("FAIL: logic bench: %0d failed checks", failures);
    $finish;
  end

  initial begin
    #200ms;
    $display("FAIL: bench ran past 200 ms of simulated time");
    $display("failures = %0d", failures + 1);
    $fatal(1, "time-out");
  end
endmodule
