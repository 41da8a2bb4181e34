module dll_rst_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n     // released on the second clk edge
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
