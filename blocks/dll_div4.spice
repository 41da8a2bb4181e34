* dll_div4: STUB, not designed yet (ports only)
.subckt dll_div4 clk clk_ctl VDD VSS
.ends dll_div4
