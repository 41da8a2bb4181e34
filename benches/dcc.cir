* corrector bench: dll_refrx, the line and dll_bias at the loop's lock point
* (band `band`, vctrl `vlock`). A power-on pulse starts the corrector at the
* middle of its range; the reference is held high from toff for 100 ns.
* Parameters: fref, band, vlock, toff, tstop.
.include header.spice
.include cells.spice
.include params.spice
.include levels/dll_line.spice
.option method=trap klu
.csparam per_c={1/fref}
.csparam tstop_c={tstop}
Vdd VDD 0 {vdd}
Vc vctrl 0 {vlock}
Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}

* reference through a 50 ohm source, at vdd/2 for the operating point
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {0.45/fref - 125p} {1/fref})
Bref refs 0 V = time < 0.1n ? {vdd/2} : (time > {toff} && time < {toff + 100n} ? {vdd} : v(clk))
Rref refs ref_in 50
Xrx ref_in rxp rxn VDD 0 dll_refrx

Vpor por 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xline rxp rxn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
.ic v(rxp)={vdd/2} v(rxn)={vdd/2}
.control
let stp = per_c/100
tran $&stp $&tstop_c 0 $&stp
wrdata dcc.txt v(tap0p)-v(tap0n) v(xline.xdcc.x)-v(xline.xdcc.xr) v(xline.xdcc.go)
.endc
.end
