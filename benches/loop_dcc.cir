* duty-cycle corrector's rest point and the line's phase at lock: ref_in (CMOS,
* fref, 45 % duty, 100 ps 10-90 % edges) -> dll_refrx -> the line
* (levels/dll_line.spice) in band `band` at a fixed vctrl, every tap loaded
* as in dll_core (converters, dummy converters, the interpolator's
* multiplexer at code 0). A caller that needs the core's line exactly adds
* the doubler on tails 1 and 3 and the interpolator on ap, an, bp, bn
* (benches/loop.py, CORE_LOADS) to params.spice with core_loads=1, which
* hands ib_dbl from its stand-in load to the doubler; they double the run's
* cost.
* The corrector's integrating node is driven at xr + dx by a source until
* trel, and the mean current the corrector sends into it over the last four
* cycles before trel is printed (ix_na, > 0: the integrator would rise).
* Its zero is the corrector's settled state at this vctrl. After trel the
* corrector runs free; tap 0 goes to dcc_relax.txt from nkeep cycles before
* trel on. lock_err_ps is tap 4's rising crossing less tap 0's falling one
* in the last cycle before trel: the phase detector's error (converters
* aside), zero where the loop locks. fp_v, fn_v, xa_v and o_v are the
* detector's nodes over the same four cycles (the filters' outputs, the
* mirror's gate and the amplifier's output), its rest where ix_na is zero.
* Parameters (params.spice): band, vctrl, fref, dx, ncyc (cycles run),
* nrel (cycles to trel), nkeep (default 0).
.include header.spice
.include cells.spice
.param nkeep=0
.param core_loads=0
.include params.spice
.include levels/dll_line.spice
.option method=trap
.csparam per_c={1/fref}
.csparam ncyc_c={ncyc}
.csparam nrel_c={nrel}
.csparam nkeep_c={nkeep}
Vdd VDD 0 {vdd}
Vc vctrl 0 {vctrl}
Xb ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2 ib_d2sf3 ib_pump
+ vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
XlB lb lb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vlb lbs 0 {1 - core_loads}
Slb ib_dbl lb lbs 0 swhold
XlP ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {0.45/fref - 125p} {1/fref})
Bref ref_in 0 V = time < 0.1n ? {vdd/2} : v(clk)
Xrx ref_in rxp rxn VDD 0 dll_refrx
Xline rxp rxn vctrl vfix b0 b1 b2 0 ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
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

* bench fixture: the integrating node held at xr + dx until trel, its
* current measured
Bx xh 0 V = v(xline.xdcc.xr) + {dx}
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
let d4 = v(tap4p)-v(tap4n)
meas tran r4 when d4=0 rise=1 from=$&r1
let lk = (r4 - f1)*1e12
meas tran fpm avg v(xline.xdcc.fp) from=$&tfrom to=$&trel
meas tran fnm avg v(xline.xdcc.fn) from=$&tfrom to=$&trel
meas tran xam avg v(xline.xdcc.xa) from=$&tfrom to=$&trel
meas tran om avg v(xline.xdcc.o) from=$&tfrom to=$&trel
echo "fp_v = $&fpm"
echo "fn_v = $&fnm"
echo "xa_v = $&xam"
echo "o_v = $&om"
echo "ix_na = $&ixn"
echo "tap0_high_ps = $&hi"
echo "lock_err_ps = $&lk"
if nkeep_c > 0
  wrdata dcc_relax.txt d0
end
.endc
.end
