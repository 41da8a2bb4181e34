# Loop bring-up at tt, 400 MHz

The loop was closed first on behavioural stand-ins of every leaf block
(`benches/behav/beh_blocks.spice`), then each block was swapped for its
transistors. Every step is the loop bench (`benches/loop.py`) at tt with the
co-simulated logic in manual mode, started with
`LOOP_BEHAV=<blocks left behavioural> signoff sim signoff/dll.toml loop --corner tt`
(the variable is read only by the bench, for bring-up; CI never sets it).
SPE is span - T/2 over the last 32 cycles; "start" is the phase error the
run began with (the bench aims at +100 ps); times are wall-clock with
other simulations running beside it.

| Step | Transistors | Behavioural | Locked | SPE ps | start ps | settle ns | vctrl V | Run |
|---|---|---|---|---|---|---|---|---|
| 0 | none | every leaf block | no (criterion): stable, SPE outside T/64 | 47.6 | +97 | 1196 | 0.840 | 2026-12-21, about 19:30; 4 min; all 16 blocks behavioural |
| 1 | dll_cell, dll_replica, dll_dcc, dll_bias, dll_refrx | the rest | no: SPE 168 ps | 168.2 | -27 | 1199 | 0.872 | 2026-12-21, about 19:45; 19 min; see note 1 |
| 2a | step 1 and dll_d2s, dll_pfd, dll_pump, dll_filter | dll_bbpd, dll_sampler, dll_div4, dll_doubler, dll_dummy, dll_pimux, dll_pi | no result | | | | | 2026-12-21, 20:11; stopped by the bench's 40-minute limit: see note 2 |
| 2b | as 2a | as 2a | yes | 22.3 | +116 | 26 | 0.926 | 2026-12-21, 21:11; see note 3 |
| 3 | every leaf block | none | yes | 29.3 | +111 | 24 | 0.925 | 2026-12-21, 21:11; about 40 min with other runs beside it; power 9.59 mW; see note 3 |

## Notes on the steps

1. Step 1 locked the PFD's edges (feedback within 0.3 ps of the reference)
   but tap 0's high time was 1352 ps, not 1250, and the rising and falling
   spans differed by 68 ps: the duty-cycle corrector's integrator had
   started at a rail from the operating point (the reference at 0 V), and it
   takes microseconds to leave it. Fix in the bench (as in the line bench):
   ref_in at vdd/2 for the operating point and the corrector's integrating
   node tied to its reference for the first 0.1 ns, so it starts balanced,
   as after a long run. The corrector's own start from a rail is a
   start-up matter for the lock-time model.
2. Step 2a ran past signoff's 40-minute limit for the bench: the whole deck
   costs about 75 ms a time point at an intrinsic mean step of 11 ps (a
   15 ns profile of the deck, `rusage`: 5.4 iterations a point, the device
   load 75 % of the time; trtol, tmax and the number of source breakpoints
   did not change the count of points). KLU (`.option klu`) took a 15 ns run from
   88 to 115 s down to 67 s; the run after release went from 1.2 to 0.4 us
   (the loop settles in about 25 ns) and the logic's start from 250 to
   140 ns (register writes at 200 MHz, one after another).
3. Steps 2b and 3 ran the bench as it stood then, whose check that the logic
   had released the PFD's reset came at 110 ns; the reset fell at 122 to
   123 ns, so the bench stopped with an error after the simulation. The
   figures in the table are the bench's own analysis (`analyse` in
   benches/loop.py) of those runs' waveforms with the check at 125 ns. The
   bench now releases vctrl at 140 ns. In step 3 the line settles from
   +111 ps to within T/64 in 24 ns and to 29.3 ps (pre-trim SPE, trim code
   16) with 0.3 ps of drift over the last 32 cycles; vctrl 0.925 V inside
   the window 0.788 to 1.106 V (dll_bias at tt); band 3 was chosen (by the
   band scan of that day; the bench now bisects over the bands at the
   window's middle, which may pick another band).

## Run times of the benches, per corner

Measured wall-clock times of one run of each bench at one corner, from the
CI run "CI b4c681c" (`.ci/run` on a clean clone of commit b4c681c,
2026-12-22 from 00:23 to 01:42, every bench of `signoff run
signoff/dll.toml` sharing 8 cores; times from each run's `run_s` or its log
files' times). The whole CI run took 80 minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| line | 388 s | 315 s | 358 s |
| pfd | 302 s | 345 s | 283 s |
| pump | 110 s | 104 s | 148 s |
| bbpd | 402 s | 424 s | 384 s |
| doubler (one mismatch sample; 30 at ss) | - | 375 to 586 s | - |
| pi (300 / 400 MHz) | 731 / 675 s | 687 / 694 s | 751 / 714 s |
| logic | 56 s (no corners) | | |
| loop | 2210 s (37 min) | 1873 s (31 min) | 2745 s (46 min) |

The loop is over the 20 minutes of one core that the issue asks: pending
(loop_runtime); see Corners below. On 2 cores the same CI run would take
about four times as long (the sum of the runs is about 500 core-minutes),
over the 120 minutes that CI allows: a later machine with 2 cores needs a
cheaper loop and doubler bench first.

## Corners

The loop bench as committed, `signoff sim signoff/dll.toml loop --corner C`
(C = ss, ff; one run folder each, not kept), 2026-12-21 from 23:07, on
commit 42d3c67:

| Corner | Locked | band | SPE ps (trim 16) | start ps | settle ns | drift ps | vctrl V (lock / end) | window V | power mW |
|---|---|---|---|---|---|---|---|---|---|
| ss | yes | 1 | 26.66 | +130.4 | 53.9 | 1.04 | 0.9184 / 0.8859 | 0.7025 .. 1.081 | 7.54 |
| ff | yes | 7 | 19.60 | +83.9 | 8.9 | 0.02 | 1.0092 / 0.9907 | 0.8782 .. 1.1691 | 13.08 |

"settle" is the last time the phase error left T/64; the error keeps a slow
tail after it. The phase error every 8 cycles of the ss run (span less T/2,
and tap 0's high time less T/2, read from the run's `loop.dat`):

| t ns | 141 | 181 | 221 | 261 | 301 | 341 | 401 | 461 | 521 |
|---|---|---|---|---|---|---|---|---|---|
| error ps | 107.9 | 44.8 | 15.3 | -0.5 | -10.3 | -16.7 | -22.6 | -25.9 | -27.4 |
| tap 0 high - T/2 ps | -2.0 | -15.6 | -14.6 | -11.5 | -8.8 | -7.0 | -5.1 | -3.9 | -3.1 |
| vctrl V | 0.9438 | 0.9146 | 0.9022 | 0.8959 | 0.8921 | 0.8896 | 0.8874 | 0.8861 | 0.8856 |

After the first 40 ns (time constant about 45 ns) the error settles with a
tail of about 90 to 100 ns, with vctrl still moving by 10 mV and tap 0's
duty by 8 ps from 260 to 520 ns: the duty-cycle corrector re-settles after
the step moves the line's delay, and the lock point (tap 4's falling edge on
tap 0's rising edge) follows tap 0's high time. Three attempts to shorten
the run, each the loop bench as committed then with one change that was
not committed, `signoff sim signoff/dll.toml loop --corner C` (2026-12-21
and 22; the drift criterion is 2 ps over the last 32 cycles):

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | 0.2 us after release | drift 4.25 ps, not locked; SPE 21.1 ps; 1461 s | | |
| 2 | 1 and the corrector started at x - xa settled in the line bench's locked deck at the lock vctrl (-47 mV tt, -51 mV ss, -49 mV ff) | drift 2.85 ps, not locked; 1196 s | drift 5.65 ps, not locked; SPE 14.1 ps; 1036 s | locked, drift 0.04 ps, SPE 19.0 ps; 1410 s |
| 3 | 2 and that offset held (10 ohm switch) until release, as vctrl is | drift 2.12 ps, not locked; 1073 s | drift 5.86 ps, not locked; 902 s | |

In attempt 3 at ss tap 0's high time is +17 ps at release (vctrl at the
step's preset) and -9 ps 80 ns later, then creeps to -6 ps by 320 ns while
the error moves from -4.8 to -17.8 ps and vctrl by 5 mV: the tail is not
the corrector's start alone; something with a time constant near 100 ns
(the corrector, or another slow node the error depends on) goes on
settling after the step. That is the model's to find (its agreement with
this run is a row). The bench keeps 0.4 us; loop_runtime stays pending.

## Calibrated step run

The loop bench (`signoff sim signoff/dll.toml loop --corner C`) runs the
model's calibration and a step of the reference's phase. The model, with
the corner's parameters from model/fits/C.svh (written by `make model`;
the bench refuses a file whose netlist digest differs from blocks/ and
levels/ as they are), calibrates from reset at 400 MHz and gives the band
and trim. The start is solved on `loop_dcc.cir` with dll_core's loads
(converters, dummies, multiplexer, interpolator, and the doubler on tails
1 and 3): vctrl and the corrector's rest together, by Broyden steps on
the lock error and the corrector's current. The transistor deck starts in
that band at trim 16 with vctrl and the corrector's integrator, output,
averaging filters and mirror gate held at that start until the logic
releases the detector's reset (113 ns). After 12 cycles the pre-trim
window runs to the arrival of the calibrated trim, written through the
register port (173 ns); 16 cycles later come the 32 cycles of spe_ps and
the lock criterion, then a 100 ps step and 40 pulses compared with the
model. `make loop` keeps the run from a preset vctrl with a +100 ps phase
error (LOOP_MODE=preset).

The runs on the new corrector are in "static_phase_error: attempts"
(figures, parts and run times at 48a756a, 50a5373 and bb19049) and
"model_agreement: attempts". The preset run of `make loop` at tt
(`LOOP_MODE=preset signoff sim signoff/dll.toml loop --corner tt`, commit
dbe7e65, model/fits written by the model bench at edfbecd, not committed)
started 87 ps off lock, was back within T/64 73 ns after release and ended
locked: spe_pretrim_ps 3.68, drift 0.74 ps over its last 32 cycles, power
10.03 mW, 1093 s (268 s of it the start's solve). ss and ff were not run
in that mode. The rest of this section is the record of the runs on the
old corrector.

Runs at 400 MHz, one a corner, on the schematic netlists, with other
simulations on the same 8 cores. Run B: a state between commits 5cdc440
and 5176c98 that was not committed (start on the loaded line deck, no
fixture loop). Run C: commit f527706 (the fixture loop), model parameters
from the model bench at 7202d8c (tt, ss) and 08cfea8 (ff).

| Figure | tt, B | tt, C | ss, B | ss, C | ff, B | ff, C |
|---|---|---|---|---|---|---|
| band, trim | 2, 15 | 2, 15 | 1, 14 | 1, 14 | 5, 15 | 5, 15 |
| locked | 0 | 0 | 0 | 0 | 1 | 1 |
| drift over the 32 cycles, ps | 3.85 | 3.18 | 4.81 | 9.55 | 0.30 | 0.60 |
| spe_ps | 6.26 | 5.13 | 23.24 | 25.74 | 0.33 | 0.45 |
| spe_pretrim_ps | 12.44 | 25.90 | 8.85 | 34.18 | 20.22 | 23.71 |
| tap0_duty_ps | 1.00 | 0.41 | 2.98 | -0.37 | 1.39 | 1.52 |
| pfd_offset_ps | 6.17 | 5.61 | 17.30 | 23.05 | 1.48 | 1.23 |
| d2s_skew_ps | -0.91 | -0.89 | 2.96 | 3.06 | -3.20 | -3.20 |
| late_fraction | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| power_mw | 8.74 | 8.75 | 7.32 | 7.31 | 11.64 | 11.64 |
| model_error_pct | 8.70 | 7.69 | 14.27 | 17.89 | 5.84 | 5.78 |
| model_error_peak_pct | 160.9 | 121.2 | 99.1 | 99.3 | 44.2 | 43.4 |
| corrector: time constant ns, residual ps | 36.0, 2.33 | 36.0, 2.33 | 29.0, 8.97 | 29.0, 8.97 | 25.7, 0.00 | 25.7, 0.00 |
| prep_s / sim_s / run_s | 269 / 595 / 865 | 315 / 907 / 1223 | 218 / 507 / 725 | 258 / 678 / 937 | 208 / 766 / 974 | 269 / 1027 / 1296 |

spe_ps is the sum of its parts (tap 0's high time less T/2, the detector's
fb - ref, converter A's delay less B's). At ff the trim takes the detector
and pump offset to about 1 ps and the run is locked with SPE under 1 ps. At
tt and ss the run is not settled: the corrector and the loop are still
moving when the 32 cycles are taken (the error creeps by 0.1 to 0.3 ps a
cycle at ss), and late_fraction 1.000 says the arbiter reads the feedback
late in every cycle, so the model's trim code is short of the offset the
transistors have there (pfd_offset 5.6 ps at tt, 17 to 23 ps at ss). The
slow mode is the corrector's with the loop: with the corrector held, tap 0's
high time follows vctrl by 0.53 to 0.62 ps/mV (cell 0 runs on vctrl), so
every move of vctrl after release moves the lock point, and the corrector
pulls it back with its 26 to 36 ns (longer in the core at ss). The fixture
loop of run C aims at T/2 plus the residual that `loop_dcc.cir` gives with
the corrector held (8.97 ps at ss), while the corrector run free settles at
+0.3 ps there; it brought vctrl 22 mV above the start and tap 0 to T/2 +
27 ps at release, which made ss worse. The redesign of the duty correction
ahead of cell 0 (review R14) was expected to remove the dependence on
vctrl. It did not (review R23), and cell 0 left vctrl only at commit
9470023, on which the step run is to be repeated.

Run times exceed the 15 minutes asked at every corner in run C (1223, 937
and 1296 s, with four to six other simulations on the machine); run B,
with the same simulated time and a shorter start, took 725 to 974 s. The
simulated time is 406 ns, of which 113 ns is the logic's start (two
register writes, each about 40 ns through the clock-domain handshake).

The bench as committed, which fits the model in its own run (commit
7280a28; the model's corrector as on main from 9f46380, which the step
comparison of this run already compiled), at tt: band 2, trim 15, locked 0
(drift 3.18 ps), spe_ps 5.13, spe_pretrim_ps 25.90, power_mw 8.75,
model_error_pct 7.27, model_error_peak_pct 114.5, prep_s 498, sim_s 843,
run_s 1342. The transistor figures equal run C's, since the in-run fit
chose the same band and trim. ss and ff were not run on it.
