* pfd bench: dll_pfd driving dll_pump on an ideal current integrator.
*
* Run by benches/pfd.py, which writes params.spice: the trim bits c0..c4, vc
* (the integrator's voltage), the sources ref, fb and rst (piecewise linear,
* CMOS levels, 50 ps 10-90 % edges) and the .tran line.
* The integrator: vctrl is held at vc by an ideal source (vm measures the
* current the pump puts into it); the script integrates that current and
* divides by 3 pF, the filter's value, to get the change of vctrl. The pump
* so works at a fixed vctrl, the window's middle or an end.
* ibias: an ideal 10 uA; vhold an ideal 0.5 V, hold = 0 (a two-block bench).
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
ib VDD ibias 10u
vvh vhold 0 0.5
vhl hold 0 0
vt0 t0 0 {c0*vdd}
vt1 t1 0 {c1*vdd}
vt2 t2 0 {c2*vdd}
vt3 t3 0 {c3*vdd}
vt4 t4 0 {c4*vdd}
vvc vc 0 {vc}
vm vc vctrl 0

XP ref fb rst up upb dn dnb VDD 0 dll_pfd
XQ up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD 0 dll_pump

.option method=trap
.control
run
wrdata pfd_out.dat v(ref) v(fb) v(rst) v(up) v(dn) i(vm)
.endc
.end
