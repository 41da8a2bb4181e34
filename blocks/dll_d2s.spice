* dll_d2s: STUB, not designed yet (ports only)
.subckt dll_d2s inp inn out ibias VDD VSS
.ends dll_d2s
