module dll_xfer #(
  parameter int           W    = 8,
  parameter logic [W-1:0] INIT = '0   // B's word (and A's held word) in reset
) (
  input  logic         a_clk,
  input  logic         a_rst_n,
  input  logic         a_load,      // send a_data (taken when !a_busy)
  input  logic [W-1:0] a_data,
  output logic         a_busy,
  input  logic         b_clk,
  input  logic         b_rst_n,
  output logic [W-1:0] b_data
);
  logic [W-1:0] held_q;   // A: the word in flight, stable until acknowledged
  logic         req_q;    // A: request toggle
  logic         ack_a;
  logic         req_b;
  logic         ack_q;    // B: acknowledge toggle

  // domain A
  assign a_busy = req_q ^ ack_a;

  always_ff @(posedge a_clk or negedge a_rst_n)
    if (!a_rst_n) begin
      held_q <= INIT;
      req_q  <= 1'b0;
    end else if (a_load && !a_busy) begin
      held_q <= a_data;
      req_q  <= ~req_q;
    end

  dll_sync2 u_ack (.clk(a_clk), .rst_n(a_rst_n), .d(ack_q), .q(ack_a));

  // domain B
  dll_sync2 u_req (.clk(b_clk), .rst_n(b_rst_n), .d(req_q), .q(req_b));

  always_ff @(posedge b_clk or negedge b_rst_n)
    if (!b_rst_n) begin
      b_data <= INIT;
      ack_q  <= 1'b0;
    end else if (req_b ^ ack_q) begin
      b_data <= held_q;     // stable: A holds it until ack_q comes back
      ack_q  <= req_b;
    end
endmodule
