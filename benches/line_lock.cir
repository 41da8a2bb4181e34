* line bench, locked deck
.include header.spice
.include cells.spice
.param por=0 tpor=2n loop=1 ton=1p toff=1 dv=0 tstep=2 tback=3 steps=100
.include params.spice
.include levels/dll_line.spice
.include benches/behav/line_loop.spice
.option method=trap
.csparam per_c={1/fref}
.csparam tstop_c={tstop}
.csparam tkeep={tkeep}
.csparam steps_c={steps}
Vdd VDD 0 {vdd}
Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}

* reference through a 50 ohm source, low for the operating point
Vclk refs 0 pulse(0 {vdd} 0.2n 125p 125p {duty/fref-125p} {1/fref})
Rref refs ref_in 50
Xrx ref_in rxp rxn VDD 0 dll_refrx

* power-on, high until tpor when por=1. With the reference low at the
* operating point the corrector's timer holds its integrator frozen, so x
* starts at xr, and the integrator runs about 30 ns after the first edges.
* The driver has 1 kohm: an ideal source straight on the gates stopped a
* run with "timestep too small" at 125 C.
Vpor pors 0 pwl(0 {vdd*por} {tpor} {vdd*por} {tpor+0.1n} 0)
Rpor pors por 1k

Xline rxp rxn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line

* the loop runs from ton, once its delay lines hold tap 0, until toff. Its
* capacitor then holds vctrl, and Vstep raises vctrl by dv from tstep to
* tback.
Xloop tap0p tap0n tap4p tap4n vloop en line_loop thalf={0.5/fref} vc0={vc0}
Ven en 0 pwl(0 0 {ton} 0 {ton+10p} {loop} {toff} {loop} {toff+10p} 0)
Vstep vctrl vloop pwl(0 0 {tstep} 0 {tstep+0.1n} {dv} {tback} {dv} {tback+0.1n} 0)
.ic v(vloop)={vc0}

.control
let stp = per_c/steps_c
let tw = tstop_c - tkeep
let tlin = tkeep/2
tran $&tlin $&tstop_c $&tw $&stp
wrdata line_lock.txt v(tap0p) v(tap0n) v(tap1p) v(tap1n) v(tap2p) v(tap2n) v(tap3p) v(tap3n) v(tap4p) v(tap4n) v(tail1) v(tail3) v(vctrl) v(xline.ofp0) v(xline.ofn0) i(Vdd) v(xline.xdcc.x) v(xline.xdcc.xr) v(vbp) v(xline.tail2) v(xline.tail4)
let vce = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_end = $&vce"
* every node at the end, from which a later run starts: the print step is
* half the kept time, so linearize leaves three points, the last at tstop
linearize
set filetype=ascii
write line_state.raw
.endc
.end
