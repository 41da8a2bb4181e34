* dll_pump
.subckt dll_pump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS vclamp
XTIE VSS VSS VDD VDD hi lo sky130_fd_sc_hd__conb_1 $ ties for the dn drivers
* bias
XMNB ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=1 m=1 $ diode for 10 uA; l 4 for a high output resistance of the mirrors
XMND nd ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=10 m=10 $ down source, 10 x 10 uA = 100 uA; Vov about 0.15 V leaves vctrl 0.45 V of headroom
XMNP pb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 $ 20 uA into the PMOS diode
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=10 m=10 $ PMOS diode: 10 units of 2 uA, for the buffer's PMOS tail
* up source: a base on nu and binary groups steered by t0..t4. The groups
* always conduct and only their drains are steered, because switching their
* gates dumped charge into pb.
* The trim's step is the LSB times the time the up switch conducts (about 0.8
* of the reset pulse) over Idn (review R21). The pulse spreads 2.1 times over
* the corners, so the LSB is not a share of Idn but comes from pt, whose
* current follows Idn / t_reset: a chain of the reset path's own minimum NMOS
* with gates on VDD (XTS1..XTS16). The base and the groups are separate
* mirrors, so code 16 still sits near Idn whatever the LSB.
XTS1 pt VDD ts1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ tracking chain: 16 kit-size NMOS in series, 14 uA at tt; over the reference it follows 1 / t_reset, so the step is 2.61 to 2.85 ps over the corners and crossings (pfd bench, commit 90bdc0f; doc/notes/pfdpump.md)
XTS2 ts1 VDD ts2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1: the stack's body effect lowers the upper devices' overdrive, which gives the process and supply slope of Idn / t_reset
XTS3 ts2 VDD ts3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS4 ts3 VDD ts4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS5 ts4 VDD ts5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS6 ts5 VDD ts6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS7 ts6 VDD ts7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS8 ts7 VDD ts8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS9 ts8 VDD ts9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS10 ts9 VDD ts10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS11 ts10 VDD ts11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS12 ts11 VDD ts12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS13 ts12 VDD ts13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS14 ts13 VDD ts14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS15 ts14 VDD ts15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XTS16 ts15 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XTS1
XMPT pt pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=11 m=11 $ LSB diode: 11 LSB units, which sets the step (2.8 ps at tt); lvt, so the chain keeps all but about 0.5 V of VDD
XMPT0 d0 pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1 m=1 $ 1 LSB unit: 1.3 uA at tt (1.28 % of Idn), 0.7 to 2.1 uA over the corners; l 2 for area, for matching
XMPT1 d1 pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 $ 2 LSB units
XMPT2 d2 pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 $ 4 LSB units
XMPT3 d3 pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 $ 8 LSB units
XMPT4 d4 pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=16 m=16 $ 16 LSB units
* base: 34/8 of (2.47 references less 4 LSB units), so that code 16 stays near
* Idn whatever the LSB: 103 uA less one LSB at tt
XMNBB pbb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=7.9 l=4 mult=5 m=5 $ about 2.47 references out of pbb: w 7.9, not 8, puts code 16 midway between the offsets of ss, -40 C and ff, 1.71 V, 125 C
XMPTB pbb pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 $ 4 LSB units into pbb: the base falls by 17 LSB as the groups' 16 rise
XMPBB pbb pbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=8 m=8 $ base diode: 8 units
XMPU0 nu pbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=34 m=34 $ base: 34 units of the diode's 8, always on nu
XTI0 t0 VSS VSS VDD VDD t0b sky130_fd_sc_hd__inv_1 $ complement of t0 for its gates
XTI1 t1 VSS VSS VDD VDD t1b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI2 t2 VSS VSS VDD VDD t2b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI3 t3 VSS VSS VDD VDD t3b sky130_fd_sc_hd__inv_1 $ as XTI0
XTI4 t4 VSS VSS VDD VDD t4b sky130_fd_sc_hd__inv_1 $ as XTI0
XG0N d0 t0 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ 1 LSB group to nu; minimum size: each switch's channel on nu is charge that nu's swing takes from the pulse
XG0P d0 t0b nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XG0M d0 t0b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ same group to vbuf when t0 = 0
XG0Q d0 t0 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XG1N d1 t1 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ 2 LSB group; minimum size
XG1P d1 t1b nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XG1M d1 t1b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ to vbuf
XG1Q d1 t1 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XG2N d2 t2 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ 4 LSB group; near minimum
XG2P d2 t2b nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XG2M d2 t2b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ to vbuf
XG2Q d2 t2 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XG3N d3 t3 nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ 8 LSB group (at most 20 uA, ff): under 0.1 V
XG3P d3 t3b nu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XG3M d3 t3b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ to vbuf
XG3Q d3 t3 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XG4N d4 t4 nu VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ 16 LSB group (at most 40 uA, ff): about 0.1 V at the window's top, where the PMOS half carries it
XG4P d4 t4b nu VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
XG4M d4 t4b vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ to vbuf
XG4Q d4 t4 vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
* dummies: each group's drain node is matched by a node of the same devices
* with no current (units with gates on VDD), steered the other way, so that
* the code moves no capacitance onto nu. Without them nu's swing between the
* two states (60 to 130 mV at tt) took charge from every added group and the
* charge per code was about 45 % of LSB x pulse at tt, and uneven at the carry
XMD0 e0 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=1 m=1 $ group 0's dummy: its drain capacitance, no current
XE0N e0 t0b nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to nu when t0 = 0, as XG0N
XE0P e0 t0 nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XE0M e0 t0 vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to vbuf when t0 = 1
XE0Q e0 t0b vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XMD1 e1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=2 m=2 $ group 1's dummy: its drain capacitance, no current
XE1N e1 t1b nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to nu when t1 = 0, as XG1N
XE1P e1 t1 nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XE1M e1 t1 vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to vbuf when t1 = 1
XE1Q e1 t1b vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ PMOS half
XMD2 e2 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 $ group 2's dummy: its drain capacitance, no current
XE2N e2 t2b nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to nu when t2 = 0, as XG2N
XE2P e2 t2 nu VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XE2M e2 t2 vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ dummy to vbuf when t2 = 1
XE2Q e2 t2b vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 $ PMOS half
XMD3 e3 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=8 m=8 $ group 3's dummy: its drain capacitance, no current
XE3N e3 t3b nu VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ dummy to nu when t3 = 0, as XG3N
XE3P e3 t3 nu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XE3M e3 t3 vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 $ dummy to vbuf when t3 = 1
XE3Q e3 t3b vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ PMOS half
XMD4 e4 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=16 m=16 $ group 4's dummy: its drain capacitance, no current
XE4N e4 t4b nu VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ dummy to nu when t4 = 0, as XG4N
XE4P e4 t4 nu VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
XE4M e4 t4 vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 $ dummy to vbuf when t4 = 1
XE4Q e4 t4b vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 $ PMOS half
* vbuf's idle load is about zero at every code: the base and 31 LSB units in
* (119 uA at tt), Idn and XMNV out
XMNV vbuf ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 $ 20 uA from vbuf; saturated for vbuf above 0.3 V
* clamp comparator: s falls when vctrl rises above vclamp
XMSA s vctrl ct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ pair on vctrl; lvt for vclamp down to 0.9 V at ss, -40 C; 2.7 mV sigma
XMSB cm vclamp ct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ pair on vclamp
XMSP cm cm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 $ mirror diode; lvt keeps the pair's drains above its gates at ff, 125 C
XMSQ s cm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 $ mirror output
XMSI ct ibias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2 m=2 $ 20 uA tail
XCI1 s VSS VSS VDD VDD o1 sky130_fd_sc_hd__clkinv_1 $ light load on s
XCI2 o1 VSS VSS VDD VDD nover sky130_fd_sc_hd__clkinv_2 $ nover for the up NAND driver
XCI3 nover VSS VSS VDD VDD over sky130_fd_sc_hd__clkinv_2 $ over = 1 above vclamp, for the up NOR driver
* switch drivers, one gate each and the same for up and dn
XGU upb over VSS VSS VDD VDD su sky130_fd_sc_hd__nor2_4 $ su = up AND NOT over
XGUB up nover VSS VSS VDD VDD sub sky130_fd_sc_hd__nand2_4 $ sub = NOT su
XGD dnb lo VSS VSS VDD VDD sd sky130_fd_sc_hd__nor2_4 $ sd = dn, same gate as su
XGDB dn hi VSS VSS VDD VDD sdb sky130_fd_sc_hd__nand2_4 $ sdb = NOT dn, same gate as sub
* steering switches
XUN1 nu su vctrl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ up to vctrl, NMOS half (low vctrl); 0.08 to 0.15 V drop at 100 uA (scratch DC)
XUP1 nu sub vctrl VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ up to vctrl, PMOS half (high vctrl)
XUN2 nu sub vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ up to vbuf, same size: same drop in both states
XUP2 nu su vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ up to vbuf
XDN1 nd sd vctrl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ dn from vctrl, as XUN1
XDP1 nd sdb vctrl VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ dn from vctrl, as XUP1
XDN2 nd sdb vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ dn from vbuf
XDP2 nd sd vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ dn from vbuf
* unity-gain buffer, vbuf = vctrl
XBN1 ma vin sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 $ NMOS pair, + input; LVT for common mode down to about 0.7 V
XBN2 vbuf vbuf sn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 $ NMOS pair, - input (vbuf)
XBN3 ma ma VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 $ mirror diode; LVT leaves vbuf room up to 1.2 V
XBN4 vbuf ma VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 $ mirror output
XBNT sn ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=5 m=5 $ 50 uA tail
XBP1 mb vin sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 $ PMOS pair, + input; works for vctrl up to about 0.9 V
XBP2 vbuf vbuf sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 $ PMOS pair, - input
XBP3 mb mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ mirror diode; LVT keeps its drain low for vbuf down to 0.3 V
XBP4 vbuf mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ mirror output
XBPT sp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=25 m=25 $ 50 uA tail (25 up units)
XCB vbuf VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 $ about 1 pF: holds vbuf through pulses, dominant pole
* hold: the buffer follows vhold and drives vctrl through XHN and XHP, because
* vhold alone sinks only 20 uA and the filter would pull it up
XHI hold VSS VSS VDD VDD holdb sky130_fd_sc_hd__inv_1 $ complement for the PMOS halves
XIN1 vin holdb vctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ buffer input from vctrl; gate load only
XIP1 vin hold vctrl VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 $ PMOS half
XIN2 vin hold vhold VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 $ buffer input from vhold while hold
XIP2 vin holdb vhold VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 $ PMOS half
XHN vctrl hold vbuf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 $ vbuf onto vctrl while hold; the NMOS half carries the low V_hold
XHP vctrl holdb vbuf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ PMOS half for a high V_hold
* estimated wire loads, removed once the block is drawn
Cw_vctrl vctrl VSS 8f $ about 40 um of route to the filter, the replica and the samplers
Cw_nu nu VSS 4f $ about 20 um across the up array
Cw_nd nd VSS 4f $ about 20 um across the down array
Cw_pt pt VSS 4f $ about 20 um across the LSB groups
Cw_pbb pbb VSS 4f $ about 20 um across the base units
Cw_vbuf vbuf VSS 4f $ about 20 um from the buffer to the switches
Cw_vin vin VSS 2f $ about 10 um to the buffer inputs
.ends dll_pump
