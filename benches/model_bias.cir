* model bench: dll_bias's thresholds at the temperature in params.spice
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
Xb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 dll_bias
XD1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD10 o10 o10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vhold_v = v(vhold)
echo "vlo = $&vlo_v"
echo "vhi = $&vhi_v"
echo "vhold = $&vhold_v"
.endc
.end
