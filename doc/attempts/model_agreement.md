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
