* dll_sampler: StrongARM comparator (PMOS input) with an SR latch.
*
* Ports: clk inp inn q VDD VSS (doc/interfaces.md). clk is CMOS (from d2s C).
* On each rising edge of clk the comparator decides; q = 1 when inp > inn at
* that edge, and q holds until the next decision (the latch keeps it through
* the reset phase, clk low). Uses: window (vctrl against vhi, and vlo against
* vctrl: inputs 0.45 to 1.15 V) and false lock (a converter's CMOS output
* against vhi).
*
* Why PMOS input: an NMOS-input StrongARM (first version) did not evaluate at
* all at a 0.45 V common mode, even with low-threshold devices (failure 4 in
* doc/notes/conv.md). Low-threshold PMOS inputs resolve from 0 V up to a
* common mode of about 1.2 V at ss (1.71 V), which covers the window; in the
* false-lock use the inputs differ by 0.6 V or more, so one side is off and
* the decision is immediate at any level.
*
* Phases: clk low (clkb high): XNR1..XNR4 pull a1, a2, on1, on2 to VSS, the
* tail is off, the latch holds. clk high: the tail XMT conducts; the side
* with the LOWER input charges first: inp > inn makes on2 rise and on1 stay
* low; the cross-coupled pairs regenerate. on2 high sets q.
* Input-referred offset (mismatch run): doc/notes/conv.md.

.subckt dll_sampler clk inp inn q VDD VSS
XIc clk VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_2 $ local clock inverter: the tail and resets run on clkb
XMT s clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 mult=1 m=1 $ clocked tail; narrow: limits the pair's current at a low common mode, where its gain (and so the offset) is worst
XM1 a1 inp s VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 m=1 $ input pair, lvt (shortest) for a 1.15 V common mode at ss; w=6: 9 mV sigma Vt
XM2 a2 inn s VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 mult=1 m=1 $ input pair
XP1 on1 on2 a1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 $ latch PMOS; w=2: its mismatch counts at low common mode
XP2 on2 on1 a2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 $ latch PMOS
XN1 on1 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ latch NMOS; w=1 likewise
XN2 on2 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 $ latch NMOS
XNR1 on1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset, minimum size
XNR2 on2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset
XNR3 a1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset of the pair's drains: no memory of the last decision
XNR4 a2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 $ reset
* Buffers: on1 and on2 each drive one kit inverter, whose input load does not
* depend on the latch's state (the latch's gate inputs would: a decision
* biased towards the stored value). SR latch of kit NAND gates on the
* inverted outputs (both high while resetting: hold):
*   q = NAND(s2b, qb), qb = NAND(s1b, q); on2 high -> s2b low -> q = 1.
XB1 on1 VSS VSS VDD VDD s1b sky130_fd_sc_hd__inv_1 $ buffer, equal and state-free load on on1
XB2 on2 VSS VSS VDD VDD s2b sky130_fd_sc_hd__inv_1 $ buffer on on2
XL1 s2b qb VSS VSS VDD VDD q sky130_fd_sc_hd__nand2_1 $ q side
XL2 s1b q VSS VSS VDD VDD qb sky130_fd_sc_hd__nand2_1 $ qb side

* --- estimated wire loads (removed once the block is drawn) ---
Cw_on1 on1 VSS 2f $ about 10 um inside the comparator
Cw_on2 on2 VSS 2f $ the same on the other side
Cw_q q VSS 4f $ about 20 um of route to the logic
.ends dll_sampler
