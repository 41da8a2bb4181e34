* dll_cell
.subckt dll_cell inp inn outp outn tail vbp vbn b0 b1 b2 ofp ofn VDD VSS
* symmetric loads, lvt for headroom
XLPd outp outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=6 m=6 $ diode half of outp's load; six fingers for matching (the loads set the 2x clock's alternation), 0.55 mA at Vov 0.5 (tt)
XLPb outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=3 m=3 $ vbp half of the biased device, equal total W to the diode (symmetric load)
XLPt outp ofp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=3 m=3 $ trimmed half: gate on ofp (= vbp in cells 1 to 5)
XLNd outn outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=6 m=6 $ as XLPd
XLNb outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=3 m=3 $ as XLPb
XLNt outn ofn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=3 m=3 $ as XLPt, gate on ofn
* pair, twice the minimum length for flicker noise
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=6 m=6 $ 1.8 mV sigma dVth; its gate is also part of the previous stage's load
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=6 m=6 $ as XM1
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 mult=6 m=6 $ tail: 1.4 mA (ff, V_lo) at Vdsat under 0.3 V, tail node >= 0.4 V at the crossing
* offset network, shorted where ofp and ofn are tied to vbp
XRPn ofp VDD vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=1 $ about 60 kohm with XRPp at tt: low enough that cell 0's edges, through its load gates, hardly move ofp as the reference stops and starts
XRPp ofp VSS vbp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ lvt PMOS half: conducts where the NMOS weakens (vbp high)
XRNn ofn VDD vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=1 $ as XRPn
XRNp ofn VSS vbp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 mult=1 $ as XRPp
* fixed load
XCPf outp VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 mf=1 $ 88 fF (2 fF/um2, 6.65 um edges with the kit's 0.15 um bias), 1.5x with the devices
XCNf outn VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 mf=1 $ as XCPf
* band bank, outp: unit 3.95 x 3.95 um (33.6 fF), 1, 2, 4 units; one switch a unit
XCP0a outp bp0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit: about 18 % of band 0's load per band step; seven units keep band 7 at V_hi above 450 ps at ff
XSP0 bp0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=1 $ about 130 ohm: 5 ps with a unit; 4.5 fF off, in series with the unit
XCP1a outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCP1b outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XSP1 bp1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=2 m=2 $ one switch width a unit
XCP2a outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCP2b outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCP2c outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCP2d outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XSP2 bp2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=4 m=4 $ one switch width a unit
* band bank, outn: as outp's
XCN0a outn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XSN0 bn0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=1 $ as XSP0
XCN1a outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCN1b outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XSN1 bn1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=2 m=2 $ as XSP1
XCN2a outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCN2b outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCN2c outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XCN2d outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 mf=1 $ unit
XSN2 bn2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=4 m=4 $ as XSP2

* --- estimated wire loads (removed once the block is drawn) ---
Cw_outp outp VSS 4f   $ about 20 um of route to the next cell
Cw_outn outn VSS 4f   $ about 20 um of route to the next cell
Cw_tail tail VSS 2f   $ the port only; the route to the doubler or dummy is counted there
.ends dll_cell
