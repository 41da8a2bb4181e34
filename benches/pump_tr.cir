* pump bench, transient: dll_pump on dll_bias and the filter, up held on or hold set
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
Xb o1 o2 o3 o4 o5 o6 o7 o8 o9 ib vhold vlo vhi VDD 0 vclamp vhm dll_bias
XD1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vhl hold 0 pwl(0 0 {th} 0 {th+50p} {vdd})
vup up 0 {upon*vdd}
vupb upb 0 {(1-upon)*vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt0 t0 0 {c0*vdd}
vt1 t1 0 {c1*vdd}
vt2 t2 0 {c2*vdd}
vt3 t3 0 {c3*vdd}
vt4 t4 0 {c4*vdd}
XP up upb dn dnb t0 t1 t2 t3 t4 hold vhold ib vctrl VDD 0 vclamp dll_pump
XF vctrl VDD dll_filter
.ic v(vctrl)={v0}
.option method=trap
.control
run
wrdata pump_tr.dat v(vctrl) v(vhold)
.endc
.end
