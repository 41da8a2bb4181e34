* dll_pfd: STUB, not designed yet (ports only)
.subckt dll_pfd ref fb rst up upb dn dnb VDD VSS
.ends dll_pfd
