* dll_pfd
.subckt dll_pfd ref fb rst up upb dn dnb VDD VSS
XTIE VSS VSS VDD VDD hi lo_nc sky130_fd_sc_hd__conb_1 $ D inputs tied high
* arming: two negative-edge flops on fb, reset by rst
XINR rst VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1 $ active-low reset for the arming flops
XA1 fb hi rstb VSS VSS VDD VDD arm1 sky130_fd_sc_hd__dfrtn_1 $ sees the first fb falling edge (may meet recovery)
XA2 fb arm1 rstb VSS VSS VDD VDD arm sky130_fd_sc_hd__dfrtn_1 $ arm one fb period later, clean
XINA arm VSS VSS VDD VDD armb sky130_fd_sc_hd__inv_1 $ armb = 1 holds the core reset
* dummies: ref sees the same two clock-pin loads as fb's arming flops
XDR1 ref VSS VSS VDD VDD nc_d1 sky130_fd_sc_hd__buf_2 $ input n 0.42 / p 0.64 um, as a flop clock pin
XDR2 ref VSS VSS VDD VDD nc_d2 sky130_fd_sc_hd__buf_2 $ second dummy pin
* core flops and reset
XFU fb hi rb VSS VSS VDD VDD qu qun sky130_fd_sc_hd__dfrbp_1 $ up flop; Q and Q_N for up and upb
XFD ref hi rb VSS VSS VDD VDD qd qdn sky130_fd_sc_hd__dfrbp_1 $ dn flop
XR qu qd armb VSS VSS VDD VDD rb sky130_fd_sc_hd__a21oi_1 $ rb = NOT(qu.qd + armb): one gate in the reset loop
* output buffers, two stages from q and from q_n each
XU1 qu VSS VSS VDD VDD u1 sky130_fd_sc_hd__clkinv_1 $ light load on Q keeps the reset loop short
XU2 u1 VSS VSS VDD VDD up sky130_fd_sc_hd__clkinv_2 $ drives the pump's driver inputs and wire
XU3 qun VSS VSS VDD VDD u2 sky130_fd_sc_hd__clkinv_1 $ as XU1, from Q_N
XU4 u2 VSS VSS VDD VDD upb sky130_fd_sc_hd__clkinv_2 $ as XU2
XD1o qd VSS VSS VDD VDD d1 sky130_fd_sc_hd__clkinv_1 $ as XU1 for dn
XD2o d1 VSS VSS VDD VDD dn sky130_fd_sc_hd__clkinv_2 $ as XU2
XD3o qdn VSS VSS VDD VDD d2 sky130_fd_sc_hd__clkinv_1 $ as XU3
XD4o d2 VSS VSS VDD VDD dnb sky130_fd_sc_hd__clkinv_2 $ as XU4
* estimated wire loads, removed once the block is drawn
Cw_up up VSS 6f $ about 30 um of route to the pump
Cw_upb upb VSS 6f $ about 30 um of route to the pump
Cw_dn dn VSS 6f $ about 30 um of route to the pump
Cw_dnb dnb VSS 6f $ about 30 um of route to the pump
Cw_rb rb VSS 2f $ reset net between the two flops, about 10 um
.ends dll_pfd
