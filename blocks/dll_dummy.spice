* dll_dummy: replica of dll_doubler's input load on one tail node.
*
* Cells 2 and 4 carry it, so the tails of all four span cells see the same
* load as tails 1 and 3 see from the doubler (architecture, block table).
* Per tail the doubler presents a 7 x 7 um MIM (bottom plate on the tail) in
* series with one stage-A pair gate (nfet_01v8 W/L 8/0.15, in saturation,
* with its Miller share), the gate held at vcm through a pseudo-resistor,
* and 6 fF of estimated route. Here: the same MIM and pseudo-resistor, the
* same route estimate, and an nfet_01v8 of L 0.15 with its source and drain
* on VSS and its gate held at VDD (strongly inverted: W L Cox plus two
* overlaps). Its width, 6.8 um against the pair's 8, is set so that the
* equivalent capacitance seen from the tail matches the working doubler's:
* 18.2 / 18.4 fF (ss), 18.4 / 18.6 fF (tt), 19.0 / 18.9 fF (ff), doubler /
* dummy, route included (scratch run on the tail waveforms of a scratch
* line, 2 ps steps; doc/notes/doubler.md).
* It draws no current: it needs no bias, hence the port list tail VDD VSS.
* The match is checked in scratch by driving the doubler and the dummy with
* the same tail waveform (doc/notes/doubler.md).
.subckt dll_dummy tail VDD VSS
XC1 g tail sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ as dll_doubler XC1
XA1 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 mult=1 $ a gate load: W 6.8 against the pair's 8 matches the working gate (scratch, every corner)
XR1 g VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ as dll_doubler XR1; holds g at VDD

* --- estimated wire loads (removed once the block is drawn) ---
Cw_g g VSS 2f          $ as dll_doubler Cw_g1
Cw_tail tail VSS 6f    $ as dll_doubler Cw_tail1: about 30 um of route from the cell
.ends dll_dummy
