* pfd bench, dc: the down current of dll_pump at the pfd bench's points, with
* the same bias as pfd.cir (trim 16, dn held on, and idle for its leakage)
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
vhi_t hi 0 {vdd}
ibd VDD ibd {ib}
ibi VDD ibi {ib}
vvh vhold 0 {vhold}
vvk vclamp 0 {vclamp}
vhl hold 0 0
vvc vc 0 0.9
vmd vc vcd 0
vmi vc vci 0
* dn on, up off
XD 0 hi hi 0 0 0 0 0 hi hold vhold ibd vcd VDD 0 vclamp dll_pump
* idle
XI 0 hi 0 hi 0 0 0 0 hi hold vhold ibi vci VDD 0 vclamp dll_pump
* pfd.py writes the .control block (an op at each point) into params.spice
.end
