* dll_bbpd: STUB, not designed yet (ports only)
.subckt dll_bbpd ref fb late VDD VSS
.ends dll_bbpd
