`timescale 1ps/1fs
module dll_d2s_model #(
  parameter real DELAY_PS = 250.0
) (
  input  logic in,
  output logic out
);
  initial out = 1'b0;
  always @(posedge in) out <= #(DELAY_PS) 1'b1;
  always @(negedge in) out <= #(DELAY_PS) 1'b0;
endmodule
