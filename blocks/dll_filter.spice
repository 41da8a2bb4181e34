* dll_filter
.subckt dll_filter vctrl VDD
XC1 vctrl VDD sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 mf=1 $ 3.00 pF nominal, 1500 um2
.ends dll_filter
