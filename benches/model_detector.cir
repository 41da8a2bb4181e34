* model bench: dll_pfd driving dll_pump at the lock point
.include header.spice
.include cells.spice
* params.spice holds the instances of dll_pfd and dll_pump, the clocks and vctrl's level
.include params.spice

vdd VDD 0 {vdd}
vlo_t lo 0 0
vhi_t hi 0 {vdd}
vhh vhh 0 {vhold}
vcl vclamp 0 {vclamp}
ib VDD ibias {ib}

* the charge is read from vm, vctrl held at the lock point: with the
* filter there its own size moved the curve
vc vf 0 {vstart}
vm vctrl vf 0

.option method=trap
.control
run
wrdata model_detector.dat i(vm) v(vctrl) v(up) v(dn)
.endc
.end
