* dll_d2s
.subckt dll_d2s inp inn out ibias VDD VSS
* bias
XMB ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 mult=1 m=1 $ 10 uA diode; l=4: current matching of a source goes as 1/l
XMT tl ibias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 mult=1 m=1 $ tail It = 30 uA (3 x XMB)
XMNB pb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 mult=1 m=1 $ 10 uA into the PMOS bias diode
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 m=1 $ PMOS bias diode; l=2 for matching (Vsg about 1.4 V)
XMPC vc pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 m=1 $ 10 uA into the cascode bias diode
XMNC vc vc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=1 m=1 $ cascode gate about 0.65 V, so x sits near 1.4 V
XCV vc VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 $ 32 fF holds vc against the cascodes' gate kick
* input pair
XM1 x inp tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=1 m=1 $ pair: 7 mV sigma Vt, 4 fF tap load at the crossing
XM2 x2 inn tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=1 m=1 $ pair, other side
* fold: DC sources and cascodes
XMF x pb VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 mult=1 m=1 $ IF = 40 uA > It, so the cascode never turns off and x moves only 0.25 V
XMF2 x2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 mult=1 m=1 $ same on the inn side: equal tap load
XMC z vc x VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1 $ cascode; lvt so that x = vc + Vsg stays below VDD - 0.3 V at ss
XMC2 VSS vc x2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1 $ its twin, drain to VSS
XMS z ibias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 mult=1 m=1 $ IS = 25 uA = IF - It/2: zero net current at balance
* transimpedance stage
XTp t z VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 mult=1 m=1 $ TIA inverter, p:n = 2:1 for a mid-rail threshold
XTn t z tf VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=1 m=1 $ TIA inverter
XTF tf ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=1 m=1 $ footer: caps the TIA at 40 uA (ff), off when unbiased
XFn z VDD t VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=1 m=1 $ feedback gate, n half (tens of kohm)
XFp z VSS t VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=1 m=1 $ feedback gate, p half
* output buffer
XI1p o1 t VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 mult=1 m=1 $ same size as the TIA inverter: close thresholds
XI1n o1 t VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=1 m=1 $
XI2p out o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=1 m=1 $ drives a flip-flop clock, the arbiter and 20 um (about 10 fF)
XI2n out o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 $

* estimated wire loads, removed once the block is drawn
Cw_x x VSS 2f $ about 10 um inside the fold
Cw_z z VSS 2f $ about 10 um inside the TIA
Cw_out out VSS 4f $ about 20 um of route to the next block
.ends dll_d2s
