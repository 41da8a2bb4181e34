// dll_rst_sync: reset synchroniser. The reset asserts asynchronously (arst_n
// low clears both flops at once) and releases synchronously: rst_n rises on
// the second rising edge of clk after arst_n has risen.
module dll_rst_sync (
  input  logic clk,
  input  logic arst_n,   // asynchronous reset in, active low
  output logic rst_n     // reset for the clk domain, active low
);
  logic meta_q;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      meta_q <= 1'b0;
      rst_n  <= 1'b0;
    end else begin
      meta_q <= 1'b1;
      rst_n  <= meta_q;
    end
endmodule
