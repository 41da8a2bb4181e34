`timescale 1ps/1fs
module tb_reset;
  logic       rst_n;
  logic       cfg_clk = 1'b0, cfg_we = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       clk_ctl, late, win_hi, win_lo, win_hm;
  logic [2:0] fl;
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

  // 33.3 MHz, unrelated to the reference
  always #(15013.0) cfg_clk = ~cfg_clk;

  int failures = 0;
  int checks   = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL reset test at %0.4f us: %s", $realtime * 1.0e-6, what);
    end
  endfunction

  function automatic logic [36:0] outputs();
    return {cfg_rdata, lol, fail, lock, w, selb, sela, trim, band, pfd_rst, hold};
  endfunction

  // every output known and driven at every clock edge, once power-up reset
  // has been asserted
  bit watch = 1'b0;
  string phase = "power-up";
  always @(clk_ctl or cfg_clk) if (watch) begin
    logic [36:0] now;
    #1.0;
    now = outputs();
    check(!$isunknown(now), $sformatf("%s: output unknown or floating: %b", phase, now));
  end

  task automatic all_addresses(input string when);
    logic [2:0] keep;
    keep = cfg_addr;
    for (int a = 0; a < 8; a++) begin
      cfg_addr = 3'(a);
      #1.0;
      check(!$isunknown(cfg_rdata), $sformatf("%s: cfg_rdata at address %0d reads %b", when, a, cfg_rdata));
    end
    cfg_addr = keep;
  endtask

  task automatic reset_values(input string when);
    #1.0;
    check(outputs() === {cfg_rdata, 3'b000, 8'h00, 4'b0001, 4'b0001, 5'd16, 3'd0, 2'b11},
          $sformatf("%s: outputs in reset %b", when, outputs()));
    all_addresses(when);
  endtask

  task automatic cfg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge cfg_clk);
    cfg_we    = 1'b1;
    cfg_addr  = a;
    cfg_wdata = d;
    @(negedge cfg_clk);
    cfg_we    = 1'b0;
  endtask

  task automatic wait_lock(input string when);
    int n;
    n = 0;
    while (!lock && n < 4000) begin @(negedge clk_ctl); n++; end
    check(lock === 1'b1, {when, ": no lock"});
  endtask

  initial begin
    afe.fref_hz = 400.0e6;

    // power-up: rst_n unknown, then asserted with the clocks running
    rst_n = 1'bx;
    #1000.0;
    rst_n = 1'b0;
    reset_values("power-up reset");
    watch = 1'b1;
    #2.0e6;
    reset_values("power-up reset, 2 us");
    #3917.0;
    rst_n = 1'b1;
    phase = "after power-up reset";
    wait_lock(phase);
    all_addresses(phase);

    // a write in flight and the interpolator moving
    phase = "reset while writing";
    cfg_write(3'd0, 8'd37);
    repeat (6) @(posedge clk_ctl);
    cfg_write(3'd3, 8'd2);
    #2711.0;
    rst_n = 1'b0;
    reset_values(phase);
    #3000.0;
    rst_n = 1'b1;
    phase = "after a short reset while writing";
    wait_lock(phase);
    all_addresses(phase);

    // locked, a reset of several cycles
    repeat (500) @(posedge clk_ctl);
    #1234.0;
    phase = "reset while locked";
    rst_n = 1'b0;
    reset_values(phase);
    #200.0e3;
    rst_n = 1'b1;
    phase = "after a reset while locked";
    wait_lock(phase);

    // the reference lost: reset with clk_ctl stopped, released before it
    // returns
    afe.ref_on = 1'b0;
    repeat (60) @(posedge cfg_clk);
    phase = "reset with the reference lost";
    rst_n = 1'b0;
    reset_values(phase);
    repeat (10) @(posedge cfg_clk);
    #777.0;
    rst_n = 1'b1;
    phase = "after a reset with the reference lost";
    repeat (60) @(posedge cfg_clk);
    all_addresses(phase);
    check(dut.ref_lost === 1'b1 && hold === 1'b1, "ref_lost and hold after a reset in an outage");
    afe.ref_on = 1'b1;
    wait_lock(phase);
    all_addresses(phase);

    watch = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5.0e9);
    $display("FAIL reset test: ran past 5 ms of simulated time");
    $fatal(1, "time-out");
  end
endmodule
