* dll_pump
.subckt dll_pump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS vclamp
XTIE VSS VSS VDD VDD hi lo sky130_fd_sc_hd__conb_1 $ ties for the dn drivers
* bias
XMNB ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=1 m=1 $ diode for 10 uA; l 4 for a high output resistance of the mirrors
XMND nd ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=10 m=10 $ down source, 10 x 10 uA = 100 uA; Vov about 0.15 V leaves vctrl 0.45 V of headroom
XMNP pb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 $ 20 uA into the PMOS diode
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=10 m=10 $ PMOS diode: 10 units of 2 uA
* up source: 36 units always on nu, binary groups steered by t0..t4
* The groups always conduct and only their drains are steered, because
* switching their gates dumped charge into pb.
XMPU0 nu pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=36 m=36 $ 36 units: code 16 is about 2 % above Idn, which centres the PFD and pump offset over the corners
XMPT0 d0 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 m=1 $ 1 unit = 2 % (LSB)
XMPT1 d1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2 $ 2 units
XMPT2 d2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=4 m=4 $ 4 units
XMPT3 d3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=8 m=8 $ 8 units
XMPT4 d4 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=16 m=16 $ 16 units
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
* vbuf's idle load is about zero at every code: 134 uA of up units in, Idn and XMNV out
XMNV vbuf ibias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 mult=3 m=3 $ 30 uA from vbuf; saturated for vbuf above 0.3 V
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
Cw_vbuf vbuf VSS 4f $ about 20 um from the buffer to the switches
Cw_vin vin VSS 2f $ about 10 um to the buffer inputs
.ends dll_pump
