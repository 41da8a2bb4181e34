* loop bench, step 1: dll_bias's window thresholds at this corner
* (operating point; each current output sinks into a bench NMOS diode,
* as the receiving blocks do)
.include header.spice
.include cells.spice
.include params.spice
Vdd VDD 0 {vdd}
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
XD1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 ib9 ib9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD10 ib10 ib10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD11 ib_fix ib_fix 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
op
print v(vhold) v(vlo) v(vhi)
let vhold = v(vhold)
let vlo = v(vlo)
let vhi = v(vhi)
echo "vhold = $&vhold"
echo "vlo = $&vlo"
echo "vhi = $&vhi"
.endc
.end
