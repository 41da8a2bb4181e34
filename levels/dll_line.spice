* dll_line
.subckt dll_line inp inn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD VSS
* cell 0 takes the corrector's offset currents; r0 and r1 restore equal
* levels. Cell 0 and r0 sit in band 4 on a replica of their own at vfix, so
* tap 0's corrected duty follows neither vctrl nor the band, and the
* corrector's range in ps is the same in every band; r1 gives tap 0 the
* other taps' levels. r1 and c5 run on vbpq and vbnq, filtered from vbp and
* vbn: the cells on vbp and vbn are then c1 to c4, whose injections at twice
* the clock, a quarter period apart, cancel.
Xc0 inp inn c0p c0n tail0 vbpf vbnf VSS VSS VDD ofp0 ofn0 VDD VSS dll_cell
Xr0 c0p c0n r0p r0n tailr0 vbpf vbnf VSS VSS VDD vbpf vbpf VDD VSS dll_cell
Xr1 r0p r0n tap0p tap0n tailr1 vbpq vbnq b0 b1 b2 vbpq vbpq VDD VSS dll_cell
Xdcc tap0p tap0n inp inn ofp0 ofn0 por ib_dcc VDD VSS dll_dcc
Xrepf vfix vbpf vbnf ib_fix VDD VSS dll_replica
Xc1 tap0p tap0n tap1p tap1n tail1 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xc2 tap1p tap1n tap2p tap2n tail2 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xd2 tail2 VDD VSS dll_dummy
Xc3 tap2p tap2n tap3p tap3n tail3 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xc4 tap3p tap3n tap4p tap4n tail4 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xd4 tail4 VDD VSS dll_dummy
* tap 4's load, tail on so it loads tap 4 as a working cell does
Xc5 tap4p tap4n tap5p tap5n tail5 vbpq vbnq b0 b1 b2 vbpq vbpq VDD VSS dll_cell
Xrep vctrl vbp vbn ib_rep VDD VSS dll_replica
XRqp vbp vbpq VSS sky130_fd_pr__res_xhigh_po_0p35 l=2 mult=1 $ about 12 kohm: with two cells' load gates a pole near 170 MHz
XRqn vbn vbnq VSS sky130_fd_pr__res_xhigh_po_0p35 l=2 mult=1 $ as XRqp: with two tails' gates a pole near 60 MHz, far above the loop's
.ends dll_line
