* pump and pfd benches: dll_bias's window, clamp and pump current at the corner
.include header.spice
.include cells.spice
vdd VDD 0 {vdd}
.include benches/pump_biasnet.spice
vm ib ibd 0
XD10 ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4

.control
op
let ib_ua = i(vm)*1e6
echo "vlo = $&v(vlo)"
echo "vhi = $&v(vhi)"
echo "vhold = $&v(vhold)"
echo "vclamp = $&v(vclamp)"
echo "vhm = $&v(vhm)"
echo "ib_ua = $&ib_ua"
.endc
.end
