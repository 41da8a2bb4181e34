* dll_pump: STUB, not designed yet (ports only)
.subckt dll_pump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS
.ends dll_pump
