* sampler bench: the window samplers on dll_bias's thresholds, each input stepped through its threshold
.include header.spice
.include cells.spice
.include params.spice
vdd VDD 0 {vdd}
.include benches/pump_biasnet.spice
XD10 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* the clock as converter C gives it: cmos edges from a kit inverter
vck ck0 0 pulse({vdd} 0 {tck} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
XCK ck0 0 0 VDD VDD clk sky130_fd_sc_hd__clkinv_2
Cw_clk clk 0 20f

* vctrl seen by each sampler: its threshold's unclocked value plus a staircase
* that moves while the clock is low (inhi, inhm, inlo, from params.spice), so
* the samplers' kickback on the thresholds counts in their offset

XsHi clk inhi vhi win_hi VDD 0 dll_sampler
XsHm clk inhm vhm win_hm VDD 0 dll_sampler
XsLo clk vlo inlo win_lo VDD 0 dll_sampler

* each output drives a kit flip-flop's data pin, as the logic's input register does
XF1 clk win_hi 0 0 VDD VDD nq1 sky130_fd_sc_hd__dfxtp_1
XF2 clk win_hm 0 0 VDD VDD nq2 sky130_fd_sc_hd__dfxtp_1
XF3 clk win_lo 0 0 VDD VDD nq3 sky130_fd_sc_hd__dfxtp_1

.option method=trap
.control
run
wrdata sampler_out.dat v(clk) v(inhi) v(win_hi) v(win_hm) v(win_lo) v(vhi) v(vhm) v(vlo)
.endc
.end
