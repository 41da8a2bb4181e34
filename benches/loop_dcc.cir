* duty-cycle corrector's rest point: ref_in (CMOS, fref, 45 % duty, 100 ps
* 10-90 % edges) -> dll_refrx -> the line (levels/dll_line.spice) in band
* `band` at a fixed vctrl, tap 0 loaded by converters A and C as in dll_core.
* The corrector's integrating node is driven at xa + dx by a source until
* trel, and the mean current the corrector sends into it over the last four
* cycles before trel is printed (ix_na, > 0: the integrator would rise).
* Its zero is the corrector's settled state at this vctrl. After trel the
* corrector runs free; tap 0 goes to dcc_relax.txt from nkeep cycles before
* trel on.
* Parameters (params.spice): band, vctrl, fref, dx, ncyc (cycles run),
* nrel (cycles to trel), nkeep (default 0).
.include header.spice
.include cells.spice
.param nkeep=0
.include params.spice
.include levels/dll_line.spice
.option method=trap
.csparam per_c={1/fref}
.csparam ncyc_c={ncyc}
.csparam nrel_c={nrel}
.csparam nkeep_c={nkeep}
Vdd VDD 0 {vdd}
Vc vctrl 0 {vctrl}
Xb ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm dll_bias
XlB ib_dbl ib_dbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XlD ib_d2sb ib_d2sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Xl7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Xl8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Xl9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Xl10 o10 o10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {0.45/fref - 125p} {1/fref})
Bref ref_in 0 V = time < 0.1n ? {vdd/2} : v(clk)
Xrx ref_in rxp rxn VDD 0 dll_refrx
Xline rxp rxn vctrl b0 b1 b2 ib_rep ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
XdA tap0n tap0p refc ib_d2sa VDD 0 dll_d2s
XdC tap0p tap0n clkc ib_d2sc VDD 0 dll_d2s
Cra refc 0 10f
Crc clkc 0 45f

* bench fixture: the integrating node held at xa + dx until trel, its
* current measured
Bx xh 0 V = v(xline.xdcc.xa) + {dx}
Vx xline.xdcc.x xs 0
Sx xs xh hold 0 swhold
Vhold hold 0 pwl(0 1 {nrel/fref} 1 {nrel/fref + 10p} 0)
.model swhold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.ic v(rxp)={vdd/2} v(rxn)={vdd/2}
.control
let stp = per_c/100
let tst = per_c*ncyc_c
tran $&stp $&tst 0 $&stp
let trel = per_c*nrel_c
let tfrom = trel - 4*per_c
meas tran ix avg i(Vx) from=$&tfrom to=$&trel
let ixn = ix*1e9
let d0 = v(tap0p)-v(tap0n)
meas tran r1 when d0=0 rise=1 from=$&tfrom
meas tran f1 when d0=0 fall=1 from=$&r1
let hi = (f1 - r1 - per_c/2)*1e12
echo "ix_na = $&ixn"
echo "tap0_high_ps = $&hi"
if nkeep_c > 0
  wrdata dcc_relax.txt d0
end
.endc
.end
