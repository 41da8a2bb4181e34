* dll_pi: current-mode phase interpolator, converter and output buffer.
*
* Inputs ap/an (side A) and bp/bn (side B) from dll_pimux, current-mode,
* about 0.2 to 0.5 V of swing below VDD. Eight unit cells: each has a tail
* on vbn (the line's tail bias) and its own pair on A and pair on B; the
* unit's weight bit w_i steers its current to the B pair (w_i = 1) or the A
* pair (w_i = 0) by two NMOS switches under the pairs. With w of the eight
* bits set, the output current is (8 - w)/8 of A's waveform and w/8 of B's:
* the output crosses w/8 of the way from A's crossing to B's. Every unit's
* pair carries the same current whatever w is, so each pair keeps one
* transfer curve and the sum is linear in w (a shared A pair and B pair
* would run from 1/8 to the whole current, hard-switched at 1/8).
*
* Output: symmetric loads on vbp (lvt, as dll_cell's) and a MIM between the
* two outputs set the output's time constant R C, R about
* 1/(k (VDD - vctrl - |Vtp|)) like the cells' loads, so it tracks the line's
* T/8 (review R8: a fixed-bias interpolator misses by about 1.3 LSB at
* 300 MHz). With the multiplexer's own R C this filters A and B toward
* sinewaves, whose weighted sum moves its crossing nearly linearly in w.
*
* Converter: a symmetric OTA (NMOS pair, lvt PMOS diodes mirrored 1:2 up and,
* through an NMOS mirror, down) gives a rail-to-rail single-ended signal with
* equal rise and fall currents; three inverters make clk1x (CMOS, in phase
* with the interpolated rising crossing of op - on), sized to drive one
* sky130_fd_sc_hd__clkbuf_8 and 50 fF.
*
* Thermometer weight w0..w7 (CMOS, 1 = VDD): w = number of units on B
* (doc/interfaces.md, "Phases and the interpolator code").
* Current: about 0.16 mA in the units, 0.1 to 0.2 mA in the converter, and
* the inverters' switching current (tt, Vov 0.5; units and converter scale
* with the cells' current over vctrl).

* one unit: tail, steering switches, pair on A, pair on B, weight inverter
.subckt dll_pi_unit w ap an bp bn op on vbn VDD VSS
XT ut vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 mult=1 $ dll_cell's tail scaled to 20 uA, same L so it tracks vbn
XSa csa wb ut VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ to the A pair when w = 0; tens of mV at 20 uA
XSb csb w ut VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ to the B pair when w = 1
XA1 on ap csa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 mult=1 $ narrow: Vov about 0.3 V at 20 uA, linear over the multiplexer's swing
XA2 op an csa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 mult=1 $ as XA1
XB1 on bp csb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 mult=1 $ as XA1
XB2 op bn csb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 mult=1 $ as XA1
XIp wb w VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ weight inverter, static
XIn wb w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 $ weight inverter, static
.ends dll_pi_unit

.subckt dll_pi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 vbn vbp clk1x VDD VSS
* local bias (vbnl, vbpl): the line's vbn and vbp each see one gate (XGn,
* XVp); mirrored, filtered copies feed this block's tails and loads, so the
* stages' switching does not kick the line's bias and the bias lines' ripple
* reaches the stages filtered: the vbn copy's -3 dB point is 32 to 59 MHz,
* the vbp copy's 12 to 17 MHz (ss to ff, vctrl = VDD - 0.7 V); vbnl sits
* about 4 mV below vbn, vbpl 11 to 15 mV below vbp (doc/notes/pi.md).
XGn gd vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 mult=1 $ one unit tail's copy: I_ref = a unit's current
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
XU0 w0 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU1 w1 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU2 w2 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU3 w3 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU4 w4 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU5 w5 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU6 w6 ap an bp bn op on vbnl VDD VSS dll_pi_unit
XU7 w7 ap an bp bn op on vbnl VDD VSS dll_pi_unit
* output loads: symmetric, as dll_cell's
XLpd op op VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1 $ diode half; 160 uA of units: about dll_cell's swing
XLpb op vbpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1 $ vbpl half, equal to the diode
XLnd on on VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1 $ as XLpd
XLnb on vbpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1 $ as XLpb
* output time constant: two MIMs between op and on, plates crossed so each
* output sees one top and one bottom plate
XCo1 op on sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1 $ 14 fF; with XCo2 28 fF across: sets the output's R C (doc/notes/pi.md, failure 7)
XCo2 on op sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mf=1 $ as XCo1, plates crossed
* converter: symmetric OTA
XC1 d1 op ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ pair: gm for a fast decision at op - on = 0
XC2 d2 on ct VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ as XC1
XCt ct vbnl VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 mult=1 $ about 3 unit tails' current (W 5 against 1.6)
XP1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=1 $ lvt diode: headroom above the pair at an input common mode of 1.2 to 1.7 V
XP2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=1 $ as XP1
XP3 n3 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=2 m=2 $ 1:2 into the NMOS mirror
XP4 c d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=2 m=2 $ 1:2 pull-up of c
XN3 n3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ NMOS mirror diode
XN4 c n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ pull-down of c, equal to XP4's current at balance
* buffer: c falls when op rises; three inverters make clk1x rise with op
XI1p x1 c VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 $ first inverter, small: c's load
XI1n x1 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 $ first inverter
XI2p x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 $ taper x3
XI2n x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ taper x3
XI3p clk1x x2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 mult=1 $ output: clkbuf_8 and 50 fF in under 100 ps
XI3n clk1x x2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=1 $ output

* --- estimated wire loads (removed once the block is drawn) ---
Cw_op op VSS 2f       $ about 10 um between units and converter
Cw_on on VSS 2f       $ about 10 um between units and converter
Cw_clk1x clk1x VSS 10f $ about 50 um of route to the port
.ends dll_pi
