* model bench: dll_pfd driving the pump's switch drivers
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
vlo_t lo 0 0
vhi_t hi 0 {vdd}

XP ref fb rst up upb dn dnb VDD 0 dll_pfd
XGU upb lo 0 0 VDD VDD su sky130_fd_sc_hd__nor2_4
XGUB up hi 0 0 VDD VDD sub sky130_fd_sc_hd__nand2_4
XGD dnb lo 0 0 VDD VDD sd sky130_fd_sc_hd__nor2_4
XGDB dn hi 0 0 VDD VDD sdb sky130_fd_sc_hd__nand2_4
Cw_up up 0 6f
Cw_dn dn 0 6f

.option method=trap
.control
run
wrdata model_pfd.dat v(ref) v(fb) v(up) v(dn) v(xp.rb)
.endc
.end
