// dll_ctrl_cosim: dll_ctrl with one input vector and one output vector, for
// ngspice's d_cosim (ngspice vlnggen reorders separate ports). The map is
// fixed; the analog deck is wired to it (benches/behav/cosim_ctrl.spice).
//
//   din[0] clk_ctl   din[1] rst_n   din[2] late   din[3] win_hi
//   din[4] win_lo    din[7:5] fl[2:0] (false-lock samplers, taps 3..1)
//   din[8] cfg_clk   din[9] cfg_we  din[12:10] cfg_addr  din[20:13] cfg_wdata
//   din[21] win_hm
//
//   dout[0] hold  dout[1] pfd_rst  dout[4:2] band  dout[9:5] trim
//   dout[13:10] sela  dout[17:14] selb  dout[25:18] w  dout[26] lock
//   dout[27] fail  dout[28] lol  dout[36:29] cfg_rdata
//
// d_cosim lists a vector MSB first: the first node of its input list is
// din[21], the first of its output list dout[36].
module dll_ctrl_cosim (
  input  logic [21:0] din,
  output logic [36:0] dout
);
  dll_ctrl u_ctrl (
    .clk_ctl  (din[0]),
    .rst_n    (din[1]),
    .late     (din[2]),
    .win_hi   (din[3]),
    .win_lo   (din[4]),
    .win_hm   (din[21]),
    .fl       (din[7:5]),
    .cfg_clk  (din[8]),
    .cfg_we   (din[9]),
    .cfg_addr (din[12:10]),
    .cfg_wdata(din[20:13]),
    .hold     (dout[0]),
    .pfd_rst  (dout[1]),
    .band     (dout[4:2]),
    .trim     (dout[9:5]),
    .sela     (dout[13:10]),
    .selb     (dout[17:14]),
    .w        (dout[25:18]),
    .lock     (dout[26]),
    .fail     (dout[27]),
    .lol      (dout[28]),
    .cfg_rdata(dout[36:29]));
endmodule
