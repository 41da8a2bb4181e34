`timescale 1ps/1fs
module dll_filter_model (
  input  real  i_up,
  input  real  i_dn,
  input  real  g_hold,
  input  real  v_hold,
  input  real  v_clamp,
  input  logic change,
  input  real  q_share,
  input  logic q_event,
  input  logic tick_a,
  input  logic tick_b,
  output real  vctrl
);
  import dll_fit::*;

  real v, last_ps;
  real up_a, dn_a, g_s, vh, vcl;

  initial begin
    v       = 0.0;
    last_ps = 0.0;
    up_a    = 0.0;
    dn_a    = 0.0;
    g_s     = 0.0;
    vh      = 0.0;
    vcl     = 2.0;
    vctrl   = v;
  end

  // C dv/dt = i_up - i_dn - g_hold (v - v_hold), exact between events;
  // the clamp stops the up current at v_clamp, ground the down current
  task automatic advance;
    real dt, rise, v_end, i_net, v_inf;
    dt      = ($realtime - last_ps) * 1.0e-12;
    last_ps = $realtime;
    if (dt <= 0.0) return;
    if (g_s > 0.0) begin
      i_net = ((v < vcl) ? up_a : 0.0) - dn_a;
      v_inf = vh + i_net / g_s;
      v     = v_inf + (v - v_inf) * $exp(-g_s * dt / FILTER_C);
    end else if (v < vcl || up_a <= dn_a) begin
      rise  = (((v < vcl) ? up_a : 0.0) - dn_a) * dt / FILTER_C;
      v_end = v + rise;
      v     = (v < vcl && v_end > vcl && up_a > dn_a) ? vcl : v_end;
    end
    if (v < 0.0) v = 0.0;   // the down source has no headroom below ground
  endtask

  always @(posedge change or negedge change or posedge tick_a or negedge tick_a
           or posedge tick_b or negedge tick_b) begin
    advance();
    up_a  = i_up;
    dn_a  = i_dn;
    g_s   = g_hold;
    vh    = v_hold;
    vcl   = v_clamp;
    vctrl = v;
  end

  always @(posedge q_event or negedge q_event) begin
    advance();
    v     = v + q_share / FILTER_C;
    vctrl = v;
  end
endmodule
