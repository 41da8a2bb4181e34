* dll_dummy: STUB, not designed yet (ports only)
.subckt dll_dummy tail VDD VSS
.ends dll_dummy
