* the loads dll_core hangs on the line's taps besides the next cell:
* converters A to C, F1 to F3 and the unbiased dummies, with their outputs'
* loads (refc and fbc excepted, which the deck connects), and dll_pimux at
* code 0; shared by the decks that run the line without the whole core
.subckt tap_loads tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ refc fbc vbn vbp ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2 ib_d2sf3 VDD VSS
XdA tap0n tap0p refc ib_d2sa VDD VSS dll_d2s
XdB tap4p tap4n fbc ib_d2sb VDD VSS dll_d2s
XdC tap0p tap0n clkc ib_d2sc VDD VSS dll_d2s
XdF1 tap1p tap1n f1c ib_d2sf1 VDD VSS dll_d2s
XdF2 tap2p tap2n f2c ib_d2sf2 VDD VSS dll_d2s
XdF3 tap3p tap3n f3c ib_d2sf3 VDD VSS dll_d2s
XdX1 tap1p tap1n nc_x1 VSS VDD VSS dll_d2s
XdX2 tap2p tap2n nc_x2 VSS VDD VSS dll_d2s
XdX3 tap3p tap3n nc_x3 VSS VDD VSS dll_d2s
XdX4 tap4p tap4n nc_x4 VSS VDD VSS dll_d2s
* the divider's and the six samplers' inputs
Crc clkc VSS 45f
Cr1 f1c VSS 5f
Cr2 f2c VSS 5f
Cr3 f3c VSS 5f
Xmux tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n
+ tap0n tap0p tap1n tap1p tap2n tap2p tap3n tap3p tap4p tap4n
+ VDD VSS VSS VSS VDD VSS VSS VSS ap an bp bn vbn vbp VDD VSS dll_pimux
.ends tap_loads
