* dll_pimux: STUB, not designed yet (ports only)
.subckt dll_pimux p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn VDD VSS
.ends dll_pimux
