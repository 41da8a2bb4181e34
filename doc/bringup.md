# Loop bring-up at tt, 400 MHz

The loop was closed first on behavioural stand-ins of every leaf block
(`benches/behav/beh_blocks.spice`), then each block was swapped for its
transistors. Every step is the loop bench (`benches/loop.py`) at tt with the
co-simulated logic in manual mode, started with
`LOOP_BEHAV=<blocks left behavioural> signoff sim signoff/dll.toml loop --corner tt`
(the variable is read only by the bench, for bring-up; CI never sets it).
SPE is span - T/2 over the last 32 cycles; "start" is the phase error the
run began with (the bench aims at +100 ps); times are wall-clock on this
machine with other simulations running beside it.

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
   costs about 75 ms a time point at an intrinsic mean step of 11 ps (scratch
   profile, 15 ns, `rusage`: 5.4 iterations a point, the device load 75 %
   of the time; trtol, tmax and the number of source breakpoints did not
   change the count of points). KLU (`.option klu`) took a 15 ns run from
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
and tap 0's high time less T/2, from the run's `loop.dat`, scratch script):

| t ns | 141 | 181 | 221 | 261 | 301 | 341 | 401 | 461 | 521 |
|---|---|---|---|---|---|---|---|---|---|
| error ps | 107.9 | 44.8 | 15.3 | -0.5 | -10.3 | -16.7 | -22.6 | -25.9 | -27.4 |
| tap 0 high - T/2 ps | -2.0 | -15.6 | -14.6 | -11.5 | -8.8 | -7.0 | -5.1 | -3.9 | -3.1 |
| vctrl V | 0.9438 | 0.9146 | 0.9022 | 0.8959 | 0.8921 | 0.8896 | 0.8874 | 0.8861 | 0.8856 |

After the first 40 ns (time constant about 45 ns) the error settles with a
tail of about 90 to 100 ns, with vctrl still moving by 10 mV and tap 0's
duty by 8 ps from 260 to 520 ns: the duty-cycle corrector re-settles after
the step moves the line's delay, and the lock point (tap 4's falling edge on
tap 0's rising edge) follows tap 0's high time. Three attempts to shorten the
run, each the loop bench in a scratch copy of the project with one change,
`signoff sim signoff/dll.toml loop --corner C` (2026-12-21 and 22; the
drift criterion is 2 ps over the last 32 cycles):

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
