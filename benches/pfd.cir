* pfd bench: dll_pfd driving dll_pump into an ideal integrator
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
* dll_bias's outputs at this corner, from pump_bias.cir in the same run
ib VDD ib {ib}
vvh vhold 0 {vhold}
vvk vclamp 0 {vclamp}
vhl hold 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* the integrator: vctrl held at vc, the charge into it read from vm
vvc vc 0 0.9
vm vc vctrl 0

* clocks and release: pfd.py alters these between its transients
vref ref 0 pwl(0 0 1n 0)
vfb fb 0 pwl(0 0 1n 0)
vrst rst 0 pwl(0 0 1n 0)

XP ref fb rst up upb dn dnb VDD 0 dll_pfd
XQ up upb dn dnb t0 t1 t2 t3 t4 hold vhold ib vctrl VDD 0 vclamp dll_pump

.option method=trap
.end
