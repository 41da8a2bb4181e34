* line bench, locked deck: ref_in (CMOS, fref, duty `duty`, 100 ps 10-90 %
* edges, 125 ps 0-100 %) -> dll_refrx -> the line (levels/dll_line.spice:
* cells 0 to 5, duty-cycle corrector, dummies, replica), dll_bias's currents,
* in band `band`; vctrl from the behavioural loop (benches/behav/
* line_loop.spice), which holds tap 4's rising crossing on tap 0's falling one.
* vctrl starts at vc0. Parameters: fref, duty, band, vc0, tstop, tkeep.
* Steps: at most T/100 (trap). Waveforms of the last tkeep of the run go to
* line_lock.txt for benches/line.py (taps, tails 1 and 3, vctrl, the
* corrector's ofp/ofn, the supply current, the corrector's x and xr, vbp,
* and the inner tails of cells 2 and 4).
.include header.spice
.include cells.spice
.include params.spice
.include levels/dll_line.spice
.include benches/behav/line_loop.spice
.option method=trap
.csparam per_c={1/fref}
.csparam tstop_c={tstop}
.csparam tkeep={tkeep}
Vdd VDD 0 {vdd}
Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {duty/fref-125p} {1/fref})
* ref_in sits at vdd/2 for the operating point, so the line and the
* corrector start balanced (as after a long run), then follows clk
Bref ref_in 0 V = time < 0.1n ? {vdd/2} : v(clk)
Xrx ref_in rxp rxn VDD 0 dll_refrx
* bench fixture: for the operating point and the first 0.1 ns an ideal
* switch ties the corrector's integrating node to its reference, so the
* corrector starts balanced, as after a long run (its integrator is a
* high-impedance node that the operating point would leave anywhere)
Vsinit sinit 0 pwl(0 1 0.1n 1 0.11n 0)
Sinit xline.xdcc.x xline.xdcc.xa sinit 0 swinit
.model swinit sw vt=0.5 vh=0.1 ron=1k roff=1e16
Xline rxp rxn vctrl vfix b0 b1 b2 0 ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
Xloop tap0p tap0n tap4p tap4n vctrl line_loop thalf={0.5/fref} vc0={vc0}
* operating point: vctrl at vc0; dll_refrx's outputs held equal at vdd/2,
* so cell 0, tap 0 and the corrector start balanced (its integrator is a
* high-impedance node that a lopsided start would leave at a rail)
.ic v(vctrl)={vc0} v(rxp)={vdd/2} v(rxn)={vdd/2}
.control
let stp = per_c/100
let tw = tstop_c - tkeep
tran $&stp $&tstop_c $&tw $&stp
wrdata line_lock.txt v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n) v(tap4p) v(tap4n) v(tail1) v(tail3) v(vctrl) v(xline.ofp0) v(xline.ofn0) i(Vdd) v(xline.xdcc.x) v(xline.xdcc.xr) v(vbp) v(xline.tail2) v(xline.tail4)
let vce = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_end = $&vce"
.endc
.end
