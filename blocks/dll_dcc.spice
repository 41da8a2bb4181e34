* dll_dcc: duty-cycle corrector of tap 0
.subckt dll_dcc tap0p tap0n rxp rxn ofp ofn por ibias VDD VSS
* bias
XB0 ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 $ ibias diode, 1 uA a finger
XAT sa ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ detector tail, 1 uA, never switched: sets the loop gain with XCX, and the integrator's slew before the timer freezes it on a missing edge
XRS xr ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ 1 uA into XRD, twice XM1's width: xr sits where xa sits at balance
XDS xd ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=3 m=3 $ 3 uA, more than the amplifier's 1: a parked o stays within about 40 mV of xr
XB2 s2 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=72 m=72 $ stage 2 tail, 72 uA: +-36 uA into cell 0's 60 kohm offset network
XBP ofp ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=36 m=36 $ 36 uA out of ofp
XBN ofn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=36 m=36 $ 36 uA out of ofn

* averaging filters; while the reference is missing their inputs leave
* tap 0 and are tied together, so fp and fn meet and the amplifier does
* not saturate
XFP tap0p run fpi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ a few kohm in series with XRF1
XFQ tap0p stop fpi VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 $ PMOS half: tap 0's high level
XFN tap0n run fni VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ as XFP
XFM tap0n stop fni VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 $ as XFQ
XFS fpi stop fni VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ ties the inputs while frozen
XFT fpi run fni VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 $ PMOS half
XRF1 fpi fp VSS sky130_fd_pr__res_xhigh_po_0p35 l=5 mult=1 $ about 37 kohm: 10 ns with XA1's gate
XRF2 fni fn VSS sky130_fd_pr__res_xhigh_po_0p35 l=5 mult=1 $ as XRF1

* detector amplifier
XA1 xa fp sa VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ 32 um2: 0.84 mV sigma of the pair's offset
XA2 o fn sa VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ as XA1
XM1 xa xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=2 m=2 $ 16 um2: a 25 ns pole at 1 uA; about 4 % mirror error, 2 mV at the input
XM2 o xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=2 m=2 $ as XM1
XRD xr xr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=4 m=4 $ replica of XM1 at XM1's current density, for stage 2's reference: at half of it xr sat 25 mV under xa, and o's level left a 1 mV offset
XDD xd xd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=12 m=12 $ three XRD at three times its current: o parks at xr's level, not on xr itself

* missing-edge timer: ta and tb are charged while rxp or rxn is high and
* fall at 5 uA each once it stays low. Its sinks hang on a line of their
* own (tn): on ibias their edges shifted stage 2's currents as the
* reference stopped and started.
XRB pr ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ 1 uA into the PMOS diode
XRP pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 mult=1 $ PMOS diode for the timer and the release
XTP tn pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 mult=2 m=2 $ 2 uA into tn
XTN tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 $ the timer's own diode
XCa ta rxn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 $ charges ta while rxp is high
XCb tb rxp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 $ charges tb while rxn is high
XTa ta tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 $ 5 uA: with XKa, trips 2.4 (ff) to 4.7 ns (ss) after the last edge, above 300 MHz's longest half period at 55 % (1.83 ns)
XTb tb tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 $ as XTa
XKa ta VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 $ about 10 fF, 15 fF with the devices
XKb tb VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 $ as XKa
XIa ta VSS VSS VDD VDD ma sky130_fd_sc_hd__inv_1 $ ma high: rxp stuck low
XIb tb VSS VSS VDD VDD mb sky130_fd_sc_hd__inv_1 $ mb high: rxn stuck low
XNR ma mb VSS VSS VDD VDD run sky130_fd_sc_hd__nor2_1
XIS run VSS VSS VDD VDD stop sky130_fd_sc_hd__inv_1
* slow release: r falls at once on a missing edge and rises over about
* 30 ns, so the filters have recovered before the integrator runs again
XRN r stop VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ discharges r within a nanosecond
XRR r por VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ power-on freezes the integrator too: with it running, the amplifier's offset current dragged x and xr together
XRQ r pr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 mult=1 $ 1 uA into r
XKr r VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 $ about 37 fF: 30 ns (tt) to 36 ns (ss) to the inverter's threshold
XIr r VSS VSS VDD VDD gob sky130_fd_sc_hd__inv_1
XIg gob VSS VSS VDD VDD go sky130_fd_sc_hd__inv_1

* integrator, frozen only by the timer
XSn o go x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ wide: a few kohm at mid-rail in the cold, where a series resistance makes the loop ring
XSp o gob x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ as XSn (the lvt PMOS is 0.35 um at least)
XKn o gob xd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ parks o at xd while frozen, so it does not rail
XKp o go xd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 $ PMOS half of the park switch
XCX x VDD sky130_fd_pr__cap_mim_m3_1 w=48 l=48 mf=1 $ 4.6 pF: with stage 2 at 36 uA the loop rang at tt with 3 pF, and in the cold with 1.5 pF at 18 uA

* power-on: x to its reference, the middle of the range
XPI por VSS VSS VDD VDD porb sky130_fd_sc_hd__inv_1
XPn x por xr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ a supply ramp lifts x to VDD through XCX, and XRS's 1 uA brings it back within 0.2 mV in 20 us at ss, -40 C: por's least width
XPp x porb xr VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 $ PMOS half

* stage 2: x against xr to currents into ofp and ofn
XE1 da x s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=1 $ strong inversion at 36 uA (Vov about 0.25 V): its gain is even over the range and follows temperature little; twice the gain of 18 uA halves x's excursion and the detector's offset from o's level
XE2 db xr s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=1 $ as XE1
XPA da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=6 m=6 $ 36 uA a side at balance at a 0.94 V source-gate drop (tt, this device alone); long for its match with XOA, whose error is an offset current into cell 0
XPB db db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=6 m=6 $ as XPA
XOA ofp da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=6 m=6 $ x high: current into ofp
XOB ofn db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=6 m=6 $ x low: current into ofn
XCP ofp VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=1 $ 300 fF: holds ofp against cell 0's edges through its load gates as the reference stops and starts (18 ns with the network, under the loop's 100 ns)
XCN ofn VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=1 $ as XCP

* estimated wire loads, removed once the block is drawn
Cw_tap0p tap0p VSS 2f  $ about 10 um: placed beside the restoring cell
Cw_tap0n tap0n VSS 2f  $ about 10 um: placed beside the restoring cell
Cw_rxp rxp VSS 4f      $ about 20 um of route from the receiver
Cw_rxn rxn VSS 4f      $ about 20 um of route from the receiver
Cw_ofp ofp VSS 4f      $ about 20 um of route to cell 0
Cw_ofn ofn VSS 4f      $ about 20 um of route to cell 0
Cw_por por VSS 10f     $ about 50 um of route from the pad ring's reset
.ends dll_dcc
