`timescale 1ps/1fs
module dll_div4_model (
  input  logic clk,
  output logic clk_ctl = 1'b0   // no edge at time 0
);
  import dll_fit::*;

  logic [1:0] count;

  initial count = 2'd0;

  always @(posedge clk) begin
    count   = count + 2'd1;
    if (count[1]) clk_ctl <= #(DIV4_DELAY_PS) 1'b1;
    else          clk_ctl <= #(DIV4_DELAY_PS) 1'b0;
  end
endmodule
