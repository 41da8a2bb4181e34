* loop bench: the whole DLL on transistors (levels/dll_core.spice) with the
* logic co-simulated through d_cosim (benches/behav/cosim_ctrl.spice), at
* the corner of header.spice. benches/loop.py sets the parameters and writes
* the register writes (cfg_we, cfg_a*, cfg_d* PWL sources) into
* params.spice:
*   fref        reference frequency (Hz)
*   vpre        vctrl at the start: the +100 ps phase step
*   trel        the bench fixture releases vctrl here, after the logic has
*               entered manual mode (hold 0) and released the PFD's reset
*   tstop tmax  simulated time and largest step (T/100: 200 points a 2x
*               period at 400 MHz)
* Reference: CMOS, 45 % duty, 100 ps 10-90 % edges (125 ps 0-100 %).
* Outputs clk2x and clk1x each drive one sky130_fd_sc_hd__clkbuf_8 and
* 50 fF, on their own supply VDDL, so that dll_core's power is Vdd's alone.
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
Vclk clk 0 pulse(0 {vdd} 1n 125p 125p {0.45/fref - 125p} {1/fref})
* ref_in sits at vdd/2 for the operating point, so the line and the
* duty-cycle corrector start balanced (as after a long run), then follows clk
Bref ref_in 0 V = time < 0.1n ? {vdd/2} : v(clk)

Xcore ref_in clk2x clk1x clk_ctl hold pfd_rst b0 b1 b2 t0 t1 t2 t3 t4
+ sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7
+ late win_hi win_lo win_hm fl1 fl2 fl3 vctrl VDD 0 dll_core

* the logic; the host's register port runs at 200 MHz
Vcfgc cfg_clk 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
Vrstn rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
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

* bench fixture: for the operating point and the first 0.1 ns an ideal
* switch ties the corrector's integrating node to its reference, so the
* corrector starts balanced, as after a long run (its integrator is a
* high-impedance node that the operating point would leave anywhere; its
* own start from a rail is the lock-time model's business)
Vsinit sinit 0 pwl(0 1 0.1n 1 0.11n 0)
Sinit xcore.xline.xdcc.x xcore.xline.xdcc.xa sinit 0 swinit
.model swinit sw vt=0.5 vh=0.1 ron=1k roff=1e16
.ic v(xcore.rxp)={vdd/2} v(xcore.rxn)={vdd/2}

* bench fixture: vctrl held at vpre until trel (stands in for the preset
* control voltage the run starts from)
Sfix vctrl vpre_n fixc 0 swfix
Vpre vpre_n 0 {vpre}
Vfix fixc 0 pwl(0 1 {trel} 1 {trel + 10p} 0)
.model swfix sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.csparam tstop_c={tstop}
.csparam tmax_c={tmax}
.control
let tstep = tmax_c/10
tran $&tstep $&tstop_c 0 $&tmax_c
wrdata loop.dat v(xcore.tap0p,xcore.tap0n) v(xcore.tap4p,xcore.tap4n) v(vctrl) i(vdd) v(hold) v(pfd_rst)
.endc
.end
