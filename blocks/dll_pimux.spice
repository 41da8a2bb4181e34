* dll_pimux: tap-pair multiplexer of the phase interpolator.
*
* Side A takes the even phases p0, p2, p4, p6 (one-hot sela0..3), side B the
* odd ones p1, p3, p5, p7 (selb0..3); phase k is tap k (k = 0..3) and tap
* k - 4 with p and n exchanged (k = 4..7), wired so in the level above.
* Differential in (line taps: VDD down to about vctrl), differential out
* (ap/an, bp/bn), current-mode.
*
* Each input is its own stage: an NMOS pair on a tail biased from vbn (the
* line's tail bias, so the stage's current follows the cells'), always on.
* The selection steers the pair's drain currents only: on each drain a pair
* of NMOS switches with gates at VDD or VSS sends the current either to the
* side's output (selected) or to VDD (not selected). The pair's drains sit at
* VDD less one switch's Vgs in both states, so the pair, and with it the
* load on its tap, is the same whether the input is selected or not (the
* tap skew row: every tap must carry the same load). Measured: see
* doc/notes/pi.md (input capacitance, selected and not).
*
* The outputs are loaded by symmetric loads (diode and vbp device, lvt, as
* dll_cell's), so the output's time constant R C follows vctrl as the cells'
* do: R of the load is about 1/(k (VDD - vctrl - |Vtp|)), and the line's
* delay T/8 goes the same way (review R8). The load is about twice as wide
* for its current as dll_cell's, so the output swings about half the cell's
* (0.2 to 0.5 V): the switches on the output side stay saturated and the
* pair's drains stay where they are.
*
* Port change (differs from doc/interfaces.md, which lists
* "... ap an bp bn VDD VSS"): three additions.
*   t4p t4n  tap 4: two input stages that are never selected (their output
*            switches are off, their currents go to VDD), wired like a phase
*            k and k + 4 pair (t4p/t4n straight and exchanged), so tap 4
*            carries the same multiplexer load as taps 0 to 3 (dll_core's
*            note: tap 4 lacked the multiplexer's input load).
*   vbn vbp  the line's bias (from dll_replica), as dll_pi takes them: the
*            stages are current-mode and need a tail bias that follows the
*            cells' current, and loads that follow vctrl.
*
* Current: 10 stages of about 20 uA at tt, Vov 0.5 (dll_cell's own point,
* 0.37 mA): about 0.2 mA; it scales with the cells' current over vctrl.
* Selects: CMOS, 1 = VDD, one-hot a side; a local inverter a select makes its
* complement.

* one input stage: pair, tail, steering switches, select inverter
.subckt dll_pimux_in ip in op on sel VDD VSS vbn
XMp dp ip cs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ small: about 1 fF on the tap; switched fully by the tap's 0.6 V or more of differential swing
XMn dn in cs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ as XMp
XMt cs vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 mult=1 $ dll_cell's tail (7.5/0.3 x 4 for 0.37 mA) scaled to 20 uA, same L so it tracks vbn
XS1 on sel dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ to the output: ip high pulls on down
XS2 VDD selb dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ dump to VDD when not selected; same size as XS1 so dp stays put
XS3 op sel dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ as XS1
XS4 VDD selb dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ as XS2
XIp selb sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ select inverter, static
XIn selb sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 $ select inverter, static
.ends dll_pimux_in

* one output load: symmetric load, as dll_cell's
.subckt dll_pimux_load o vbp VDD
XLd o o VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 mult=1 $ diode half; dll_cell's L; about twice dll_cell's W per uA: half its swing
XLb o vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 mult=1 $ vbp half, equal to the diode (symmetric load)
.ends dll_pimux_load

.subckt dll_pimux p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n t4p t4n sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn vbn vbp VDD VSS
* local bias (vbnl, vbpl): the line's vbn and vbp each see one gate (XGn,
* XVp); mirrored, filtered copies feed this block's tails and loads, so the
* stages' switching does not kick the line's bias and the bias lines' ripple
* reaches the stages filtered: the vbn copy's -3 dB point is 32 to 59 MHz,
* the vbp copy's 12 to 17 MHz (ss to ff, vctrl = VDD - 0.7 V); vbnl sits
* about 4 mV below vbn, vbpl 11 to 15 mV below vbp (doc/notes/pi.md).
XGn gd vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 mult=1 $ one tail's copy: I_ref = a stage's current
XGp gd gd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 $ PMOS diode; long for matching with XGm
XCg gd VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 100 fF: pole with 1/gm of XGp (about 10 kohm) near 150 MHz
XGm vbnl gd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 $ 1:1 mirror into the local diode
XGd vbnl vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 mult=1 $ local NMOS diode, a tail's twin: vbnl sets a tail to I_ref
XCn vbnl VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 100 fF: holds vbnl against the tails' drain kicks
XVp vd vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 mult=1 $ the load's vbp device in saturation; L = 1 to cut its Vds error
XVn vd vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1 $ NMOS diode
XCv vd VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 100 fF filter
XVm vbpl vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1 $ 1:1 mirror
XVd vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 mult=1 $ XVp's twin as a diode: vbpl = vbp at equal current
XCp vbpl VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 100 fF to VDD: vbpl, like vbp, refers to VDD
* side A: even phases
XA0 p0p p0n ap an sela0 VDD VSS vbnl dll_pimux_in
XA1 p2p p2n ap an sela1 VDD VSS vbnl dll_pimux_in
XA2 p4p p4n ap an sela2 VDD VSS vbnl dll_pimux_in
XA3 p6p p6n ap an sela3 VDD VSS vbnl dll_pimux_in
* side B: odd phases
XB0 p1p p1n bp bn selb0 VDD VSS vbnl dll_pimux_in
XB1 p3p p3n bp bn selb1 VDD VSS vbnl dll_pimux_in
XB2 p5p p5n bp bn selb2 VDD VSS vbnl dll_pimux_in
XB3 p7p p7n bp bn selb3 VDD VSS vbnl dll_pimux_in
* tap 4's load: two stages never selected (outputs on VDD, select at VSS)
XD0 t4p t4n VDD VDD VSS VDD VSS vbnl dll_pimux_in
XD1 t4n t4p VDD VDD VSS VDD VSS vbnl dll_pimux_in
* loads
XLap ap vbpl VDD dll_pimux_load
XLan an vbpl VDD dll_pimux_load
XLbp bp vbpl VDD dll_pimux_load
XLbn bn vbpl VDD dll_pimux_load

* --- estimated wire loads (removed once the block is drawn) ---
Cw_ap ap VSS 4f   $ about 20 um of route to dll_pi
Cw_an an VSS 4f   $ about 20 um of route to dll_pi
Cw_bp bp VSS 4f   $ about 20 um of route to dll_pi
Cw_bn bn VSS 4f   $ about 20 um of route to dll_pi
.ends dll_pimux
