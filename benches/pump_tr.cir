* pump bench, transient: dll_pump on dll_bias and the filter, up held on or hold set
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
.include benches/pump_biasnet.spice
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
