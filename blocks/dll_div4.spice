* dll_div4
.subckt dll_div4 clk clk_ctl VDD VSS
* input inverter
XMNI ck clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ light load on converter C; edges about 40 ps into stage 1
XMPI ck clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=1 $ p 2x n
* stage 1: TSPC toggle clocked by ck, data d1 = q1
XMP11 s1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ p-stage data, 2x n for the series pair
XMP12 x1 ck s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ p-stage clock
XMN11 x1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 $ p-stage pull-down, minimum
XMP13 y1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ n-stage precharge
XMN12 y1 x1 m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ n-stage data, series pair
XMN13 m1 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ n-stage clock
XMP14 q1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 mult=1 $ output stage pull-up, drives stage 2's clock
XMN14 q1 ck n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ output stage clock, series pair
XMN15 n1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ output stage data
* stage 2: TSPC toggle clocked by q1, data d2 = q2
XMP21 s2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMP22 x2 q1 s2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMN21 x2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 $ as stage 1
XMP23 y2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMN22 y2 x2 m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMN23 m2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMP24 q2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ drives only INVO1 and feedback
XMN24 q2 q1 n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
XMN25 n2 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 $ as stage 1
* output buffer: keeps the bridge and wire off the dynamic node q2
XMNO1 qb q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 $ small: light load on q2
XMPO1 qb q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 $ p 2x n
XMNO2 clk_ctl qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ drives bridge and about 50 um of wire
XMPO2 clk_ctl qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 $ p 2x n

* estimated wire loads, removed once the block is drawn
Cw_ck ck VSS 2f          $ about 10 um inside the block
Cw_q1 q1 VSS 2f          $ about 10 um inside the block
Cw_q2 q2 VSS 2f          $ about 10 um inside the block
Cw_out clk_ctl VSS 10f   $ about 50 um of route to the logic's bridge
.ends dll_div4
