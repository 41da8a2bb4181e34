* duty-cycle corrector on the line at a fixed vctrl, tap loads of dll_core
.include header.spice
.include cells.spice
.param core_loads=0
.include params.spice
.include levels/dll_line.spice
.option method=trap
.csparam per_c={1/fref}
.csparam ncyc_c={ncyc}
Vdd VDD 0 {vdd}
Vc vctrl 0 {vctrl}
Xb ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2 ib_d2sf3 ib_pump
+ vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias

* the doubler's current into a diode of its own, unless params.spice adds
* the doubler and the interpolator with core_loads=1
Rlb ib_dbl lb {core_loads > 0.5 ? 1e12 : 1}
XlB lb lb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XlP ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vclk ref_in 0 pulse(0 {vdd} 0.2n 125p 125p {0.45/fref - 125p} {1/fref})
Xrx ref_in rxp rxn VDD 0 dll_refrx
Xline rxp rxn vctrl vfix b0 b1 b2 0 ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line

* converters, dummies and the interpolator's multiplexer, as in dll_core
XdA tap0n tap0p refc ib_d2sa VDD 0 dll_d2s
XdB tap4p tap4n fbc ib_d2sb VDD 0 dll_d2s
XdC tap0p tap0n clkc ib_d2sc VDD 0 dll_d2s
XdF1 tap1p tap1n f1c ib_d2sf1 VDD 0 dll_d2s
XdF2 tap2p tap2n f2c ib_d2sf2 VDD 0 dll_d2s
XdF3 tap3p tap3n f3c ib_d2sf3 VDD 0 dll_d2s
XdX1 tap1p tap1n nc_x1 0 VDD 0 dll_d2s
XdX2 tap2p tap2n nc_x2 0 VDD 0 dll_d2s
XdX3 tap3p tap3n nc_x3 0 VDD 0 dll_d2s
XdX4 tap4p tap4n nc_x4 0 VDD 0 dll_d2s
Cra refc 0 10f
Crb fbc 0 10f
Crc clkc 0 45f
Cr1 f1c 0 5f
Cr2 f2c 0 5f
Cr3 f3c 0 5f
Vsa0 sela0 0 {vdd}
Vsb0 selb0 0 {vdd}
Xmux tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n
+ tap0n tap0p tap1n tap1p tap2n tap2p tap3n tap3p tap4p tap4n
+ sela0 0 0 0 selb0 0 0 0 ap an bp bn vbn vbp VDD 0 dll_pimux

* ref_in starts low, as a run ends; the corrector's nodes are started by
* .ic lines in params.spice, which also names in `keep` the nodes whose
* last values are echoed as `state NODE VALUE`
.control
if ncyc_c > 0
  let stp = per_c/100
  let tst = per_c*ncyc_c
  tran $&stp $&tst 0 $&stp
  wrdata dcc.txt v(tap0p)-v(tap0n) v(tap4p)-v(tap4n) v(xline.xdcc.x)-v(xline.xdcc.xr)
  let last = length(time) - 1
  foreach node $keep
    let val = v($node)[last]
    echo "state $node $&val"
  end
else
  op
  foreach node $keep
    let val = v($node)
    echo "state $node $&val"
  end
end
.endc
.end
