* pump bench, transient part: dll_pump on the real loop filter (dll_filter).
*
* Run by benches/pump.py, which writes params.spice: code bits c0..c4, upon
* (1 = up held on, dn off), hon (1 = hold), v0 (vctrl at t = 0), vh (vhold)
* and the .tran line. Two uses:
*   clamp  up held on at code 31 (the largest up current) from v0 below the
*          clamp: vctrl rises until the clamp cuts the up current; the
*          script reads where it stops (the clamp level, overshoot included)
*   hold   hold = 1 from v0 = 1.0 V with vhold = 0.5 V: the time vctrl takes
*          to reach vhold
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
ib VDD ibias 10u
vvh vhold 0 {vh}
vhl hold 0 {hon*vdd}
vup up 0 {upon*vdd}
vupb upb 0 {(1-upon)*vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt0 t0 0 {c0*vdd}
vt1 t1 0 {c1*vdd}
vt2 t2 0 {c2*vdd}
vt3 t3 0 {c3*vdd}
vt4 t4 0 {c4*vdd}

XQ up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD 0 dll_pump
XF vctrl VDD dll_filter
.ic v(vctrl)={v0}

.option method=trap
.control
run
wrdata pump_tr.dat v(vctrl) v(xq.over)
.endc
.end
