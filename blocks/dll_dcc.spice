* dll_dcc: STUB, not designed yet (ports only)
.subckt dll_dcc tap0p tap0n ofp ofn ibias VDD VSS
.ends dll_dcc
