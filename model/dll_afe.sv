`timescale 1ps/1fs
module dll_afe (
  input  logic       hold,
  input  logic       pfd_rst,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  output logic       clk_ctl,
  output logic       late,
  output logic       win_hi,
  output logic       win_lo,
  output logic       win_hm,
  output logic [2:0] fl
);
  import dll_fit::*;

  // run conditions, set by the testbench (doc/notes/model.md)
  real  fref_hz                = 300.0e6;
  logic ref_on                 = 1'b1;
  logic ref_lost_level         = 1'b1;
  real  ref_duty               = 0.45;
  real  phase_ps               = 0.0;
  real  offset_ps              = 0.0;
  real  offset_drift_ps_per_us = 0.0;
  real  temp_c                 = 0.0;
  real  temp_drift_c_per_us    = 0.0;
  real  bbpd_sigma_ps          = 0.0;
  real  sampler_sigma_v        = 0.0;
  real  win_hi_offset_v        = 0.0;
  real  win_lo_offset_v        = 0.0;
  real  win_hm_offset_v        = 0.0;
  int   seed                   = 1;

  task automatic phase_step(input real step_ps);
    phase_ps = phase_ps + step_ps;
  endtask

  // state at power-up: vctrl, the corrector's correction, the divider's
  // count and the detector's flops {up, dn, arm1, arm2}
  task automatic power_up(input real vctrl_v, input real dcc_ps, input logic [1:0] div_count,
                          input logic [3:0] pfd_flops);
    u_filter.v             = vctrl_v;
    u_filter.vctrl         = vctrl_v;
    u_dcc.correction_ps    = dcc_ps;
    u_div.count            = div_count;
    {u_pfd.up, u_pfd.dn}   = pfd_flops[3:2];
    {u_pfd.arm1, u_pfd.arm2} = pfd_flops[1:0];
  endtask

  logic ref_in, tap0, tap1, tap2, tap3, tap4;
  logic refc, fbc, clkc, f1c, f2c, f3c;
  logic up, dn, change, q_event;
  real  vctrl, td_ps, duty_error_ps, temp_now_c, offset_now_ps;
  real  v_lo, v_hi, v_hm, v_hold;
  real  i_up, i_dn, g_hold, v_hold_pump, v_clamp, q_share;

  dll_ramp_model u_temp (.start(temp_c), .rate_per_us(temp_drift_c_per_us), .value(temp_now_c));
  dll_ramp_model u_offset (.start(offset_ps), .rate_per_us(offset_drift_ps_per_us),
                           .value(offset_now_ps));

  dll_reference_model u_ref (.fref_hz(fref_hz), .on(ref_on), .lost_level(ref_lost_level),
                             .duty(ref_duty), .phase_ps(phase_ps), .ref_in(ref_in));

  dll_dcc_model u_dcc (.ref_in(ref_in), .tap0(tap0), .duty_error_ps(duty_error_ps));

  dll_line_model u_line (.tap0(tap0), .vctrl(vctrl), .band(band), .temp_c(temp_now_c),
                         .tap1(tap1), .tap2(tap2), .tap3(tap3), .tap4(tap4), .td_ps(td_ps));

  // a on tap 0 falling, b on tap 4 rising (review R15)
  dll_d2s_model #(.DELAY_PS(D2S_DELAY_PS))   u_conv_a  (.in(!tap0), .out(refc));
  dll_d2s_model #(.DELAY_PS(D2S_DELAY_PS))   u_conv_b  (.in(tap4), .out(fbc));
  dll_d2s_model #(.DELAY_PS(D2S_C_DELAY_PS)) u_conv_c  (.in(tap0), .out(clkc));
  dll_d2s_model #(.DELAY_PS(D2S_DELAY_PS))   u_conv_f1 (.in(tap1), .out(f1c));
  dll_d2s_model #(.DELAY_PS(D2S_DELAY_PS))   u_conv_f2 (.in(tap2), .out(f2c));
  dll_d2s_model #(.DELAY_PS(D2S_DELAY_PS))   u_conv_f3 (.in(tap3), .out(f3c));

  dll_pfd_model u_pfd (.ref_in(refc), .fb_in(fbc), .rst(pfd_rst), .offset_ps(offset_now_ps),
                       .up(up), .dn(dn));

  dll_bbpd_model u_bbpd (.ref_in(refc), .fb_in(fbc), .sigma_ps(bbpd_sigma_ps), .seed(seed),
                         .late(late));

  dll_bias_model u_bias (.v_lo(v_lo), .v_hi(v_hi), .v_hm(v_hm), .v_hold(v_hold));

  dll_pump_model u_pump (.up(up), .dn(dn), .hold(hold), .trim(trim), .vctrl(vctrl),
                         .v_hold_in(v_hold), .i_up(i_up), .i_dn(i_dn), .g_hold(g_hold),
                         .v_hold(v_hold_pump), .v_clamp(v_clamp), .change(change),
                         .q_share(q_share), .q_event(q_event));

  dll_filter_model u_filter (.i_up(i_up), .i_dn(i_dn), .g_hold(g_hold), .v_hold(v_hold_pump),
                             .v_clamp(v_clamp), .change(change), .q_share(q_share),
                             .q_event(q_event),
                             .tick_a(tap0), .tick_b(clkc), .vctrl(vctrl));

  dll_div4_model u_div (.clk(clkc), .clk_ctl(clk_ctl));

  dll_sampler_model #(.SALT(64'h4869)) u_win_hi (.clk(clkc), .inp(vctrl), .inn(v_hi),
      .offset_v(win_hi_offset_v), .sigma_v(sampler_sigma_v), .seed(seed), .q(win_hi));
  dll_sampler_model #(.SALT(64'h4c6f)) u_win_lo (.clk(clkc), .inp(v_lo), .inn(vctrl),
      .offset_v(win_lo_offset_v), .sigma_v(sampler_sigma_v), .seed(seed), .q(win_lo));
  dll_sampler_model #(.SALT(64'h486d)) u_win_hm (.clk(clkc), .inp(vctrl), .inn(v_hm),
      .offset_v(win_hm_offset_v), .sigma_v(sampler_sigma_v), .seed(seed), .q(win_hm));

  // false-lock samplers: the converters' CMOS outputs against V_hi
  real f1v, f2v, f3v;
  assign f1v = f1c ? SUPPLY_V : 0.0;
  assign f2v = f2c ? SUPPLY_V : 0.0;
  assign f3v = f3c ? SUPPLY_V : 0.0;

  dll_sampler_model #(.SALT(64'h4631)) u_fl1 (.clk(clkc), .inp(f1v), .inn(v_hi), .offset_v(0.0),
      .sigma_v(0.0), .seed(seed), .q(fl[0]));
  dll_sampler_model #(.SALT(64'h4632)) u_fl2 (.clk(clkc), .inp(f2v), .inn(v_hi), .offset_v(0.0),
      .sigma_v(0.0), .seed(seed), .q(fl[1]));
  dll_sampler_model #(.SALT(64'h4633)) u_fl3 (.clk(clkc), .inp(f3v), .inn(v_hi), .offset_v(0.0),
      .sigma_v(0.0), .seed(seed), .q(fl[2]));
endmodule
