* dll_bias: STUB, not designed yet (ports only)
.subckt dll_bias ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2 ib_d2sf3 ib_pump vhold vlo vhi VDD VSS
.ends dll_bias
