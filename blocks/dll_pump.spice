* dll_pump: current-steering charge pump with 5-bit up trim, hold switch
* and top clamp.
*
* Ports (doc/interfaces.md): up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias
* vctrl VDD VSS
* up/upb  from dll_pfd: 1 steers the up current (from VDD) into vctrl
* dn/dnb   from dll_pfd: 1 steers the down current out of vctrl to VSS
* t4..t0   trim (CMOS, binary): Iup = Idn x (0.68 + 0.02 x code), code 16
*          matches up to down; code 0 is -32 %, code 31 +30 %, LSB 2 %
* hold     1 ties vctrl to vhold through a transmission gate (0.6 to 1 kohm)
* ibias    10 uA into the diode XMNB; Idn = 100 uA
*
* Steering: each current source always runs. Its drain node (nu, nd) is
* switched by transmission gates either to vctrl or to vbuf, a copy of
* vctrl held by a unity-gain buffer, so the node stays at vctrl plus the
* switch drop in both states; what it shares when it switches is set by
* the buffer's offset (vbuf - vctrl +13 to -14 mV over 0.5 to 1.1 V, tt).
* The gates break before they make at mid-range vctrl: the node rises in
* the gap and drains into vctrl after it, so a pulse of 200 to 400 ps
* carries about 1.3 x Icp per extra ps (pfd bench, pd_gain_ua).
* The gates are LVT devices (l 0.35 um, the interfaces' minimum for LVT):
* between vctrl 0.45 and 1.15 V one of the two halves conducts well (with
* regular devices at l 0.15 both are weak near 0.9 V at ss: 4.9 kohm for
* n w2 p w4 against 2.8 kohm at most for LVT, scratch sweep).
* The switch drivers are single-stage gates inside the pump, the same for
* up and down: su = NOR(upb, over), sub = NAND(up, nover) (and with ties for
* dn), so up and down pulses reach their gates through identical paths.
*
* Trim: the up source is 34 units on nu plus binary groups of 1, 2, 4, 8 and
* 16 units, each unit 2 uA (Idn / 50), every unit with its gate on pb and
* always conducting. t = 1 steers a group's drain to nu, t = 0 to vbuf (at
* vctrl, as nu is), so the current is (34 + code) units at any vctrl, rises
* with every code, and a code change moves no gate and no drain.
*
* Buffer: two 5-transistor OTAs, an NMOS-input one (works for vctrl above
* about 0.7 V) and a PMOS-input one (below about 0.9 V), whose output
* currents add on vbuf. vbuf's idle load is zero at every code: all 65 up
* units (130 uA) flow in, Idn and a 30 uA sink (XMNV) flow out. With up and
* dn both on (the reset overlap) the load is 32 - 2 x code uA, within the
* 50 uA tails. vbuf has a 1 pF MIM to VDD, as vctrl has its filter to VDD
* (R5); that dominant pole makes the buffer stable, and it holds vbuf
* through a pulse (100 uA for 300 ps moves it 30 mV).
*
* Clamp (top): a comparator senses VDD - vctrl with an LVT PMOS (gate on
* vctrl, source on VDD) against 2 x ibias (20 uA); when VDD - vctrl falls
* below that PMOS's gate-source voltage at 20 uA, over = 1 and the up
* current is steered to vbuf, whatever up says: vctrl rises no further, and
* the down current still acts. Static level VDD - 0.64 V tt, VDD - 0.60 V
* ss, VDD - 0.64 V ff (scratch DC sweep); with up held on at code 31 on the
* filter (the fastest rise, the comparator's delay included) vctrl stops at
* VDD - 0.574 / 0.534 / 0.572 V (pump bench, clamp_vdd_minus_v). It is
* referred to VDD and follows the LVT |Vtp| as the line's LVT loads do
* (lower |Vtp| when hot), and it draws no current from vctrl below the
* level (nothing leaks at V_hi). The level moves with ibias.
.subckt dll_pump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS
XTIE VSS VSS VDD VDD hi lo sky130_fd_sc_hd__conb_1 $ ties for the dn drivers
* ---- bias
XMNB ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=1 m=1 $ diode for 10 uA; l 4 for a high output resistance of the mirrors
XMND nd ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=10 m=10 $ down source, 10 x 10 uA = 100 uA; Vov about 0.15 V leaves vctrl 0.45 V of headroom
XMNP pb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 $ 20 uA into the PMOS diode
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=10 m=10 $ PMOS diode: 10 units of 2 uA
* ---- up source: 34 units always on nu; binary groups steered by t0..t4
* Every unit always conducts with its gate on pb. A group with t = 1 joins
* nu; with t = 0 its current goes to vbuf, which sits at vctrl as nu does,
* so the group's drain does not move when the code changes and nothing
* disturbs pb (switching the groups' gates did: 0.3 pC into pb, Iup fell by
* 70 % for 20 ns after a 15 -> 16 step, scratch run, tt). The group's
* transmission gates are scaled with its current: about 45 mV at most
* across each, which changes a unit's current by about 0.2 %.
XMPU0 nu pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=34 m=34 $ 34 units = 0.68 x Idn
XMPT0 d0 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 m=1 $ 1 unit = 2 % (LSB)
XMPT1 d1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2 $ 2 units
XMPT2 d2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=4 m=4 $ 4 units
XMPT3 d3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=8 m=8 $ 8 units
XMPT4 d4 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=16 m=16 $ 16 units (code 16 = 50 units = Idn)
XTI0 t0 VSS VSS VDD VDD t0b sky130_fd_sc_hd__inv_1 $ complement of t0 for its gates
XTI1 t1 VSS VSS VDD VDD t1b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI2 t2 VSS VSS VDD VDD t2b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI3 t3 VSS VSS VDD VDD t3b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI4 t4 VSS VSS VDD VDD t4b sky130_fd_sc_hd__inv_1 $ as XTI0
XG0N d0 t0 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ 2 uA group to nu: about 20 kohm worst, 45 mV
XG0P d0 t0b nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XG0M d0 t0b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ same group to vbuf when t0 = 0
XG0Q d0 t0 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XG1N d1 t1 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ 4 uA group: about 11 kohm
XG1P d1 t1b nu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XG1M d1 t1b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ to vbuf
XG1Q d1 t1 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XG2N d2 t2 nu VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ 8 uA group: about 5.6 kohm
XG2P d2 t2b nu VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
XG2M d2 t2b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ to vbuf
XG2Q d2 t2 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
XG3N d3 t3 nu VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 $ 16 uA group: about 2.8 kohm
XG3P d3 t3b nu VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 $ PMOS half
XG3M d3 t3b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 $ to vbuf
XG3Q d3 t3 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 $ PMOS half
XG4N d4 t4 nu VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ 32 uA group: about 1.4 kohm
XG4P d4 t4b nu VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ PMOS half
XG4M d4 t4b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ to vbuf
XG4Q d4 t4 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ PMOS half
* vbuf's idle load: all 65 up units (130 uA) in, Idn (100 uA) and this
* 30 uA out, at every code: the buffer carries no DC current
XMNV vbuf ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=3 m=3 $ 30 uA from vbuf; saturated for vbuf above 0.3 V
* ---- clamp comparator
XMS s vctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 $ senses VDD - vctrl; w/l sets the level (VDD - 0.57 V at tt with the full up current)
XMSI s ibias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ 20 uA reference against XMS; l 2, not 4: less capacitance on s, which slews at 20 uA
XCI1 s VSS VSS VDD VDD o1 sky130_fd_sc_hd__clkinv_1 $ light load on s
XCI2 o1 VSS VSS VDD VDD nover sky130_fd_sc_hd__clkinv_2 $ nover for the up NAND driver
XCI3 nover VSS VSS VDD VDD over sky130_fd_sc_hd__clkinv_2 $ over = 1 above the level, for the up NOR driver
* ---- switch drivers: one gate each, the same for up and dn
XGU upb over VSS VSS VDD VDD su sky130_fd_sc_hd__nor2_4 $ su = up AND NOT over
XGUB up nover VSS VSS VDD VDD sub sky130_fd_sc_hd__nand2_4 $ sub = NOT su
XGD dnb lo VSS VSS VDD VDD sd sky130_fd_sc_hd__nor2_4 $ sd = dn, same gate as su
XGDB dn hi VSS VSS VDD VDD sdb sky130_fd_sc_hd__nand2_4 $ sdb = NOT dn, same gate as sub
* ---- steering switches (LVT transmission gates)
XUN1 nu su vctrl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ up to vctrl, NMOS half (low vctrl); 0.08 to 0.15 V drop at 100 uA (scratch DC)
XUP1 nu sub vctrl VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ up to vctrl, PMOS half (high vctrl)
XUN2 nu sub vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ up to vbuf, same size: same drop in both states
XUP2 nu su vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ up to vbuf
XDN1 nd sd vctrl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ dn from vctrl, as XUN1
XDP1 nd sdb vctrl VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ dn from vctrl, as XUP1
XDN2 nd sdb vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ dn from vbuf
XDP2 nd sd vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ dn from vbuf
* ---- unity-gain buffer vbuf = vctrl: two 5T OTAs, outputs summed
XBN1 ma vctrl sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 $ NMOS pair, + input (vctrl); LVT for common mode down to about 0.7 V
XBN2 vbuf vbuf sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 $ NMOS pair, - input (vbuf)
XBN3 ma ma VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 $ mirror diode; LVT leaves vbuf room up to 1.2 V
XBN4 vbuf ma VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 $ mirror output
XBNT sn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=5 m=5 $ 50 uA tail
XBP1 mb vctrl sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 $ PMOS pair, + input; works for vctrl up to about 0.9 V
XBP2 vbuf vbuf sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 $ PMOS pair, - input
XBP3 mb mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ mirror diode; LVT keeps its drain low for vbuf down to 0.3 V
XBP4 vbuf mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ mirror output
XBPT sp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=25 m=25 $ 50 uA tail (25 up units)
XCB vbuf VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 $ about 1 pF: holds vbuf through pulses, dominant pole
* ---- hold switch
XHI hold VSS VSS VDD VDD holdb sky130_fd_sc_hd__inv_1 $ complement for the PMOS half
XHN vctrl hold vhold VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ vhold is low (below V_lo): the NMOS half carries it
XHP vctrl holdb vhold VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ PMOS half for a high vhold; 0.6 to 1 kohm in all: 1.0 V to vhold 0.5 V within 5 mV in 4.6 to 14.3 ns on 3 pF (hold_ns)
* --- estimated wire loads (removed once the block is drawn) ---
Cw_vctrl vctrl VSS 8f $ about 40 um of route to the filter, the replica and the samplers
Cw_nu nu VSS 4f $ about 20 um across the up array
Cw_nd nd VSS 4f $ about 20 um across the down array
Cw_vbuf vbuf VSS 4f $ about 20 um from the buffer to the switches
.ends dll_pump
