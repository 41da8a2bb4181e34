* model bench: dll_pump at trim 16 into ideal integrators at three vctrl, and at trim 8 and 24 at
* mid-window, driven by pulses, and dll_filter
.include header.spice
.include cells.spice
* params.spice holds the instances of dll_pump, written from its port list
.include params.spice

vdd VDD 0 {vdd}
vlo_t lo 0 0
vhi_t hi 0 {vdd}
vhh vhh 0 0.7
vcl vclamp 0 {vclamp}

* each vctrl source holds its pump (XQ1 to XQ3) at one level; its current is the pump's charge
vc1 vc1 0 {vc1}
vm1 vc1 vx1 0
ib1 VDD ib1 {ib}
vc2 vc2 0 {vc2}
vm2 vc2 vx2 0
ib2 VDD ib2 {ib}
vc3 vc3 0 {vc3}
vm3 vc3 vx3 0
ib3 VDD ib3 {ib}
* XQ4 and XQ5 at mid-window at trim 16 -+ 8: the trim's charge per code
vc4 vc4 0 {vc2}
vm4 vc4 vx4 0
ib4 VDD ib4 {ib}
vc5 vc5 0 {vc2}
vm5 vc5 vx5 0
ib5 VDD ib5 {ib}

* the filter charged by a current step; 1 Gohm gives its node a DC level
if 0 vf pulse(0 {ifilt} 0.2n 10p)
rf vf vfl 1g
vfl vfl 0 0.8
XF vf VDD dll_filter

.option method=trap
.control
run
wrdata model_charge.dat i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) v(vf)
.endc
.end
