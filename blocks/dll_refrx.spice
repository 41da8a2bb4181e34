* dll_refrx: STUB, not designed yet (ports only)
.subckt dll_refrx ref_in outp outn VDD VSS
.ends dll_refrx
