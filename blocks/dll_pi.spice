* dll_pi: STUB, not designed yet (ports only)
.subckt dll_pi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 vbn vbp clk1x VDD VSS
.ends dll_pi
