`timescale 1ps/1fs
// two divide-by-2 stages: clk_ctl is the second stage, DIV4_DELAY_PS after
// the clock edge that moves it; clk_ctl starts low with no edge at time 0
module dll_div4_model (
  input  logic clk,
  output logic clk_ctl = 1'b0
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
