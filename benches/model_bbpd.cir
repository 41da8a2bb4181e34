* model bench: converters a, b and c with their loads, and dll_bbpd, from tap-like sources
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
ia VDD iba {ib}
ib VDD ibb {ib}
ic VDD ibc {ib}

* a on tap 0 falling, b on tap 4 rising, c on tap 0 rising, as in dll_core
XdA tap0n tap0p refc iba VDD 0 dll_d2s
XdB tap4p tap4n fbc ibb VDD 0 dll_d2s
XdC tap0p tap0n clkc ibc VDD 0 dll_d2s

Xbb refc fbc late VDD 0 dll_bbpd

* the detector's flops load a and b alike: one clock pin each and wire
XpA refc VDD VDD 0 0 VDD VDD qa qan sky130_fd_sc_hd__dfrbp_1
XpB fbc VDD VDD 0 0 VDD VDD qb qbn sky130_fd_sc_hd__dfrbp_1
Cw_refc refc 0 6f
Cw_fbc fbc 0 6f

* converter c's load: the divider's and five samplers' clock inputs (about
* 25 fF) and about 100 um of wire
Cl_clkc clkc 0 45f

.option method=trap
.control
run
wrdata model_bbpd.dat v(tap0p)-v(tap0n) v(tap4p)-v(tap4n) v(refc) v(fbc) v(clkc) v(late)
.endc
.end
