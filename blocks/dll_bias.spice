* dll_bias
.subckt dll_bias ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2
+ ib_d2sf3 ib_pump vhold vlo vhi VDD VSS vclamp vhm vfix ib_fix
* reference: beta multiplier in weak inversion
XP1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ long: output resistance of every mirror output; Vsg about 1.35 V at 10 uA
XP2 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ mirror into XN1
XN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=4 m=4 $ W/L 80: weak inversion at 10 uA
XN2 pg ng sr VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=32 m=32 $ 8 x XN1: n UT ln 8 across XNR
XNR sr VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.7 mult=1 $ triode, about 7 kohm: sets 10 uA at tt
* start-up
XS2 sx VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 mult=1 $ weak pull-up, about 1 uA
XS3 sx ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 mult=1 $ on once the reference runs
XS1 pg sx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=1 $ kicks pg low while ng is low
* current outputs, 10 uA each at tt
XO1 ib_rep pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ replica amplifier
XO2 ib_dcc pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ duty-cycle corrector
XO3 ib_dbl pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ doubler
XO4 ib_d2sa pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter A
XO5 ib_d2sb pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter B
XO6 ib_d2sc pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter C
XO7 ib_d2sf1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter F1
XO8 ib_d2sf2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter F2
XO9 ib_d2sf3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ converter F3
XO10 ib_pump pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ pump
XO11 ib_fix pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 $ cell 0's replica
* load replica: window thresholds, clamp and drift margin
XTH vhi vhi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=1 $ half a load finger (W 2): its width effect follows the load's
XTL vlo vlo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 mult=1 $ narrow, to save current
XTD vhold vhold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 mult=1 $ as XTL
XMH vhi ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=4 m=4 $ 1 x the reference: vhi at Vov about 0.40
XML vlo ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=6 m=6 $ 1.5 x the reference: vlo at Vov about 0.70
XMD vhold ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=8 m=8 $ 2 x the reference: vhold at Vov about 0.80
* cell 0's fixed bias, with no path from vctrl. It has no cold boost: in
* the cold cell 0 slows, which the corrector's range needs there
XTF vfix vfix VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 mult=1 $ as XTL
XMF vfix ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=4 m=4 $ 1 x the reference into XTL's width: Vov about 0.57, between V_hi's and V_lo's
XTC vclamp vclamp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=4 m=4 $ four fingers as XTH at 0.62 of its current density: Vov about 0.8 x V_hi's
XTM vhm vhm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=2 m=2 $ two fingers as XTH at 1.5 x its current density: Vov about 1.2 x V_hi's
XMC vclamp ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=10 m=10 $ 2.5 x the reference
XMM vhm ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=12 m=12 $ 3 x the reference
* cold boost of the upper thresholds
XB nb VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=4 mult=4 m=4 $ full gate drive: each unit 1.24 to 1.34 x the reference at the corners, 0.82 x at ss, 1.71 V, -40 C
XBD nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 mult=4 m=4 $ long, in strong inversion, and four references' worth of area: the boost is a small difference of two currents
XBZ nz nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 mult=4 m=4 $ XB's current out of nz
XOZ nz pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 $ four references into nz
XZD nz nz VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 mult=1 $ takes four references less XB's current, off while XB covers them
XZH vhi nz VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=8 m=8 $ 2 x XZD: V_hi at Vov 0.43 at ss, 1.71 V, -40 C
XZC vclamp nz VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=19 m=19 $ 2.4 x XZH: the clamp keeps 0.8 x V_hi's overdrive
XZM vhm nz VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=16 m=16 $ 2 x XZH, not 3: V_hm 50 mV under V_hi at ss, 1.71 V, -40 C, where a locked chip can only warm
XCH vhi VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ 0.2 pF decoupling to VDD
XCL vlo VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ as XCH
XCD vhold VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ as XCH
XCC vclamp VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ as XCH
XCM vhm VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ as XCH
XCF vfix VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ as XCH; also takes the kickback of cell 0's replica

* estimated wire loads, removed once the block is drawn
Cw_ib1 ib_rep VSS 10f    $ about 50 um of route to the replica
Cw_ib2 ib_dcc VSS 10f    $ about 50 um of route to the corrector
Cw_ib3 ib_dbl VSS 20f    $ about 100 um of route to the doubler
Cw_ib4 ib_d2sa VSS 20f   $ about 100 um to the converters
Cw_ib5 ib_d2sb VSS 20f   $ about 100 um to the converters
Cw_ib6 ib_d2sc VSS 20f   $ about 100 um to the converters
Cw_ib7 ib_d2sf1 VSS 20f  $ about 100 um to the converters
Cw_ib8 ib_d2sf2 VSS 20f  $ about 100 um to the converters
Cw_ib9 ib_d2sf3 VSS 20f  $ about 100 um to the converters
Cw_ib10 ib_pump VSS 20f  $ about 100 um to the pump
Cw_vhi vhi VSS 20f       $ about 100 um to the samplers
Cw_vlo vlo VSS 20f       $ about 100 um to the samplers
Cw_vhold vhold VSS 20f   $ about 100 um to the pump
Cw_vfix vfix VSS 20f     $ about 100 um to cell 0's replica
Cw_ib11 ib_fix VSS 10f   $ about 50 um of route to cell 0's replica
.ends dll_bias
