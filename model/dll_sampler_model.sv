`timescale 1ps/1fs
module dll_sampler_model #(
  parameter longint unsigned SALT = 64'h5a5a
) (
  input  logic clk,
  input  real  inp,
  input  real  inn,
  input  real  offset_v,
  input  real  sigma_v,
  input  int   seed,
  output logic q
);
  import dll_fit::*;
  import dll_model_pkg::*;

  localparam real GUARD_PS = 0.001;   // read inputs after the filter's update at this edge

  longint unsigned state;
  int seeded = -1;
  logic decision;

  initial q = 1'b0;

  // q = (inp - inn - offset + sigma n > 0)
  always @(posedge clk) begin
    #(GUARD_PS);
    if (seed != seeded) begin
      state  = next_state(SALT ^ longint'(seed));
      seeded = seed;
    end
    decision = inp - inn - offset_v + sigma_v * gauss(state) > 0.0;
    state    = next_state(next_state(state));
    if (decision) q <= #(SAMPLER_CQ_PS - GUARD_PS) 1'b1;
    else          q <= #(SAMPLER_CQ_PS - GUARD_PS) 1'b0;
  end
endmodule
