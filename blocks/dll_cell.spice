* dll_cell: STUB, not designed yet (ports only)
.subckt dll_cell inp inn outp outn tail vbp vbn b0 b1 b2 ofp ofn VDD VSS
.ends dll_cell
