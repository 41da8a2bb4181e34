* loop bench: dll_core on transistors with the logic in d_cosim
* (benches/behav/cosim_ctrl.spice); benches/loop.py writes params.spice with
* the parameters (fref, vstart, tstop, tmax), the reference Vclk (a PWL at
* 45 % duty, 100 ps 10-90 % edges, with the phase step), the host's register
* writes, and .ic lines that start the corrector at rest. clk2x and clk1x
* each drive one sky130_fd_sc_hd__clkbuf_8 and 50 fF on their own supply
* VDDL, so that dll_core's power is Vdd's alone.
.include header.spice
.include cells.spice
.include kitcells.spice
.include params.spice
.include levels/dll_line.spice
.include levels/dll_core.spice
.include benches/behav/cosim_ctrl.spice
.option method=trap klu

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
Vpor por 0 0

* ref_in sits at vdd/2 for the operating point, so the line and the
* corrector start balanced, then follows the reference
Bref ref_in 0 V = time < 0.1n ? {vdd/2} : v(clk)

Xcore ref_in clk2x clk1x clk_ctl hold pfd_rst por b0 b1 b2 t0 t1 t2 t3 t4
+ sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7
+ late win_hi win_lo win_hm fl1 fl2 fl3 vctrl VDD 0 dll_core

* the logic; the host's register port runs at 200 MHz
Vcfgc cfg_clk 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
Vrstn rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Xctl clk_ctl rst_n late win_hi win_lo fl1 fl2 fl3 cfg_clk cfg_we
+ cfg_a0 cfg_a1 cfg_a2 cfg_d0 cfg_d1 cfg_d2 cfg_d3 cfg_d4 cfg_d5 cfg_d6 cfg_d7 win_hm
+ hold pfd_rst b0 b1 b2 t0 t1 t2 t3 t4 sela0 sela1 sela2 sela3
+ selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7 lock fail lol
+ cfg_q0 cfg_q1 cfg_q2 cfg_q3 cfg_q4 cfg_q5 cfg_q6 cfg_q7
+ cosim_ctrl lib="cosim/dll_ctrl_cosim.so" vsup={vdd}

* output loads
Xl2 clk2x 0 0 VDDL VDDL l2 sky130_fd_sc_hd__clkbuf_8
Cl2 l2 0 50f
Xl1 clk1x 0 0 VDDL VDDL l1 sky130_fd_sc_hd__clkbuf_8
Cl1 l1 0 50f

* vctrl starts where the logic's hold takes it
.ic v(xcore.rxp)={vdd/2} v(xcore.rxn)={vdd/2} v(vctrl)={vstart}

.csparam tstop_c={tstop}
.csparam tmax_c={tmax}
.control
let tstep = tmax_c/10
tran $&tstep $&tstop_c 0 $&tmax_c
wrdata loop.dat v(xcore.tap0p,xcore.tap0n) v(xcore.tap4p,xcore.tap4n) v(xcore.refc) v(xcore.fbc) v(vctrl) i(vdd) v(hold) v(pfd_rst) v(late) v(t0) v(t1) v(t2) v(t3) v(t4) v(xcore.xline.xdcc.x,xcore.xline.xdcc.xr)
.endc
.end
