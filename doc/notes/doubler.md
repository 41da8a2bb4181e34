# Reference receiver, divider, doubler and dummy

Blocks: `blocks/dll_refrx.spice`, `blocks/dll_div4.spice`,
`blocks/dll_doubler.spice`, `blocks/dll_dummy.spice`. Bench:
`benches/doubler.py` with `benches/doubler.cir` (signoff bench `doubler`,
row `adjacent_period`).

Scratch runs were plain ngspice decks, not kept, with corner headers that
include the kit files of signoff's header, one thread a run, trap integration. Mismatch in scratch: the kit's
`MC_MM_SWITCH=1` and `.option seed=N` placed *before* the corner header
(ngspice uses the first `.option seed` it reads; with the seed after the
header every sample drew the same numbers). All runs are of 2026-12-21
(machine clock). Corners: tt 1.80 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C.

## dll_refrx

`ref_in -> INV0 -> a`, then `a -> INVX -> outp` (inverter path) and
`a -> always-on transmission gate -> outn` (pass-gate path), with a weak
cross-coupled inverter pair between outp and outn. Two CMOS stages on either
path. The gate's width sets the mean skew of the two paths, INVX's p/n ratio
the rise/fall part; both were set by a Nelder-Mead search of the largest
crossing skew over tt, ss and ff (scratch), then rounded. INV0's p/n ratio
(3.5) evens out the rise and fall delay from a slow (125 ps) input.

Figures (scratch `rxv.py`: ref_in 100 ps 10-90 % edges, fixed amplitude
0..vdd, 10 fF on each output plus the block's 4 fF wire; delay from ref_in at
vdd/2 to the output at its vdd/2; sensitivity from runs at vdd +-30 mV with
ref_in unchanged):

| corner | skew outp rise - outn fall / outp fall - outn rise | delay rise / fall | current 400 / 300 MHz | delay sensitivity rise / fall |
|---|---|---|---|---|
| tt | +1.6 / -0.9 ps | 58.8 / 63.4 ps | 74 / 56 uA | 0.000 / 0.073 ps/mV |
| ss | -1.4 / +2.5 ps | 70.5 / 71.6 ps | 72 / 54 uA | -0.001 / 0.080 ps/mV |
| ff | +2.4 / -2.5 ps | 43.6 / 52.8 ps | 79 / 59 uA | -0.002 / 0.064 ps/mV |

Skew does not change with duty (45 / 55 %) or frequency (300 / 400 MHz).
The rising edge's delay hardly moves with VDD: ref_in's amplitude is fixed,
INV0's NMOS switches it (its drive does not depend on VDD) and the larger
swing it pulls down cancels the later stage's speed-up. On the falling edge
INV0's PMOS (drive VDD - ref_in) adds to the speed-up: 0.08 ps/mV at ss,
2 x 30 mV x 0.080 = 4.8 ps pk-pk on the 2x edges made from ref_in's falling
edges, against the budget's 3 ps for refrx, cell 0 and corrector together.

Design failures (refrx):

| What failed | Cause | Fix |
|---|---|---|
| 3-stage splitter (INV0, inverter against pass gate, output inverters): falling edge 0.12 to 0.14 ps/mV at ss, delay 120 to 145 ps | every CMOS stage adds about 0.035 ps/mV; three stages | 2-stage splitter: the pass gate and INVX drive the outputs directly |
| weak cross-coupled pair on the outputs in the 3-stage version: skew grew | it slowed the rising side and split rise and fall further | pair kept weak (1/5 of INVX); skew set by the gate's width and INVX's ratio |

## dll_div4

Input inverter, two nine-transistor TSPC toggles (each third stage's output
fed back to its data input), two output inverters (the bridge and 50 um of
wire kept off the dynamic node).

Figures (scratch `dv.py`, `dvs.cir`: clk 50 ps edges, 5 fF on clk_ctl plus
the block's 10 fF wire):
- Start-up: from all 64 states of the six dynamic nodes (`.ic` with `uic`),
  at 300 and 400 MHz, at tt, ss and ff: every run divides by exactly 4
  (period 4 T within 0.1 %) from its second output period. No failure.
- High time 4.94 ns of 10 ns (tt, 400 MHz), 6.61 of 13.33 ns (300 MHz).
- Current at 400 MHz: 16.2 uA tt, 15.7 uA ss, 16.9 uA ff.
- Delay clk falling to clk_ctl rising 0.34 ns tt, 0.43 ns ss, 0.28 ns ff;
  sensitivity 0.32 ps/mV tt, 0.42 ps/mV ss, 0.23 ps/mV ff (logic clock only;
  no row).

## dll_doubler

### What it has to do

The tail nodes sit at 0.43 to 0.86 V over the corners with 0.25 to 0.35 V
pk-pk of ripple (bench runs below: second harmonic 100 to 128 mV, fourth 26
to 39 mV), not "tens of mV": the cells' inputs swing about 0.9 V. The
differential signal d = tail1 - tail3 crosses zero at about 1 mV/ps. The
clock's rising edges (one per half reference period) are the timing edges:
periods are rising to rising.

### Circuit

- Input: a 7 x 7 um MIM (about 100 fF) from each tail to the gate of stage
  A's pair, the gate held at vcm = VDD - about 0.6 V (an lvt PMOS diode on a
  10 uA mirror) by an lvt PMOS pseudo-resistor (W/L 0.42/1). The pair then
  has its headroom at every corner whatever the tails' DC level (0.43 to
  0.86 V here, 0.3 to 0.8 V in the plan), and the pair still rejects what the
  two tails carry in common (the line's common mode follows VDD ripple).
  Time constant about 10 ns at ss (scratch: the gates' imbalance from the
  operating point decays by e in about 10 ns with L = 1).
- Stage A: NMOS pair (8/0.15), 200 uA tail (W/L 2/1 x 20), lvt PMOS diode
  loads (8/0.35) with cross-coupled lvt PMOS (6/0.35): gain about 3 at
  800 MHz, outputs near VDD - 0.6 V.
- Stage B: lvt NMOS pair (12/0.35), 300 uA tail, lvt PMOS mirror (8/0.35):
  single-ended ob. ob falls through the pair with the whole tail current
  (about 15 mV/ps); it rises through the mirror, more slowly.
- Output: one inverter (4 / 10 um) driving clkbuf_8 and 50 fF. clk2x rises
  when ob falls: the timing edge passes one CMOS stage and no analog
  threshold in the VDD frame.
- Bias: 10 uA into the diode XB0 (W/L 2/1), mirrored 1:1 (vcm), 20:1 and
  30:1 (tails).

### Figures

Scratch `blk.py` (the block on periodic tail waveforms: a scratch line's
tail shape made T/2-periodic, 0.6 V DC, 0.25 V pk-pk; ibias 10 uA; clkbuf_8
and 50 fF; dv = +-30 mV on VDD, tails unchanged; 2 ps steps):

| corner | clk2x rise after tail1 falls through tail3 | clk2x fall | sensitivity rise / fall | supply current (with clkbuf_8 and its load) |
|---|---|---|---|---|
| tt | 413 ps | 974 ps | 0.033 / 0.125 ps/mV | 0.71 mA |
| ss | 449 ps | 1025 ps | 0.031 / 0.148 ps/mV | 0.69 mA |
| ff | 367 ps | 915 ps | 0.041 / 0.137 ps/mV | 0.72 mA |

The doubler alone draws 0.48 mA ss, 0.59 mA tt, 0.76 mA ff in the bench runs
below (its own supply source; clk2x's 60 fF included, clkbuf_8 not).
Rising edge: 2 x 30 mV x 0.031 = 1.9 ps pk-pk at ss against the budget's
4.5 ps. The falling edge (duty only) moves 0.15 ps/mV at ss. The same block
at a third of the tail amplitude (75 mV pk-pk, scratch `sensF.py`): rising
edge 0.036 ps/mV at ss, 0.024 tt, 0.027 ff; it still switches fully.

Doubler's own share of the adjacent-period row (scratch `mc2.py`: the block
alone at ss on one settled reference period of the bench's tail waveforms,
replayed periodically, ibias 7.9 uA as dll_bias gives at ss, 30 seeds):
- tails 2 and 4 (see "Line wiring"): nominal 2.07 ps, samples 0.29 to
  5.07 ps (mean 2.23): the doubler's mismatch adds at most 3 ps;
- ideal T/2-periodic tails: nominal 2.11 ps, samples 2.05 to 2.21 ps: with
  symmetric inputs the doubler's offset moves every rising edge alike. About
  2 ps is the floor of this replay at 6.25 ps steps (PWL breakpoints against
  the step), not the circuit;
- tails 1 and 3 as wired now: nominal 120.2 ps, samples 102 to 140 ps.

### Design failures (doubler)

| What failed | Cause | Fix |
|---|---|---|
| PMOS-input pair straight on the tails: 0.3 ps/mV on one clock edge at ss, analog supply alone | tails at 0.45 to 0.7 V put the pair's common source at 1.3 to 1.45 V: the PMOS tail left with 0.26 V at ss, in triode | AC coupling to an NMOS pair biased at VDD - 0.6 V |
| Two-stage with NMOS diode loads: stage-A gain 0.5 | diode loads give gain > 1 only at a high common mode, which left stage B no headroom | cross-coupled half on the loads (3/4 of the diode) |
| Stage B with diode and equal cross-coupled loads: slow, 0.12 ps/mV | equal halves: infinite gain, hysteresis, a latch | cross-coupled half below the diode half |
| Inverter pair plus cross-coupled keepers as the converter: 0.13 to 0.2 ps/mV | stage B's outputs ride in the VDD frame, the inverters' thresholds at about VDD/2: 15 mV of relative shift on a 3 to 5 mV/ps edge; weak keepers did not average the two sides | mirror-loaded stage B: ob crosses where the two currents are equal |
| Current-starved converter tuned to null the threshold shift: -0.01 / 0.03 ps/mV at ss but -0.31 at ff | a null between two opposite effects, corner-dependent | dropped |
| Two or three output inverters: 0.13 to 0.2 ps/mV on the timing edge | every CMOS stage at ss adds 0.04 to 0.05 ps/mV; the edge through the PMOS mirror | one output inverter, clk2x rising from ob falling |
| Pseudo-resistors of NMOS with gate on VDD: gates 0.2 V apart after 20 ns | Vgs about 0.5 V at ss: megohms, 100 ns to settle | lvt PMOS with gate on VSS: about 10 ns |

Bench failures:

| What failed | Cause | Fix |
|---|---|---|
| Locked run: vctrl ran to -6 V | the ideal PFD started on the line's start-up edges: a 2 ns up pulse lifted vctrl 0.2 V into the slow end, edges were lost and the pairing flipped | detector off for the first ns, pump clamped to 0.4 V .. V_hi + 0.03 V |
| Mismatch sample 1: vctrl at the 0.38 V clamp, residual -598 ps | the two-flop PFD model lost its edge pairing after start-up | stateless detector: tap 4 sampled at each rising crossing of tap 0 |
| The same sample with the stateless detector: vctrl at 1.22 V, clk2x at fref | start-up kick into the slow end, where the line locks at twice the span | detector off for the first 5 ns; clamp 0.03 V above V_hi, 2 mV wide |
| 30 mismatch samples in scratch all alike | `.option seed` after the corner header: ngspice uses the first one | seed before the header in scratch; signoff's sample header carries its own seed |

## dll_dummy

The same MIM, pseudo-resistor and route estimate as one doubler input, and
an nfet of L 0.15 with source and drain on VSS and gate held at VDD. Width
6.8 um (the pair is 8 um): equivalent capacitance seen from the tail (the
current into the node against dv/dt, least squares, over 8 ns), doubler /
dummy, route included: 18.2 / 18.4 fF ss, 18.4 / 18.6 fF tt, 19.0 / 18.9 fF
ff (scratch `blk.py`; with W 8: 18.2 / 19.8 fF at ss). No current, no bias.

## Bench `doubler`

`benches/doubler.py` with the deck `benches/doubler.cir`:

- dll_refrx (ref_in through 50 ohm, 45 % duty, 125 ps 0-100 % edges),
  levels/dll_line.spice with hold low, dll_bias, dll_doubler on its own
  supply source, clkbuf_8 and 50 fF. The clock buffer's netlist is read from
  the kit into the run folder.
- No loop. For each of 400 and 300 MHz, vctrl is solved with the line delay
  deck (`simlib.cell_delay`) so that the mean delay of cells 1 to 4 is T/8
  within 0.3 ps, in the band that the band search ends in at the corner
  (table BAND, from the line bench's band delays), and held by a source
  during the run. At ss the solve steps on 1/td from the nominal solution
  (table VC0) with the corner's slope (table SLOPE), then by secant, with
  `simlib.solve_vctrl`; at 300 MHz the start is moved by the sample's own
  offset from VC0 at 400 MHz, which samples 1 to 3 carry over within
  0.4 mV. Where those steps leave the window or do not reach 0.3 ps, and at
  the other corners, the target is bracketed from V_lo and V_hi.
- An ideal switch (100 ohm) holds the corrector's integrator for the first
  HOLD_NS, while the line starts and the detector's filters and mirror
  settle. The integrator then runs free to the sample's own rest until
  SETTLE_NS. At 400 MHz it is held for 50 ns at the corner's rest
  (`simlib.DCC_REST`, which the pi bench's lock deck also starts from) and
  settles until 400 ns. At 300 MHz every node of dll_dcc starts where the
  sample's 400 MHz run left it (the deck echoes them at its last point), the
  integrator moved by DCC_REST's difference between the frequencies
  (-2 mV); it is held for 100 ns and settles until 200 ns.
- Figure: the largest |P(k+1) - P(k)| over 64 periods of clk2x after
  SETTLE_NS, the worse of the two frequencies. A run in which tap 0's high
  time moves more than 2 ps between the first and last 16 cycles of the
  window is run once more from the corrector's last state; a second such
  run ends the bench with an error.
- Steps: at most 25 ps (trap, KLU solver).
- Mismatch: signoff's sample header sets `MC_MM_SWITCH=1` and `.option
  seed=N`; the bench checks that it does.

The corrector is not settled within the architecture's 100 ns. A free
integrator is kicked from -28 to -14 mV by the line's start-up (sample 1,
400 MHz, scratch) and takes 600 ns to return, hence the hold. After the
hold a sample still has its own offset to cover (x_settled -18.8 to -36.6
mV over samples 1 to 3) and the release stirs the detector mirror's slow
doublet, so SETTLE_NS is 400 at 400 MHz. The 2x period's alternation
follows tap 0's duty at about 1.2 ps a ps while the corrector settles, so
the settled check (2 ps) alone does not bound the figure's error: with
200 ns of free settling sample 3 read 10.577 ps against 8.707 ps while
tap 0 moved under 2 ps. A coarse step for the settling (125 ps) shifts the
integrator's rest by 0.9 mV (scratch), about 13 ps of duty.

### Run time

Where a sample's time goes, and what was tried (runs of 2026-12-22 on
commit b6b24fb's design, two simulations of this task at once beside other
work on the machine's 8 cores):

- Held at -28 mV from the start, the integrator's current settles over
  about 150 ns (2.6 uA at 10 ns, 128 nA at 50 ns, 29 nA at 100 ns, 18 nA at
  190 ns; nominal, 400 MHz, scratch). After a step of the held value the
  duty settles with about 20 ns a time constant (sample 2). A solve of the
  sample's rest from held points would need that long for each point.
- Released at 50 ns, the figure of samples 1 and 2 at 400 MHz still moves
  0.1 to 0.4 ps between windows that start at 400 and 500 ns, while tap 0's
  duty moves under 0.05 ps: the window's place, not only the corrector's
  rest, sets the figure at that precision, so the 400 MHz schedule stays.
- The largest time step sets most of the cost: 200 ns at 400 MHz took
  36.3 s at T2x/100 (12.5 ps) and 22.3 s at T2x/50, run side by side. At 25
  ps the 400 MHz figures of samples 1 and 2 moved -0.12 and +0.22 ps; at
  33 ps (T2x/50 at 300 MHz) sample 2's 300 MHz figure moved +0.6 ps. The
  bench takes 25 ps at both frequencies. Below 25 ps the edges set the step
  (T2x/25 saved 16 % more and moved the nominal figure 2.8 ps).
- Without the doubler and its load the same deck took 20 % less time.
- Every node of dll_dcc preset from the sample's 400 MHz run, against the
  integrator alone, gave the same 300 MHz figure within 0.01 ps from 200 ns
  on (sample 2, scratch). The preset is kept (it costs nothing); the shorter
  300 MHz hold and settling come from the runs, which read the same from
  200 to 350 ns.

| run | before: adj_period_ps (400, 300 MHz) | time | after: adj_period_ps (400, 300 MHz) | time |
|---|---|---|---|---|
| nominal | 6.136 (6.136, 4.830) | 117 s | 6.243 (6.243, 5.014) | 92 s |
| seed 1 | 31.682 (26.607, 31.682) | 132 s | 31.583 (26.490, 31.583) | 93 s |
| seed 2 | 10.712 (10.712, 9.822) | 133 s | 10.934 (10.934, 9.992) | 88 s |
| seed 3 | 9.250 (9.250, 8.616) | 130 s | 9.278 (9.278, 8.864) | 92 s |

Before: the bench of commit b6b24fb; after: commit dfaa9a2. Both with
`signoff sim signoff/dll.toml doubler --corner ss --samples 0` and
`--samples 3 -j 2`. A sample now takes the 400 MHz solve (three delay
runs, 7 to 10 s), the 400 MHz run (484 ns, 44 to 55 s), the 300 MHz solve
(one or two delay runs, 3 to 6 s) and the 300 MHz run (312 ns, 29 to
33 s). About 60 s a sample is not reached.

The 30 samples, `signoff sim signoff/dll.toml doubler --corner ss
--samples 30 -j 2` at commit a15409e: 77 to 95 s a sample (87 s mean,
43.7 core-minutes summed), none run a second time; adj_period_ps 3.312 to
45.062 ps, 7 samples over 30 ps, sample 12 the worst.

### Runs

`signoff sim signoff/dll.toml doubler --corner ss --samples 0` (nominal),
2026-12-22:

| commit | adj_period_ps | 400 MHz | 300 MHz | tap 0 high - T/2 (400, 300 MHz) | x_settled (400, 300 MHz) | run time |
|---|---|---|---|---|---|---|
| ff6639c | 5.439 | 5.439 | 4.205 | +2.36, +2.41 ps | -27.7, -29.5 mV | 218 s |
| 5577041 | 5.761 | 5.761 | 4.606 | +2.33, +2.43 ps | -27.7, -29.5 mV | 248 s |
| a0be3e4 | 5.659 | 5.659 | 4.521 | +2.20, +2.32 ps | -27.7, -29.6 mV | 244 s |

Band 0 at 400 MHz (vctrl 0.989 V) and band 2 at 300 MHz (0.975 V). tail1
and tail3 sit at 0.598 and 0.616 V (400 MHz). The doubler draws 0.50 mA at
400 MHz. The same bench on the line of 2026-12-21 (corrector on cell 0's
outputs, ideal loop) read 120.6 ps.

With the hold, commit 760d7d5 (nominal: `--samples 0`; samples:
`--samples 3 -j 3`), against the bench of 600 ns free settling on the same
blocks (commit 2c57334), 2026-12-22. dll_bias at 2c57334 carries the cold
boost's devices, which f06b428 lacks. They change the order of the kit's
mismatch draws, so seeds 1 to 3 at 2c57334 are not the samples of f06b428
below.

| run | 2c57334 adj_period_ps (400, 300 MHz) | 760d7d5 adj_period_ps (400, 300 MHz) | 760d7d5 tap 0 high - T/2 (400, 300 MHz) |
|---|---|---|---|
| nominal | 5.659 (5.659, 4.521) | 6.136 (6.136, 4.830) | +2.24, +1.97 ps |
| seed 1 | 31.852 (26.987, 31.852) | 31.682 (26.607, 31.682) | -6.45, -8.77 ps |
| seed 2 | 10.047 (10.047, 9.397) | 10.712 (10.712, 9.822) | +2.47, +2.32 ps |
| seed 3 | 8.707 (8.707, 8.266) | 9.250 (9.250, 8.616) | +1.92, +1.60 ps |

Commit 2a2c821, with the 300 MHz run also held 50 ns at DX0 and settled
until 400 ns, read the same at 400 MHz and 4.846, 31.619, 9.780 and
8.684 ps at 300 MHz (nominal, seeds 1 to 3).

Run time, the same runs, with three samples at once and other jobs on the
machine's 8 cores (seed 1):

| step | 2c57334 | 2a2c821 | 760d7d5 |
|---|---|---|---|
| bias deck | 1 s | 1 s | 1 s |
| vctrl at 400 MHz | 16 s (4 delay runs) | 12 s (3 delay runs) | 9 s (3 delay runs) |
| doubler run at 400 MHz | 132 s (684 ns) | 85 s (484 ns) | 84 s (484 ns) |
| vctrl at 300 MHz | 16 s (4 delay runs) | 10 s (3 delay runs) | 12 s (3 delay runs) |
| doubler run at 300 MHz | 104 s (712 ns) | 69 s (512 ns) | 44 s (362 ns) |
| total | 269 s | 176 s | 149 s |

Seeds 2 and 3 took 272 and 272 s (2c57334), 182 and 172 s (2a2c821),
143 and 149 s (760d7d5). The nominal runs took 309 s
(2c57334), 172 s (2a2c821) and 131 s (760d7d5), one delay run a frequency
in the latter two, also with other jobs on the machine.

The KLU solver alone gave the same waveforms as the default one (figures
equal to 1e-9) in 29 s against 37 s over 150 ns (scratch, nominal,
400 MHz). About 60 s a sample is not reached: the doubler runs are about
0.15 to 0.18 s a ns at the fine step, the 400 MHz run still settles for
400 ns, and the windows alone are 84 and 112 ns.

Three mismatch samples, `signoff sim signoff/dll.toml doubler --corner ss
--samples 3 -j 3`, commit f06b428 (the same seeds on commit 5ae724b, with
the 1.5 pF integrator, gave 63.681, 11.068 and 87.948 ps):

| seed | adj_period_ps | 400 MHz | 300 MHz | tap 0 high - T/2 (400, 300 MHz) |
|---|---|---|---|---|
| 1 | 63.264 | 48.591 | 63.264 | +1.52, +0.94 ps |
| 2 | 11.082 | 11.082 | 10.211 | +9.74, +11.97 ps |
| 3 | 87.694 | 65.515 | 87.694 | -2.91, -4.70 ps |

Tap 0's duty does not follow the figure: seed 2 has the largest tap 0
error and the smallest figure. The alternation comes from the span cells'
own mismatch, which gives tails 1 and 3 unequal dips.

### Mismatch with the doubler on tails 2 and 4 (scratch)

The bench as committed, run outside signoff on a scratch copy of the line
level with the doubler on tails 2 and 4 (dummies on 1 and 3), ss, with the
sample header signoff writes (`MC_MM_SWITCH=1`, `.option seed=N`),
2026-12-21, about 8 min a sample (nominal, 2 and
4 ran before the loop's 5 ns start delay and tighter clamp were added; they
locked at the same point, residual under 1.3 ps):

| seed | adj_period_ps | tap 0 high - T/2 | tap 4 high - T/2 |
|---|---|---|---|
| nominal | 2.74 | -2.5 ps | +16.3 ps |
| 2 | 36.49 | +42.9 ps | +110.5 ps |
| 3 | 13.70 | -11.5 ps | |
| 4 | 36.85 | -11.9 ps | +12.8 ps |
| 6 | 59.04 | -36.7 ps | |
| 1 | 54.70 | -64.6 ps | |

The spread comes from the line, not the doubler: seed 4's settled tail
waveforms replayed into the doubler (scratch `mc2.py`) give 28.4 ps with the
doubler nominal and 26.3 ps with seed 4's doubler mismatch. The corrector
leaves tap 0 12 to 65 ps off T/2 under mismatch (budget: 4 ps residual), and
the taps after it carry their own duty errors (tap 4 +13 to +110 ps). The
row needs the line's duty to hold under mismatch; what the doubler adds is
about 3 ps (its own share above).

## Mismatch budget of the 2x clock

The kit's continuous models give each device one threshold shift under
mismatch (`delvto`), with a standard deviation of 3.356 mV um /
sqrt(W L mult) for nfet_01v8, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um
for pfet_01v8_lvt, and a MIM area error of 0.47 % um / sqrt(W L)
(models_global.spice of the kit's combined models, where the oxide's
mismatch term is commented out). `mult` enters the square root, so a device
written `mult=N m=N` matches as one device of N times the area. An lvt load
finger (W 2, L 0.35) has 13.0 mV, a pair finger (W 4, L 0.3) 3.1 mV.

Each group's share was found by a threshold offset of its own: a source in
series with the gate of one device (5 mV on an nfet, 10 mV on an lvt pfet)
in a scratch copy of the doubler bench's deck at ss, the line at the
bench's nominal vctrl (0.989 V in band 0 at 400 MHz, 0.9747 V in band 2 at
300 MHz), the corrector's integrator held 28 mV under its reference for
the whole run so that tap 0 does not move, 62 ns to settle, then the mean
of the even 2x periods less the mean of the odd ones over the next 20
periods. A device's share in ps rms
is its sensitivity times its sigma; the device on the other side of a
symmetric pair is taken with the same sensitivity and the opposite sign,
and shares add as squares. Sensitivities were measured on the cell of
commit b6b24fb and checked on the resized cell (cell 2's biased loads and
cell 3's pair: within 1.5 %).

| Group | Devices | ps/mV a device, 400 / 300 MHz | sigma a device, b6b24fb / 7815d44 | ps rms at b6b24fb, 400 / 300 MHz | ps rms at 7815d44, 400 / 300 MHz |
|---|---|---|---|---|---|
| cell 1 pair | XM1, XM2 | 1.16 / 0.76 | 1.53 / 1.25 mV | 2.5 / 1.6 | 2.0 / 1.3 |
| cell 2 pair | XM1, XM2 | 0.82 / 1.33 | 1.53 / 1.25 mV | 1.8 / 2.9 | 1.5 / 2.4 |
| cell 3 pair | XM1, XM2 | 2.49 / 3.10 | 1.53 / 1.25 mV | 5.4 / 6.7 | 4.4 / 5.5 |
| cell 1 diode loads | XLPd, XLNd | 0.36 / 0.58 | 6.51 / 5.32 mV | 3.3 / 5.4 | 2.7 / 4.4 |
| cell 1 biased loads | XLPb, XLPt, XLNb, XLNt | 0.38 / 0.59 | 9.20 / 7.51 mV | 7.0 / 10.9 | 5.7 / 8.9 |
| cell 2 diode loads | XLPd, XLNd | 1.02 / 1.21 | 6.51 / 5.32 mV | 9.4 / 11.1 | 7.7 / 9.1 |
| cell 2 biased loads | XLPb, XLPt, XLNb, XLNt | 1.18 / 1.41 | 9.20 / 7.51 mV | 21.8 / 26.0 | 17.8 / 21.2 |
| cells 3 and 4 loads, cell 4 pair | | under 0.04 | | under 0.4 | under 0.3 |
| tails of cells 1 to 4 | XMT | under 0.07 | 1.12 / 0.91 mV | under 0.1 | under 0.1 |
| band switches | XSP1, XSN1 (on in band 2) | under 0.001 (300 MHz) | | under 0.01 | under 0.01 |
| doubler stage A | XA1, XA3, XLA1, XLA2, XXA1, XXA2 | 0.07, 0.02, 0.01 / 0.11, 0.02, 0.03 | 3.06, 6.51, 7.51 mV | 0.4 / 0.6 | 0.4 / 0.6 |
| doubler stage B | XB1, XB3, XLB1, XLB2 | under 0.01 (300 MHz) | 2.66, 6.51 mV | under 0.1 | under 0.1 |
| sum of squares | | | | 25.7 / 31.7 | 21.0 / 25.9 |

Not in the table:
- The corrector's residual: restoring cell r1's loads and pair reach the
  detector as a difference of tap 0's levels, which it reads as duty, and
  dll_dcc's own devices add to it. With the corrector held, a 5 mV offset
  on r1's pair moved tap 0's high time by 7.1 ps and the figure by 6.9 ps
  (400 MHz), so the figure follows tap 0's duty at about 1 ps a ps. Tap 0's
  duty under mismatch is in the runs above and in "adjacent_period:
  attempts".
- The dummies: their only device is a gate load with source and drain on
  VSS, whose threshold moves a few aF. Not simulated.
- The MIM capacitors: a capacitance difference between a cell's two sides
  delays both of its crossings alike and makes no duty error at first
  order; 0.09 % on the fixed capacitor. Not simulated.

Cell 2's biased load devices carry two thirds of the variance, and the
loads of cells 1 and 2 together nine tenths. The architecture's budget
allots 8 ps to cells 1 and 2 and 10 ps to the tails of cells 1 and 3;
cells 1 and 2 alone are at 20 to 25 ps rms with six fingers, while cell
3's pair (4.4 to 5.5 ps rms) and the doubler (under 1 ps rms) are within
theirs. A load's threshold shift
changes its side's charging current through the whole edge (the biased
device is a current source), so that side rises early and falls late, or
the reverse: a duty error of tap 2, which tail 3's dips follow, or of tap
1, which cell 2 passes on at about half. Cell 3's and cell 4's loads act
after tail 3 and do not count. The lvt load at L 0.35 matches at
13 mV a finger against the pair's 3.1 mV, so the loads dominate although
the sensitivity per millivolt is alike.

The linear sum was checked on four samples at b6b24fb: the kit's draws
were read from a listing of a scratch copy of the deck with the sample
header's switch and seed, and each group's draw times its sensitivity
gives -16.7, +2.4, -5.9 and -26.2 ps at 400 MHz and -16.1, +5.2, -7.7 and
-36.1 ps at 300 MHz for seeds 1, 2, 3 and 12, against 31.7, 10.7, 9.3
(commit 760d7d5) and 45.1 ps (CI 41fbf10, sample 12) in the bench, which
adds the nominal 6.1 ps and the corrector's residual. It ranks the
samples as the bench does; it under-reads seed 1 by about 8 ps.

What the sizes can buy: every load share falls as the square root of the
load's area. At L 0.35 more area is more fingers, and since dll_replica
is built from the cell's own fingers and sets the current a finger, the
cell's current and power grow with it, so the shares fall as the square
root of the line's power. Longer loads give area at the same current, but
an lvt pfet's threshold rises from 0.20 V at L 0.35 to 0.28 V at L 0.5 and
0.33 V at L 0.7 (ss, scratch operating point at 0.72 V source to gate),
so dll_replica, its vbp buffer and dll_bias's thresholds (diodes of the
load's length) would have to change with the cell; a cell with W 4,
L 0.7 loads and the replica unchanged settled its low level 81 mV under
vctrl and ran 30 % slower (scratch, ss, 400 MHz).

The six-finger cell (commit 7815d44) reads 6.439 ps without mismatch
(`signoff sim signoff/dll.toml doubler --corner ss --samples 0`,
2026-12-22): 6.439 ps at 400 MHz (band 0, vctrl 0.9940 V) and 5.773 ps
at 300 MHz (band 2, vctrl 0.9797 V), tap 0 high for T/2 + 2.18 and
+ 2.21 ps, against 6.136 ps on the four-finger cell (commit 760d7d5).

## Line wiring

The doubler stays on the tails of cells 1 and 3, whose inputs are 90
degrees apart, with dll_dummy on cells 2 and 4. It failed there (120 to
127 ps at every corner, 2026-12-21) while cell 0's corrector left tap 0's
two sides at unequal low levels, so tail1 carried a 33 to 37 mV
fundamental. The line now restores tap 0's levels after the corrected cell
(doc/notes/line.md, "Duty correction"): tail1 carries 1 to 2 mV at fref
in the line bench's locked runs, as tail3 does.

## Open

- adjacent_period fails under mismatch: 4.205 to 34.592 ps over the 30
  samples at ss with the six-finger cell (commit 7815d44, run on 4a5e052),
  samples 12 and 20 over 30. The lvt loads of cells 1 and 2 set it ("Mismatch budget of the
  2x clock" above; "adjacent_period: attempts").
- At about 90 s a sample (two at once, commit dfaa9a2) the 30 samples take
  about 45 minutes of one core, against the 30 aimed at. The 400 MHz run
  (484 ns from the line's start-up) is half of it (Run time).
- Supply sensitivity of the falling edges: dll_refrx 0.064 to 0.080 ps/mV
  (ref_in falling), dll_doubler's clk2x falling 0.13 to 0.15 ps/mV. The 2x
  timing edges (clk2x rising) are at 0.031 to 0.041 ps/mV in the doubler.
  The two restoring cells are differential and add little to this.
- dll_refrx's input: INV0 is 8 / 28 um (about 50 fF on ref_in) for short,
  supply-insensitive edges; whatever drives ref_in must give 100 ps edges
  into it.

## The row in CI

`.ci/run` on a clean clone of commit b4c681c (2026-12-22, 00:23 to 01:42):
adjacent_period over the 30 mismatch samples at ss, doubler on tails 1 and
3 as wired: 29 figures from 86.9 to 165.3 ps (nominal 120.6 ps in
`signoff sim signoff/dll.toml doubler --corner ss --samples 0`, 2026-12-21
23:07). Sample 21 ended with the bench's error "no band locks 400 MHz
inside its window": its ideal loop left vctrl at 1.106 V in band 0, 0.996 V
in band 3 (the bench's limit 0.986 V, at WINDOW_FRAC of the window) and at
the clamp in bands 5 to 7. The logic would have kept band 1 (1.057 V, below
V_hi 1.079 V). The bench's band choice is to follow the logic's rule when
the doubler is rewired.

## Converters A and B in the doubler deck

The deck carries converters A and B as the core wires them (A on tap0n and
tap0p, so its output rises at tap 0's falling differential crossing; B on
tap4p and tap4n, rising at tap 4's rising crossing), biased from dll_bias's
ib_d2sa and ib_d2sb. Each output drives 8 fF, an estimate of the PFD
flip-flop's clock pin and the arbiter's input, so neither block is
simulated. Each delay is taken from the tap's crossing to the output's
rising crossing of VDD/2 and averaged over the window. The bench prints
spe_untrimmed_ps, tap 0's high time less T/2 plus A's delay less B's, at
the frequency where it is larger in magnitude, with its sign (row
spe_untrimmed, three sigma about the mean over 30 samples, within 13 ps).

| sample | run | frequency | tap 0 high - T/2 | A | B | spe_untrimmed |
|---|---|---|---|---|---|---|
| 8 | reference | 400 MHz | -9.60 ps | 358.75 ps | 354.24 ps | -5.10 ps |
| 8 | reference | 300 MHz | -12.91 ps | 358.60 ps | 354.44 ps | -8.76 ps |
| 8 | bench | 300 MHz | -13.39 ps | 358.55 ps | 354.56 ps | -9.41 ps |
| 17 | reference | 400 MHz | 8.61 ps | | | -5.35 ps |
| 17 | reference | 300 MHz | 10.31 ps | 329.45 ps | 346.74 ps | -6.98 ps |

The bench is that of commit dc73cde with the converters; the reference runs
the same deck free for 1200 ns at 400 MHz from the operating point and
1500 ns at 300 MHz from there, then two windows (both read within 0.1 ps
of each other). Both were run outside signoff with its sample headers, ss.

## The corrector's settling in the doubler deck

Free runs of 1200 and 1500 ns (samples 8 and 17) give the corrector's
dynamics at ss. At 400 MHz x - xr settles as a complex pair with an
envelope time constant of 95 to 115 ns. At 300 MHz the poles are real, at
about 50 ns and 180 ns (sample 8) or 290 to 410 ns (sample 17). Tap 0's
duty moves about 12 ps for each mV of x - xr, so the figure is within
0.5 ps only with x within about 0.04 mV of its rest. The rests were
-22.43 and -27.73 mV at 400 MHz and -27.90 and -37.14 mV at 300 MHz.

The switched capacitors' bottom plates that are off (nodes bn and bp of
every cell) float on the off switch's junction and still drift by about
60 mV between 0.7 and 1.5 us of run. That drift, not the corrector, left
sample 8's 400 MHz figure 1.8 ps above its reference (14.149 against
12.388 ps) in a bench whose corrector was within 0.01 mV of its rest after
250 ns.

| sample | bench of dc73cde with converters | reference | bench run time |
|---|---|---|---|
| 8 | 13.220 ps (400 MHz 13.220, 300 MHz 10.917) | 12.388 ps (400 MHz), 10.044 ps (300 MHz) | 253 s |
| 17 | error: the corrector had not settled at 400 MHz (-0.27 ps over the second window) | 22.673 ps (400 MHz), 27.852 ps (300 MHz) | 128 s to the error |

A shorter bench was measured and not taken. It ran the corrector free in
the doubler deck itself (250 ns at 400 MHz from the operating point,
200 ns at 300 MHz), fitted x's per-cycle samples with a second-order
recurrence, moved the corrector's nodes to the fitted rest and refitted a
window that moved with the free run's modes. Sample 8 took 118 s and read
14.149 ps and -5.92 ps against 12.388 and -8.76 ps. Its 300 MHz rest lay
0.22 mV off, and sample 17 stopped at its first operating point
("out of range for ^" in a resistor's body model). Neither the run length
nor the figures meet the aim, which stays in signoff/pending
(doubler_runtime).
