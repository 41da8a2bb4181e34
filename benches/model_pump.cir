* model bench: dll_bias's thresholds and pump bias, then dll_pump swept over vctrl
.include header.spice
.include cells.spice
* params.spice holds the instances of dll_bias and dll_pump, written from their port lists
.include params.spice

vdd VDD 0 {vdd}
vlo_t lo 0 0
vhi_t hi 0 {vdd}

* bias: each current output into a diode like its receiver's; the pump's into a pump (X0)
XD1 ib_rep ib_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 ib_dbl ib_dbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 ib_d2sa ib_d2sa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 ib_d2sb ib_d2sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 ib_d2sc ib_d2sc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 ib_d2sf1 ib_d2sf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 ib_d2sf2 ib_d2sf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 ib_d2sf3 ib_d2sf3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vmib ib_pump ibq 0
vc0 vc0 0 0.8

* copies swept together, each fed with the bias current found by the operating point:
* XD down on, XH hold on, XU0 and XU31 up and down on at codes 0 and 31
vvc vc 0 0.8
vhh vhh 0 0.7
iD VDD ibD 10u
vmD vc vcD 0
iH VDD ibH 10u
vmH vc vcH 0
iU0 VDD ibU0 10u
vmU0 vc vcU0 0
iU31 VDD ibU31 10u
vmU31 vc vcU31 0

.control
op
let ib = i(vmib)
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vhold_v = v(vhold)
let vhm_v = v(vhm)
let vclamp_v = v(vclamp)
echo "ib_pump = $&ib"
echo "vlo = $&vlo_v"
echo "vhi = $&vhi_v"
echo "vhold = $&vhold_v"
echo "vhm = $&vhm_v"
echo "vclamp = $&vclamp_v"
alter vhh = $&vhold_v
alter iD = $&ib
alter iH = $&ib
alter iU0 = $&ib
alter iU31 = $&ib
dc vvc $&vstart $&vstop $&vstep
wrdata model_pump.dat i(vmD) i(vmH) i(vmU0) i(vmU31) v(xd.over)
.endc
.end
