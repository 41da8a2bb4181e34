module dll_watchdog #(
  parameter int TIMEOUT = 32       // cfg_clk cycles without a return
) (
  input  logic cfg_clk,
  input  logic cfg_rst_n,
  input  logic ctl_clk,
  input  logic ctl_rst_n,
  output logic ref_lost
);
  localparam int CW = $clog2(TIMEOUT + 1);

  logic          req_q;    // cfg_clk: request toggle
  logic          ret_ctl;  // clk_ctl: the request, returned
  logic          ret_cfg;
  logic [CW-1:0] cnt_q;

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
