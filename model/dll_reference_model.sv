`timescale 1ps/1fs
module dll_reference_model (
  input  real  fref_hz,
  input  logic on,
  input  logic lost_level,
  input  real  duty,
  input  real  phase_ps,
  output logic ref_in
);
  real period_ps, applied_ps, shift_ps;

  initial begin
    ref_in     = 1'b0;
    applied_ps = 0.0;
  end

  // a phase step moves the edges from the falling edge of the next pulse,
  // inside a high phase, where the detector sees it
  always begin
    if (!on) begin
      ref_in <= lost_level;
      wait (on);
    end
    period_ps  = 1.0e12 / fref_hz;
    shift_ps   = phase_ps - applied_ps;
    applied_ps = phase_ps;
    ref_in <= 1'b1;
    #(duty * period_ps + shift_ps);
    ref_in <= 1'b0;
    #((1.0 - duty) * period_ps);
  end
endmodule
