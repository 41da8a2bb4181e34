# Phase interpolator: design notes, runs and failures

Blocks `blocks/dll_pimux.spice` (tap-pair multiplexer) and
`blocks/dll_pi.spice` (interpolator, converter, output buffer); bench
`benches/pi.py` with its decks `benches/pi_bias.cir`, `benches/pi_lock.cir`,
`benches/pi.cir`, `benches/pi_taps.cir` and the behavioural loop
`benches/behav/pi_loop.spice`. Every figure below names the run that made it;
all runs made on 2026-12-21. Decks run outside the benches are not kept.

## Chain

    taps 0..4 (line, VDD down to about vctrl)
      -> dll_pimux: 8 always-on NMOS pairs (phases 0..7) + 2 on tap 4 (load only)
         drain currents steered by cascode switches to side A / side B or to VDD
         symmetric loads on vbpl -> ap/an, bp/bn (0.2 to 0.3 V differential)
      -> dll_pi: 8 units, each a tail on vbnl and its own pair on A and pair on B;
         w_i steers unit i's tail to B (1) or A (0)
         symmetric loads on vbpl + 28 fF across op/on -> op/on
         symmetric OTA (rail to rail) -> 3 inverters -> clk1x
      -> bench load: one sky130_fd_sc_hd__clkbuf_8, 50 fF on its output

### Why this topology

* **Equal tap load, selected or not.** A tail-switched multiplexer changes a
  pair's gate capacitance between on and off (about 0.7 fF at W = 1), and at
  any code two taps are in use and two are not: a code-dependent tap load.
  Here every input pair always carries its tail current; the selection only
  steers its drain current (cascode switches to the output or to VDD). The
  pair's drains sit at VDD less a switch's Vgs either way. AC input
  capacitance of one input stage (scratch, tt, vbn 0.749 V, output nodes at
  1.55 V, 1 GHz): 0.869 / 0.935 fF (not selected / selected) with the input
  at 1.78 V, 1.017 / 1.018 fF at 1.40 V, 0.711 / 0.711 fF at 1.05 V. Each tap
  node drives two such inputs (phase k and k + 4), about 2 fF. Tap 4 gets
  the same two inputs (`t4p t4n`, never selected), so all five taps carry
  the same multiplexer load (dll_core's note on tap 4).
* **Per-unit pairs.** A shared A pair and B pair run from 1/8 to the whole
  current; at 1/8 the pair is hard-switched by the multiplexer's swing and
  the sum is no longer linear in w (failure 2). With a pair per unit, every
  conducting pair carries one unit's current at every code: one transfer
  curve, summed w and 8 - w times.
* **Time constants.** A weighted sum of two edges Delta = T/8 apart crosses
  linearly in w only if the edges overlap: an ideal single-pole RC driven by
  steps gives INL 1.2 LSB at tau = 0.5 Delta and 0.5 LSB at tau = Delta; two
  poles of 0.7 Delta each give 0.31 LSB (numerical model, scratch
  `inl_theory2.py`). The multiplexer (hard-switched by the taps) and the
  interpolator's output give the two poles. Both loads are symmetric loads
  of dll_cell's kind (lvt, L = 0.35) on vbp, so R follows
  1/(k (VDD - vctrl - |Vtp|)) as the cells' does (review R8).
* **Local bias copies.** The line's vbn and vbp each see one gate of each
  block (XGn, XVp); mirrored copies vbnl, vbpl with 100 fF MIMs feed the
  tails and loads (failure 6).

### Sizes in short (reasons beside each device in the netlists)

| Block | Item | Size | Current (tt, vctrl near V_hi) |
|---|---|---|---|
| pimux | input pair | nfet 1/0.15 | |
| pimux | tail | nfet 1.6/0.3 (dll_cell's tail scaled) | about 10 uA a stage, 10 stages |
| pimux | switches | nfet 1/0.15 | |
| pimux | loads | lvt 0.8/0.35 diode + 0.8/0.35 on vbpl | |
| pi | unit tail | nfet 1.6/0.3 | about 10 uA a unit |
| pi | unit pairs | nfet 0.42/0.2 | |
| pi | loads | lvt 3.5/0.35 diode + 3.5/0.35 | |
| pi | output MIM | 2 x 14 fF across op/on | |
| pi | converter | pair 2/0.15, tail 5/0.3, lvt diodes 1/0.35 mirrored x2 | |
| pi | buffer | 1/0.5, 2/1, 6/3 (p/n um) | |

## Bench `pi`

`signoff sim signoff/dll.toml pi --corner C` runs `benches/pi.py` once for
each fref of the row (SIGNOFF_FREF = 3e8, 4e8):

1. `pi_bias.cir`: V_lo, V_hi from dll_bias (operating point).
2. The band the logic's search settles in (lowest band whose delay at V_hi
   reaches T/8) and the lock vctrl in it, from the line bench's
   `line_delay.cir` (secant on 1/td).
3. `pi_lock.cir`: refrx, line, its behavioural loop and the multiplexer for
   1.2 us; the loop is held off for the first 0.7 us (failure 5). The last
   point of every node is written to an ASCII raw file.
4. `pi.cir`: the same with dll_pi and its load, started from that state by
   `.ic` on every node (`restore.spice`); codes 0..63 and 0 again, 3 cycles
   a code; weights change at a slot's start, a select one cycle later. The
   phase of a code is its slot's last clk1x rising edge less the last tap 0
   rising crossing before it. INL: phase - code x T/64, wrapped, mean
   removed; DNL: steps including 63 -> 0. The run fails (exit 1) if the
   span tap 0 to tap 4 is more than T/64 from T/2 or vctrl leaves the
   window.

Figures printed besides inl_lsb and dnl_lsb: band, vctrl (held in the
sweep, failure 8), span_err_ps, the lock run's span error and the span's
slope against vctrl, vbn/vbp ripple, drift (code 0 again at the end),
spread, delay tap 0 to clk1x at code 0, current of dll_pimux + dll_pi,
times. The per-code errors go to `pi_codes.csv` in the run folder.

## Figures

Runs of `signoff sim signoff/dll.toml pi --corner C` (C = tt, ss, ff, one
run folder each, not kept), 2026-12-21 from 23:07, on
commit 42d3c67 with the bench as now committed (failure 8's fix), eight
simulations sharing the machine:

| corner | fref | band | inl_lsb | dnl_lsb | span_err_ps | drift_lsb | spread_lsb | i_pi_ma | run_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 300 MHz | 2 | 0.375 | 0.141 | 1.60 | -0.019 | 0.030 | 0.263 | 546 |
| tt | 400 MHz | 0 | 0.558 | 0.188 | -0.08 | -0.055 | 0.044 | 0.265 | 594 |
| ss | 300 MHz | 1 | 0.362 | 0.188 | 1.74 | 0.035 | 0.028 | 0.239 | 766 |
| ss | 400 MHz | 0 | 0.414 | 0.149 | -0.96 | -0.070 | 0.046 | 0.288 | 751 |
| ff | 300 MHz | 5 | 0.577 | 0.417 | 0.65 | 0.007 | 0.107 | 0.344 | 764 |
| ff | 400 MHz | 2 | 0.413 | 0.188 | 0.01 | -0.080 | 0.080 | 0.341 | 878 |

pi_inl (at most 1 LSB) and the stretch row pi_dnl (at most 0.5 LSB) are met
at every corner and both references on the schematic. The largest part of
the INL is the line's own tap phases (tap_inl_lsb 0.24 to 0.36 in the same
runs: phases 4 to 7, the falling crossings, sit 4 to 14 ps off; failure 7b).

## Failures met

1. **Scratch bench: ideal replica amplifier oscillated.** First scratch
   deck (ideal 8-phase taps, an E-source amplifier with gain 100 into
   1 kohm / 2 pF setting vbn): INL 1.66 LSB that looked like noise, 500 s for
   64 codes. Cause: the E-source loop oscillated near 5 GHz (visible on every
   output). Fix: gain 10, 10 pF. Bench-only.
2. **Shared A and B pairs were hard-switched.** First draft: one A pair and
   one B pair (W 2 / L 0.15) under eight switched unit tails, multiplexer
   output swing 0.14 V. Scratch, ideal taps, tt, 400 MHz, vctrl 0.8 V:
   INL 0.52 LSB, the step-response pattern (mid-segment codes late). Cause:
   the pair with one unit of current has a small overdrive and switches hard;
   the fast multiplexer edges add nothing to smooth it. Fix: a pair per unit
   (W 0.42 / L 0.2), slower multiplexer load (0.45 um then 0.8 um): same run
   0.08 to 0.12 LSB.
3. **First converter: slow edge, 57 % duty.** A five-transistor OTA with a
   standard-Vt PMOS mirror (|Vt| about 1 V) gave a 0.35 to 1.8 V output with
   a slow rising edge; clk1x high 57 % of the period (scratch, tt, 400 MHz).
   Fix: symmetric OTA with lvt PMOS diodes mirrored 1:2 up and through an
   NMOS mirror down: rail-to-rail, clk1x high 49.5 %.
4. **One long transient was slow and not settled.** First bench: one
   transient, 150 reference cycles before the first code, 4 cycles a code,
   largest step T/128: 1057 s at tt, 400 MHz; vctrl still moving
   (1.005 -> 0.9705 V over the sweep), code 0 repeated at the end 0.61 LSB
   away from the start. Cause: the line's duty-cycle corrector (time
   constant about 100 ns) and the loop had not settled. Fix: a lock run with
   coarser steps (T/32), its last state carried into the sweep by `.ic` on
   every node; 3 cycles a code.
5. **The corrector started at the wrong end and the loop ran away.** With the
   multiplexer (or dll_core's converters) on the taps, the operating point
   put the corrector's integrator node at 0.06 V instead of 1.64 V (without
   them): ofp/ofn at full scale, tap 0 high 58 % of the period, span
   1150 ps against 1250; with the loop on from the start, vctrl ran to
   1.26 V, out of the window (tt, 400 MHz, scratch copy of pi_lock.cir).
   With vctrl held at its start value the corrector recovers from that end
   in about 500 ns. Fix (bench): the loop is held off for the first 0.7 us
   of the lock run. Reported to the lead: the corrector's start state
   depends on the operating point and takes about 500 ns to recover.
6. **Bias ripple and kickback.** (a) Scratch deck with dll_replica but
   nothing else on vbn/vbp: the replica oscillated (vbn 180 to 310 mV
   peak-to-peak, vbp up to 460 mV) and the interpolator showed
   phase-dependent errors of 10 to 20 ps; with 400 fF on vbn and 200 fF on
   vbp (the cells' load) it is steady. (b) The path delay is sensitive to its
   bias: -2.7 ps per mV of vbn and +1.3 ps per mV of vbp (scratch, tt,
   vctrl 1.09 V, code 0, ideal bias). (c) Adding dll_pi to the running line
   moved the lock vctrl by 5 mV over 200 ns (tt, 300 MHz, pi bench): its
   switching reached the line's bias. Fix: local bias copies in both blocks
   (one gate on each of vbn and vbp; filtered mirrors).
7. **First run on the real line: INL 0.80 / 0.71 LSB (tt, 400 / 300 MHz).**
   Two parts. (a) Within a segment (chord between the pure-phase codes
   removed) up to 0.3 LSB, over-smoothed (mid-segment early) at 400 MHz:
   the output MIM was 40 fF across op/on, the output's R C so long that a
   code took 4 cycles to settle. Fix: 28 fF (18 fF left 300 MHz at 0.34 LSB
   within a segment). (b) The pure-phase codes themselves: phases 4 to 7
   (taps 0 to 3 inverted, their falling crossings) late against phases 0
   to 3 by 0.3 to 1.0 LSB, growing along the line: the line's taps are not
   50 % duty except tap 0 (the corrector holds tap 0 only). Not in these
   blocks; reported.
8. **The bench's ideal loop moved its rest point with the time step, and its
   current rippled vctrl during the sweep.** The first behavioural loop
   opened a window with sharp edges (tanh over 10 mV) 2 x 20 ps wide around
   T/2 after tap 0; where the simulator's steps fell on those edges set the
   charge a cycle, so the span the loop rested at depended on the step, and
   its current kept moving vctrl over the 64 codes (seen in scratch runs;
   their figures were not recorded). Fix (bench): a window with smooth
   factors only (a Gaussian of tap 0's delayed copy, about 150 ps wide,
   benches/behav/pi_loop.spice); in the sweep the loop is off and vctrl is
   held by a source at the lock run's vctrl corrected by the span error it
   left, from the span's slope against vctrl that the lock run measures in
   its last eight cycles (a 2 mV step of vctrl with the loop off). The
   sweep's span error is then within 1.8 ps at every corner (Figures).

## The bench's loop on the detector's edges and a short lock run (not kept)

The bench takes its cell delays and the solved vctrl from
`simlib.cell_delay` and `simlib.solve_vctrl`, which the loop bench uses too.
A shorter run was tried, `signoff sim signoff/dll.toml pi --corner C` on
the files of commit 7202d8c with uncommitted bench changes: the behavioural loop put tap 4's rising
crossing on tap 0's falling one (the edges of review R15, no delay line),
dll_bias biased the line, and the lock run lasted 200 ns, with the
corrector's integrating node held at its rest point (`simlib.dcc_rest`) for
the first 40 ns. At tt it met the rows in 216 s (300 MHz: inl 0.404 LSB,
dnl 0.139 LSB) and 224 s (400 MHz: inl 0.632 LSB, dnl 0.209 LSB, span
error 9.42 ps). At ss both runs ended with the line off T/2 (span error
-167.9 ps at 300 MHz, -112.4 ps at 400 MHz): with the loop on tap 0's
falling edge, tap 0's high time, which follows vctrl by about 0.55 ps/mV
while the corrector catches up, is the loop's own reference. The bench
keeps its 1.2 us lock run on the rising span at T/2 (pending pi_runtime).

The bench as kept, at commit 1f6ad23, `signoff sim signoff/dll.toml pi
--corner ss`: inl_lsb 0.362 (300 MHz) and 0.414 (400 MHz), dnl_lsb 0.188
and 0.149, run_s 235 and 245 (lock run 98 and 114 s, sweep 121 s each),
with three other simulations on the machine. tt and ff were not run on it.

## Run time and the loop's edges (issue 6, part 2)

Runs of `signoff sim signoff/dll.toml pi --corner C -j 2` on this machine,
2026-12-22, two simulations of this work at once beside other work on its
8 cores. Before: commit b6b24fb.

| corner | fref | inl_lsb | dnl_lsb | drift_lsb | spread_lsb | lock_s | sweep_s | run_s |
|---|---|---|---|---|---|---|---|---|
| tt | 300 MHz | 0.351 | 0.168 | -0.071 | 0.046 | 95 | 138 | 259 |
| tt | 400 MHz | 0.303 | 0.161 | -0.099 | 0.057 | 128 | 133 | 277 |
| ss | 300 MHz | 0.259 | 0.141 | -0.071 | 0.023 | 104 | 148 | 275 |
| ss | 400 MHz | 0.451 | 0.356 | -0.240 | 0.035 | 124 | 147 | 286 |

The lock run (1.2 us at T/64) and the sweep (198 cycles at T/128) are the
time; the bias deck and the band's delay runs take 15 to 28 s. What was
tried, each against these figures:

- The loop on tap 0's falling edge against tap 4's rising one (review
  R15), with the corrector held 50 ns at `simlib.DCC_REST`, the loop from
  300 ns and a 400 ns lock run: at ss inl 0.311 and 0.592 LSB, dnl 0.513
  LSB at 400 MHz, drift -0.40 LSB; the loop's error was still 34 ps at the
  lock run's end and the corrector moved on through the sweep.
- The same loop with the 1.2 us lock run: the error's slope against vctrl
  over the four cycles of the step is 0.84 to 1.27 ps/mV (tap 0's fall
  follows vctrl until the corrector catches up, against 2.1 to 3.1 ps/mV
  for the span), so the sweep's vctrl was 17 mV off: span 46 and 30 ps
  short of T/2, inl 0.656 and 0.886 LSB, dnl 0.614 LSB at ss.
- The rising-span loop as before, with the sweep held where tap 4 rises as
  tap 0 falls (vctrl moved by the span error less tap 0's high-time error
  over the span's slope): inl 0.365 and 0.602 LSB at ss. Tap 0's high time
  at the lock run's end is 7.5 and 6.6 ps short of T/2 in this bench's
  loading (printed now as lock_tap0_duty_ps), so the line sat 14 to 16 ps
  short of T/2 and its tap phases moved.
- The sweep at T/64: spread_lsb 0.230 against 0.035 (ss, 400 MHz, from the
  lock state of the run above, scratch). At T/96: inl 0.464, spread 0.049,
  drift -0.263, with no clear gain in time on the loaded machine.
- Two cycles a code: no clk1x edge fell in a slot's measured part (the
  codes would be read a cycle earlier than now).
- KLU (`.option klu` in pi_taps.cir): the sweep from the same lock state
  read every figure equal (inl 0.451, dnl 0.356, drift -0.240, spread
  0.035, scratch), and the bench at tt read the same figures (inl 0.351
  and 0.303 LSB) in 237 and 245 s (lock 97 and 109 s, sweep 110 and 123
  s, commit 5f1d590). At ss, 1.71 V, -40 C its 300 MHz sweep ended with
  "Timestep too small" on the output load's supply node, as it does with
  the default solver (Crossings).

The bench keeps its rising-span loop, its 1.2 us lock run and the default
solver (KLU was not run at ss and ff). As kept, at commit 0984f4b and at
ss: inl 0.258 and 0.451 LSB, dnl 0.141 and 0.356 LSB, drift -0.071 and
-0.240 LSB, lock_tap0_duty_ps -7.47 and -6.60, run_s 262 and 261 (300 and
400 MHz). The corrector's start comes from `simlib.DCC_REST` (28 mV below its
reference at 400 MHz as before, 30 mV at 300 MHz), which the doubler bench
shares; at tt the 300 MHz figures moved by 0.007 LSB at most with it. A
run is about 4 minutes, not 2 (pending pi_runtime).
