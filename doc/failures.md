# Design failures: what failed, its cause, its fix

One line a failure, each with its run (commit, bench and corner) where one
was recorded. "scratch" marks a deck run outside the signoff benches. Each
block's design notes give the figures and the runs in full.

## Kit and simulator

| What failed | Cause | Fix |
|---|---|---|
| Replica, pump and converter currents 2 to 10 x low (scratch) | in this kit's device subcircuits `mult=` only scales mismatch; it does not multiply the device | `mult=N m=N` on every multiple device (checked: an nfet with mult=4 alone passed 85 uA, with m=4 341 uA) |
| MIM banks smaller than meant | `mf=` on cap_mim_m3_1 is ignored as a multiplier | separate instances (or `m=`) |
| Behavioural loop's PFD answered 1 ns late (bring-up) | XSPICE d_dff's output delays default to 1 ns (rise_delay, fall_delay are not clk_delay) | every XSPICE model with 10 ps delays |
| Loop deck simulated twice | a `.tran` line beside `run` in `.control` under `ngspice -b` | the analysis only in `.control` |
| Loop run far over its 20-minute cost (a partly behavioural step timed out at 40 minutes) | about 1,150 BSIM4 devices at an intrinsic 11 ps mean step (steps are set by the edges, not by tmax or trtol: scratch runs with trtol 7 and 20 and with tmax 25 and 2.5 ps gave 1,350 points in 15 ns) | KLU (`.option klu`: 67 s against 88 to 115 s for 15 ns, scratch), a shorter start (register writes at 200 MHz) and run; still over: pending |
| Missing d_cosim library ran on with the logic's outputs at 0 | ngspice prints "cannot open shared library" and goes on | the bench runner treats that message as a failed run; the loop bench checks that hold and pfd_rst fell |

## Delay line (dll_cell, dll_replica, dll_dcc, dll_bias; "Delay line: design notes")

| What failed | Cause | Fix |
|---|---|---|
| Cell low level 0.25 to 0.55 V: pair and tail out of headroom | standard pfet_01v8 |Vt| about 0.95 V at L 0.3 | lvt PMOS loads |
| vbp 0.54 V for vctrl 1.05 V | replica's load gate on vbp: positive loop through the buffer | replica load gate on vctrl |
| Bias reference stuck at the PMOS rail | start-up device never released | lvt, wider start-up device, weaker pull |
| Line stopped passing edges in the locked run | the corrector's integrator started at a rail from a lopsided operating point | balanced start in the decks (a bench fixture); corrector full scale +-3 uA |
| Corrector pushed the wrong way | mirror with no drain headroom | lvt W 4 L 1.5 mirror |
| tap 0 high time +26 ps at ff | corrector at the end of its range (offset network 60 kohm at ff) | stage 2 to +-3 uA |
| Tap 4 11 ps fast, tap skew 10.5 ps at tt | tap 4's load cell with its tail off loads tap 4 less than a running cell | load cell's tail on (one cell's current) |
| ss band 5 at V_hi lost its crossings | bands too slow at ss V_hi for the bench's frequency | unit 3.6 to 2.7 um; band delays at 200 MHz |
| Tap 0's two sides at low levels 95 mV apart, tail1 fundamental 31 to 35 mV (review R14) | the corrector weakens one side's load of cell 0, whose outputs were tap 0 | two plain restoring cells between the corrected cell and tap 0: levels within 5 to 8 mV, tail1 fundamental about 1 mV |
| Averaged-level detector settled at tap 0 high time + 7 to + 10 ps with one restoring cell | one cell restores tap 0's levels only to about 17 mV apart, and the mean-level detector reads the level difference as duty | second restoring cell (+ 0.4 to + 1.3 ps) |
| Corrector loop rang, + 66 ps overshoot from a balanced start | the averaging filters' resistors on the detector pair's 0.28 pF of gate gave 30 ns, not the 10 ns meant | 37 kohm filters and no separate filter capacitor; detector tail 4 to 2 uA |
| Tap 0 high time + 5.8 ps at ff, 1.71 V, 125 C | stage 2 near its range (x 80 mV off its reference), so the detector amplifier's drain mismatch shifted its balance | stage 2 at twice the current range (12 uA, 6 uA sinks): + 0.06 ps |
| Corrector still moving 14 ps over the doubler bench's window, and ringing under mismatch (sample 1: - 44, + 23, - 5 ps at 400, 600, 800 ns) | the detector mirror's 100 um2 lvt gates at 1 uA make a 120 ns pole-zero doublet, and the doubled stage 2 raised the loop gain | detector tail to 1 uA; the slow tail stays open (signoff/pending adjacent_period) |
| Corrector loop in a 130 ns limit cycle at ss, 1.71 V, -40 C (tap0_duty read 11.4 ps) | the integrator's switch (minimum standard devices) was nearly off at mid-rail in the cold, and its resistance in series with the integrator added a large proportional gain | switch of a 2 um NMOS and a 2 um lvt PMOS: 3.96 ps there |
| Line passed no edge to tap 4 with the corrector at either end of +-6 uA at ss (scratch, hold high, x preset), and at +3 uA of a +-3 uA range | the offset network's voltage at the ends (+0.99, -0.88, +0.68 V of ofp less ofn) leaves no pulse through the line | open (pending review_R17_range): a -6 to +2 uA range leaned to the 45 % side put a 2 uA offset at the integrator's balance, and the line delay deck, which starts there, lost its edges in bands 6 and 7 at V_hi; a range bounded in volts failed as in the next rows |
| Integrator drifted 0.24 V in 30 ns of hold at ss | the amplifier kept driving o against the park switches, and an lvt NMOS switch leaked into x | amplifier tail switched off by hold; standard NMOS in the integrator's switch |
| tap0_duty 6.12 ps at ss, 1.71 V, -40 C: the corrector's loop rang with a 120 ns period | loop gain highest in the cold (stage 2 in weak inversion, the detector's swing 0.85 V) against a 1.5 pF integrator | integrator 3 pF |
| Crossing detector (two comparators to rail-to-rail with swapped inputs, outputs averaged) read 18 to 180 ps rms of tap 0 duty under mismatch at ss (24 seeds, scratch, ideal 50 % taps) | each comparator's lvt PMOS mirrors slew its output over about 500 ps at 12 to 24 uA, so their few-percent current mismatch becomes tens of ps of rise against fall delay; larger mirrors were slower and worse, smaller ones matched worse | averaged-level detector kept: 3.85 ps rms over 30 seeds on the line (scratch) |
| With the offset network at 29 kohm the ss lock point left stage 2 at 80 % of its range (x - xr -218 mV) and tap 0 still moving 1.5 ps over the last 300 ns of 1200 ns | the correction of a 45 % reference takes about -0.22 V of ofp less ofn at ss, against a +-0.28 V range | 36 kohm: +-0.31 V at ss, -0.92 ps at 1200 ns, and then the next row |
| Range bounded in volts (36 kohm poly network, 0.75 pF, commit c13baa7): tap 0 22.32 ps short at ff, 1.71 V, 125 C (line bench), and tap 0's sigma over 24 seeds at ss 5.30 ps against 3.84 | the bias current falls to 9.2 uA at the hot crossing while the line needs more correction there, and at ss stage 2 works near its ends, where its gain is low and the amplifier's output sits 120 to 210 mV below its diode node | withdrawn (commit fee65f4); open under review_R17_range |
| adjacent_period 3.36 to 45.15 ps over the 30 samples at ss, 7 over 30 (CI 41fbf10) | the lvt loads of cells 1 and 2 (13 mV a finger) make duty errors of taps 1 and 2 that tail 3 follows; cell 2's biased loads carry two thirds of the variance (the doubler's design notes, "Mismatch budget of the 2x clock") | six fingers a device and 1.5x capacitors (commit 7815d44): 4.205 to 34.592 ps over the 30, samples 12 and 20 still over ("adjacent_period: attempts") |
| Cell with W 4, L 0.7 loads (four times the area at the same current): low level 81 mV under vctrl, 30 % slower (scratch, ss, 400 MHz) | an lvt pfet's threshold rises from 0.20 V at L 0.35 to 0.33 V at L 0.7, and dll_replica is built from L 0.35 fingers | loads kept at L 0.35; longer loads need dll_replica and dll_bias to follow |
| High-pass at the doubler's inputs (1.2 kohm from each coupled gate to vcm, commit 1302e5b): 2.99 to 33.76 ps over 12 samples at ss, two over 30 | it weakened cell 2's share 1.5 to 1.7 times but raised cell 1's and the nominal part (scratch sensitivities) | removed (commit 2c683a0; "adjacent_period: attempts", attempt 3) |
| Every hold release kicked tap 0's high time to T/2 + 77.6 ps (tt) and + 61.3 ps (ss), still + 7 to + 15 ps 150 to 250 ns later (review R20; scratch decks cut from loop_dcc.cir, commit ef1c6e8) | hold turned the detector's tail off, so its mirror gate floated to about VDD - 0.1 V, and on release the mirror pulled it down 0.55 V and dragged o and x 15 mV with it | the detector amplifier is never switched; the integrator is frozen only by a missing-edge timer on the receiver's outputs, with o parked on a dummy node of its own (xd) |
| The loop rang after release and the calibrated step run read locked 0 at tt, ss and ff (review R23; `make loop` at tt on commit ef1c6e8, span error +85, +3.8, -8.6, +12.5 ps at 112 to 372 ns) | cell 0 ran on vctrl, so at a fixed corrector state tap 0's high time, the loop's target, followed vctrl by 1.0 ps/mV against the span's 2.5 ps/mV | cell 0 and r0 in band 4 on a replica of their own at dll_bias's fixed vfix: about 0.6 ps over 60 mV of vctrl against the span's 171 ps (scratch deck, tt, band 2, commit 9470023) |
| At power-up the integrator came up near VDD, and with x at 1.66 V tap 0 was high for T/2 - 257 ps (review R24; scratch deck, ss, band 0, commit ef1c6e8) | x, on 3 pF to VDD, was isolated by hold from reset and moved only by leakage, and a search ending in FAIL kept it frozen | a power-on input por connects x to its reference xr (mid-range); the integrator runs through HOLD and FAIL |
| Cell 0 on a fixed bias at a fixed overdrive in band 7: 20 ps per mV of x at ss, 1.71 V, -40 C, and a range that lost tap 0's edges at both ends (scratch, while building commit 9470023) | cell 0 is slow in the cold at a fixed overdrive | band 4, no cold boost on vfix, and stage 2 in strong inversion |
| Stage 2's reference moved by 6 to 7 mV as the reference stopped and restarted (scratch, while building commit 9470023) | the missing-edge timer's current sinks hung on the corrector's shared bias line, and their drain edges coupled into its gate line | the timer's own bias line (tn) |
| The amplifier's output, parked on a 1 uA diode, railed at 1.7 V during an outage, and the integrator took a 2 mV step when it resumed (scratch, while building commit 9470023) | the filters, still on a stopped tap 0, drove the amplifier to one side, and its 2 uA outweighed the 1 uA park | the filters' inputs tied together while frozen, and the park node at 3 uA |
| Tap 0 still 5 to 9 ps off after a 100 ns reference outage at ss, with the corrector's time constant about 45 ns (scratch, while building commit 4be888f) | the amplifier slewed the integrator for the 2.6 to 3.6 ns between the missing edge and the timer's freeze at its full 2 uA | detector tail 1 uA: half the slew, and a time constant of about 100 ns (commit 4be888f) |
| Cell 0's first edges after an outage moved ofp less ofn by 17 mV, 10 ps of tap 0 decaying over about 10 ns (scratch, ss, while building commit 478f476) | cell 0's outputs couple into ofp and ofn through its load gates, and the network's 100 fF held them loosely | 300 fF on ofp and ofn (commit 478f476) |
| One doubler mismatch sample at ss (seed 3) started with x and xr both at 1.59 V and ran away (doubler bench while its decks moved to a power-on start) | with por tying x to xr and the integrator's switch closed, the amplifier's offset current flowed into xr's 1 uA diode and dragged both | power-on also discharges the release node, so the integrator is frozen while por is high and for about 30 ns after (commit b25b95a) |
| tap_skew 13.34 ps at ff against 10, 8.6 ps at tt (line bench, commit b25b95a) | with cell 0 and r0 moved to their own replica, the cells left on vbp and vbn (r1 and cells 1 to 5) no longer cancelled their pull on the bias at twice the clock, and vbn's ripple moved the cells' delays by their phase | r1 and the tap-4 load cell on vbpq and vbnq, a 12 kohm copy of vbp and vbn, so that cells 1 to 4, a quarter period apart at twice the clock, are left: 3.75, 4.88 and 2.34 ps at tt, ss and ff (line bench, commit 868239a) |
| tap0_duty 13.29 ps at ff, 1.71 V, 125 C and a timestep failure at ss, -40 C (CI of commit c876715); 6.58 ps at ff, 1.71 V, 125 C once the bench let the corrector settle (commit bdd29d3's line) | the corrector's time constant there is about 500 ns, so one 320 ns free run from power-on left it far from rest; at rest it still stood 5.2 ps off (2 us free run, extrapolated), since xr sat 25 mV under the level of the amplifier's diode, and x's distance from it (88 mV) left a systematic offset of about 1.9 mV through the amplifier's output conductance | xr's replica at the amplifier's current density, stage 2 at twice the gain, the integrator at 4.6 pF; the line bench runs up to three free runs for the rest: tap0_duty 0.13 (tt), 0.27 (ss), 0.79 (ff), 0.35 ps at ff, 1.71 V, 125 C and 0.30 ps at ss, -40 C (line bench, commit 868239a) |
| Model bench at ss with the corrector at twice the gain: "the cycle from 61.5 ns has no tap 0 fall or no single tap 4 rise" (commit 868239a) | the corrector's approach started x 50 mV from xr, about 400 ps of tap 0 at the new gain, and its fitted rest landed far from the true one | the start and the kick in x halved (25 and 2.5 mV) |
| The four clocks made none of their expected edges after a power-up with por released 50 ns after a 10 ns supply ramp (ss, 1.71 V, -40 C; startup bench with a 50 ns por in a scratch copy, edge share 0 for tap 4, clk_ctl, clk2x and clk1x) | XCX runs from x to VDD, so the ramp lifts x with the supply, and the tie to xr brings it back only at XRS's 1 uA: x was still 0.76 V above its operating point at the release, and within 0.2 mV of it only after about 20 us | por's least width stated as 20 us after VDD reaches 1.71 V, with rst_n low until por falls (README, the port table of the interfaces page); rows startup_edges and startup_extra_edges hold it at tt, ss, ff and ss, -40 C (CI 6936dfa) |

## Converters, arbiter, samplers ("Converters, bang-bang detector and samplers")

| What failed | Cause | Fix |
|---|---|---|
| A-B converter delay sigma 11 to 34 ps (scratch mismatch) | currents through short mirrors, which match badly in this kit | folded design whose timing currents come from long fixed-bias sources: 4.2 to 6.1 ps |
| Long PMOS nearly off at a diode's voltage | l 0.3 to 0.5 pfet passes 0.03 to 0.14 uA at Vsg 0.8 V | short pfets where a PMOS conducts at a diode voltage |
| Converter inputs loaded 4.3 fF against 3.2 fF | Miller effect of the fold node on one side only | the same source and cascode on both sides |
| NMOS-input StrongARM did not evaluate at 0.45 V common mode | no headroom | PMOS lvt input pair |
| Sampler offset 25 mV sigma at 0.5 V | minimum latch devices dominate at low gain | narrower clocked tail, wider latch: 14.3 mV |
| Converters' sources at four times the gate area (W and L doubled): A-B sigma 14.7 ps fast, 12.9 ps slow at ss, mean delay 480 ps against 330 ps (scratch mismatch, 30 seeds, commit dc73cde's blocks) | the sources' drain capacitance on the fold node x and on z slows the current-limited part of the delay, which the remaining mismatch scales | not taken; the sizing stays as it was (pending d2s_ab_mismatch) |
| The same with the pair, the transimpedance stage and the first output inverter doubled or quadrupled in width: 17.4 ps, mean delay 632 ps | the transimpedance stage's current is capped by its footer, so four times its gate and its load on t slows t's crossing of the next threshold | not taken |
| bbpd bench voided its run: the finest sweep found late = 1 below the fine sweep's bracket | the converters' delays settle over about eight cycles from the operating point and depend on the previous cycle's skew (6 ps after a 30 ps jump), so separate sweeps that jump in skew disagree by a ps or more | ten settling cycles, then one sweep a tap condition rising in 1 ps steps |
| bbpd bench took 6 to 9 minutes a corner | ten breakpoints an edge on four sources (520 time points a cycle) and converter C with its clock load in the deck | four points an edge, converter C out of the bench: 45 to 57 s |

## PFD, pump ("PFD, charge pump, filter and bias")

| What failed | Cause | Fix |
|---|---|---|
| Reset pulse 300 ps ff, 560 ps ss | three gates and a delay in the reset loop | one a21oi in the loop: 184 ps ff, 374 ps ss |
| Late feedback raised vctrl with arming on feedback rising edges | the arming edge pairs with the next reference edge | arming on the second feedback falling edge: nearest-pair comparison |
| Clamp drew 5 to 13 uA from vctrl below its level | a single PMOS's current falls too slowly | comparator steering the up current away |
| Up current fell 70 % for 100 ns after a trim step | gate charge of the switched groups dumped into the bias | groups always conduct; their drains are steered |
| "Timestep too small" in the pfd bench | largest step equal to the gap between two source breakpoints | steps equal to no gap of the sources |
| Loop bandwidth 23.0 MHz at ss, 1.71 V, -40 C against 20 (model bench, commit dbe2899) | V_hi's replica at a fixed current density: its overdrive fell to 0.30 V there, because the load's mobility rises in the cold faster than the weak-inversion reference | cold boost: where four long standard PMOS units at full gate drive fall short of four references, the shortfall is added to the sinks of V_hi, V_hm and the clamp: V_hi at 0.44 V of overdrive, 16.7 MHz (commit e6f94ee) |
| The boosted V_hm left a search window V_lo to V_hm of 79 mV at ss, 1.71 V, -40 C, against lock points of neighbouring bands up to 52 mV apart | V_hm at 1.2 x V_hi's overdrive follows V_hi down while V_lo stays | V_hm takes a smaller share of the boost: 105 mV |
| V_hi's spread under mismatch at ss, 1.71 V, -40 C: sigma 47 mV (sampler bench, 20 samples, commit 006d6fa) | the boost subtracted a mirror of the weak-inversion reference device, and a small difference of two currents amplifies their mismatch | comparison in long strong-inversion devices at four references: 34 mV (commit e6f94ee), still open |
| V_lo moved down with the boost to widen that window: PFD and pump offset -33.5 ps at V_lo 0.525 V (pfd bench, ss, -40 C, commit 44d9bf0) against 30 ps | the pump's offset grows at low vctrl in the cold | V_lo and V_hold stay on the reference |
| Up current stopped 40 mV above V_hi at ss, 1.71 V, -40 C, inside the window samplers' offset; the pump bench's clamp run ended with an error | the clamp sensed VDD - vctrl with its own PMOS (another length and density) against 20 uA and an inverter's threshold, so its level moved unlike V_hi's with temperature | the clamp compares vctrl with vclamp from V_hi's load replica at 0.8 x its overdrive: 66 to 90 mV above V_hi at every corner and crossing |
| PFD and pump offset 45.7 ps at 0.80 V at ss, 1.71 V, -40 C | near V_hi both halves of the up gate are weak at 1.71 V and -40 C, and the short reset pulse leaves the up charge short | the up source one unit above the DC match: -27 to +28 ps over the corners, crossings and window points |
| pfd bench's dead-zone check failed at its fixed 1.10 V at ss, -40 C | the bench's vctrl points were fixed, and 1.10 V lies above that crossing's clamp | the sequences run at V_lo, mid-window and V_hi from dll_bias at the corner |
| With dll_bias's vhold in place of an ideal source, hold took over 150 ns to bring vctrl within 50 mV of V_hold (tt) | the 3 pF filter pulled the vhold node up, and it sinks only 20 uA | during hold the buffer follows vhold and drives vctrl |
| The new clamp comparator never tripped (scratch) | its mirror node was named like the dn driver's output, sd | renamed |
| pfd bench at 4.5 to 5 minutes a corner | one ngspice process a start, with its netlist and kit models parsed 21 times, and 9.7 ps steps | one session for every transient, the sources altered between them, 39.7 ps largest steps for the starts and 14.7 ps for the sequences |
| The three sequences merged into one transient, vctrl stepped between them: Q(0) off by up to 2.4 fC after three settling cycles (tt) | the buffer and the switch nodes settle over more than 7.5 ns after a step of vctrl | kept as three transients of one session |

## Logic ("Logic", section "Design failures met")

| What failed | Cause | Fix |
|---|---|---|
| A calibration beyond the trim's reach never ended (logic bench on the model, offsets of twice the reach) | a result outside codes 2 to 29 was a loss of lock, so the sequencer re-acquired and repeated the same calibration | such a calibration ends in FAIL |
| The loop model's false-lock samplers never read 1 under Icarus (the model's file has since changed) | Icarus 13 does not update a real input port driven by a conditional expression that names a wildcard-imported package parameter (`.inp(c ? SUPPLY_V : 0.0)`); `dll_fit::SUPPLY_V`, or an `assign` to a real variable, works | the model assigns the samplers' inputs to real variables first |
| The d_cosim demo deck ran past 5 minutes instead of 7 s | the RTL's assertions compiled into the d_cosim library (not isolated further: a negedge flop alone, an `$isunknown` alone and an assertion alone each ran in 6 to 10 s) | `make cosim` defines SYNTHESIS, which leaves the assertions out; the Verilator and Icarus benches check them |
| The reset test counted every check as an unknown output | Icarus 13 returns 1 from `$isunknown` of a function call whose value is known | the outputs are copied to a variable first |
| The model from reset at ff and 300 MHz ended in FAIL in band 7 with the drift-margin threshold 85 mV inside V_hi | the search stepped up at win_hm in every band, so band 7, which has no band above, failed at V_hm although its lock point (1.109 V) lay below V_hi | band 7 keeps win_hi in the search as LOCKED does (review R12); logic bench case "band 7 between the margin and V_hi" |
| A harmonic reference made by a span at V_hold above T (2.5 GHz) ended as "too fast" | 24 cycles of ACQUIRE at a 600 MHz clk_ctl are 40 ns, too short for the loop to reach 3T/2 | the harmonic case starts locked and moves the reference to three times its frequency |
| Logic bench on fresh fits at ss: the harmonic ended in FAIL with no false-lock rejection | the loop had locked near V_hm from band 0, and at three times the frequency tap 0's high time (45 % reference duty, corrector not yet followed) moved the span's lock point above V_hm, so the search left the band on the window | the harmonic case locks mid-window and checks that the band holds the moved span inside the window |
| Logic bench on fresh fits: the manual case saw hold high on entering manual mode | the search at 400 MHz was still stepping bands (HOLD between bands) when manual mode was entered | the case first locks in the band where the search ends |
| Verilator wrote a 772 MB C++ file for the logic bench and its build ran past the 6 minutes | the bench's lock-point functions had loops of constant count, which Verilator unrolled and inlined inside each other | loops bounded by a tolerance or a variable (5.1 MB) |
| The trim moved by a step every 32 decisions in LOCKED with no drift (model at ss: 135 moves in 50 us at 400 MHz; 21 at ff) (review R21) | the calibration leaves a residual under a step on the side that is not late, and every run of 32 equal decisions stepped, so the code stepped up, met the late side and stepped back | direction hysteresis: a run against the last move is only counted, and the 255th reverses it (Trim tracking); model 0 moves at tt, ss and ff, planted fault logic_tracking_no_hysteresis |

Earlier failures (the watchdog that aliased a live clock, second review
case 1; d_cosim's output bits above 30, which ngspice's Verilator shim reads
wrongly; the bench that ended by `$fatal` so that signoff saw a caught fault
as a crash) are on the logic's page.

## Loop (this page's own runs; "Loop bring-up at tt, 400 MHz")

| What failed | Cause | Fix |
|---|---|---|
| Behavioural loop ran vctrl past the rails | the stand-in cell stopped passing edges at low load overdrive; the PFD then paired the wrong edges | lock point moved inside the cell's range; on transistors the pump's clamp keeps vctrl where the cells pass edges |
| Step 1 of the bring-up: SPE 168 ps | the corrector's integrator started at a rail (reference at 0 V for the operating point) | balanced start in the bench, as the line bench does |
| The loop bench stopped with an error after a good run (steps 2b, 3) | its check that the PFD's reset had fallen came at 110 ns; the reset fell at 123 ns | release and check at 140 ns |
| The loop started 258 ps early instead of 100 ps late until the logic's write landed | the band bits come from the logic, band 0 until the manual write crosses to clk_ctl | none needed: the step is taken from the PFD's release, when the band is set (start +111 ps) |
| adjacent_period 120 to 127 ps against 30 (doubler bench, nominal, every corner) | cell 0's duty correction leaves tap 0's sides at unequal low levels, so tail1 carries a 27 to 37 mV fundamental; the 2x period alternates | two restoring cells after the corrected cell keep tap 0's levels equal: 6.14 ps at ss without mismatch (commit 760d7d5); under mismatch see the rows of the delay line above |
| Loop bench shortened to 0.2 us after release: not locked by the drift criterion (tt 2.1 to 4.3 ps, ss 5.7 to 5.9 ps against 2 ps; three attempts, "Loop bring-up at tt, 400 MHz", section "Corners") | the phase error settles with a tail of about 90 to 100 ns after its first 40 ns; starting the corrector settled (and holding it there until release) did not remove it | the run stays at 0.4 us (ss 29 min, ff 40 min with other runs beside it); pending loop_runtime |
| Doubler bench, mismatch sample 21 at ss (CI b4c681c): bench error, no figure | the bench's ideal loop accepts a band only with vctrl below a fraction of the window (0.986 V); this sample's bands 0 to 3 settled above it, bands 5 to 7 at the clamp | open: the bench is to pick the band by the logic's rule (first band below V_hi) when the doubler is rewired; the row is pending |
| Doubler bench at about 245 s a mismatch sample at ss, 2 hours for the 30 | the line's start-up kicked the free integrator from -28 to -14 mV within 30 ns (sample 1, 400 MHz, scratch) and its loop took 600 ns to come back; four or five delay runs a frequency for vctrl | integrator held through the start-up (at DX0 at 400 MHz, at the sample's own rest at 300 MHz), vctrl from the corner's nominal solution and slope, KLU solver: 149 s a sample with three at once (still open, signoff/pending) |
| Settling at a coarse step (125 ps) to save time: the integrator's rest 0.9 mV off (sample 1, 400 MHz: -30.2 against -29.3 mV at T2x/100, scratch), about 13 ps of duty | the detector averages tap 0, whose simulated duty moves with the step | settling at the bench's own step |
| Doubler bench with 200 ns of free settling after the hold: sample 3 read 10.577 ps against 8.707 ps from 600 ns, with tap 0 moving under 2 ps over the window | this sample rests 6.6 mV from DX0, and the loop's slow tail (the detector mirror's doublet) left tap 0 about 1 ps high, which the 2x period's alternation follows at about 1.2 ps a ps | SETTLE_NS 400 |
| Interpolator bench: the ideal loop's rest point moved with the time step ("Phase interpolator: design notes, runs and failures", failure 8) | a sharp-edged window around T/2: the charge a cycle depended on where the steps fell | smooth window; vctrl held in the sweep at the lock run's value less the span error over the span's slope (pi_inl met at every corner, CI b4c681c) |

## Model ("Loop model")

| What failed | Cause | Fix |
|---|---|---|
| In Verilator the filter missed the end of every pump pulse and vctrl ran away; Icarus locked | level-sensitive `always @(up or trim)` and `always @(i_up or ...)` blocks on values written after a delay in another process were not re-run by Verilator | every process that keeps state is edge-triggered; the pump marks each step of its outputs with a toggling `change` |
| In Verilator tap 4 lost its rising edge whenever it fell within a picosecond of tap 0's falling edge | Verilator takes the value of `q <= #d x` when the assignment matures, not when it is made, so `tap4 <= #(4 td) tap0` took tap 0's new level | one delayed assignment for each level (`tap4 <= #(4 td) 1'b1` on tap 0's rising edge, `1'b0` on its falling edge), in every block |
| The false-lock samplers read 000 in every state, so a 3T/2 lock passed the false-lock check | the samplers' real inputs were port expressions (`f1c ? VDD : 0.0`), which Icarus evaluated once | the expressions are continuous assignments to real variables in dll_afe |
| A phase step of 100 ps moved the span by a further 5 ps for one period | the line's delay was interpolated in the last period alone, and the step lengthens one period | the period is averaged over about 16 periods |
| The arbiter's null came out beyond the swept skews (every decision late) | from an operating point with the taps at their levels, converters A and B took more than ten periods to agree within 1 ps, and the decisions followed their drift | the taps start at their crossing level, so the converters start near their mean under switching (within 0.7 ps at once) |
| The line fit put vx below a measured point at 400 MHz (tt) | band 7 at V_hi passes no clean edge at 400 MHz; line_delay.cir printed 146 ps there | each band is measured only up to where its span reaches 0.6 of the period, judged from band 0's shape, and a delay whose span exceeds 0.65 of the period or that does not rise with vctrl is measured again lower |
| The pump's charge per period came out with the down gain negative | the pulse sources put the up edge first for late feedback as well | up at t - err, dn at t for every error |
| The detector-and-pump deck cost 39 s a corner | three copies of the detector and pump, each about 240 devices of the kit's models, over seven periods | the detector is measured alone (its reset, skew, arming and edge) and the pumps are driven by pulses of its shape (9 s together) |
| The model bench ended with an error at ff, 1.71 V, 125 C ("the clamp does not switch inside the sweep") | the pump's DC sweep stopped at a fixed 1.30 V and the clamp sits at 1.32 V there | the sweep runs to 1.55 V (model/fit.py, PUMP_SWEEP) |

## Calibrated loop run and model (benches/loop.py, model/; "model_agreement: attempts")

| What failed | Cause | Fix |
|---|---|---|
| Loop run started at the top of the window (band 0 at tt, 10 mV below V_hi): detector and pump offset 23 to 37 ps, SPE after trim 22.7 ps (tt), 36.7 ps (ss), 22.9 ps (ff), loop bench at 73268aa | calibrated with model/fits of commit 4136006, fitted before dll_bias had the drift-margin threshold, so the model's search kept the band nearest V_hi | the loop bench fits the model in its own run |
| Loop deck voided after a complete simulation | its title line held the word "error", which the bench runner reads as ngspice's error message | title reworded |
| Transistor start 50 to 65 ps off lock at the vctrl solved on line_delay.cir (loop bench at 73268aa) | that deck has none of the core's tap loads | start solved on loop_dcc.cir with the converters, dummies and multiplexer on the taps; still 16 to 35 ps off (doubler and interpolator loads), so a start-up fixture loop trims it in the core deck |
| Start-up fixture loop on tap 0's falling edge moved vctrl 33 mV and left tap 0 high for T/2 + 30 ps at ss (loop bench at ss, a state after commit 5176c98 that was not committed) | with the corrector held, tap 0's fall follows vctrl (0.53 ps/mV), so that loop chased its own reference | the fixture sets the rising span to T/2 plus the corrector's residual |
| Model bench at ff ended with "up and dn overlap 370 ps" in the harmonic out-of-range case once the corrector's measured time constant (19 ns) was used | the bench's overlap check measured from an old both-set time when pfd_rst cleared a flop that was set alone | the overlap is judged once for each both-set event |
| Logic bench ran past its 6 minutes, then failed its reset test, with a limit on tap 0's high time in dll_dcc_model (added against the ff overlap above) | with the reference held high the limit gave a negative delay; once repaired, it read the outage as a period after a reference loss, so tap 0 stayed high and the relock failed | limit removed: the overlap check's repair alone clears the ff case (scratch run of that case, 0 assertions) |
| Logic bench: 10 failed checks at tt with model/fits from the model bench at 7202d8c | its relock, margin and R17 cases name the bands and corrector values of the 4136006 parameters | the cases take bands, lock points and the corrector's rest from the fits they are compiled with (logic's page, Bench) |
| Pi bench with its loop on tap 0's falling edge and a 200 ns lock run: span -168 ps (300 MHz) and -112 ps (400 MHz) off T/2 at ss | the loop's reference, tap 0's high time, follows vctrl (about 0.55 ps/mV) faster than the corrector restores it | the bench keeps its loop on the rising span at T/2 and its 1.2 us lock run (pending pi_runtime) |
| The pi bench ended with an error at ss on the line's new corrector (CI of commit 4f80a5f: "the lock run's last cycles hold 0 spans", vctrl ran to 2.1 V) | the corrector started from the operating point at an end of its range, where the slow corner's line passes no edge to tap 4 (review R17's range, still open) | a bench fixture holds the integrator 28 mV below its reference for the first 50 ns (pi bench at ss: INL 0.259 and 0.451 LSB) |
| The planted filter fault was not caught in CI of commit 4f80a5f: the model bench in the fault's copy had not finished | the model bench now measures the corrector on transistors (about 4.5 minutes a corner alone) and ran beside 20 other fault runs, past its 5-minute time-out | the model bench's time-out is 10 minutes |
| Calibrated step run not settled at the step on the new corrector at tt, ss and ff (CI 41fbf10; again in the loop bench at 48a756a with the detector's nodes held: drift 7.7, 18.5 and 27.8 ps) | the start was solved on a line deck without the doubler on tails 1 and 3 and the interpolator, so the core deck's fixture loop moved vctrl 20 to 37 mV before release; tap 0's high time follows vctrl by about 1 ps/mV, so the corrector started 21 to 34 ps from its rest and rang for about 300 ns. The old start also took the corrector's rest at a second vctrl after the lock point's search, leaving a lock error of -26 to -35 ps | loop_dcc.cir carries the doubler and the interpolator as dll_core does, and the start's vctrl and the corrector's rest are solved together on it |
| Model bench at ss in CI 41fbf10 fed DCC_TAU_NS of about 25 us to the model ("0.0001 a period, rest +14445 ps") | the corrector's free run covered 40 periods (100 ns) of a second-order response that takes about 300 ns at ss, and fit_relaxation returned its lower bound without an error | a 128-period free run, fitted with a detector lag and an integrator; the fit fails at a bound or on a run shorter than two of its time constants |
| Step run at ss still unsettled with the start solved on the core's loads (loop bench at 50a5373: drift 13.35 ps, tap 0 high +62 ps 50 ns after release) | the core deck's fixture loop, kept from the start without those loads, raised vctrl 14 mV and settled the span 25 ps off its aim, and at that vctrl the corrector's rest lies elsewhere | fixture loop removed: vctrl held at the solved start until release |
| Loop bench ended with "no start in lock with the corrector at rest" at tt and ff (commit dbf415a) | the corrector's held current carries several nA of the detector's ripple against a 2 nA tolerance, and the last Broyden step, which had converged at tt, was not checked | 10 nA, the last step checked, and the best point within twice the tolerances taken |
| Logic bench failed to compile on the committed fits ("Unable to bind DCC_LAG_NS", logic bench at commit 50a5373) | the corrector's lag was added to the fitted package, which the fits of commit 4136006 lack | the lag only where the fit defines DLL_FIT_DCC_LAG; the logic bench on those fits: failures 0, out_of_range_flagged 1, coverage 98.9 % (commit f0d73a1) |
| Logic bench on the fits of the model bench at commit c0320b6: 12 failed checks, the corrector at +-250 ps when hold fell after a 100-cycle reference outage | the model's detector lag took the outage as one period of several microseconds, a step of about 30 times the error, and kept that state through hold | the lag's step at most the whole error, an outage period's error at most half the last period, the detector's state cleared while hold is set; failures 0 on the same fits |

## Benches' run time (benches/doubler.py, pi.py, line.py; the doubler's and the interpolator's design notes)

| What failed | Cause | Fix |
|---|---|---|
| Line bench's tap0_duty read at the end of a limit cycle: tap 0's high time less T/2 swung from 0.2 to 3.1 ps with a period of about 250 ns to the end of the 1.2 us lock run (1.918 ps at its end; tt, scratch copy of the lock deck with every point kept, commit b6b24fb) | ngspice's default sparse solver: with KLU the same deck settles from 450 ns at 1.24 to 1.61 ps, and the bench read 1.432, 1.962 and 0.825 ps at tt and its two crossing runs against 1.918, 1.989 and 0.822 (commit 86d0519) | not mended: KLU did not shorten the run (181 to 194 s against 169 to 188 s) and stopped the delay deck at tt, -40 C (below), so the lock deck keeps the default solver (pending line_lock_limit_cycle) |
| Line bench's delay deck with KLU ended with "Error: 7.82677e+203, 2 out of range for ^" (band 0 at V_lo, tt, -40 C) | KLU on that deck | the delay deck keeps the default solver (KLU gave the same delays there, 0.001 ps, at the same time) |
| Doubler bench at a 33 ps step (T2x/50 at 300 MHz): sample 2's 300 MHz figure 0.6 ps above the T2x/100 run | the clk2x edges are not followed at that step | 25 ps at both frequencies (within 0.25 ps of T2x/100 on the nominal run and samples 1 to 3) |
| Pi bench with its loop on tap 0's falling edge and a 400 ns lock run (corrector held 50 ns at its rest, loop from 300 ns): pi_inl 0.311 and 0.592 LSB, pi_dnl 0.513 LSB at 400 MHz, drift -0.40 LSB at ss, against 0.259 and 0.451 LSB | the corrector had not settled when the loop started, and moved on through the sweep; the loop's error was still 34 ps at the lock run's end | the lock run keeps 1.2 us on the rising span (pending pi_runtime) |
| The same loop with the 1.2 us lock run: the sweep's span 46 and 30 ps short of T/2 at ss, pi_inl 0.656 and 0.886 LSB, pi_dnl 0.614 LSB | the loop's error (tap 4 rising less tap 0 falling) moved only 0.84 to 1.27 ps/mV over the four cycles of the slope step, since tap 0's fall follows vctrl, so the sweep's vctrl from that slope was 17 mV off | as above |
| Pi sweep held where tap 4 rises as tap 0 falls, from the rising-span lock run: pi_inl 0.365 and 0.602 LSB at ss against 0.259 and 0.451 | tap 0's high time at the lock run's end was 7.5 and 6.6 ps short of T/2 in the pi bench's loading, so the line was held 14 to 16 ps short of T/2 | as above; the bench prints lock_tap0_duty_ps |
| Pi sweep at T/64: spread_lsb 0.230 against 0.035 (ss, 400 MHz, the lock state of commit b6b24fb, scratch) | the edges are not followed at that step | T/128 kept |
| Pi bench at ss, 1.71 V, -40 C, 300 MHz: the sweep stopped with "Timestep too small" on the output load's supply branch (vddl) at 120.9 ns with KLU (commit 5f1d590), at 62.6 ns with the default solver (commit 0984f4b) and at 57.6 ns on the bench of commit b6b24fb | not found; the lock run completes | not mended (pending pi_cold_300); the bench keeps the default solver, since KLU (every figure equal at tt, about 10 % faster) was not run at ss and ff |

