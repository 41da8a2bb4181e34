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

Measured wall-clock times of one run of each bench at one corner, on this
machine with other simulations beside it (load average 6 to 8), from the
runs in the block notes named:

| Bench | tt | ss | ff | Source |
|---|---|---|---|---|
| line | 270 s | 247 s | 281 s | docs/notes/line.md |
| pfd | 273 s | 287 s | 295 s | docs/notes/pfdpump.md |
| pump | 127 s | 98 s | 145 s | docs/notes/pfdpump.md |
| bbpd | 367 s | 364 s | 525 s | docs/notes/conv.md |
| doubler (one sample) | 11.3 min | 9.7 min | 7.2 min | docs/notes/doubler.md (nominal runs) |
| pi | see docs/notes/pi.md | | | |
| logic | 52 s (no corners) | | | `signoff sim signoff/dll.toml logic` |
| loop | about 40 min | not yet run | not yet run | step 3 above; the issue asks 20 minutes: pending (loop_runtime) |
