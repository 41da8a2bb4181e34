# d2s_ab_mismatch and review_R16: attempts

Two mismatch figures at ss set part of the static phase error that the
trim cannot see, since converters A and B feed both the PFD and the
arbiter: the sigma of converter A's rising delay less B's, and the sigma of
tap 0's high time less T/2 with the corrector settled. Each must come to
2.5 ps or less over 30 fixed seeds at ss.

## 1. The present design, measured

Converters. `signoff sim signoff/dll.toml bbpd --corner ss --samples 30 -j 2`
at commit dc73cde (ideal tap sources shaped like the line's taps, the
corner's dll_bias current of 8.0 uA from an ideal source into each
converter). A scratch deck of the same two converters, loads and tap
sources, with the sweep's skew at zero (14 cycles, the last six read), gave
the same sigma on the same 30 seeds.

| Figure at ss, 30 seeds | fast taps (V_lo, 150 ps) | slow taps (V_hi, 300 ps) |
|---|---|---|
| d2s_ab sigma, bbpd bench (ps) | 6.45 | 7.27 |
| d2s_ab range, bbpd bench (ps) | -14.6 to +11.8 | -15.5 to +14.0 |
| d2s_ab sigma, scratch deck (ps) | 6.26 | 7.41 |
| null_ps sigma, bbpd bench (ps) | 6.91 | 7.52 |

By group, with mismatch left on one group only (the kit scales a device's
threshold mismatch by 1/sqrt(W L mult), so the other devices were given
mult=1000000 in a scratch copy), bbpd bench at ss, 8 seeds each, sigma of
A - B fast / slow: input pair 1.44 / 2.21 ps, NMOS sources and bias 3.40 /
3.79 ps, PMOS sources, bias and cascodes 2.95 / 3.40 ps, transimpedance
stage with its feedback gate 3.29 / 3.28 ps, output inverters 1.30 /
1.42 ps. No group holds most of the variance, so the sigma must fall by
about 2.7 in every group.

At ss the delay is about 330 ps, of which about 200 ps is the ramp of z
and t at the net current of 15 uA, so a current error of 1 % in the
sources moves the delay by about 2 ps, and a threshold difference of 10 mV
between the transimpedance inverter and the first output inverter moves it
by about 2.5 ps (t crosses at about 4 mV/ps).

The bench feeds both converters from ideal current sources. In the core A
and B take their bias from dll_bias's XO4 and XO5 (pfet W 4 L 2), whose
mismatch moves the two currents apart and adds to this figure; it was not
simulated.

Corrector. Tap 0's high time less T/2 over seeds 1 to 30 at ss, a scratch
deck of benches/line_lock.cir with the loop off (dll_refrx and dll_line,
band 0, vctrl fixed at 0.989 V, 45 % reference at 400 MHz), the seed
headers of the bbpd bench's samples, commit dc73cde's blocks. Each sample
runs simlib.corrector_rest (320 ns from power-on, 160 ns from its fitted
rest) and a further 200 ns, and the high time's rest is fitted to that
run's cycles by a first-order recurrence (seeds 1 to 7: 120 ns, 38 cycles).

| Figure at ss, 30 seeds | value |
|---|---|
| mean (ps) | +5.48 |
| sigma (ps) | 7.62 |
| rms (ps) | 9.28 |
| worst (ps) | +24.21 (seed 28) |
| largest move over a measured run (ps) | 42.9 |

The corrector had not settled in some samples within the runs (x's time
constant 50 to 230 ns), so the fitted rests carry an error of a few ps.
The figure is twice the 3.84 ps measured on the corrector of commit
b6b24fb. How much of it is the detector and how much the restoring cells'
level mismatch was not run (scratch netlists with mismatch on dll_dcc
alone, and on XA1, XA2, XM1, XM2 alone, were written and not simulated).

## 2. Sources at four times the gate area

Every NMOS and PMOS source and bias device of dll_d2s with W and L doubled
(XMB, XMNB 8/8; XMT 24/8; XMS 20/8; XTF 32/8; XMPB, XMPC 8/4; XMF, XMF2
36/4), currents unchanged. Scratch deck, ss, 30 seeds: A - B sigma 14.71
ps fast, 12.94 ps slow, mean delay 480 ps, supply of A, B and their loads
0.274 mA. The drain capacitance on x and z slowed the current-limited
ramp, so every remaining mismatch term grew with it.

## 3. Attempt 2 with a wider front end and transimpedance stage

As attempt 2, with the pair at W 8, the transimpedance inverter and the
first output inverter at four times their widths (12 / 6 um) and the
feedback gate at W 0.84 L 1. Scratch deck, ss, 30 seeds: 17.37 ps fast,
15.35 ps slow, mean delay 632 ps, 0.344 mA. The transimpedance stage's
current is capped by its footer, so the larger gates on t slowed it.

Neither is taken. A converter that meets 2.5 ps needs a shorter
current-limited ramp (more current into z for the same capacitance, or
less capacitance on z and t), which costs power: A and B draw 0.16 mA each
at tt, and the power row has about 1.6 mW left at tt (13.40 mW, CI of
8a10f26). The corrector's detector was not resized, because its mirror's
offset grows with its area at a fixed pole (25 ns at 1 uA), and a slower
pole made the loop ring before.
