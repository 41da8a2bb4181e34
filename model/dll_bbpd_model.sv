`timescale 1ps/1fs
module dll_bbpd_model #(
  parameter longint unsigned SALT = 64'h0b0b
) (
  input  logic    ref_in,
  input  logic    fb_in,
  input  real     sigma_ps,
  input  int      seed,
  output logic    late
);
  import dll_fit::*;
  import dll_model_pkg::*;

  real ref_ps, fb_ps, skew_ps;
  longint unsigned state;
  int seeded = -1;
  logic both;

  initial begin
    late   = 1'b0;
    ref_ps = 0.0;
    fb_ps  = 0.0;
  end

  assign both = ref_in & fb_in;

  always @(posedge ref_in) ref_ps = $realtime;
  always @(posedge fb_in)  fb_ps  = $realtime;

  // late = (t_fb - t_ref - null + sigma n > 0), captured when both are high
  always @(posedge both) begin
    #(BBPD_CAPTURE_PS);
    if (seed != seeded) begin
      state  = next_state(SALT ^ longint'(seed));
      seeded = seed;
    end
    skew_ps = fb_ps - ref_ps - BBPD_NULL_PS + sigma_ps * gauss(state);
    state   = next_state(next_state(state));
    late   <= skew_ps > 0.0;
  end
endmodule
