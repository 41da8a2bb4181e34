# model_agreement: attempts

The row compares the loop bench's transistor run with the model on the same
step of the reference's phase (100 ps, every edge from the falling edge of
one pulse on, at 400 MHz, at the trim code of the model's calibration). The
figure model_error_pct is the largest difference of the two span-error
trajectories over the 40 pulses from the stepped one, each less its own mean
before the step, over the step size, in percent; its limit is 20 %. The
bench also prints the same difference over the transistor run's own peak
(model_error_peak_pct), because a DLL's response to a phase step is only the
loop gain times the step: a model that is wrong by a factor of two in loop
gain still meets the row.

## The runs

Run A is the loop bench at commit 73268aa (`signoff sim signoff/dll.toml
loop --corner C`), calibrated with the model parameters of that time
(model/fits at commit 4136006, before the pump merge), so the model picked
a band whose lock point lay at the top of the window. Run B is the bench
in a state between commits 5cdc440 and 5176c98 that was not committed (the
start solved on the line with the core's tap loads, no start-up fixture
loop), with model parameters from the model bench at 7202d8c (tt, ss) and
08cfea8 (ff).

| Run | Corner | band, trim | model_error_pct | model_error_peak_pct | transistor peak, ps | model peak, ps | decay a period, transistors / model |
|---|---|---|---|---|---|---|---|
| A | tt | 0, 19 | 6.49 | 63.0 | 10.3 | 16.1 | 0.009 / 0.162 |
| A | ss | 0, 18 | 11.02 | 165.6 | 6.7 | 7.5 | fit failed / 0.101 |
| A | ff | 2, 22 | 8.41 | 48.6 | 17.3 | 25.7 | 0.066 / 0.250 |
| B | tt | 2, 15 | 8.70 | 160.9 | 5.4 | 11.9 | 0.029 / 0.142 |
| B | ss | 1, 14 | 14.27 | 99.1 | 14.4 | 6.4 | tail / 0.101 |
| B | ff | 5, 15 | 5.84 | 44.2 | 13.2 | 18.2 | 0.048 / 0.225 |

## 1. The corrector as fixed values

The model's corrector had a time constant of 100 ns and no residual, fixed
in model/fit.py. With these, on run B's transistor trajectories (the model
run outside the bench, the same band and trim): 8.66 % (tt), 14.29 % (ss),
5.84 % (ff).

## 2. The corrector's time constant and residual measured

model/fit.py now measures the corrector at the corner (`measure_dcc`, deck
benches/loop_dcc.cir): its rest point, the residual it leaves on tap 0's
high time there, and its time constant from a free run after a 10 mV kick
of its integrating node. The model bench measured 27.1 ns (tt), 34.0 ns (ss)
and 19.4 ns (ff); the loop bench at its own lock point 36.0, 29.0 and 25.7 ns.
On run B: 8.68 % (tt), 14.27 % (ss), 5.87 % (ff). The corrector's loop does
not set the disagreement.

## 3. Tap 0's falling edge against vctrl

Cell 0 runs on vctrl, so tap 0's falling edge moves with vctrl before the
corrector answers: with the corrector held, tap 0's high time rises by
0.58 ps/mV (tt), 0.53 ps/mV (ss) and 0.62 ps/mV (ff) (run B's start runs of
loop_dcc.cir). The model with that term added to dll_dcc_model, not
committed (the falling edge moved by k (vctrl - V_REF)), gave 8.68 % (tt),
14.17 % (ss), 5.87 % (ff). The term takes about a quarter off the loop's
gain at the detector and slows the model's decay slightly, far less than
the difference.

## What differs

- The stepped pulse's own span is 2 to 7 ps short on transistors, zero in
  the model: at lock tap 0 falls as tap 4 rises, and the delayed fall lets
  tap 4 rise earlier (a coupling of the two edges through the line's bias).
- The transistors' correction spreads over two pulses (the replica's
  response to vctrl) and decays by 0.08 to 0.10 a period, against 0.14 to
  0.24 in the model. The span's slope against vctrl agrees within 10 %
  (the line with the core's loads: 2.6 ps/mV at tt against the model's
  2.57), so the difference lies in the charge per pulse (the pump's pulse
  gain at a 100 ps error, fitted at 20 ps) or in the detector's edges, not
  in the line; it was not found in these runs.
- At ss the transistor run had not settled before the step (drift 4.8 ps
  over the 32 cycles before it), so its trajectory carries a tail of about
  -0.3 ps a pulse that is not the step's.

Run C (commit f527706, a start-up fixture loop in the core deck; "Loop
bring-up at tt, 400 MHz", section "Calibrated step run") gave 7.69 % (tt),
17.89 % (ss) and 5.78 % (ff), and over the transistor run's own peak
121.2, 99.3 and 43.4 %. model_error_pct meets 20 % at every corner in
runs A, B and C, and the model still overstates the loop's gain at the step
by about two: that stands on the pending list (model_loop_gain).

## The figure

Since commit 9dd8df9, model_error_pct is the largest
difference over the transistor run's own peak span error (what run A to C
print as model_error_peak_pct), and the difference over the step size is
printed as model_error_step_pct. Over the step size, a model whose loop
gain is wrong by a factor of two meets 20 %, so that measure does not say
whether the model agrees on the settling. With the figure over the peak the
row is missed at every corner in runs A to C and stands on the pending
list.

## 4. The corrector as a lag and an integrator, on the new corrector

The new corrector's free run is second order: at tt, from -80 ps it
overshoots to +24 ps about 36 periods later. A single time constant fitted
it with 11 ps rms (and ended at its bound at ss in CI 41fbf10), so the
model's corrector now has a detector lag and an integrator, both fitted to
a 128-period free run at the point where the model's 400 MHz calibration
ends ("Loop model"). Model bench at edfbecd: lag 30.1 / 61.9 /
22.6 ns and integrator 43.1 / 97.2 / 26.1 ns at tt / ss / ff.

Loop bench at bb19049 (vctrl and the corrector held at the solved start,
static_phase_error attempt 3). The runs printed model_error_pct against
the model without the lag: they had loaded model/fit.py before the fitted
package gained the define that switches the lag on (commit f0d73a1), so
their model compiled as first order. The same waveforms were
compared again with the model as committed (the bench's own analyse_step
and model_agreement, called on the saved waveforms):

| Corner | model_error_pct, run's print (no lag) | model_error_pct, with the lag | model_error_step_pct, with the lag | transistor peak, ps | model peak, ps | decay a period, transistors / model |
|---|---|---|---|---|---|---|
| tt | 164.70 | 164.70 | 10.44 | 6.34 | 12.03 | fit at its bound (flat) / 0.103 |
| ss | 99.74 | 99.72 | 50.36 | 50.50 | 6.41 | no fit / 0.057 |
| ff | 49.55 | 42.22 | 8.57 | 20.29 | 18.30 | 0.029 / 0.167 |

The transistor runs were not locked before the step (drift 8.28, 6.67 and
10.32 ps), so at ss the trajectory is the corrector's ringing after release, not
the step's response. At tt the step itself is clear (transistor run's
waveform, cycle by cycle):
- In the period after the step vctrl rises 4.2 mV and the span 10.1 ps,
  against 12.0 ps in the model: the loop's response to the 100 ps error
  agrees within 20 %.
- After that the span stays 4.6 to 4.8 ps above its value before the step
  for the next 40 periods, with tap 0's high time within 0.5 ps of its own,
  while vctrl falls by about 0.03 mV a period: the loop takes out about
  1.5 % of a 5 ps error a period, against 10 to 14 % in the model.
- The corrector barely answers the step's one long pulse (x moves 0.1 mV).

The parts of the span at tt (the bench's own split, cycle by cycle) show
where: after the step the detector's input error fb - ref sits at +4.0 to
+5.1 ps for 36 periods (-0.6 ps before the step), while converter A's
delay less B's stays within 0.1 to 0.5 ps and tap 0's high time within
2.3 ps of its value before the step. The detector sees a steady 4 to 5 ps
error, and vctrl moves about 0.03 mV a period on it, where the model's
linear detector and pump would move it 0.15 mV.

The pump alone is linear there. A scratch run of model_charge.cir at tt
(vctrl 0.9775 V, trim 15, pulses shaped as the detector's, the model
bench's netlist of edfbecd) gave a charge per cycle of 0.93 and 1.40 times
I x e at +5 and -5 ps, 1.03 and 1.30 at +-10 ps, 1.07 and 1.24 at +-20 ps
and 1.08 and 1.12 at +-100 ps. The gain that is missing for small errors
therefore lies in dll_pfd and its drive of the pump's switches, which the
model bench measures only at zero error (reset width, skew, arming) and
the pfd bench only at its fixed 1.10 V.

So the transistor loop's gain for errors of a few ps is about a fifth of
the model's, while its response to the 100 ps step agrees within 20 %. The
next step is to measure the charge per cycle with dll_pfd driving the pump
at errors of 2 to 100 ps at the lock point, carry that curve in the
model's detector, and compare again on a run that is settled before the
step. Until then model_agreement stays pending.

## 5. Locked runs with the decoupled corrector

With cell 0 on a bias of its own, the corrector never switched and the
loop bench free of holding switches, `make loop` locked at tt, ss and ff
(commit 8cea16b; drift before the step 0.29, 0.08 and 0.16 ps). The runs
are settled before the step, so the comparison is no longer spoiled by an
unsettled start. model_error_pct read 134.49 % (tt), 132.66 % (ss) and
82.6 % (ff), while the part over the step's first response
(model_error_step_pct) read 14.43, 25.28 and 13.12 %. The model agrees on
the step and disagrees on its tail, the slow removal of the last few ps
that attempt 4 traced to the small-error gain of dll_pfd's drive of the
pump. The charge per cycle against the error, measured with dll_pfd
driving the pump at the lock point, is not yet in the model, so the row
stays pending.

## 6. The detector's charge against its error, carried in the model

model/fit.py now measures the charge a period of dll_pfd driving dll_pump
into dll_filter (benches/model_detector.cir, `measure_detector`) at the
trim code and lock point where the model's calibration at 400 MHz ends,
the filter started there by .ic and each error held for three periods.
The run on the netlists of dc73cde, 400 MHz, gave (charge into the
filter, fC, the first period of each hold left out):

| Error, ps (fb early) | -100 | -50 | -20 | -10 | -5 | -2 | 0 | +2 | +5 | +10 | +20 | +50 | +100 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, trim 15, 1.0021 V | -9.307 | -4.796 | -1.836 | -0.765 | -0.217 | +0.098 | +0.405 | +0.553 | +0.867 | +1.422 | +2.509 | +5.559 | +10.150 |
| ss, trim 14, 0.9264 V | -7.114 | -3.504 | -1.140 | -0.329 | +0.074 | +0.329 | +0.629 | +0.668 | +0.921 | +1.332 | +2.144 | +4.517 | +8.176 |
| ff, trim 15, 1.0712 V | -12.548 | -6.693 | -2.665 | -1.242 | -0.552 | -0.081 | +0.269 | +0.492 | +0.973 | +1.719 | +3.142 | +7.256 | +13.258 |

There is no dead zone at any corner. Around the zero of the charge (about
-3.5 ps at tt, -6 ps at ss, -1.5 ps at ff) the gain is 0.89 (tt), 0.90
(ss) and 0.93 (ff) of the model's K I. For large errors it falls: at
+-100 ps the charge is short of K I e by 14 to 18 ps of error at every
corner, because the extra charge of the switches' break-before-make gap
comes once a pulse and not in proportion to its width, while PUMP_K
scales the whole pulse. The model now carries the curve as a loss L(e)
of the leading flop's pulse (doc/notes/model.md, dll_pfd_model.sv),
with L(0) = 0, so the model's offset and its calibration are unchanged
(tt: band 2, trim 15 with and without the curve).

The loop bench at tt on dc73cde (`make loop CORNER=tt`, the model without
the curve) reproduced attempt 5: model_error_pct 134.49 %,
model_error_step_pct 14.43 %, transistor peak 10.73 ps, model peak
11.52 ps, decay a period 0.060 against 0.103. The model bench at tt with
the curve (`signoff sim signoff/dll.toml model --corner tt`, same
netlists) refitted model/fits/tt.svh, with every other parameter equal,
and met its rows (lock_time_us 3.8774, bw_max_mhz 12.303,
trim_margin_codes 15, lol_events 0). At ss and ff the model bench refitted
ss.svh and ff.svh the same way (lock_time_us 3.4774 and 4.4506,
bw_max_mhz 7.308 and 18.359, lol_events 0); the loop bench was not run
there. The loop bench was not run again:
the curve leaves the calibration at band 2 and trim 15, so the transistor
run would be the same, and the new model was compared with that run's
printed trajectory instead. model_error_pct reads 116.9 % (model peak
9.62 ps, decay 0.093 a period).

The figure is set by the second span after the step, not by the tail:

| Span from the stepped pulse | 0 | 1 | 2 | 3 | 8 | 16 | 31 |
|---|---|---|---|---|---|---|---|
| transistors, ps | -4.92 | -2.92 | 10.23 | 10.73 | 6.98 | 2.83 | -1.13 |
| model with the curve, ps | 0.00 | 9.62 | 8.53 | 7.55 | 3.87 | 0.69 | -0.70 |

The comparison is aligned: in the transistor run the detector sees
-120 ps at the stepped pulse (466.1 ns) and vctrl rises 4.41 mV there
(13.2 fC), and the charge of the periods after it matches the curve
above (-1.13 fC at +14 ps fb late, against -1.10 fC from the curve about
the loop's own lock error). The start, window and trim code of the two
runs are the same. But the line on transistors does not answer the new
vctrl in the next pulse: span 1 starts about 0.6 ns after vctrl has
moved and is still 2.9 ps short, and the full answer (10.2 ps for
4.5 mV) comes only in span 2. The model's line reads vctrl at tap 0's
edge and answers in span 1. The delay lies in the line's bias, the
replica's loop from vctrl to vbn (dll_replica, with vbn's load of every
cell's tail), which the model does not have; a feedthrough of the vctrl
step to vbn through the input pair's gate capacitance would also explain
why span 1 is shorter than before the step. The stepped pulse's own span
(-4.9 ps, attempt 4) is a second difference of the same size as the row's
limit. From span 2 on, the model with the curve differs by at most 31 %
of the transistor peak (22 % without it, because its larger gain had
partly made up for the lag).

Left to do: measure the line's answer to a step of vctrl (the replica's
lag, and the span of the stepped pulse) and carry it in dll_line_model,
then refit at ss and ff and run the loop bench at the three corners.

The curve above was measured into dll_filter, whose voltage moved during
each held error. Under the planted quarter-area filter that movement made
the charge fall between two errors and stopped the model bench (CI run of
commit 577312b), so from commit 43a52dc the deck holds vctrl at the lock
point. The losses at 100 ps then fall from 17.2 to 6.8 ps (up) and to 8.9
ps (down) at tt (model bench at 43a52dc), most of the earlier shortfall at
large errors having been the filter's movement, not the detector's. With those fits `make loop CORNER=tt` (commit
ca25dcd) read locked 1, static phase error 2.84 ps as before, and
model_error_pct 127.43 % (model step peak 10.76 ps against 10.73 ps on
transistors, decay 0.104 against 0.060 a period).
