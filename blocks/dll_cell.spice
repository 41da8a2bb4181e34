* dll_cell: one delay cell of the line.
*
* NMOS source-coupled pair (XM1, XM2) on an NMOS tail (XMT, gate vbn), with
* symmetric PMOS loads: on each output a diode-connected PMOS in parallel
* with a PMOS biased from vbp (Maneatis' symmetric load). The replica
* (dll_replica) sets vbn so that an output pulled down by the whole tail
* current sits at vbp = vctrl: each output swings from VDD down to vctrl,
* and the delay follows td = d0 + a / (Vx - vctrl), Vx about VDD - |Vtp|.
* The cell is non-inverting: inp high pulls outn low.
*
* tail   the common-source node of the pair, a port: cells 1 and 3 feed the
*        doubler (second harmonic of the line frequency), cells 2 and 4 a
*        dummy of the doubler's input load.
* b0..b2 band bits (CMOS, 1 = VDD): each switches a binary bank of MIM units
*        (1, 2, 4 units) onto both outputs. Each MIM's top plate is on the
*        output and its bottom plate is grounded by an NMOS switch to VSS
*        (no series switch at the output's common mode: review R8). Band 0
*        switches no unit in (fastest), band 7 all seven (slowest).
* ofp ofn offset inputs of the duty-cycle corrector (dll_dcc), current
*        inputs. Half of each output's vbp-biased load device (XLPt, XLNt)
*        has its gate on ofp (outp's side) or ofn (outn's side); each of
*        these nodes returns to vbp through a transmission gate of about
*        120 kohm (tt; 60 to 210 kohm over corners and vctrl). Current into
*        ofp raises that gate, weakens outp's load, lowers outp's low level
*        and slows its rise: tap 0's high time shortens (about 70 ps for
*        +-0.1 V on ofp/ofn at tt, 400 MHz). The gates move, the levels'
*        high side stays at VDD, and no current is added to the cell.
*        Only cell 0 uses them. Cells 1 to 5 tie ofp and ofn to vbp, which
*        shorts the transmission gates and makes the cell a plain symmetric-
*        load cell with its whole load device on vbp.
*
* Sizes (scale 1u, um). Current: about 0.24 mA at Vov 0.40, 0.37 mA at Vov
* 0.50, 0.73 mA at Vov 0.70 (tt, scratch), where Vov = VDD - vctrl - |Vtp|;
* about 0.16 to 0.57 mA a cell from V_hi to V_lo as dll_bias makes them (line
* bench at tt: six cells, replica, corrector and bias 1.39 to 4.04 mA).
.subckt dll_cell inp inn outp outn tail vbp vbn b0 b1 b2 ofp ofn VDD VSS
* symmetric loads: lvt PMOS, so the swing |Vtp| + Vov leaves the pair and tail
* their headroom (the standard pfet's |Vt| of about 0.95 V would not)
XLPd outp outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=4 m=4 $ diode half of outp's load; W sets 0.37 mA at Vov 0.5 (tt)
XLPb outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=2 m=2 $ vbp half of the biased device, equal total W to the diode (symmetric load)
XLPt outp ofp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=2 m=2 $ trimmed half: gate on ofp (= vbp in cells 1 to 5)
XLNd outn outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=4 m=4 $ as XLPd
XLNb outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=2 m=2 $ as XLPb
XLNt outn ofn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=2 m=2 $ as XLPt, gate on ofn
* pair: W L = 4.8 um2 a device, sigma dVth = 1.41 x 3.36 mV um / sqrt(4.8) = 2.2 mV
* (kit mismatch figure for nfet_01v8). The lvt loads (10.9 mV um, 5.6 um2 a
* side) add about 2.2 to 2.6 mV referred to the input (gm ratio 0.3 to 0.4,
* estimate): sigma Vos about 3.1 to 3.4 mV against review R6's 3 mV, open
* until a mismatch run (doc/notes/line.md). L = 0.3, twice the minimum,
* for flicker noise.
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4 $ 2.2 mV sigma dVth; its gate is also part of the previous stage's load
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=4 m=4 $ as XM1
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 mult=4 m=4 $ tail: 0.95 mA (ff, V_lo) at Vdsat under 0.3 V, tail node >= 0.4 V at the crossing
* offset inputs: transmission gates from ofp/ofn to vbp (shorted in cells 1 to 5)
XRPn ofp VDD vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult=1 $ long: about 120 kohm with XRPp at tt, sets the DCC's gain
XRPp ofp VSS vbp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 mult=1 $ lvt PMOS half: conducts where the NMOS weakens (vbp high)
XRNn ofn VDD vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult=1 $ as XRPn
XRNp ofn VSS vbp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 mult=1 $ as XRPp
* fixed MIM: with the devices' own capacitance (about 60 fF), band 0's load
* (about 120 fF) sets band 0 at V_lo, the fastest delay, well under the
* 312 ps row at ss, with room for the extracted line's extra capacitance
XCPf outp VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1 $ 59 fF (2 fF/um2, 5.45 um edges with the kit's 0.15 um bias)
XCNf outn VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 mf=1 $ as XCPf
* band bank, outp: unit 3.2 x 3.2 um (22.4 fF), 1, 2, 4 units; one switch a unit
XCP0a outp bp0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit: about 18 % of band 0's load per band step; seven units keep band 7 at V_hi above 450 ps at ff
XSP0 bp0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=1 $ about 200 ohm: 5 ps with a unit; 3 fF off, in series with the unit
XCP1a outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCP1b outp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XSP1 bp1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=2 m=2 $ one switch width a unit
XCP2a outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCP2b outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCP2c outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCP2d outp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XSP2 bp2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=4 m=4 $ one switch width a unit
* band bank, outn: as outp's
XCN0a outn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XSN0 bn0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=1 $ as XSP0
XCN1a outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCN1b outn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XSN1 bn1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=2 m=2 $ as XSP1
XCN2a outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCN2b outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCN2c outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XCN2d outn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ unit
XSN2 bn2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=4 m=4 $ as XSP2

* --- estimated wire loads (removed once the block is drawn) ---
Cw_outp outp VSS 4f   $ about 20 um of route to the next cell
Cw_outn outn VSS 4f   $ about 20 um of route to the next cell
Cw_tail tail VSS 2f   $ the port only; the route to the doubler or dummy is counted there
.ends dll_cell
