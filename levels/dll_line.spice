* dll_line: the delay line, instances and wiring only.
*
* Cell 0 (inputs from dll_refrx, CMOS) takes the duty-cycle corrector's
* offset currents; cells 1 to 4 make the locked span (taps 1 to 4, T/2 at
* lock); cells 1 to 5 tie their offset inputs to vbp (dll_cell header).
* dll_dummy (a replica of the doubler's input load) sits on the tails of
* cells 2 and 4, so the tails of all four span cells carry the same load
* (the doubler takes tail1 and tail3). Cell 5 is tap 4's load, so every tap
* drives one cell's gates (review R8). Its tail is on (vbn), where the plan
* had it off: with the tail off its pair's gates load tap 4 less than a
* working cell's and cell 4 ran about 11 ps faster than the others (line
* bench locked run at tt, scratch A/B; doc/notes/line.md). Its outputs and
* tail go nowhere. The replica sets vbn and drives vbp = vctrl.
* Band bits b0..b2 go to every cell, the load cell's too, so its outputs
* carry the same bank as the others (its gates load tap 4 alike).
.subckt dll_line inp inn vctrl b0 b1 b2 hold ib_rep ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD VSS
Xc0 inp inn c0p c0n tail0 vbp vbn b0 b1 b2 ofp0 ofn0 VDD VSS dll_cell
Xr0 c0p c0n r0p r0n tailr0 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xr1 r0p r0n tap0p tap0n tailr1 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xdcc tap0p tap0n ofp0 ofn0 hold ib_dcc VDD VSS dll_dcc
Xc1 tap0p tap0n tap1p tap1n tail1 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xc2 tap1p tap1n tap2p tap2n tail2 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xd2 tail2 VDD VSS dll_dummy
Xc3 tap2p tap2n tap3p tap3n tail3 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xc4 tap3p tap3n tap4p tap4n tail4 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xd4 tail4 VDD VSS dll_dummy
Xc5 tap4p tap4n tap5p tap5n tail5 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
Xrep vctrl vbp vbn ib_rep VDD VSS dll_replica
.ends dll_line
