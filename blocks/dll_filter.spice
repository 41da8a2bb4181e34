* dll_filter: STUB, not designed yet (ports only)
.subckt dll_filter vctrl VDD
.ends dll_filter
