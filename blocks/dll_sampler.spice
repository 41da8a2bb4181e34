* dll_sampler
.subckt dll_sampler clk inp inn q VDD VSS
XIc clk VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_2 $ local clock inverter: the tail and resets run on clkb
XMT s clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1 $ clocked tail; narrow: limits the pair's current at a low common mode, where its gain (and so the offset) is worst
XM1 a1 inp s VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 m=1 $ input pair, lvt (shortest) for a 1.15 V common mode at ss; w=6: 9 mV sigma Vt
XM2 a2 inn s VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 m=1 $ input pair
XP1 on1 on2 a1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 $ latch PMOS; w=2: its mismatch counts at low common mode
XP2 on2 on1 a2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 $ latch PMOS
XN1 on1 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ latch NMOS; w=1 likewise
XN2 on2 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ latch NMOS
XNR1 on1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset, minimum size
XNR2 on2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset
XNR3 a1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset of the pair's drains: no memory of the last decision
XNR4 a2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset
* one inverter on each of on1 and on2, so that their load does not depend on
* the latch's state, which would bias a decision towards the stored value
XB1 on1 VSS VSS VDD VDD s1b sky130_fd_sc_hd__inv_1 $ buffer, equal and state-free load on on1
XB2 on2 VSS VSS VDD VDD s2b sky130_fd_sc_hd__inv_1 $ buffer on on2
XL1 s2b qb VSS VSS VDD VDD q sky130_fd_sc_hd__nand2_1 $ q side
XL2 s1b q VSS VSS VDD VDD qb sky130_fd_sc_hd__nand2_1 $ qb side

* estimated wire loads, removed once the block is drawn
Cw_on1 on1 VSS 2f $ about 10 um inside the comparator
Cw_on2 on2 VSS 2f $ the same on the other side
Cw_q q VSS 4f $ about 20 um of route to the logic
.ends dll_sampler
