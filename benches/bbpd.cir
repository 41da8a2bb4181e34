* bbpd bench: converters A and B, the bang-bang detector and their loads.
*
* Run by benches/bbpd.py, which writes params.spice: the .tran line and the
* tap-like sources (ideal piecewise-linear voltages shaped like the line's
* taps, not the line itself): tap0p/tap0n feed A (and C), bp/bn feed B as
* tap 4 inverted would, B's edges shifted by a skew that changes cycle by
* cycle. The script reads the waveforms written below and finds the skew at
* which `late` changes.
*
* Loads as in levels/dll_core.spice: A (refc) and B (fbc) each drive the
* detector and one kit dfrtp clock pin, as the PFD's flip-flops do (the PFD
* itself is not simulated here). C (clkc) drives the divider and the five
* samplers' clocks, with about 100 um of wire; its output feeds nothing that
* this bench judges (its delay is printed), and it is here so that the fault
* "arbiter fed from d2s C" changes one line (Xbb).
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
vss VSS 0 0
* converter bias: ideal 10 uA into each ibias (a single-block bench)
iA VDD ibA 10u
iB VDD ibB 10u
iC VDD ibC 10u

XdA tap0p tap0n refc ibA VDD VSS dll_d2s
XdB bp bn fbc ibB VDD VSS dll_d2s
XdC tap0p tap0n clkc ibC VDD VSS dll_d2s

* the PFD's flip-flop clock pins (D high, reset released)
XpfA refc VDD VDD VSS VSS VDD VDD qpa sky130_fd_sc_hd__dfrtp_1
XpfB fbc VDD VDD VSS VSS VDD VDD qpb sky130_fd_sc_hd__dfrtp_1

Xbb refc fbc late VDD VSS dll_bbpd

* converter C's load: divider, five samplers (window and false lock), wire
vctl vctrl 0 0.8
vhi vhi 0 1.1
vlo vlo 0 0.5
Xdiv clkc clk_ctl VDD VSS dll_div4
XsHi clkc vctrl vhi win_hi VDD VSS dll_sampler
XsLo clkc vlo vctrl win_lo VDD VSS dll_sampler
XsF1 clkc VSS vhi fl1 VDD VSS dll_sampler
XsF2 clkc VSS vhi fl2 VDD VSS dll_sampler
XsF3 clkc VSS vhi fl3 VDD VSS dll_sampler
Cw_clkc clkc VSS 20f

.option method=trap
.control
run
wrdata bbpd_out.dat v(tap0p)-v(tap0n) v(bp)-v(bn) v(refc) v(fbc) v(clkc) v(late)
.endc
.end
