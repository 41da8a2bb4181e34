* dll_doubler
.subckt dll_doubler tail1 tail3 ibias clk2x VDD VSS
* bias
XB0 ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ ibias diode, 10 uA (doc/interfaces.md)
XV1 vcm ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ 10 uA through the vcm diode
XV2 vcm vcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ vcm = VDD - about 0.6 V: pair gates high enough for a 0.35 V tail node
* coupling: MIM bottom plate on the tail (low impedance), top plate on the gate
XC1 g1 tail1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ about 100 fF: 7x the gate it drives, little loss of signal
XC3 g3 tail3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ as XC1
XR1 g1 VSS vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ pseudo-resistor: with XC1 a time constant of about 10 ns at ss (DC settles in the first 100 ns)
XR3 g3 VSS vcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ as XR1
* stage A
XTA sa ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=20 m=20 $ 200 uA; long L: current holds as vcm follows VDD
XA1 a1n g1 sa VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 mult=1 $ gm about 1.5 mS; about 10 fF of gate, small beside XC1
XA3 a1p g3 sa VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 mult=1 $ as XA1
XLA1 a1n a1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=1 $ diode load; lvt keeps a1 near VDD - 0.6 V, the headroom of stage B
XLA2 a1p a1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=1 $ as XLA1
XXA1 a1n a1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 $ cross-coupled, 3/4 of the diode: gain x4, no hysteresis
XXA2 a1p a1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 $ as XXA1
* stage B
XTB sb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=30 m=30 $ 300 uA: ob falls at about 15 mV/ps
XB1 obd a1p sb VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 mult=1 $ lvt: sb stays above the tail's saturation voltage at ss
XB3 ob a1n sb VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 mult=1 $ as XB1
XLB1 obd obd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=1 $ mirror diode
XLB2 ob obd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=1 $ mirror output
* output
XOn clk2x ob VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=1 $ drives clkbuf_8 and 50 fF: one stage, CMOS delay about 100 ps at ss
XOp clk2x ob VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=1 $ p 2.5x n

* --- estimated wire loads (removed once the block is drawn) ---
Cw_g1 g1 VSS 2f        $ about 10 um inside the block
Cw_g3 g3 VSS 2f        $ about 10 um inside the block
Cw_a1p a1p VSS 2f      $ about 10 um inside the block
Cw_a1n a1n VSS 2f      $ about 10 um inside the block
Cw_ob ob VSS 2f        $ about 10 um inside the block
Cw_tail1 tail1 VSS 6f  $ about 30 um of route from cell 1
Cw_tail3 tail3 VSS 6f  $ about 30 um of route from cell 3
Cw_clk2x clk2x VSS 10f $ about 50 um of route to the clock buffer
.ends dll_doubler
