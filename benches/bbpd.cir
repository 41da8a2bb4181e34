* bbpd bench: converters A and B, the bang-bang detector and their loads
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
vss VSS 0 0
* converter bias: the corner's dll_bias output current
iA VDD ibA {ib}
iB VDD ibB {ib}

* a and b compare tap 0 falling with tap 4 rising, as in the core
XdA tap0n tap0p refc ibA VDD VSS dll_d2s
XdB tap4p tap4n fbc ibB VDD VSS dll_d2s

* the PFD's flip-flop clock pins (D high, reset released)
XpfA refc VDD VDD VSS VSS VDD VDD qpa sky130_fd_sc_hd__dfrtp_1
XpfB fbc VDD VDD VSS VSS VDD VDD qpb sky130_fd_sc_hd__dfrtp_1

Xbb refc fbc late VDD VSS dll_bbpd

.option method=trap
.control
run
wrdata bbpd_out.dat v(tap0n)-v(tap0p) v(tap4p)-v(tap4n) v(refc) v(fbc) v(late)
.endc
.end
