* model bench: dll_bias's thresholds at the temperature in params.spice
.include header.spice
.include cells.spice
* params.spice holds the instance of dll_bias, written from its port list
.include params.spice

vdd VDD 0 {vdd}
XD1 ib_rep ib_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 ib_dbl ib_dbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 ib_d2sa ib_d2sa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 ib_d2sb ib_d2sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 ib_d2sc ib_d2sc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 ib_d2sf1 ib_d2sf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 ib_d2sf2 ib_d2sf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 ib_d2sf3 ib_d2sf3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD10 ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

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
