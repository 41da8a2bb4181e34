* pump bench, trim step: dll_pump on dll_bias with up and dn on into a fixed vctrl
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
.include benches/pump_biasnet.spice
vhl hold 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vt0 t0 0 pwl(0 {a0*vdd} {ts} {a0*vdd} {ts+50p} {b0*vdd})
vt1 t1 0 pwl(0 {a1*vdd} {ts} {a1*vdd} {ts+50p} {b1*vdd})
vt2 t2 0 pwl(0 {a2*vdd} {ts} {a2*vdd} {ts+50p} {b2*vdd})
vt3 t3 0 pwl(0 {a3*vdd} {ts} {a3*vdd} {ts+50p} {b3*vdd})
vt4 t4 0 pwl(0 {a4*vdd} {ts} {a4*vdd} {ts+50p} {b4*vdd})
vvc vc 0 {vc}
vm vc vctrl 0
XP up upb dn dnb t0 t1 t2 t3 t4 hold vhold ib vctrl VDD 0 vclamp dll_pump
.option method=trap
.control
run
wrdata pump_step.dat i(vm)
.endc
.end
