* dll_replica: STUB, not designed yet (ports only)
.subckt dll_replica vctrl vbp vbn ibias VDD VSS
.ends dll_replica
