* dll_bias for the pump, pfd and sampler benches: its tenth current output
* is ib, the others drive nmos diodes as in the receiving blocks
Xb o1 o2 o3 o4 o5 o6 o7 o8 o9 ib vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
XD1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD11 ib_fix ib_fix 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
