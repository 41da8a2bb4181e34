* tap loads: every tap drives two converters' inputs (tap 0: A and C;
* taps 1 to 3: F1 to F3 and a dummy; tap 4: B and a dummy), the next cell's
* gates (tap 4: the line's load cell) and two input stages of the
* interpolator's multiplexer (tap 4: two stages never selected)

.subckt dll_core ref_in clk2x clk1x clk_ctl hold pfd_rst por b0 b1 b2
+ t0 t1 t2 t3 t4 sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3
+ w0 w1 w2 w3 w4 w5 w6 w7 late win_hi win_lo win_hm fl1 fl2 fl3 vctrl VDD VSS

Xbias ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2
+ ib_d2sf3 ib_pump vhold vlo vhi VDD VSS vclamp vhm vfix ib_fix dll_bias

Xrx ref_in rxp rxn VDD VSS dll_refrx

Xline rxp rxn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n
+ tap2p tap2n tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD VSS dll_line

* converters A and B compare tap 0 falling with tap 4 rising, so the loop
* sets the rising span to tap 0's high time, which the corrector holds
XdA tap0n tap0p refc ib_d2sa VDD VSS dll_d2s
XdB tap4p tap4n fbc ib_d2sb VDD VSS dll_d2s
XdC tap0p tap0n clkc ib_d2sc VDD VSS dll_d2s
XdF1 tap1p tap1n f1c ib_d2sf1 VDD VSS dll_d2s
XdF2 tap2p tap2n f2c ib_d2sf2 VDD VSS dll_d2s
XdF3 tap3p tap3n f3c ib_d2sf3 VDD VSS dll_d2s
* dummy converter loads, unbiased
XdX1 tap1p tap1n nc_x1 VSS VDD VSS dll_d2s
XdX2 tap2p tap2n nc_x2 VSS VDD VSS dll_d2s
XdX3 tap3p tap3n nc_x3 VSS VDD VSS dll_d2s
XdX4 tap4p tap4n nc_x4 VSS VDD VSS dll_d2s

Xpfd refc fbc pfd_rst up upb dn dnb VDD VSS dll_pfd
Xbb refc fbc late VDD VSS dll_bbpd
Xpump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ib_pump vctrl VDD VSS vclamp dll_pump
Xfilt vctrl VDD dll_filter

Xdiv clkc clk_ctl VDD VSS dll_div4
XsHi clkc vctrl vhi win_hi VDD VSS dll_sampler
XsLo clkc vlo vctrl win_lo VDD VSS dll_sampler
XsHm clkc vctrl vhm win_hm VDD VSS dll_sampler
XsF1 clkc f1c vhi fl1 VDD VSS dll_sampler
XsF2 clkc f2c vhi fl2 VDD VSS dll_sampler
XsF3 clkc f3c vhi fl3 VDD VSS dll_sampler

Xdbl tail1 tail3 ib_dbl clk2x VDD VSS dll_doubler

* phase k = tap k (k = 0..3), tap k-4 inverted (k = 4..7)
Xmux tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n
+ tap0n tap0p tap1n tap1p tap2n tap2p tap3n tap3p tap4p tap4n
+ sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn vbn vbp VDD VSS
+ dll_pimux
Xpi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 vbn vbp clk1x VDD VSS dll_pi

.ends dll_core
