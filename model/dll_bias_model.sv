`timescale 1ps/1fs
module dll_bias_model (
  output real v_lo,
  output real v_hi,
  output real v_hm,
  output real v_hold
);
  import dll_fit::*;

  assign v_lo   = BIAS_V_LO;
  assign v_hi   = BIAS_V_HI;
  assign v_hm   = BIAS_V_HM;
  assign v_hold = BIAS_V_HOLD;
endmodule
