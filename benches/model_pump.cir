* model bench: dll_bias's thresholds and pump bias, then dll_pump swept over vctrl
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
vlo_t lo 0 0
vhi_t hi 0 {vdd}

* bias: each current output into a diode like its receiver's; the pump's into a pump
Xb o1 o2 o3 o4 o5 o6 o7 o8 o9 ibp vhold vlo vhi VDD 0 dll_bias
XD1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vmib ibp ibq 0
vc0 vc0 0 0.8
X0 lo hi lo hi lo lo lo lo lo lo vhold ibq vc0 VDD 0 dll_pump

* copies swept together, each fed with the bias current found by the operating point
vvc vc 0 0.8
vhh vhh 0 0.7
iD VDD ibD 10u
vmD vc vcD 0
XD lo hi hi lo lo lo lo lo lo lo vhh ibD vcD VDD 0 dll_pump
iH VDD ibH 10u
vmH vc vcH 0
XH lo hi lo hi lo lo lo lo lo hi vhh ibH vcH VDD 0 dll_pump
iU0 VDD ibU0 10u
vmU0 vc vcU0 0
XU0 hi lo hi lo lo lo lo lo lo lo vhh ibU0 vcU0 VDD 0 dll_pump
iU31 VDD ibU31 10u
vmU31 vc vcU31 0
XU31 hi lo hi lo hi hi hi hi hi lo vhh ibU31 vcU31 VDD 0 dll_pump

.control
op
let ib = i(vmib)
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vhold_v = v(vhold)
echo "ib_pump = $&ib"
echo "vlo = $&vlo_v"
echo "vhi = $&vhi_v"
echo "vhold = $&vhold_v"
alter vhh = $&vhold_v
alter iD = $&ib
alter iH = $&ib
alter iU0 = $&ib
alter iU31 = $&ib
dc vvc $&vstart $&vstop $&vstep
wrdata model_pump.dat i(vmD) i(vmH) i(vmU0) i(vmU31) v(xd.over)
.endc
.end
