// dll_sync2: two-flop synchroniser for single-bit signals (each bit is
// synchronised on its own: use it only for bits whose value may be taken
// one cycle apart, e.g. handshake toggles).
module dll_sync2 #(
  parameter int          W    = 1,
  parameter logic [W-1:0] INIT = '0   // value held in reset
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,           // from another clock domain
  output logic [W-1:0] q            // in the clk domain, two flops later
);
  logic [W-1:0] meta_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta_q <= INIT;
      q      <= INIT;
    end else begin
      meta_q <= d;
      q      <= meta_q;
    end
endmodule
