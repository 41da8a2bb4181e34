`timescale 1ps/1fs
module dll_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic [4:0] trim,
  input  real        vctrl,
  input  real        v_hold_in,
  output real        i_up,
  output real        i_dn,
  output real        g_hold,
  output real        v_hold,
  output real        v_clamp,
  output logic       change,
  output real        q_share,
  output logic       q_event
);
  import dll_fit::*;

  // K is the pulse current over the DC current: the steering gates break
  // before they make
  function automatic real up_current(input logic [4:0] code, input real v);
    return PUMP_K * (PUMP_IUP0 + code * PUMP_IUP_LSB) * (1.0 + PUMP_IUP_SLOPE * (v - PUMP_V_REF));
  endfunction

  function automatic real down_current(input real v);
    return PUMP_K * PUMP_IDN * (1.0 + PUMP_IDN_SLOPE * (v - PUMP_V_REF));
  endfunction

  function automatic real shared_charge(input real v);
    real x;
    x = v - PUMP_V_REF;
    return PUMP_QS0 + PUMP_QS1 * x + PUMP_QS2 * x * x;
  endfunction

  initial begin
    i_up    = 0.0;
    i_dn    = 0.0;
    g_hold  = 0.0;
    change  = 1'b0;
    q_share = 0.0;
    q_event = 1'b0;
  end

  assign v_hold  = v_hold_in;
  assign v_clamp = PUMP_V_CLAMP;

  // the currents of a pulse are set at its start; change marks each step
  always @(posedge up or negedge up or posedge dn or negedge dn or posedge hold or negedge hold)
  begin
    i_up   = up ? up_current(trim, vctrl) : 0.0;
    i_dn   = dn ? down_current(vctrl) : 0.0;
    g_hold = hold ? PUMP_G_HOLD : 0.0;
    change = !change;
  end

  // charge left by the switch nodes and the buffer's offset, once a pump cycle
  always @(negedge up) begin
    q_share = shared_charge(vctrl);
    q_event = !q_event;
  end
endmodule
