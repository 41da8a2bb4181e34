* dll_bbpd
.subckt dll_bbpd ref fb late VDD VSS
* mutex, ref half: n1 = NAND(ref, n2)
XP1a n1 ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ request pull-up; small for a short regeneration time
XP1b n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ cross-coupled pull-up
XN1b n1 n2 s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ cross-coupled (upper) NMOS
XN1a s1 ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ request (lower) NMOS
* mutex, fb half: n2 = NAND(fb, n1), the same gate
XP2a n2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ as XP1a
XP2b n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ as XP1b
XN2b n2 n1 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ as XN1b
XN2a s2 fb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ as XN1a
* metastability filter
XPgr gr n1 n2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 $ gr = n2 when n1 < n2 - |Vtp|
XNgr gr n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ holds gr low otherwise
XPgf gf n2 n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 $ twin of XPgr
XNgf gf n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ twin of XNgr
* capture clock: cap = AND(ref, fb) delayed, from a split NAND (equal input loads)
XPca an ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ half NAND, ref on top
XPcb an fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ half NAND
XNca an ref sa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ half NAND, ref upper
XNcb sa fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ half NAND, fb lower
XPcc an fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ other half, inputs swapped
XPcd an ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ other half
XNcc an fb sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ other half, fb upper
XNcd sb ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ other half, ref lower
* delay: kit delay buffer and inverter (an is active low)
XD1 an VSS VSS VDD VDD d1 sky130_fd_sc_hd__clkdlybuf4s25_1 $ the bulk of the capture delay
XD2 d1 VSS VSS VDD VDD cap sky130_fd_sc_hd__clkinv_1 $ inverts: cap rises when both inputs are high
* capture flops: late from gr, twin from gf (equal loads on the filter)
XFL cap gr VSS VSS VDD VDD late sky130_fd_sc_hd__dfxtp_1 $ late = 1: ref won, fb came later
XFE cap gf VSS VSS VDD VDD early sky130_fd_sc_hd__dfxtp_1 $ twin of XFL (its output is not used)

* estimated wire loads, removed once the block is drawn
Cw_n1 n1 VSS 2f $ about 10 um inside the mutex
Cw_n2 n2 VSS 2f $ the same on the other side
Cw_late late VSS 4f $ about 20 um of route to the logic
.ends dll_bbpd
