* start-up bench, second part: dll_core from its operating point, with the
* corrector's x placed by .ic where the first part left it and por falling
* at trel; benches/startup.py writes params.spice (fref, trel, tstop, tmax,
* x0). The logic is held in reset: hold and pfd_rst high, band 0, trim 16,
* interpolator code 0. The reference comes from a clkbuf_4 on its own
* supply, and clk2x and clk1x each drive a clkbuf_8 and 50 fF.
.include header.spice
.include cells.spice
.include kitcells.spice
.include params.spice
.include levels/dll_line.spice
.include levels/dll_core.spice
.option method=trap klu
.csparam tstop_c={tstop}
.csparam tmax_c={tmax}

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
Vddr VDDR 0 {vdd}
* por's driver has 1 kohm, as in the line bench's lock deck
Vpor pors 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
Rpor pors por 1k

* reference, 45 % duty, 60 ps edges into the driver
Vclk clk 0 pulse(0 {vdd} 1n 60p 60p {0.45/fref-60p} {1/fref})
Xdrv clk 0 0 VDDR VDDR ref_in sky130_fd_sc_hd__clkbuf_4

Xcore ref_in clk2x clk1x clk_ctl hold pfd_rst por b0 b1 b2 t0 t1 t2 t3 t4
+ sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7
+ late win_hi win_lo win_hm fl1 fl2 fl3 vctrl VDD 0 dll_core

* the logic's reset values
Vhold hold 0 {vdd}
Vprst pfd_rst 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vsa0 sela0 0 {vdd}
Vsa1 sela1 0 0
Vsa2 sela2 0 0
Vsa3 sela3 0 0
Vsb0 selb0 0 {vdd}
Vsb1 selb1 0 0
Vsb2 selb2 0 0
Vsb3 selb3 0 0
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 0
Vw6 w6 0 0
Vw7 w7 0 0

* output loads; clk_ctl drives the logic's clock buffer
Xl2 clk2x 0 0 VDDL VDDL l2 sky130_fd_sc_hd__clkbuf_8
Cl2 l2 0 50f
Xl1 clk1x 0 0 VDDL VDDL l1 sky130_fd_sc_hd__clkbuf_8
Cl1 l1 0 50f
Xlc clk_ctl 0 0 VDDL VDDL lc sky130_fd_sc_hd__clkbuf_2

.ic v(xcore.xline.xdcc.x)={x0}

.control
let tstep = tmax_c/10
tran $&tstep $&tstop_c 0 $&tmax_c
wrdata startup.dat v(xcore.tap4p,xcore.tap4n) v(clk_ctl) v(clk2x) v(clk1x) v(xcore.tap0p,xcore.tap0n) v(xcore.xline.xdcc.x,xcore.xline.xdcc.xr)
.endc
.end
