* doubler bench deck
.include header.spice
.include cells.spice
.include params.spice
.include kitcells.spice
.include levels/dll_line.spice
.option method=trap klu
.csparam tstop_c={tstop}
.csparam tkeep_c={tkeep}
.csparam stp_c={stp}
Vdd VDD 0 {vdd}
Vdbl VDDD 0 {vdd}
Vc vctrl 0 {vctrl}
Xb ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}

* reference through a 50 ohm source
Vclk refs 0 pulse(0 {vdd} 0.2n 125p 125p {duty/fref-125p} {1/fref})
Rref refs ref_in 50
Xrx ref_in rxp rxn VDD 0 dll_refrx

* por low: params.spice starts the line by .ic where the corrector's rest
* run ended, a whole number of cycles in, so the reference starts in phase
Vpor pors 0 0
Rpor pors por 1k

Xline rxp rxn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
Xdbl tail1 tail3 ib_dbl clk2x VDDD 0 dll_doubler
Xbuf clk2x 0 0 VDD VDD bufo sky130_fd_sc_hd__clkbuf_8
Cl clk2x 0 50f
Cbo bufo 0 50f

* converters A and B as in the core, on tap 0 falling and tap 4 rising. Each
* drives about 8 fF for the PFD's flip-flop clock and the arbiter's input,
* which are not simulated.
XdA tap0n tap0p refc ib_d2sa VDD 0 dll_d2s
XdB tap4p tap4n fbc ib_d2sb VDD 0 dll_d2s
CrA refc 0 8f
CrB fbc 0 8f
.control
let tw = tstop_c - tkeep_c
let tlin = tkeep_c/2
tran $&tlin $&tstop_c $&tw $&stp_c
wrdata doubler.txt v(clk2x) v(tap0p)-v(tap0n) v(tap4p)-v(tap4n) v(tail1) v(tail3) v(xline.xdcc.x)-v(xline.xdcc.xr) i(Vdbl) v(refc) v(fbc)
* every node at the end, from which a rerun starts (linearize leaves three
* points at half the kept time apart, the last at tstop)
linearize
set filetype=ascii
write dbl_state.raw
.endc
.end
