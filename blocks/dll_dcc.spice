* dll_dcc: duty-cycle corrector of tap 0 (review R6).
*
* Pre-amplifier: an NMOS pair on tap0p/tap0n (XQ1, XQ2, 20 uA) into lvt
* PMOS diodes, with 5 uA bleeders (XQB1, XQB2) that hold both outputs
* (qp, qn) between about 0.8 and 1.2 V. It moves the levels down so the
* detector can be cascoded, and its outputs are symmetric whatever tap 0's
* levels (the corrector leaves tap 0's two sides with unequal low levels).
* Detector and integrator (stage 1): an NMOS pair (XD1, XD2) switched by
* qp/qn steers 4 uA into the diode side (xa) of a PMOS mirror or out of the
* integrating node x. The mirror gives x the diode side's mean, so the net
* mean current into x is I1 (2 D - 1), D the share of the period with tap0p
* above tap0n: the crossing duty (a linear mean of tap0p - tap0n would not
* give 50 % crossings on settled, exponential edges). NMOS cascodes (XK1,
* XK2) and a high-swing PMOS cascode on the mirror (XC1, XC2) make the
* mirror's ratio independent of x - xa; without them x - xa of 50 mV
* gave 0.4 to 1.4 % of I1 of error (5 to 17 ps of duty).
* Stage 2, transconductor: an NMOS pair (XE1, XE2) on x against xa (the
* mirror's diode node, filtered) steers 6 uA into two PMOS diodes, mirrored
* out as currents into ofp and ofn; two NMOS sinks take 3 uA from each. The
* net, -3 to +3 uA, flows into dll_cell's offset inputs (about 120 kohm each
* to vbp at tt, 60 to 210 kohm over corners) and moves cell 0's trimmed load
* gates by up to about +-0.36 V at tt (+-0.18 V at ff).
* Sense: tap 0 high for more than half the period raises x, pushes current
* into ofp (out of ofn), weakens outp's load and shortens tap 0's high time.
* Residual: the detector reads tap 0's crossing duty short by a
* systematic error that depends on the shape of tap 0's edges: with XM2 = XM1
* the locked line bench (signoff sim ... line) settled at tap 0 high time
* T/2 + 5.6 ps (tt) and + 6.7 ps (ff); scratch replays of locked tap 0
* waveforms into this block gave -6 ps tt, -8 ps ss, -4 ps ff. XM2 is 1 %
* wider than XM1: x gets 1 % more of the diode side's current, which moves
* the loop's rest point by about -6.5 ps (I1 D (1 + e) = I1 (1 - D), so
* D = 1 / (2 + e): e T / 4). doc/notes/line.md.
* Loop: x integrates on XCX (0.4 pF to VDD). With 0.8 pF the locked line
* bench's corrector settled with a time constant of about 200 ns at ss (tap
* 0 high time -6.9 ps after 600 ns, -2.2 ps after 1.1 us): 0.4 pF halves it.
* XCP/XCN filter the 400 MHz ripple at ofp/ofn (12 ns with the cell's
* 120 kohm at tt).
* ibias: 10 uA into an NMOS diode (ten 1 uA fingers, W/L 2/2 each).
* Current: about 0.07 mA (ibias 10, pre-amplifier 30, stage 1 4, cascode
* biases 2, stage 2 12 uA).
.subckt dll_dcc tap0p tap0n ofp ofn ibias VDD VSS
* bias: fingers of 1 uA
XB0 ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 $ ibias diode, 1 uA a finger
XQT sq ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=20 m=20 $ pre-amplifier tail, 20 uA
XQB1 qn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 $ 5 uA bleeder: holds the off side's level down
XQB2 qp ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 $ as XQB1
XB1 s1 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 $ stage 1 tail, 4 uA: signal charge a period well above the switching nodes' charge
XB2 s2 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=6 m=6 $ stage 2 tail, 6 uA
XBP ofp ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=3 m=3 $ 3 uA out of ofp
XBN ofn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=3 m=3 $ 3 uA out of ofn
XVKs vk ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ 1 uA for vk
XVCs vc ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ 1 uA for vc
* cascode biases, referred to VDD
XVK vk vk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ vk about VDD - 0.33 V: NMOS cascode gates
XVC vc vc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=1 $ vc about VDD - 0.86 V: PMOS cascode gates
* pre-amplifier
XQ1 qn tap0p sq VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ short: about 4 fF on tap0p
XQ2 qp tap0n sq VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ as XQ1, on tap0n
XQL1 qn qn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 mult=1 $ diode load: about 0.4 V of swing
XQL2 qp qp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 mult=1 $ as XQL1
* stage 1: switched pair, cascodes, PMOS mirror, integrator
XD1 k1 qp s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=1 $ small: little charge at s1
XD2 k2 qn s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=1 $ as XD1
XK1 xa vk k1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=1 $ NMOS cascode: XD1 and XD2 see equal drains
XK2 x vk k2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=1 $ as XK1
XM1 m1 xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 mult=1 $ mirror, gate on xa (high-swing cascode)
XC1 xa vc m1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 mult=1 $ PMOS cascode
XM2 m2 xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.04 l=1.5 mult=1 $ mirror output, 1 % wide: offsets the detector's systematic error (header)
XC2 x vc m2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 mult=1 $ PMOS cascode: m2 follows m1 whatever x
XCA xa VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ 0.2 pF: xa carries the mean, as reference for stage 2
XCX x VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1 $ 0.4 pF integrator: loop time constant about 100 ns at ss
* stage 2: transconductor to currents into ofp/ofn
XE1 da x s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ weak inversion at 3 uA: most gm per current
XE2 db xa s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ as XE1
XPA da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=1 $ PMOS diode
XPB db db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=1 $ PMOS diode
XOA ofp da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=1 $ x high: current into ofp
XOB ofn db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=1 $ x low: current into ofn
XCP ofp VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 0.1 pF: ripple filter with the cell's 120 kohm
XCN ofn VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ as XCP

* --- estimated wire loads (removed once the block is drawn) ---
Cw_tap0p tap0p VSS 2f  $ about 10 um: placed beside cell 0
Cw_tap0n tap0n VSS 2f  $ about 10 um: placed beside cell 0
Cw_ofp ofp VSS 4f      $ about 20 um of route to cell 0
Cw_ofn ofn VSS 4f      $ about 20 um of route to cell 0
.ends dll_dcc
