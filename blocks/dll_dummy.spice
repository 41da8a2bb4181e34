* dll_dummy
.subckt dll_dummy tail VDD VSS
XC1 g tail sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ as dll_doubler XC1
XA1 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 mult=1 $ a gate load: W 6.8 against the pair's 8 matches the working gate (scratch, every corner)
XR1 g VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ as dll_doubler XR1; holds g at VDD

* --- estimated wire loads (removed once the block is drawn) ---
Cw_g g VSS 2f          $ as dll_doubler Cw_g1
Cw_tail tail VSS 6f    $ as dll_doubler Cw_tail1: about 30 um of route from the cell
.ends dll_dummy
