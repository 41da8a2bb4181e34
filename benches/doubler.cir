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
Xb ib_rep ib_dcc ib_dbl o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}

* reference through a 50 ohm source, at vdd/2 for the operating point
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {duty/fref-125p} {1/fref})
Bref refs 0 V = time < 0.1n ? {vdd/2} : v(clk)
Rref refs ref_in 50
Xrx ref_in rxp rxn VDD 0 dll_refrx

* bench fixture: until thold an ideal switch holds the corrector's
* integrator dx0 from its reference (the bench's estimate of its rest), so
* the line's start-up does not kick it (16 mV when free) and the detector's
* filters and mirror settle first; then the loop finds the sample's own rest.
* params.spice may start the corrector's nodes by .ic and names in `keep`
* the nodes whose last values the deck echoes as `state NODE VALUE`
Bx0 xinit 0 V = v(xline.xdcc.xr) + {dx0}
Vsinit sinit 0 pwl(0 1 {thold} 1 {thold+0.01n} 0)
Sinit xline.xdcc.x xinit sinit 0 dbl_swinit
.model dbl_swinit sw vt=0.5 vh=0.1 ron=100 roff=1e16

Xline rxp rxn vctrl vfix b0 b1 b2 0 ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
Xdbl tail1 tail3 ib_dbl clk2x VDDD 0 dll_doubler
Xbuf clk2x 0 0 VDD VDD bufo sky130_fd_sc_hd__clkbuf_8
Cl clk2x 0 50f
Cbo bufo 0 50f
.ic v(rxp)={vdd/2} v(rxn)={vdd/2}
.control
let tw = tstop_c - tkeep_c
tran $&stp_c $&tstop_c $&tw $&stp_c
wrdata doubler.txt v(clk2x) v(tap0p)-v(tap0n) v(tap4p)-v(tap4n) v(tail1) v(tail3) v(xline.xdcc.x)-v(xline.xdcc.xr) i(Vdbl)
let last = length(time) - 1
foreach node $keep
  let val = v($node)[last]
  echo "state $node $&val"
end
.endc
.end
