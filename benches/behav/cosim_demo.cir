* cosim_demo: the logic in ngspice through d_cosim (benches/behav/cosim_ctrl.spice).
* Reset, the automatic start-up HOLD, then register writes: manual mode with
* hold (control = 6), band 3, trim 16, hold 0 (control = 2), PI code 5; then
* reads of registers 0, 3 and 4. clk_ctl 100 MHz, cfg_clk 50 MHz; the bus
* changes on cfg_clk's falling edges. The samplers' inputs stay at 0.
* Run from the project's root after `make cosim`:
*   ngspice -b benches/behav/cosim_demo.cir
* It prints the measures below and writes build/cosim/cosim_demo.txt.
* Time step 20 ps, as a loop deck at 400 MHz uses (50 points a 1.25 ns cycle).

.param vdd=1.8
.option method=trap
.include cosim_ctrl.spice

* clocks: clk_ctl rises at 2.55 ns + k x 10 ns; cfg_clk at 0.05 ns + k x 20 ns
Vclk  clk_ctl 0 PULSE(0 {vdd} 2.5n 100p 100p 4.9n 10n)
Vcfgc cfg_clk 0 PULSE(0 {vdd} 0 100p 100p 9.9n 20n)
Vrst  rst_n   0 PWL(0 0 100n 0 100.1n {vdd})
Vlate late   0 0
Vwhi  win_hi 0 0
Vwlo  win_lo 0 0
Vfl1  fl1    0 0
Vfl2  fl2    0 0
Vfl3  fl3    0 0

* cfg bus: writes (ns, address, data) 410: 1, 6 | 530: 3, 3 | 650: 4, 16 |
* 850: 1, 2 | 1050: 0, 5; cfg_we high 20 ns from each start (one rising
* edge of cfg_clk). Reads: address 0 from 1410 ns, 3 from 1610, 4 from 1810.
Vcfg_we cfg_we 0 PWL(0 0 410n 0 410.1n {vdd} 430n {vdd} 430.1n 0 530n 0
+ 530.1n {vdd} 550n {vdd} 550.1n 0 650n 0 650.1n {vdd} 670n {vdd} 670.1n 0
+ 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0 1050n 0 1050.1n {vdd} 1070n {vdd}
+ 1070.1n 0)
Vcfg_a0 cfg_a0 0 PWL(0 0 410n 0 410.1n {vdd} 650n {vdd} 650.1n 0 850n 0
+ 850.1n {vdd} 1050n {vdd} 1050.1n 0 1610n 0 1610.1n {vdd} 1810n {vdd}
+ 1810.1n 0)
Vcfg_a1 cfg_a1 0 PWL(0 0 530n 0 530.1n {vdd} 650n {vdd} 650.1n 0 1610n 0
+ 1610.1n {vdd} 1810n {vdd} 1810.1n 0)
Vcfg_a2 cfg_a2 0 PWL(0 0 650n 0 650.1n {vdd} 850n {vdd} 850.1n 0 1810n 0
+ 1810.1n {vdd})
Vcfg_d0 cfg_d0 0 PWL(0 0 530n 0 530.1n {vdd} 650n {vdd} 650.1n 0 1050n 0
+ 1050.1n {vdd})
Vcfg_d1 cfg_d1 0 PWL(0 0 410n 0 410.1n {vdd} 650n {vdd} 650.1n 0 850n 0
+ 850.1n {vdd} 1050n {vdd} 1050.1n 0)
Vcfg_d2 cfg_d2 0 PWL(0 0 410n 0 410.1n {vdd} 530n {vdd} 530.1n 0 1050n 0
+ 1050.1n {vdd})
Vcfg_d3 cfg_d3 0 0
Vcfg_d4 cfg_d4 0 PWL(0 0 650n 0 650.1n {vdd} 850n {vdd} 850.1n 0)
Vcfg_d5 cfg_d5 0 0
Vcfg_d6 cfg_d6 0 0
Vcfg_d7 cfg_d7 0 0

Xctl clk_ctl rst_n late win_hi win_lo fl1 fl2 fl3 cfg_clk cfg_we
+ cfg_a0 cfg_a1 cfg_a2 cfg_d0 cfg_d1 cfg_d2 cfg_d3 cfg_d4 cfg_d5 cfg_d6 cfg_d7
+ hold pfd_rst b0 b1 b2 t0 t1 t2 t3 t4 sela0 sela1 sela2 sela3
+ selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7 lock fail lol
+ cfg_q0 cfg_q1 cfg_q2 cfg_q3 cfg_q4 cfg_q5 cfg_q6 cfg_q7
+ cosim_ctrl lib="build/cosim/dll_ctrl_cosim.so" vsup={vdd}

* the analog view: band, trim and code as numbers (volts = value)
Eband band 0 VOL = '(v(b0) + 2*v(b1) + 4*v(b2))/vdd'
Etrim trim 0 VOL = '(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/vdd'
Ewn   wn   0 VOL = '(v(w0)+v(w1)+v(w2)+v(w3)+v(w4)+v(w5)+v(w6)+v(w7))/vdd'
Erd   rd   0 VOL = '(v(cfg_q0) + 2*v(cfg_q1) + 4*v(cfg_q2) + 8*v(cfg_q3)
+ + 16*v(cfg_q4) + 32*v(cfg_q5) + 64*v(cfg_q6) + 128*v(cfg_q7))/vdd'

.control
* the analysis is here, not on a .tran line: with `ngspice -b` a .tran line
* runs again after this block, and a second run in one ngspice session finds
* d_cosim's library in its old state (see doc/notes/logic.md)
tran 20p 2u
* hold from the first input event (outputs are 0 before it), falling 16
* cycles after the sequencer's reset leaves (the 18th clk_ctl edge after
* rst_n rises: 102.55 + 17 x 10 ns, plus 25 ps of bridges)
meas tran hold_at_50ns   find v(hold)    at=50n
meas tran pfd_at_50ns    find v(pfd_rst) at=50n
meas tran hold_fall_ns   when v(hold)=0.9    fall=1
meas tran pfd_fall_ns    when v(pfd_rst)=0.9 fall=1
* manual mode with hold; band 3 and trim 16
meas tran hold_rise_ns   when v(hold)=0.9    rise=2
meas tran band_at_800ns  find v(band) at=800n
meas tran trim_at_800ns  find v(trim) at=800n
* hold 0: pfd_rst falls 2 clk_ctl cycles after hold
meas tran hold_fall2_ns  when v(hold)=0.9    fall=2
meas tran pfd_fall2_ns   when v(pfd_rst)=0.9 fall=2
* PI code 5: w counts 1..5, one a cycle; sela = phase 0, selb = phase 1
meas tran w1_ns          when v(wn)=0.5 rise=1
meas tran w5_ns          when v(wn)=4.5 rise=1
meas tran wn_at_1300ns   find v(wn)    at=1300n
meas tran sela0_at_1300ns find v(sela0) at=1300n
meas tran selb0_at_1300ns find v(selb0) at=1300n
* reads: 5, 3, 16 are written; cfg_rdata[7:2] pass ngspice's shim wrongly
* (see cosim_ctrl.spice), so these show the shim's fault, not the registers
meas tran rd0_at_1500ns  find v(rd) at=1500n
meas tran rd3_at_1700ns  find v(rd) at=1700n
meas tran rd4_at_1900ns  find v(rd) at=1900n
meas tran lock_max       max  v(lock)
let hold_fall_ns  = hold_fall_ns  * 1e9
let pfd_fall_ns   = pfd_fall_ns   * 1e9
let hold_rise_ns  = hold_rise_ns  * 1e9
let hold_fall2_ns = hold_fall2_ns * 1e9
let pfd_fall2_ns  = pfd_fall2_ns  * 1e9
let w1_ns         = w1_ns * 1e9
let w5_ns         = w5_ns * 1e9
let pfd_after_hold_ns = pfd_fall2_ns - hold_fall2_ns
print hold_fall_ns pfd_fall_ns hold_rise_ns hold_fall2_ns pfd_fall2_ns pfd_after_hold_ns w1_ns w5_ns
wrdata build/cosim/cosim_demo.txt v(clk_ctl) v(rst_n) v(cfg_clk) v(cfg_we) v(hold) v(pfd_rst) v(band) v(trim) v(wn) v(sela0) v(selb0) v(rd)
.endc
.end
