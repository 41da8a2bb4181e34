* dll_doubler: STUB, not designed yet (ports only)
.subckt dll_doubler tail1 tail3 ibias clk2x VDD VSS
.ends dll_doubler
