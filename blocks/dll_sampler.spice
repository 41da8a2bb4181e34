* dll_sampler: STUB, not designed yet (ports only)
.subckt dll_sampler clk inp inn q VDD VSS
.ends dll_sampler
