// dll_watchdog: reference-loss detector (review R7, second review case 1).
// The cfg_clk domain sends a request toggle; the clk_ctl domain returns it
// through two flops; the cfg_clk domain takes the return through two flops
// and sends the next toggle. ref_lost rises when a return is missing for
// TIMEOUT cfg_clk cycles, and falls when it comes back. No clk_ctl signal
// is sampled by cfg_clk as a free-running toggle, so a cfg_clk that is a
// sub-multiple of clk_ctl cannot alias it to a constant.
// A round trip takes 2 to 3 clk_ctl cycles and 3 cfg_clk cycles, so
// TIMEOUT must exceed 3 + 3 x f(cfg_clk) / f(clk_ctl): 32 holds for a
// cfg_clk up to 9 times clk_ctl.
// The return path (ctl_rst_n) is reset by rst_n alone, never by ref_lost,
// so it still answers while the sequencer is held in reset.
module dll_watchdog #(
  parameter int TIMEOUT = 32       // cfg_clk cycles without a return
) (
  input  logic cfg_clk,
  input  logic cfg_rst_n,
  input  logic ctl_clk,
  input  logic ctl_rst_n,
  output logic ref_lost            // cfg_clk domain, a flop
);
  localparam int CW = $clog2(TIMEOUT + 1);

  logic          req_q;    // cfg: request toggle
  logic          ret_ctl;  // clk_ctl: the request, returned
  logic          ret_cfg;  // cfg: the return, synchronised
  logic [CW-1:0] cnt_q;    // cfg: cycles waited

  dll_sync2 u_fwd (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(req_q),   .q(ret_ctl));
  dll_sync2 u_ret (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(ret_ctl), .q(ret_cfg));

  always_ff @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      req_q    <= 1'b0;
      cnt_q    <= '0;
      ref_lost <= 1'b0;
    end else if (ret_cfg == req_q) begin     // returned: send the next one
      req_q    <= ~req_q;
      cnt_q    <= '0;
      ref_lost <= 1'b0;
    end else if (cnt_q == CW'(TIMEOUT - 1)) begin
      ref_lost <= 1'b1;
    end else begin
      cnt_q <= cnt_q + 1'b1;
    end
endmodule
