* pi bench, lock deck
.include header.spice
.include cells.spice
.include params.spice
.include levels/dll_line.spice
.include benches/behav/pi_loop.spice
.include benches/pi_taps.cir

* the multiplexer at code 0. dll_pi is left out because it loads only the
* multiplexer's outputs and, through its local bias copies, one gate each
* on vbn and vbp.
Vsa0 sela0 0 {vdd}
Vsa1 sela1 0 0
Vsa2 sela2 0 0
Vsa3 sela3 0 0
Vsb0 selb0 0 {vdd}
Vsb1 selb1 0 0
Vsb2 selb2 0 0
Vsb3 selb3 0 0

* the loop runs from ten until eight cycles before the end. Four cycles
* later a charge of 2 fC (2 mV on the loop's 1 pF) steps vctrl, from which
* benches/pi.py reads the span's slope.
Ven en 0 pwl(0 0 {ten} 0 {ten + 10p} 1 {tstop - 8/fref} 1 {tstop - 8/fref + 10p} 0)
Istep 0 vctrl pulse(0 2u {tstop - 4/fref} 10p 10p 1n 1)

* params.spice starts the corrector at its rest by .ic
.ic v(vctrl)={vc0}
.tran {tmax/10} {tstop} {tstop - 8/fref} {tmax}
.control
run
* every node's last value starts the sweep (benches/pi.cir)
set filetype=ascii
write pi_lock.raw
let vce = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_end = $&vce"
.endc
.end
