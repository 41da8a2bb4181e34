* start-up bench, first part: dll_bias, dll_refrx and dll_dcc, with cell 0
* and its replica as the corrector's load, powered from 0 V (or dropped to
* 0 V and back) with por high; benches/startup.py writes params.spice with
* the supply's source Vsup and tstop, the time at which the second part
* takes over. No path carries the reference to x while por holds the
* integrator, so the reference's driver holds ref_in low and the run can
* take long steps.
.include header.spice
.include cells.spice
.include kitcells.spice
.include params.spice
.option method=trap
.csparam tstop_c={tstop}

* por comes from a gate on the same supply
Epor por 0 VDD 0 1
Rpl ref_lo 0 1k
Vddr VDDR 0 {vdd}
Xdrv ref_lo 0 0 VDDR VDDR ref_in sky130_fd_sc_hd__clkbuf_4

Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Xrx ref_in rxp rxn VDD 0 dll_refrx
Xc0 rxp rxn c0p c0n tail0 vbpf vbnf 0 0 VDD ofp0 ofn0 VDD 0 dll_cell
Xrepf vfix vbpf vbnf ib_fix VDD 0 dll_replica
Xdcc c0p c0n rxp rxn ofp0 ofn0 por ib_dcc VDD 0 dll_dcc

.control
tran 1n $&tstop_c 0 20n
wrdata supply.dat v(VDD) v(xdcc.x)
.endc
.end
