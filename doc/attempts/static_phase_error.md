# static_phase_error: attempts

The row holds the loop bench's spe_ps to 20 ps at every corner: the mean
of the span tap 0 to tap 4 less T/2 over the 32 cycles before the phase
step, at 400 MHz, at the trim code that the model's calibration ends on
(written through the register port mid-run). spe_pretrim_ps is the same
at trim 16, over the cycles before the trim arrives. The bench prints the
parts that add up to it: tap 0's high time less T/2 (tap0_duty_ps), the
detector's fb - ref (pfd_offset_ps) and converter A's delay less B's
(d2s_skew_ps). A figure from a run whose span still drifts before the step
(locked 0) is not a static error, so each attempt gives the drift too.

Every run below is `signoff sim signoff/dll.toml loop --corner C` on the
schematic netlists, with other simulations on the same 8 cores.

## 1. The corrector's detector held at its rest with its integrator

Loop bench at commit 48a756a, model parameters from the model bench at
4d37e8a (model/fits written by that run, not committed). The core deck
holds the corrector's integrator, output, averaging filters and mirror
gate at the rest found on loop_dcc.cir until the logic releases the
detector's reset, 20 ns after it turns the detector's amplifier on.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim | 2, 15 | 1, 14 | 5, 15 |
| locked, drift ps | 0, 7.73 | 0, 18.45 | 0, 27.83 |
| spe_ps (signed) | -6.98 | +90.92 | -6.95 |
| spe_pretrim_ps | 46.26 | 39.29 | 77.81 |
| tap0_duty_ps, pfd_offset_ps, d2s_skew_ps | -14.47, +7.75, -0.27 | +24.55, +64.27, +2.10 | +1.75, -8.54, -0.15 |
| tap 0 high less T/2 at release, ps | +31.0 | +34.0 | +21.6 |
| vctrl: start solved / at release, V | 0.9625 / 0.9886 | 0.8714 / 0.9085 | 1.0424 / 1.0625 |
| prep_s / sim_s / run_s | 502 / 1122 / 1625 | 453 / 923 / 1376 | 481 / 1226 / 1708 |

The run is not settled at any corner, so these are not static errors. At
release tap 0's high time was 22 to 34 ps from its rest although the
corrector's nodes were held there: the core deck's fixture loop had moved
vctrl 20 to 37 mV from the start solved on loop_dcc.cir, and tap 0's high
time follows vctrl by about 1 ps/mV. The corrector then rang through the
whole run (at ss its high time went +34, +97, -29 ps at 114, 194 and 354
ns). The start deck lacked the doubler on tails 1 and 3 and the
interpolator, and the start took the corrector's rest at a second vctrl
after the lock point's search, which left a lock error of -26 to -35 ps at
the rest it used ("Design failures", section "Calibrated loop run and model").

## 2. The start solved with the core's loads

Loop bench at commit 50a5373, model parameters from the model bench at
edfbecd. The start deck (loop_dcc.cir) carries the doubler on tails 1 and
3 and the interpolator, and the start's vctrl and the corrector's rest are
solved together (lock error -0.21 ps, corrector current -0.86 nA at ss).
Only ss completed; tt and ff were stopped once ss showed the cause below.

| Figure | ss |
|---|---|
| band, trim | 1, 14 |
| locked, drift ps | 0, 13.35 |
| spe_ps (signed) | +57.00 |
| spe_pretrim_ps | 30.06 |
| tap0_duty_ps, pfd_offset_ps, d2s_skew_ps | +17.12, +38.18, +1.70 |
| prep_s / sim_s / run_s | 293 / 900 / 1193 |

With vctrl held at the solved start (0.8908 V, before the fixture loop
acted) the core's span was -4.6 ps and tap 0's high time -1.5 ps, so the
start deck with the core's loads agrees with the core within about 3 ps.
The fixture loop, which trims vctrl from the band's arrival to release so
that tap 4 rises T/2 plus the residual after tap 0, then raised vctrl by
14 mV and settled the span at +22 ps, not at its aim of -2 ps. At the new
vctrl the corrector's rest lies elsewhere (its detector reads a level
difference of tap 0's two sides that moves with vctrl, review R16), so
after release it drove its integrator 9.7 mV down in 25 ns and tap 0's
high time to +62 ps, and the run rang until the end. The fixture loop was
removed: vctrl is held at the solved start until release.

## 3. vctrl held at the solved start, no fixture loop

Loop bench at commit bb19049, model parameters from the model bench at
edfbecd. vctrl and the corrector's nodes are held at the start solved on
loop_dcc.cir with the core's loads until release.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim | 2, 15 | 1, 14 | 5, 15 |
| locked, drift ps | 0, 8.28 | 0, 6.67 | 0, 10.32 |
| spe_ps (signed) | -1.51 | +53.07 | -1.73 |
| spe_pretrim_ps | 23.66 | 14.09 | 30.04 |
| tap0_duty_ps, pfd_offset_ps, d2s_skew_ps | -9.69, +8.29, -0.11 | +22.29, +28.80, +1.98 | +0.60, -2.13, -0.20 |
| span and tap 0 high less T/2 just before release, ps | -1.1, +4.1 | -2.6 (at release), +2.9 | +0.3, +7.9 |
| prep_s / sim_s / run_s | 310 / 962 / 1272 | 250 / 800 / 1051 | 338 / 1077 / 1415 |

Before release the core now sits where the start deck put it: at tt the
span is -1.1 ps and tap 0's high time +4.1 ps against +0.2 ps on the start
deck. The corrector still leaves its rest on release. Its integrator moves
down, the direction that lengthens tap 0's high time on the start deck
(-5.5 ps/mV at tt), by 3.5 mV in 20 ns at tt, 9 mV at ss and 1.6 mV at
ff, so the high time rises to +30 ps (tt), +56 ps (ss) and +31 ps (ff)
and then rings back over 300 ns. The release of the detector's reset moves tap 0's
high time by 2.6 ps within one period at tt. The corrector's rest in the
core therefore differs from its rest on the start deck, where its free run
from a held state shows no such kick (model bench runs at edfbecd). Its
detector reads the levels of tap 0's two sides as duty (review R16), and
those levels depend on what the core hangs on them. The kick was not
traced further in this stop. spe_ps at tt (-1.51 ps) and ff (-1.73 ps)
meets the row, but neither run is locked (drift 8.28 and 10.32 ps), so the
row is not recorded as met.

## 4. The corrector decoupled from vctrl

Cell 0 and r0 moved to a replica of their own at a fixed bias, the
detector stayed biased at all times and the integrator froze only on a
missing reference edge, and benches started the corrector by .ic. The
calibrated step run (`make loop`, commit 8cea16b) then locked at every
corner and read static_phase_error 2.84 ps (tt), 9.80 ps (ss) and 1.18 ps
(ff) against 20, with 4.95, 14.30 and 1.22 ps at trim 16. The row is met.
The figures at trim 16 of that run were read before the transistor loop
had settled; the current ones are in the README.
