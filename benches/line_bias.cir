* line bench, part 1: the window thresholds as dll_bias makes them at the
* corner of header.spice (operating point). Each ib_* output drives an NMOS
* diode (W/L 2/1) like the receiving blocks'.
* Prints vlo, vhi, vhold (V) and ibias_ua (the current of one output, uA).
.include header.spice
.include cells.spice
.include params.spice
Vdd VDD 0 {vdd}
Xb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
XD1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vm o10 m10 0
XD10 m10 m10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD11 ib_fix ib_fix 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vhold_v = v(vhold)
let ib = i(Vm)*1e6
let ibias_tot = -i(Vdd)*1e6
print vlo_v vhi_v vhold_v ib ibias_tot
echo "vlo = $&vlo_v"
echo "vhi = $&vhi_v"
echo "vhold = $&vhold_v"
echo "ibias_ua = $&ib"
echo "idd_bias_ua = $&ibias_tot"
.endc
.end
