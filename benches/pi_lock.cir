* pi bench, lock deck: the line held at T/2 until its loop and its
* duty-cycle corrector have settled, with the multiplexer at code 0 (sela0,
* selb0). dll_pi is left out: it loads only the multiplexer's outputs and,
* through its local bias copies, one gate each on vbn and vbp. Every node's voltage at the end (tstop, a whole number of
* cycles) goes to pi_lock.raw (ASCII), from which benches/pi.py writes the
* .ic lines that start the sweep (pi.cir) where this run ends. The last
* eight cycles are saved: the loop is off in them (en = 0, vctrl held by the
* loop's capacitor) and vctrl steps by about 2 mV halfway, from which
* benches/pi.py reads the span's error and its slope against vctrl.
* The loop is held off until ten (vctrl stays at vc0 meanwhile) while the
* line's duty-cycle corrector settles.
* Parameters (params.spice): fref, band, vc0, dx0, thold, ten, tstop, tmax.
.include header.spice
.include cells.spice
.include params.spice
.include levels/dll_line.spice
.include benches/behav/pi_loop.spice
.include benches/pi_taps.cir
* bench fixture: until thold an ideal switch holds the corrector's
* integrator dx0 from its reference (its rest, simlib.DCC_REST), so it does
* not start at an end of its range, where the slow corners' line passes no
* edge to tap 4
Bx0 xinit 0 V = v(xline.xdcc.xr) + {dx0}
Vsinit sinit 0 pwl(0 1 {thold} 1 {thold + 10p} 0)
Sinit xline.xdcc.x xinit sinit 0 pi_swinit
.model pi_swinit sw vt=0.5 vh=0.1 ron=100 roff=1e16
Ven en 0 pwl(0 0 {ten} 0 {ten + 10p} 1 {tstop - 8/fref} 1 {tstop - 8/fref + 10p} 0)
* the span's slope against vctrl, measured here: with the loop off, a charge
* of 2 fC (2 mV on the loop's 1 pF) moves vctrl 4 cycles before the end
Istep 0 vctrl pulse(0 2u {tstop - 4/fref} 10p 10p 1n 1)
Vsa0 sela0 0 {vdd}
Vsa1 sela1 0 0
Vsa2 sela2 0 0
Vsa3 sela3 0 0
Vsb0 selb0 0 {vdd}
Vsb1 selb1 0 0
Vsb2 selb2 0 0
Vsb3 selb3 0 0
.ic v(vctrl)={vc0}
.tran {tmax/10} {tstop} {tstop - 8/fref} {tmax}
.control
run
set filetype=ascii
write pi_lock.raw
let vce = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_end = $&vce"
.endc
.end
