* pi bench, sweep deck: the interpolator stepped through its codes on the
* line held at T/2, at the corner of header.spice.
*
* benches/pi_taps.cir: ref_in -> dll_refrx -> the line (band `band`, its
* behavioural loop) -> taps 0 to 4 -> dll_pimux. Here: dll_pi -> clk1x ->
* one sky130_fd_sc_hd__clkbuf_8 and 50 fF (on their own supply, as the loop
* bench has them).
* The run starts from the state that pi_lock.cir ended in: restore.spice
* holds an .ic line for each of its nodes (written by benches/pi.py). The
* behavioural loop is off (en = 0): vctrl is held by the source Vhold at
* vhold, the lock run's vctrl corrected by the span error the loop left
* (benches/pi.py), so no loop current ripples vctrl during the sweep.
* dll_pi, not in the lock run, starts from its operating point; it
* meets the line's bias only through one gate on vbn and one on vbp (its
* local bias copies), and settles within the N_PRE cycles before the first
* code.
* benches/pi.py writes into params.spice: fref, band, vc0, vhold, tsave (start of
* the saved waveforms), tstop, tmax, and the PWL sources of sela0..3,
* selb0..3 and w0..w7 (CMOS levels, 10 ps edges) that step the code.
* Saved from tsave: clk1x, tap 0's differential voltage, vctrl, i(Vddp)
* (dll_pimux and dll_pi), ap-an, bp-bn, dll_pi's output op-on, tap 4's
* differential voltage, vbn, vbp, and taps 1 to 3's differential voltages.
.include header.spice
.include cells.spice
.include kitcells.spice
.include params.spice
.include levels/dll_line.spice
.include benches/behav/pi_loop.spice
.include benches/pi_taps.cir
.include restore.spice
Ven en 0 0
Vhold vctrl 0 {vhold}

Xpi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 vbn vbp clk1x VDDP 0 dll_pi

* output load
Vddl VDDL 0 {vdd}
Xl1 clk1x 0 0 VDDL VDDL l1 sky130_fd_sc_hd__clkbuf_8
Cl1 l1 0 50f

.tran {tmax/10} {tstop} {tsave} {tmax}
.control
run
wrdata pi_sweep.dat v(clk1x) v(tap0p,tap0n) v(vctrl) i(Vddp) v(ap,an) v(bp,bn) v(xpi.op,xpi.on) v(tap4p,tap4n) v(vbn) v(vbp) v(tap1p,tap1n) v(tap2p,tap2n) v(tap3p,tap3n)
.endc
.end
