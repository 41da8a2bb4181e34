`timescale 1ps/1fs
module tb_dll_ctrl;
  logic       rst_n = 1'b0;
  logic       cfg_clk = 1'b0, cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  wire        clk_ctl, late, win_hi, win_lo, win_hm;
  wire  [2:0] fl;
  logic       hold, pfd_rst, lock, fail, lol;
  logic [2:0] band;
  logic [4:0] trim;
  logic [3:0] sela, selb;
  logic [7:0] w, cfg_rdata;

  dll_ctrl dut (
    .rst_n(rst_n), .clk_ctl(clk_ctl), .late(late), .win_hi(win_hi), .win_lo(win_lo),
    .win_hm(win_hm), .fl(fl), .cfg_clk(cfg_clk), .cfg_we(cfg_we), .cfg_addr(cfg_addr),
    .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata), .hold(hold), .pfd_rst(pfd_rst),
    .band(band), .trim(trim), .sela(sela), .selb(selb), .w(w), .lock(lock), .fail(fail),
    .lol(lol));

  dll_afe afe (
    .hold(hold), .pfd_rst(pfd_rst), .band(band), .trim(trim), .clk_ctl(clk_ctl),
    .late(late), .win_hi(win_hi), .win_lo(win_lo), .win_hm(win_hm), .fl(fl));

  // win_hm is din[21]; a wrapper without that bit drops it (and ties win_hm
  // to win_hi), so the comparison below pauses while the two differ
  logic [21:0] din;
  logic [36:0] dout;
  assign din = {win_hm, cfg_wdata, cfg_addr, cfg_we, cfg_clk, fl, win_lo, win_hi, late,
                rst_n, clk_ctl};

  dll_ctrl_cosim dut_cosim (.din(din), .dout(dout));

  // clocks
  real t_cfg = 40000.0;     // ps
  real t_ctl = 10000.0;     // clk_ctl period, 4 / fref
  always begin
    #(t_cfg / 2.0);
    cfg_clk = ~cfg_clk;
  end

  // reference and offsets of the cases: mid-window of a band near 350 MHz,
  // and an offset beyond the trim's reach
  real f_mid = 350.0e6;
  int  b_mid = 0;
  int  trim_lock = 16;
  real sigma = 1.0;         // arbiter noise, ps rms
  real reach_ps = 120.0;
  real off_beyond = 150.0;

  task automatic set_ref(input real f);
    afe.fref_hz = f;
    t_ctl = 4.0e12 / f;
  endtask

  // checks
  int failures = 0;
  int checks   = 0;
  string corner = "tt";

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL %s at %0.3f us: %s", corner, $realtime * 1.0e-6, what);
    end
  endfunction

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // interpolator map: {sela, selb, w} for code c
  function automatic logic [15:0] pi_map(input int c);
    int s, r, pa, pb, n;
    s = c / 8;
    r = c % 8;
    if (s % 2 == 0) begin pa = s;           pb = (s + 1) % 8; n = r;     end
    else            begin pa = (s + 1) % 8; pb = s;           n = 8 - r; end
    return {4'(1 << (pa / 2)), 4'(1 << (pb / 2)), 8'((1 << n) - 1)};
  endfunction

  // the code that {sela, selb, w} stands for, or -1
  function automatic int pi_code(input logic [3:0] a, input logic [3:0] b, input logic [7:0] wv);
    int pa, pb, n;
    pa = 2 * $clog2(a);
    pb = 2 * $clog2(b) + 1;
    n  = $countones(wv);
    if (n == 0)             return 8 * pa;
    if (n == 8)             return 8 * pb;
    if (pb == (pa + 1) % 8) return 8 * pa + n;
    if (pa == (pb + 1) % 8) return 8 * pb + 8 - n;
    return -1;
  endfunction

  // interpolator monitor (review R8)
  bit         mon_on = 1'b0;
  logic [3:0] sela_p, selb_p;
  logic [7:0] w_p;
  int         code_now = 0;
  bit         rst_seen = 1'b0;
  always @(negedge rst_n) rst_seen = 1'b1;
  always @(negedge clk_ctl) begin
    int code_p, n, n_p, d;
    if (mon_on && !rst_seen && rst_n) begin
      check(!hold || pfd_rst, "pfd_rst high while hold is high");
      n        = $countones(w);
      n_p      = $countones(w_p);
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
    end
    sela_p = sela;
    selb_p = selb;
    w_p    = w;
    if (rst_n) rst_seen = 1'b0;
  end

  // cosim wrapper against dll_ctrl, bit for bit, from one reset to the next
  bit cmp_on = 1'b1;
  always @(posedge clk_ctl) if (win_hm !== win_hi) cmp_on = 1'b0;
  always @(negedge rst_n) cmp_on = 1'b1;
  always @(negedge clk_ctl) if (mon_on && cmp_on)
    check(dout === {cfg_rdata, lol, fail, lock, w, selb, sela, trim, band, pfd_rst, hold},
          $sformatf("cosim wrapper differs: %h", dout ^ {cfg_rdata, lol, fail, lock, w, selb,
                                                         sela, trim, band, pfd_rst, hold}));

  // sequencer: band steps, states seen, lock events
  bit auto_on = 1'b0;
  logic [2:0] band_p;
  int state_p = 0, fail_from = -1, fl_rejects = 0, lock_rises = 0, lol_rises = 0;
  logic lock_p = 1'b0, lol_p = 1'b0;
  always @(negedge clk_ctl) begin
    int st;
    st = int'(dut.u_seq.state_q);
    if (mon_on && auto_on && band != band_p && !dut.u_seq.start_q) begin
      check(band == band_p + 3'd1 || band == band_p - 3'd1,
            $sformatf("band moved %0d -> %0d", band_p, band));
      check(!(band_p == 3'd7 && band == 3'd0) && !(band_p == 3'd0 && band == 3'd7), "band wrapped");
    end
    if (st == 5 && state_p != 5) fail_from = state_p;
    if (state_p == 2 && (st == 0 || st == 5)) fl_rejects++;
    if (lock && !lock_p) lock_rises++;
    if (lol && !lol_p) lol_rises++;
    band_p  = band;
    state_p = st;
    lock_p  = lock;
    lol_p   = lol;
  end

  // the duty corrector stays in its range, and holds from a gap of the
  // reference until its release after the edges return (review R17)
  real dcc_p = 0.0, ref_edge_ps = 0.0, ref_back_ps = 0.0;
  always @(afe.ref_in) begin
    if ($realtime - ref_edge_ps > dll_fit::DCC_TIMER_NS * 1.0e3) ref_back_ps = $realtime;
    ref_edge_ps = $realtime;
  end
  always @(posedge afe.tap0) begin
    #1.0;
    if ($realtime - ref_back_ps < dll_fit::DCC_RELEASE_NS * 1.0e3)
      check(afe.u_dcc.correction_ps == dcc_p,
            $sformatf("R17: corrector moved %0.2f ps before its release after a reference gap",
                      afe.u_dcc.correction_ps - dcc_p));
    check(distance(afe.u_dcc.correction_ps, 0.0) <= dll_fit::DCC_RANGE_PS,
          $sformatf("corrector at %0.2f ps, beyond its range", afe.u_dcc.correction_ps));
    dcc_p = afe.u_dcc.correction_ps;
  end

  // the model's line: span tap 0 to tap 4 in band b at vctrl v, and the
  // half period that the loop would lock to there
  function automatic real span_ps(input int b, input real v, input real period);
    return 4.0 * afe.u_line.cell_delay(b, v, period);
  endfunction

  // the loop sets the span to tap 0's high time, which the corrector holds
  // at T/2 + DCC_RESIDUAL_PS
  function automatic real half_at(input int b, input real v);
    real t;
    t = 2500.0;
    repeat (8) t = 2.0 * (span_ps(b, v, t) - dll_fit::DCC_RESIDUAL_PS);
    return t / 2.0;
  endfunction

  function automatic real f_of(input real half_ps);
    return 0.5e12 / half_ps;
  endfunction

  // vctrl at which band b's span is target_ps for the period t; 0 below
  // the band, 9.9 V above it
  function automatic real span_v(input int b, input real t, input real target_ps);
    real lo, hi, mid, d;
    lo = 0.0;
    hi = 3.0;
    if (span_ps(b, lo, t) > target_ps) return 0.0;
    while (hi - lo > 1.0e-7) begin
      mid = 0.5 * (lo + hi);
      d   = span_ps(b, mid, t);
      if (d > 0.0 && d < target_ps) lo = mid;
      else hi = mid;
    end
    if (span_ps(b, hi, t) < 0.0) return 9.9;
    return 0.5 * (lo + hi);
  endfunction

  // vctrl of band b's lock point at f
  function automatic real lock_v(input int b, input real f);
    return span_v(b, 1.0e12 / f, 0.5e12 / f + dll_fit::DCC_RESIDUAL_PS);
  endfunction

  // the band where the search from band b0 ends at f, by the sequencer's
  // rule on the model's lock points, or -1 for FAIL; search_margin_v is the
  // closest that a lock point came to a threshold it was judged by
  real search_margin_v;

  function automatic int search_end(input int b0, input real f);
    int b, dir;
    real v, hi, lo;
    b   = b0;
    dir = 0;
    search_margin_v = 1.0;
    lo  = afe.v_lo - afe.win_lo_offset_v;
    while (1) begin
      v  = lock_v(b, f);
      hi = (b == 7) ? afe.v_hi + afe.win_hi_offset_v : afe.v_hm + afe.win_hm_offset_v;
      if (distance(v, hi) < search_margin_v) search_margin_v = distance(v, hi);
      if (distance(v, lo) < search_margin_v) search_margin_v = distance(v, lo);
      if (v > hi) begin
        if (b == 7 || dir < 0) return -1;
        b++;
        dir = 1;
      end else if (v < lo) begin
        if (b == 0 || dir > 0) return -1;
        b--;
        dir = -1;
      end else return b;
    end
  endfunction

  // the first reference from f0 towards f1 whose search ends in a band,
  // every lock point on the way at least min_v from its threshold
  int clear_steps = 20;

  function automatic real clear_ref(input int b0, input real f0, input real f1, input real min_v);
    real f;
    for (int k = 0; k <= clear_steps; k++) begin
      f = f0 + (f1 - f0) * k / real'(clear_steps);
      if (search_end(b0, f) >= 0 && search_margin_v >= min_v) return f;
    end
    return f0;
  endfunction

  // band b whose frequency for vctrl v lies nearest 350 MHz
  function automatic int band_near(input real v, input int top);
    int best;
    real d, dbest;
    best  = 0;
    dbest = 1.0e30;
    for (int b = 0; b <= top; b++) begin
      d = f_of(half_at(b, v)) - 350.0e6;
      if (d < 0.0) d = -d;
      if (d < dbest) begin
        dbest = d;
        best  = b;
      end
    end
    return best;
  endfunction

  // register port and waits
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
    #100.0;
    d = cfg_rdata;
  endtask

  // status after the word has crossed: {band, ref_lost, lol, fail, lock}
  task automatic status(output logic [7:0] d);
    #(4.0 * t_ctl);
    repeat (6) @(posedge cfg_clk);
    cfg_read(3'd2, d);
  endtask

  task automatic wait_lock(input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if (lock) begin
        waited = i;
        #1.0;
        return;
      end
    end
  endtask

  task automatic wait_fail(input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if (fail) begin
        waited = i;
        #1.0;
        return;
      end
    end
  endtask

  task automatic wait_pi(input int c, input int n, output int waited);
    waited = -1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      if ({sela, selb, w} == pi_map(c)) begin waited = i; return; end
    end
  endtask

  real t_release = 0.0;

  task automatic do_reset();
    auto_on = 1'b0;
    rst_n   = 1'b0;
    #(3.0 * t_ctl + 3.0 * t_cfg);
    @(negedge clk_ctl);
    rst_n     = 1'b1;
    t_release = $realtime;
    repeat (3) @(posedge cfg_clk);
  endtask

  // automatic mode from reset, the search starting in band b
  task automatic auto_start(input logic [2:0] b);
    do_reset();
    if (b != 3'd0) begin
      cfg_write(3'd3, 8'(b));
      cfg_write(3'd1, 8'b001);
      t_release = $realtime;
      ctl_cycles(20);
    end
    auto_on = 1'b1;
  endtask

  task automatic restart_auto();
    cfg_write(3'd1, 8'b001);
    for (int i = 0; i < 200 && !(hold && !fail); i++) @(negedge clk_ctl);
    check(hold && !fail, "restart: HOLD");
  endtask

  // hold and pfd_rst in reset; HOLD for 16 cycles after the sequencer's reset
  // leaves (2 clk_ctl edges after rst_n); pfd_rst 2 cycles more
  task automatic case_reset();
    int e, e_hold, e_pfd;
    rst_n = 1'b0;
    #(4.0 * t_ctl);
    check(hold && pfd_rst, "hold and pfd_rst high in reset");
    check(!lock && !fail && !lol, "lock, fail and lol low in reset");
    @(negedge clk_ctl);
    rst_n = 1'b1;
    e = 0;
    while (hold && e < 100) begin @(posedge clk_ctl); #100.0; e++; end
    e_hold = e;
    check(trim == 5'd16, "trim 16 after HOLD");
    while (pfd_rst && e < 100) begin @(posedge clk_ctl); #100.0; e++; end
    e_pfd = e;
    check(e_hold == 18, $sformatf("hold fell at edge %0d after reset, want 18 (2 + 16)", e_hold));
    check(e_pfd - e_hold == 2, $sformatf("pfd_rst fell %0d edges after hold, want 2", e_pfd - e_hold));
    check(band == 3'd0 && !lock, "band 0, lock 0 after HOLD");
    mon_on = 1'b1;
  endtask

  task automatic case_restart();
    int e;
    cfg_write(3'd3, 8'd5);
    cfg_write(3'd1, 8'b001);
    for (int i = 0; i < 200 && !(hold && !fail && band == 3'd5); i++) @(posedge clk_ctl) #100.0;
    check(band == 3'd5, "restart: HOLD takes band from register 3");
    check(trim == 5'd16, "restart: HOLD sets trim 16");
    e = 0;
    while (hold && e < 200) begin @(posedge clk_ctl); #100.0; e++; end
    check(e == 16 || e == 15, $sformatf("restart HOLD lasted %0d more cycles, want 15 to 16", e));
    cfg_write(3'd3, 8'd0);
  endtask

  task automatic case_manual();
    int e_h, e_p, b, waited;
    logic [7:0] d;
    cfg_write(3'd3, 8'd3);
    cfg_write(3'd4, 8'd21);
    cfg_write(3'd1, 8'b110);
    for (int i = 0; i < 200 && !(hold && band == 3'd3); i++) @(posedge clk_ctl) #100.0;
    ctl_cycles(2); #100.0;
    check(band == 3'd3 && trim == 5'd21, $sformatf("manual band %0d trim %0d, want 3, 21", band, trim));
    check(pfd_rst, "manual hold: pfd_rst high");
    cfg_read(3'd1, d); check(d == 8'b110, $sformatf("control reads %b", d));
    cfg_read(3'd3, d); check(d == 8'd3, "band reads 3");
    cfg_read(3'd4, d); check(d == 8'd21, "trim reads 21 in manual mode");
    for (int a = 5; a < 8; a++) begin
      cfg_write(3'(a), 8'hFF);
      cfg_read(3'(a), d); check(d == 8'd0, $sformatf("address %0d reads %h", a, d));
    end
    cfg_read(3'd3, d); check(d == 8'd3, "band unchanged by writes to 5..7");
    cfg_read(3'd1, d); check(d == 8'b110, "control unchanged by writes to 5..7");
    cfg_write(3'd1, 8'b010);
    e_h = 0;
    while (hold && e_h < 200) begin @(posedge clk_ctl); #100.0; e_h++; end
    e_p = 0;
    while (pfd_rst && e_p < 200) begin @(posedge clk_ctl); #100.0; e_p++; end
    check(e_p == 2, $sformatf("manual: pfd_rst fell %0d cycles after hold, want 2", e_p));
    cfg_write(3'd4, 8'd16);
    cfg_write(3'd3, 8'd6);
    ctl_cycles(12); #100.0;
    check(band == 3'd6 && trim == 5'd16 && !hold, "manual band and trim follow writes, hold stays 0");

    // back to automatic: HOLD 16 cycles, then lock in the band where the
    // search ends, so that no band move holds the line when manual mode is
    // entered below
    b = search_end(0, afe.fref_hz);
    check(b >= 0, $sformatf("manual: the search at %0.1f MHz ends in FAIL", afe.fref_hz * 1.0e-6));
    cfg_write(3'd3, 8'((b < 0) ? 0 : b));
    cfg_write(3'd1, 8'b000);
    for (int i = 0; i < 200 && !hold; i++) @(posedge clk_ctl) #100.0;
    check(trim == 5'd16, "leaving manual: trim 16 in HOLD");
    e_h = 0;
    while (hold && e_h < 200) begin @(posedge clk_ctl); #100.0; e_h++; end
    check(e_h == 15 || e_h == 16, $sformatf("leaving manual: HOLD %0d more cycles", e_h));
    wait_lock(3000, waited);
    check(waited >= 0 && !hold, $sformatf("leaving manual: lock in band %0d", band));

    // entering manual mode with hold 0, and a restart in it, arm the PFD
    cfg_write(3'd1, 8'b010);
    for (int i = 0; i < 200 && !pfd_rst; i++) @(posedge clk_ctl) #100.0;
    check(!hold, "entering manual with hold 0: hold stays 0");
    e_p = 0;
    while (pfd_rst && e_p < 200) begin @(posedge clk_ctl); #100.0; e_p++; end
    check(e_p == 2, $sformatf("entering manual: pfd_rst %0d cycles, want 2", e_p));
    cfg_write(3'd1, 8'b011);
    cfg_read(3'd1, d); check(d == 8'b011, $sformatf("restart pending: control reads %b", d));
    for (int i = 0; i < 200 && !pfd_rst; i++) @(posedge clk_ctl) #100.0;
    e_p = 0;
    while (pfd_rst && e_p < 200) begin @(posedge clk_ctl); #100.0; e_p++; end
    check(e_p == 2, "restart in manual: pfd_rst 2 cycles");
    for (int i = 0; i < 8 && d[0]; i++) cfg_read(3'd1, d);
    check(d == 8'b010, $sformatf("restart bit self-clears: control reads %b", d));
  endtask

  // interpolator: 0 to 5 one LSB a cycle; from every code, steps across
  // one LSB, a segment, nearly half the circle and exactly half
  task automatic case_pi();
    int waited, from, to, span, limit, first, last, seen;
    int steps[7] = '{1, -1, 8, -8, 31, -31, 32};
    logic [7:0] d;
    cfg_write(3'd0, 8'd0);
    wait_pi(0, 200, waited);
    check(waited >= 0, "PI rests at 0");
    ctl_cycles(4);
    cfg_write(3'd0, 8'd5);
    cfg_read(3'd0, d); check(d == 8'd5, "PI code reads 5");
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
    from = 5;
    for (int a = 0; a < 64; a++)
      foreach (steps[k]) begin
        for (int leg = 0; leg < 2; leg++) begin
          to = (leg == 0) ? a : (a + steps[k] + 64) % 64;
          if (to == from) continue;
          cfg_write(3'd0, 8'(to));
          span = (to - from + 64) % 64;
          if (span >= 32) span = 64 - span;
          limit = 14 + span + span / 8 + 2 + int'(4.0 * t_cfg / t_ctl);
          wait_pi(to, limit, waited);
          check(waited >= 0, $sformatf("PI %0d -> %0d not reached in %0d cycles", from, to, limit));
          from = to;
        end
      end
    for (int k = 0; k < 100; k++) begin
      cfg_write(3'd0, 8'($urandom_range(63)));
      repeat ($urandom_range(6)) @(negedge cfg_clk);
    end
    cfg_write(3'd0, 8'd40);
    wait_pi(40, 80, waited);
    check(waited >= 0, "PI settles after moving targets");
  endtask

  // writes crossing at swept cfg_clk periods and phases, back to back
  task automatic case_cdc();
    real periods[6] = '{40000.0, 20000.0, 5000.0, 13700.0, 7300.0, 31100.0};
    logic [7:0] d;
    int waited;
    cfg_write(3'd1, 8'b110);
    foreach (periods[i]) begin
      for (int ph = 0; ph < 4; ph++) begin
        t_cfg = periods[i];
        #(t_ctl * (0.13 + 0.29 * ph));
        for (int k = 0; k < 4; k++) begin
          logic [2:0] b;
          logic [4:0] t;
          b = 3'($urandom);
          t = 5'($urandom);
          cfg_write(3'd3, 8'(b));
          cfg_write(3'd4, 8'(t));
          cfg_write(3'd0, 8'(b * 8 + 3));
          ctl_cycles(8 + int'(4.0 * t_cfg / t_ctl));
          #100.0;
          check(band == b && trim == t, $sformatf("cfg %.1f ns: band %0d trim %0d, want %0d %0d",
                                                  t_cfg * 1.0e-3, band, trim, b, t));
          cfg_read(3'd4, d);
          check(d == 8'(t), "trim reads back");
          wait_pi(b * 8 + 3, 80, waited);
          check(waited >= 0, "PI code crossed intact");
        end
      end
    end
    t_cfg = 40000.0;
    cfg_write(3'd3, 8'd0);
    cfg_write(3'd1, 8'b000);
  endtask

  // the arbiter's input without its noise, feedback after reference less
  // its null (late when positive)
  real skew_sum = 0.0;
  int  skew_n   = 0;
  always @(posedge afe.u_bbpd.both) begin
    #1.0;
    skew_sum += afe.u_bbpd.fb_ps - afe.u_bbpd.ref_ps - dll_fit::BBPD_NULL_PS;
    skew_n++;
  end

  // the trim step (ps) from code t at vctrl v by the model's pump: the up
  // pulse that balances the down pulse of one reset time, at t and t + 1
  function automatic real up_current(input int t, input real v);
    return dll_fit::PUMP_K * (dll_fit::PUMP_IUP0 + t * dll_fit::PUMP_IUP_LSB) *
           (1.0 + dll_fit::PUMP_IUP_SLOPE * (v - dll_fit::PUMP_V_REF));
  endfunction

  function automatic real trim_step(input int t, input real v);
    real i_dn;
    i_dn = dll_fit::PUMP_K * dll_fit::PUMP_IDN * (1.0 + dll_fit::PUMP_IDN_SLOPE * (v - dll_fit::PUMP_V_REF));
    return dll_fit::PFD_RESET_PS * i_dn * (1.0 / up_current(t, v) - 1.0 / up_current(t + 1, v));
  endfunction

  // the calibrated trim nulls the arbiter: over 512 cycles after lock the
  // trim stays within 2 codes of its calibrated value, and the arbiter's
  // noiseless input over the last 256 lies within a step on the side that
  // is not late. The estimated step is taken 1.2 times, and the arbiter's
  // noise is allowed either way.
  task automatic check_calibration(input string name);
    int t0, tmin, tmax;
    real s, step;
    t0 = trim;
    tmin = t0;
    tmax = t0;
    for (int i = 0; i < 256; i++) begin
      @(negedge clk_ctl);
      if (trim < tmin) tmin = trim;
      if (trim > tmax) tmax = trim;
    end
    skew_sum = 0.0;
    skew_n   = 0;
    for (int i = 0; i < 256; i++) begin
      @(negedge clk_ctl);
      if (trim < tmin) tmin = trim;
      if (trim > tmax) tmax = trim;
    end
    s = (skew_n > 0) ? skew_sum / skew_n : 1.0e9;
    step = trim_step(t0, afe.vctrl);
    check(lock && !lol, {name, ": lock kept after calibration"});
    check(tmin >= t0 - 2 && tmax <= t0 + 2,
          $sformatf("%s: trim %0d tracked to %0d..%0d after calibration", name, t0, tmin, tmax));
    check(s > -1.2 * step - sigma && s < sigma,
          $sformatf("%s: arbiter input %0.2f ps after lock, step %0.2f ps", name, s, step));
  endtask

  // lock from reset at f; window, lock time, status and calibration
  task automatic lock_case(input string name, input real f, input logic [2:0] b0,
                           input int want_band, input real limit_us);
    int waited;
    real t_us;
    logic [7:0] d;
    set_ref(f);
    auto_start(b0);
    wait_lock(3000, waited);
    t_us = ($realtime - t_release) * 1.0e-6;
    trim_lock = trim;
    check(waited >= 0, {name, ": no lock"});
    $display("info %s: %s lock in %0.2f us, band %0d trim %0d vctrl %0.4f V", corner, name, t_us,
             band, trim, afe.vctrl);
    check(t_us < limit_us, $sformatf("%s: lock in %0.2f us, limit %0.1f us", name, t_us, limit_us));
    check(want_band < 0 || band == 3'(want_band),
          $sformatf("%s: locked in band %0d, want %0d", name, band, want_band));
    check(afe.vctrl > afe.v_lo && afe.vctrl < afe.v_hi,
          $sformatf("%s: vctrl %0.4f V outside the window", name, afe.vctrl));
    check(!fail && !lol, {name, ": fail or lol set"});
    status(d);
    check(d == {1'b0, band, 4'b0001}, $sformatf("%s: status reads %b", name, d));
    check_calibration(name);
  endtask

  task automatic case_lock();
    lock_case("400 MHz", 400.0e6, 3'd0, -1, 10.0);
    lock_case("300 MHz", 300.0e6, 3'd0, -1, 10.0);
  endtask

  // review R4: started in band b + 1 with the reference below its V_lo, the
  // search moves down to band b
  task automatic case_search_down();
    int b;
    real lo, lo1, hm, half;
    logic [7:0] d;
    b = band_near(afe.v_lo, 6);
    lo   = half_at(b, afe.v_lo);
    lo1  = half_at(b + 1, afe.v_lo);
    hm   = half_at(b, afe.v_hm);
    half = lo + 0.5 * (((lo1 < hm) ? lo1 : hm) - lo);
    $display("info %s: search down from band %0d at %0.1f MHz", corner, b + 1, f_of(half) * 1.0e-6);
    lock_case("search down", f_of(half), 3'(b + 1), b, 10.0);
  endtask

  // offsets within the trim's reach lock with the arbiter nulled; beyond it
  // the search ends flagged as failed, from TRIM, with the trim at an end
  task automatic cal_fail_case(input real off);
    int waited;
    logic [7:0] d;
    afe.offset_ps = off;
    set_ref(f_mid);
    auto_start(3'(b_mid));
    wait_fail(3000, waited);
    check(waited >= 0, $sformatf("offset %0.0f ps: no FAIL", off));
    check(fail_from == 3, $sformatf("offset %0.0f ps: FAIL from state %0d, want TRIM", off, fail_from));
    check(trim <= 5'd1 || trim >= 5'd30, $sformatf("offset %0.0f ps: trim %0d not at an end", off, trim));
    ctl_cycles(50);
    check(fail && hold && !lock, $sformatf("offset %0.0f ps: FAIL does not stay", off));
    status(d);
    check(d[1] && !d[0], $sformatf("offset %0.0f ps: status reads %b", off, d));
    $display("info %s: offset %0.0f ps ends in FAIL, trim %0d", corner, off, trim);
    afe.offset_ps = 0.0;
  endtask

  // the trim's reach from the codes that calibration picks at -30 and +30 ps;
  // twice that is beyond it either way (the reach is wider on the side where
  // the up current falls)
  task automatic case_calibration();
    int b, t_minus, t_plus;
    real vmid;
    vmid  = 0.5 * (afe.v_lo + afe.v_hm);
    b     = band_near(vmid, 6);
    f_mid = f_of(half_at(b, vmid));
    b_mid = b;
    afe.offset_ps = -30.0;
    lock_case("offset -30 ps", f_mid, 3'(b), b, 10.0);
    t_minus = trim_lock;
    afe.offset_ps = 30.0;
    lock_case("offset +30 ps", f_mid, 3'(b), b, 10.0);
    t_plus = trim_lock;
    afe.offset_ps = 0.0;
    check(t_plus != t_minus, $sformatf("calibration: trim %0d at both offsets", trim));
    if (t_plus != t_minus) begin
      reach_ps = 16.0 * 60.0 / real'(t_plus > t_minus ? t_plus - t_minus : t_minus - t_plus);
      off_beyond = 2.0 * reach_ps;
    end
    $display("info %s: trim %0d at -30 ps, %0d at +30 ps: reach about %0.0f ps", corner, t_minus,
             t_plus, reach_ps);
    cal_fail_case(off_beyond);
    cal_fail_case(-off_beyond);
  endtask

  // out of range: too slow, too fast, a harmonic; each ends flagged
  int out_of_range_ok = 1;

  task automatic fail_case(input string name, input int want_band);
    int waited, locks;
    logic [7:0] d;
    locks = lock_rises;
    wait_fail(6000, waited);
    check(waited >= 0, {name, ": no FAIL"});
    check(want_band < 0 || band == 3'(want_band),
          $sformatf("%s: failed in band %0d, want %0d", name, band, want_band));
    check(lock_rises == locks, $sformatf("%s: locked on the way", name));
    ctl_cycles(100);
    check(fail && hold && !lock, {name, ": FAIL does not stay"});
    status(d);
    check(d[1] && !d[0], $sformatf("%s: status reads %b", name, d));
    $display("info %s: %s ends in FAIL in band %0d after %0.2f us", corner, name, band,
             ($realtime - t_release) * 1.0e-6);
    if (!(waited >= 0 && fail && d[1] && lock_rises == locks)) out_of_range_ok = 0;
  endtask

  task automatic case_out_of_range();
    real hold0, lo0, hi7, t, v3;
    int waited, rejects;

    // too slow: T/2 beyond band 7 at V_hi
    hi7 = half_at(7, afe.v_hi);
    set_ref(0.85 * f_of(hi7));
    auto_start(3'd0);
    fail_case($sformatf("too slow (%0.0f MHz)", afe.fref_hz * 1.0e-6), 7);

    // too fast: T/2 below band 0 at V_lo, T above the span at V_hold
    hold0 = span_ps(0, afe.v_hold, 2.0 * half_at(0, afe.v_lo));
    lo0   = half_at(0, afe.v_lo);
    t     = 0.5 * (hold0 + 2.0 * lo0);
    set_ref(1.0e12 / t);
    auto_start(3'd0);
    fail_case($sformatf("too fast (%0.0f MHz)", afe.fref_hz * 1.0e-6), 0);

    // a harmonic: locked mid-window, the reference moves to three times its
    // frequency, so the span stays near 3T/2; the false-lock samplers must
    // reject it. Until the corrector has followed, tap 0's high time and
    // with it the span move by the reference's duty error over the new
    // period, so the band is checked to hold that span inside the window.
    set_ref(f_mid);
    auto_start(3'(b_mid));
    wait_lock(3000, waited);
    check(waited >= 0, "harmonic: lock before the change");
    t = 1.0e12 / (3.0 * f_mid);
    v3 = span_v(band, t, (afe.ref_duty + 1.0) * t + afe.u_dcc.correction_ps);
    check(v3 > afe.v_lo && v3 < afe.v_hm,
          $sformatf("harmonic: band %0d holds the span at %0.4f V, outside V_lo to V_hm", band, v3));
    rejects = fl_rejects;
    set_ref(3.0 * f_mid);
    fail_case($sformatf("harmonic (%0.0f MHz)", afe.fref_hz * 1.0e-6), -1);
    check(fl_rejects > rejects, $sformatf("harmonic: %0d false-lock rejections", fl_rejects - rejects));
    $display("info %s: harmonic: %0d false-lock rejections", corner, fl_rejects - rejects);

    // restart after FAIL with a good reference
    set_ref(f_mid);
    restart_auto();
    check(!fail, "restart clears fail");
    wait_lock(3000, waited);
    check(waited >= 0 && !fail, "restart after FAIL: lock");
  endtask

  // false-lock readings forced for n passes (a sampler upset): one pass
  // retries in the same band, two move the search up a band
  task automatic false_lock_case(input int n);
    int waited, b;
    set_ref(f_mid);
    auto_start(3'(b_mid));
    b = b_mid;
    for (int pass = 0; pass < n; pass++) begin
      for (int i = 0; i < 3000 && int'(dut.u_seq.state_q) != 2; i++) @(negedge clk_ctl);
      check(int'(dut.u_seq.state_q) == 2 && band == 3'(b),
            $sformatf("false lock %0d of %0d: FALSE-LOCK reached in band %0d", pass + 1, n, band));
      force fl = 3'b010;
      for (int i = 0; i < 100 && int'(dut.u_seq.state_q) == 2; i++) @(negedge clk_ctl);
      release fl;
      check(hold && int'(dut.u_seq.state_q) == 0, $sformatf("false lock %0d of %0d: HOLD", pass + 1, n));
    end
    wait_lock(1000, waited);
    check(waited >= 0 && band == 3'(b + n - 1),
          $sformatf("%0d false locks: lock in band %0d, want %0d", n, band, b + n - 1));
  endtask

  // review R3: equal decisions never drop lock; the trim runs to its end
  // and back, locked mid-window so that the offset moves vctrl little
  task automatic case_constant();
    int waited, out;
    set_ref(f_mid);
    auto_start(3'(b_mid));
    wait_lock(3000, waited);
    check(waited >= 0, "constant decisions: lock");
    out = 0;
    afe.offset_ps = off_beyond;
    for (int i = 0; i < 10000; i++) begin @(negedge clk_ctl); if (!lock || lol) out++; end
    check(out == 0 && (trim == 5'd2 || trim == 5'd29),
          $sformatf("10,000 equal decisions: trim %0d, cycles out of lock %0d", trim, out));
    afe.offset_ps = 0.0;
    for (int i = 0; i < 2000; i++) begin @(negedge clk_ctl); if (!lock || lol) out++; end
    afe.offset_ps = -off_beyond;
    for (int i = 0; i < 10000; i++) begin @(negedge clk_ctl); if (!lock || lol) out++; end
    check(out == 0 && (trim == 5'd2 || trim == 5'd29),
          $sformatf("10,000 opposite decisions: trim %0d, cycles out of lock %0d", trim, out));
    afe.offset_ps = 0.0;
    for (int i = 0; i < 2000; i++) begin @(negedge clk_ctl); if (!lock || lol) out++; end
    check(out == 0, "decisions back: lock kept");
    $display("info %s: constant decisions at %0.0f ps: trim back to %0d, vctrl %0.4f V", corner,
             off_beyond, trim, afe.vctrl);
  endtask

  // loss of lock in LOCKED: the window crossed up and down. The references
  // are placed so that every lock point on the search's way lies 10 mV or
  // more from its threshold, and the bands it must end in come from the
  // model's lock points.
  task automatic case_lol();
    int waited, b, up, down;
    real vmid, f_up, f_down;
    logic [7:0] d;
    vmid = 0.5 * (afe.v_lo + afe.v_hm);
    b = band_near(vmid, 5);
    set_ref(f_of(half_at(b, vmid)));
    auto_start(3'(b));
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'(b), $sformatf("lol: lock in band %0d, want %0d", band, b));

    // above V_hi: lock lost, the search steps up
    f_up = clear_ref(b, f_of(1.02 * half_at(b, afe.v_hi)), f_of(1.3 * half_at(b, afe.v_hi)), 0.01);
    up   = search_end(b, f_up);
    check(up > b, $sformatf("lol: no reference found whose search from band %0d steps up", b));
    $display("info %s: lol: %0.1f MHz moves the lock from band %0d to %0d (%0.1f mV clear)", corner,
             f_up * 1.0e-6, b, up, search_margin_v * 1.0e3);
    set_ref(f_up);
    for (int i = 0; i < 300 && lock; i++) @(negedge clk_ctl);
    ctl_cycles(2);
    check(!lock && lol, "window above V_hi: lock lost, lol set");
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'(up), $sformatf("relock above: band %0d, want %0d", band, up));
    check(lol, "lol sticky after relock");
    status(d);
    check(d == {1'b0, 3'(up), 4'b0101}, $sformatf("status after relock: %b", d));

    // restart clears lol
    cfg_write(3'd3, 8'(up));
    restart_auto();
    wait_lock(3000, waited);
    check(waited >= 0 && !lol && band == 3'(up), "restart clears lol; lock");

    // below V_lo: lock lost, the search steps down
    f_down = clear_ref(up, f_of(0.98 * half_at(up, afe.v_lo)), f_of(0.8 * half_at(up, afe.v_lo)), 0.01);
    down   = search_end(up, f_down);
    check(down >= 0 && down < up,
          $sformatf("lol: no reference found whose search from band %0d steps down", up));
    set_ref(f_down);
    for (int i = 0; i < 300 && lock; i++) @(negedge clk_ctl);
    ctl_cycles(2);
    check(!lock && lol, "window below V_lo: lock lost");
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'(down), $sformatf("relock below: band %0d, want %0d", band, down));

    set_ref(f_of(half_at(b, vmid)));
    cfg_write(3'd3, 8'd0);
  endtask

  // the window crossed in FALSE-LOCK and in TRIM: back to ACQUIRE, then lock
  task automatic case_window_midway();
    int waited, seen, b;
    real f0;
    for (int st = 2; st <= 3; st++) begin
      f0 = f_mid;
      set_ref(f0);
      auto_start(3'd0);
      for (int i = 0; i < 3000 && int'(dut.u_seq.state_q) != st; i++) @(negedge clk_ctl);
      check(int'(dut.u_seq.state_q) == st, $sformatf("state %0d reached", st));
      b = band;
      repeat (3) @(negedge clk_ctl);
      set_ref(f_of(1.05 * half_at(b, afe.v_hi)));
      seen = 0;
      for (int i = 0; i < 200 && seen == 0; i++) begin
        @(negedge clk_ctl);
        if (int'(dut.u_seq.state_q) == 1) seen = 1;
      end
      check(seen == 1, $sformatf("window crossed in state %0d: back to ACQUIRE", st));
      set_ref(f0);
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("after the crossing in state %0d: lock", st));
    end
  endtask

  // review R12: the search steps up above the drift-margin threshold, and
  // LOCKED keeps lock up to V_hi. A model whose V_hm equals V_hi gets its
  // win_hm sampler offset 30 mV down to stand in for the margin.
  task automatic case_margin();
    int waited, b, want, out;
    real v_step, vmid, f;
    v_step = afe.v_hm;
    if (afe.v_hi - afe.v_hm < 1.0e-3) begin
      afe.win_hm_offset_v = -0.03;
      v_step = afe.v_hi - 0.03;
      $display("info %s: drift margin: the model's V_hm equals V_hi; win_hm offset -30 mV", corner);
    end
    vmid = 0.5 * (v_step + afe.v_hi);
    b = band_near(vmid, 6);
    f = clear_ref(b, f_of(half_at(b, vmid)), f_of(half_at(b, v_step + 0.2 * (afe.v_hi - v_step))),
                  0.008);
    want = search_end(b, f);
    check(want > b, $sformatf("margin: no reference found whose search from band %0d steps up", b));
    $display("info %s: drift margin: band %0d at %0.4f V, search ends in band %0d at %0.4f V", corner,
             b, lock_v(b, f), want, lock_v(want, f));
    set_ref(f);
    auto_start(3'(b));
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'(want),
          $sformatf("margin: locked in band %0d, want %0d", band, want));
    set_ref(f_of(half_at(want, vmid)));
    out = 0;
    for (int i = 0; i < 600; i++) begin @(negedge clk_ctl); if (!lock || lol) out++; end
    check(out == 0 && afe.vctrl > v_step,
          $sformatf("margin: vctrl %0.4f V in LOCKED, %0d cycles out of lock", afe.vctrl, out));

    // band 7 has no band above: a lock point between the margin and V_hi locks there
    set_ref(f_of(half_at(7, vmid)));
    auto_start(3'd7);
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'd7 && !fail,
          $sformatf("margin: band 7 at %0.4f V: lock %b fail %b band %0d", vmid, lock, fail, band));
    afe.win_hm_offset_v = 0.0;
  endtask

  // reference lost (R7, R11, R17) with cfg_clk slow and fast against clk_ctl
  task automatic case_watchdog();
    real ratios[4] = '{2.0, 4.0, 1.0 / 2.3, 1.0 / 4.0};
    int waited, lost;
    real dcc0, dcc_back;
    logic [7:0] d;
    foreach (ratios[i]) begin
      set_ref(400.0e6);
      t_cfg = t_ctl * ratios[i];
      auto_start(3'd0);
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: lock", ratios[i]));
      lost = 0;
      for (int k = 0; k < 3000; k++) begin @(negedge clk_ctl); if (dut.ref_lost || !lock) lost++; end
      check(lost == 0, $sformatf("cfg/ctl %.2f: ref_lost or lock loss while running (%0d)", ratios[i], lost));

      // held high for 200 cfg_clk cycles
      dcc0 = afe.u_dcc.correction_ps;
      afe.ref_lost_level = 1'b1;
      afe.ref_on = 1'b0;
      repeat (60) @(posedge cfg_clk);
      #100.0;
      check(dut.ref_lost, $sformatf("cfg/ctl %.2f: ref_lost not set", ratios[i]));
      check(!lock && lol && hold && pfd_rst, $sformatf("cfg/ctl %.2f: in outage lock %b lol %b hold %b",
                                                       ratios[i], lock, lol, hold));
      status(d);
      check(d[3] && d[2] && !d[0], $sformatf("cfg/ctl %.2f: status in outage %b", ratios[i], d));
      repeat (140) @(posedge cfg_clk);
      afe.ref_on = 1'b1;
      #(dll_fit::DCC_RELEASE_NS * 1.0e3 - 1.0);
      dcc_back = afe.u_dcc.correction_ps;
      check(distance(dcc_back, dcc0) < 0.01,
            $sformatf("cfg/ctl %.2f: R17: corrector %0.3f ps before the outage, %0.3f ps at its release",
                      ratios[i], dcc0, dcc_back));
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: relock after outage", ratios[i]));
      check(!dut.ref_lost && lol, $sformatf("cfg/ctl %.2f: after outage ref_lost %b lol %b",
                                            ratios[i], dut.ref_lost, lol));
      status(d);
      check(!d[3] && d[2] && d[0], $sformatf("cfg/ctl %.2f: status after outage %b", ratios[i], d));

      // a short outage, 40 clk_ctl cycles held low: relock whether the
      // watchdog saw it or not
      afe.ref_lost_level = 1'b0;
      afe.ref_on = 1'b0;
      #(40.0 * t_ctl);
      afe.ref_on = 1'b1;
      wait_lock(3000, waited);
      check(waited >= 0, $sformatf("cfg/ctl %.2f: relock after a short outage", ratios[i]));
      $display("info %s: cfg/ctl %.2f: corrector %0.2f ps before the outages, %0.2f ps after",
               corner, ratios[i], dcc0, afe.u_dcc.correction_ps);
    end
    t_cfg = 40000.0;
    afe.ref_lost_level = 1'b1;
  endtask

  // review R17: the reference held high and held low, for less than the
  // watchdog's response (16 cfg_clk cycles) and for more (100), from lock
  // with the corrector at its rest. The corrector's missing-edge timer
  // freezes it through either, so lock never reads 1 with the corrector off
  // its rest; a long outage is also seen by the watchdog and searched again.
  task automatic outage(input logic level, input int n);
    int waited, seen_lost, wrong, dropped;
    real c0, c_far, t_ret, t_lock;
    string what;
    what = $sformatf("outage held %s for %0d cfg_clk cycles", level ? "high" : "low", n);
    ctl_cycles(200);
    check(lock, {what, ": locked before"});
    afe.u_dcc.correction_ps = (0.5 - afe.ref_duty) * 1.0e12 / afe.fref_hz + dll_fit::DCC_RESIDUAL_PS;
    ctl_cycles(50);
    c0 = afe.u_dcc.correction_ps;
    afe.ref_lost_level = level;
    afe.ref_on = 1'b0;
    seen_lost = 0;
    repeat (n) begin @(posedge cfg_clk); #1.0; if (dut.ref_lost) seen_lost = 1; end
    afe.ref_on = 1'b1;
    t_ret = $realtime;

    // relock, then 2000 cycles locked; the corrector's largest offset from
    // its rest over both
    wrong   = 0;
    dropped = 0;
    c_far   = c0;
    t_lock  = -1.0;
    for (int k = 0; k < 3000 + 2000; k++) begin
      @(negedge clk_ctl);
      if (dut.ref_lost) seen_lost = 1;
      if (distance(afe.u_dcc.correction_ps, c0) > distance(c_far, c0)) c_far = afe.u_dcc.correction_ps;
      if (lock && distance(afe.u_dcc.correction_ps, c0) > 10.0) wrong++;
      if (t_lock >= 0.0 && (!lock || hold)) dropped++;
      if (lock && t_lock < 0.0) t_lock = $realtime;
      if (t_lock < 0.0 && k == 3000 - 1) break;
      if (t_lock >= 0.0 && $realtime - t_lock >= 2000.0 * t_ctl) break;
    end
    check(t_lock >= 0.0, {what, ": no relock"});
    check(seen_lost == (n >= 32), $sformatf("%s: ref_lost %0d", what, seen_lost));
    check(lock && !hold && dropped == 0,
          $sformatf("%s: %0d cycles out of lock after the relock", what, dropped));
    check(distance(c_far, c0) < 1.0 && wrong == 0,
          $sformatf("%s: R17: corrector %0.2f ps from its rest at most, lock read 1 for %0d cycles over 10 ps off",
                    what, c_far - c0, wrong));
    $display("info %s: %s: ref_lost %0d, relock %0.2f us after the return, corrector at rest %0.2f ps, largest offset from it %0.3f ps",
             corner, what, seen_lost, (t_lock - t_ret) * 1.0e-6, c0, distance(c_far, c0));
  endtask

  task automatic case_outage();
    int waited;
    set_ref(400.0e6);
    auto_start(3'd0);
    wait_lock(3000, waited);
    check(waited >= 0, "outage: lock");
    outage(1'b1, 16);
    outage(1'b1, 100);
    outage(1'b0, 16);
    outage(1'b0, 100);
    afe.ref_lost_level = 1'b1;
  endtask

  // review R21: in LOCKED a residual of half a step leaves the trim still,
  // and a steady drift either way is followed. A move against the last one
  // waits REVERSE_DECISIONS decisions at the least (255 runs of 32).
  localparam int REVERSE_DECISIONS = 255 * 32;

  task automatic skew_mean(input int n, output real s);
    skew_sum = 0.0;
    skew_n   = 0;
    ctl_cycles(n);
    s = (skew_n > 0) ? skew_sum / skew_n : 1.0e9;
  endtask

  // the mean skew with band b and trim t held in manual mode
  task automatic skew_at(input int b, input int t, output real s);
    cfg_write(3'd3, 8'(b));
    cfg_write(3'd4, 8'(t));
    cfg_write(3'd1, 8'b010);
    ctl_cycles(300);
    check(!hold && band == 3'(b) && trim == 5'(t),
          $sformatf("tracking: manual band %0d trim %0d, hold %b", band, trim, hold));
    skew_mean(256, s);
  endtask

  // trim moves over n cycles, the offset moved by rate_ps a cycle
  int last_down_cycle, first_up_cycle, moves;

  task automatic tracking_run(input int n, input real rate_ps, input int start, output int out);
    logic [4:0] trim_p;
    out = 0;
    trim_p = trim;
    for (int i = 0; i < n; i++) begin
      @(negedge clk_ctl);
      afe.offset_ps += rate_ps;
      if (!lock || lol) out++;
      if (trim != trim_p) begin
        moves++;
        if (trim < trim_p) last_down_cycle = start + i;
        else if (first_up_cycle < 0) first_up_cycle = start + i;
      end
      trim_p = trim;
    end
  endtask

  task automatic case_tracking();
    int waited, b, c, t_mid, out, o;
    real s0, s1, step, gain, off, s, target;
    set_ref(f_mid);
    afe.offset_ps = 0.0;
    auto_start(3'(b_mid));
    wait_lock(3000, waited);
    check(waited >= 0, "tracking: lock");
    b = band;
    c = trim;

    // the step at code c, and the skew's answer to the offset, in manual mode
    skew_at(b, c, s0);
    skew_at(b, c + 1, s1);
    step = s1 - s0;
    check(step > 0.5, $sformatf("tracking: trim step %0.2f ps from code %0d", step, c));
    if (step < 0.5) step = 0.5;
    afe.offset_ps = step;
    skew_at(b, c, s);
    gain = (s - s0) / step;
    check(distance(gain, 0.0) > 0.5, $sformatf("tracking: skew moves %0.2f ps a ps of offset", gain));
    if (distance(gain, 0.0) < 0.5) gain = -1.0;

    // half a step on the not-late side at code c, and c + 1 half a step late
    target = -0.5 * step;
    off = (target - s0) / gain;
    afe.offset_ps = off;
    skew_at(b, c, s);
    off = off + (target - s) / gain;
    afe.offset_ps = off;
    skew_at(b, c, s);
    check(distance(s, target) < 0.1 * step,
          $sformatf("tracking: skew %0.2f ps at code %0d, want %0.2f", s, c, target));

    // a new search with that offset, then 5000 cycles locked with no trim move
    cfg_write(3'd3, 8'(b));
    cfg_write(3'd1, 8'b000);
    ctl_cycles(20);
    wait_lock(3000, waited);
    check(waited >= 0 && band == 3'(b), $sformatf("tracking: relock in band %0d, want %0d", band, b));
    check(trim == 5'(c), $sformatf("tracking: calibration ends on code %0d, want %0d", trim, c));
    t_mid = trim;
    ctl_cycles(100);
    moves = 0;
    last_down_cycle = 0;
    first_up_cycle = -1;
    tracking_run(5000, 0.0, 0, out);
    skew_mean(64, s);
    check(moves == 0 && out == 0,
          $sformatf("tracking: residual %0.2f ps (step %0.2f ps): %0d trim moves in 5000 cycles, %0d out of lock",
                    s, step, moves, out));
    $display("info %s: tracking: step %0.2f ps (pump estimate %0.2f ps), offset %0.2f ps, residual %0.2f ps at code %0d: %0d trim moves in 5000 cycles",
             corner, step, trim_step(t_mid, afe.vctrl), off, s, t_mid, moves);

    // three steps of drift towards late over 3000 cycles: followed down
    // at once, the way of the calibration's last move
    moves = 0;
    tracking_run(3000, 3.0 * step / gain / 3000.0, 0, o);
    out = o;
    tracking_run(500, 0.0, 3000, o);
    out += o;
    skew_mean(256, s);
    check(trim <= 5'(t_mid - 2) && trim >= 5'(t_mid - 4) && distance(s, 0.0) < step && out == 0,
          $sformatf("tracking: 3 steps of drift late: trim %0d from %0d, residual %0.2f ps, %0d out of lock",
                    trim, t_mid, s, out));
    $display("info %s: tracking: 3 steps of drift late in 3000 cycles: trim %0d to %0d in %0d moves, residual %0.2f ps",
             corner, t_mid, trim, moves, s);
    t_mid = trim;

    // six steps towards early over 6000 cycles, then 4000 still: the first
    // move against the last one waits REVERSE_DECISIONS, then follows
    moves = 0;
    first_up_cycle = -1;
    tracking_run(6000, -6.0 * step / gain / 6000.0, 3756, o);
    out = o;
    tracking_run(4000, 0.0, 9756, o);
    out += o;
    skew_mean(256, s);
    check(trim >= 5'(t_mid + 5) && trim <= 5'(t_mid + 7) && distance(s, 0.0) < step && out == 0,
          $sformatf("tracking: 6 steps of drift early: trim %0d from %0d, residual %0.2f ps, %0d out of lock",
                    trim, t_mid, s, out));
    check(first_up_cycle - last_down_cycle >= REVERSE_DECISIONS,
          $sformatf("tracking: a move up %0d cycles after the last move down", first_up_cycle - last_down_cycle));
    $display("info %s: tracking: 6 steps of drift early in 6000 cycles: trim %0d to %0d in %0d moves, the first %0d cycles after the last move down, residual %0.2f ps",
             corner, t_mid, trim, moves, first_up_cycle - last_down_cycle, s);
    afe.offset_ps = 0.0;
  endtask

  // the cases
  string group = "all";

  initial begin
    void'($value$plusargs("group=%s", group));
    void'($value$plusargs("corner=%s", corner));
    afe.bbpd_sigma_ps = sigma;
    afe.seed = 7;
    set_ref(400.0e6);
    if (group == "all") begin
      case_reset();
      case_restart();
      case_manual();
      case_pi();
      case_cdc();
      case_lock();
      case_search_down();
      case_calibration();
      case_out_of_range();
      false_lock_case(1);
      false_lock_case(2);
      case_constant();
      case_lol();
      case_window_midway();
      case_margin();
      case_watchdog();
      case_outage();
      case_tracking();
    end else begin
      do_reset();
      mon_on = 1'b1;
      case_lock();
      case_calibration();
      case_out_of_range();
      case_outage();
      case_tracking();
    end
    $display("out_of_range_flagged = %0d", out_of_range_ok);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(50.0e9);
    $display("FAIL %s: bench ran past 50 ms of simulated time", corner);
    $fatal(1, "time-out");
  end
endmodule
