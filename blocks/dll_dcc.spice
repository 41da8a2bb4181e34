* dll_dcc: duty-cycle corrector of tap 0
.subckt dll_dcc tap0p tap0n ofp ofn hold ibias VDD VSS
* bias
XB0 ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=10 m=10 $ ibias diode, 1 uA a finger
XAT st ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 $ detector tail, 2 uA: sets the loop gain with XCX
XAH sa holdb st VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ off while hold is asserted, so the park switches hold o at xr
XRS xr ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 $ 1 uA: xr sits where xa sits at balance
XB2 s2 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=12 m=12 $ stage 2 tail, 12 uA
XBP ofp ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=6 m=6 $ 6 uA out of ofp
XBN ofn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=6 m=6 $ 6 uA out of ofn

* hold
XHn holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1
XHp holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1

* averaging filters
XRF1 tap0p fp VSS sky130_fd_pr__res_xhigh_po_0p35 l=5 mult=1 $ about 37 kohm: 10 ns with XA1's gate
XRF2 tap0n fn VSS sky130_fd_pr__res_xhigh_po_0p35 l=5 mult=1 $ as XRF1

* detector amplifier
XA1 xa fp sa VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ 32 um2: 0.84 mV sigma of the pair's offset
XA2 o fn sa VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ as XA1
XM1 xa xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=2 m=2 $ 16 um2: a 25 ns pole at 1 uA; about 4 % mirror error, 2 mV at the input
XM2 o xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=2 m=2 $ as XM1
XRD xr xr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 mult=2 m=2 $ replica of XM1 for stage 2's reference

* integrator, frozen while hold is asserted
XSn o holdb x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 $ wide: a few kohm at mid-rail in the cold, where a series resistance makes the loop ring
XSp o hold x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ as XSn (the lvt PMOS is 0.35 um at least)
XKn o hold xr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 $ parks o at xr, so release moves x little
XKp o holdb xr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 $ as XKn, the PMOS half of the park switch
XCX x VDD sky130_fd_pr__cap_mim_m3_1 w=39 l=39 mf=1 $ 3 pF: the loop rang in the cold with 1.5 pF

* stage 2: x against xr to currents into ofp and ofn
XE1 da x s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ weak inversion
XE2 db xr s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ as XE1
XPA da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1
XPB db db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1
XOA ofp da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1 $ x high: current into ofp
XOB ofn db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1 $ x low: current into ofn
XCP ofp VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 $ 50 fF ripple filter with the cell's offset network
XCN ofn VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 $ as XCP

* --- estimated wire loads (removed once the block is drawn) ---
Cw_tap0p tap0p VSS 2f  $ about 10 um: placed beside the restoring cell
Cw_tap0n tap0n VSS 2f  $ about 10 um: placed beside the restoring cell
Cw_ofp ofp VSS 4f      $ about 20 um of route to cell 0
Cw_ofn ofn VSS 4f      $ about 20 um of route to cell 0
Cw_hold hold VSS 10f   $ about 50 um of route from the logic
.ends dll_dcc
