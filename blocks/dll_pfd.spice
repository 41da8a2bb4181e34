* dll_pfd: phase-frequency detector of the DLL, with reset and arming.
*
* Ports (doc/interfaces.md): ref fb rst up upb dn dnb VDD VSS
* ref    reference, CMOS (converter A: tap 0), 300 to 400 MHz
* fb     feedback, CMOS (converter B: tap 4 inverted)
* rst    1 = hold: both flops reset and the detector disarmed (pfd_rst)
* up     1 from a feedback edge until its reference edge (feedback early,
*        line too fast): the pump raises vctrl; upb is its complement
* dn     1 from a reference edge until its feedback edge: vctrl falls; dnb
*
* Core: two kit flip-flops with D tied high, XFU clocked by fb (up) and XFD
* by ref (dn), reset together by rb = NOT((up AND dn) OR NOT arm), one
* a21oi gate. The reset path (a21oi and the flop's own reset to Q) is the
* delay that lets both outputs reach the rails before they are cleared: the
* overlap of up and dn at zero phase error (the reset pulse, t_reset) is
* 184 ps at ff, 258 ps at tt and 373 ps at ss (pfd bench, reset_pulse_ps,
* 400 MHz, the pump's drivers as load). With no added delay cell the pulse
* keeps 150 ps at ff and the trim step, 2 % of t_reset, stays as small as
* the kit flops allow (three gates in the loop gave 300 ps at ff, 560 ps at
* ss in a scratch run).
*
* Arming (review R1): rst resets two arming flops (negative edge, clocked by
* fb); rb is held low, so both core flops stay reset, until the second fb
* FALLING edge after rst falls. The first flop may be caught in its reset
* recovery window when rst falls near an fb falling edge; the second flop
* samples it one period later, so arm rises one clock-to-Q after an fb
* falling edge even then.
* From the arming edge the next fb rising edge is half a period away; a
* reference edge comes before it only if the feedback is late by less than
* T/2 less the arming delay (fb falling to rb rising: 448 ps ss, 334 ps tt,
* 263 ps ff, scratch, plus the flops' recovery time). So the first
* pair compared is the nearest one: a feedback that leads its reference
* edge by 0 to T/2 is compared feedback edge first and raises vctrl; a
* feedback that lags by less than T/2 less the arming delay is compared
* reference edge first and lowers vctrl. Out of hold the line is at its
* minimum delay, so the feedback leads and the first edge compared is a
* feedback edge (doc/interfaces.md, Senses).
*
* Input loads: ref and fb each drive three flop-clock-sized pins (n 0.42 um,
* p 0.64 um): fb the up flop and the two arming flops, ref the dn flop and
* two buf_2 inputs of the same size as dummies, so converters A and B (and
* the bang-bang detector beside them) see equal loads.
* Outputs drive the pump's switch drivers (nand2_4/nor2_4 inputs).
.subckt dll_pfd ref fb rst up upb dn dnb VDD VSS
XTIE VSS VSS VDD VDD hi lo_nc sky130_fd_sc_hd__conb_1 $ D inputs tied high
* arming: two negative-edge flops on fb, reset by rst
XINR rst VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1 $ active-low reset for the arming flops
XA1 fb hi rstb VSS VSS VDD VDD arm1 sky130_fd_sc_hd__dfrtn_1 $ sees the first fb falling edge (may meet recovery)
XA2 fb arm1 rstb VSS VSS VDD VDD arm sky130_fd_sc_hd__dfrtn_1 $ arm one fb period later, clean
XINA arm VSS VSS VDD VDD armb sky130_fd_sc_hd__inv_1 $ armb = 1 holds the core reset
* dummies: ref sees the same two clock-pin loads as fb's arming flops
XDR1 ref VSS VSS VDD VDD nc_d1 sky130_fd_sc_hd__buf_2 $ input n 0.42 / p 0.64 um, as a flop clock pin
XDR2 ref VSS VSS VDD VDD nc_d2 sky130_fd_sc_hd__buf_2 $ second dummy pin
* core flops and reset
XFU fb hi rb VSS VSS VDD VDD qu qun sky130_fd_sc_hd__dfrbp_1 $ up flop; Q and Q_N for up and upb
XFD ref hi rb VSS VSS VDD VDD qd qdn sky130_fd_sc_hd__dfrbp_1 $ dn flop
XR qu qd armb VSS VSS VDD VDD rb sky130_fd_sc_hd__a21oi_1 $ rb = NOT(qu.qd + armb): one gate in the reset loop
* output buffers: two stages from Q and from Q_N each (same count on every path)
XU1 qu VSS VSS VDD VDD u1 sky130_fd_sc_hd__clkinv_1 $ light load on Q keeps the reset loop short
XU2 u1 VSS VSS VDD VDD up sky130_fd_sc_hd__clkinv_2 $ drives the pump's driver inputs and wire
XU3 qun VSS VSS VDD VDD u2 sky130_fd_sc_hd__clkinv_1 $ as XU1, from Q_N
XU4 u2 VSS VSS VDD VDD upb sky130_fd_sc_hd__clkinv_2 $ as XU2
XD1o qd VSS VSS VDD VDD d1 sky130_fd_sc_hd__clkinv_1 $ as XU1 for dn
XD2o d1 VSS VSS VDD VDD dn sky130_fd_sc_hd__clkinv_2 $ as XU2
XD3o qdn VSS VSS VDD VDD d2 sky130_fd_sc_hd__clkinv_1 $ as XU3
XD4o d2 VSS VSS VDD VDD dnb sky130_fd_sc_hd__clkinv_2 $ as XU4
* --- estimated wire loads (removed once the block is drawn) ---
Cw_up up VSS 6f $ about 30 um of route to the pump
Cw_upb upb VSS 6f $ about 30 um of route to the pump
Cw_dn dn VSS 6f $ about 30 um of route to the pump
Cw_dnb dnb VSS 6f $ about 30 um of route to the pump
Cw_rb rb VSS 2f $ reset net between the two flops, about 10 um
.ends dll_pfd
