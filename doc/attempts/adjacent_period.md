# adjacent_period: attempts

The row asks that the largest difference of adjacent 2x periods
(doubler.adj_period_ps, the worse of 400 and 300 MHz) stay at or under
30 ps on every one of 30 fixed-seed mismatch samples at ss. Every run
below is `signoff sim signoff/dll.toml doubler --corner ss --samples 30
-j 2` on the commit named, with other runs beside it.
A sample's draws follow the order of the devices in the deck, so a sample
of one attempt and the same seed of another draw alike only where the
devices ahead of them are unchanged.

What sets the figure is in the doubler's design notes, "Mismatch budget
of the 2x clock": the lvt loads of cells 1 and 2 and cell 3's pair, through the duty
errors of taps 1 and 2 and tail 3's dips, with the corrector's residual
on tap 0 next.

## Attempt 1: the corrector redesigned (commit 41fbf10)

Cell 0's corrector was moved ahead of two restoring cells, so that tap 0's
sides keep equal levels and tail 1 carries no fundamental of its own
(review R14; Delay line: design notes, "Duty correction"). The nominal figure at
ss fell from 120.6 ps to 6.14 ps.

| run | samples | figure | over 30 ps | median | worst |
|---|---|---|---|---|---|
| CI 41fbf10 | 30 | 3.36 to 45.15 ps | 7 | 18.7 ps | sample 12, 45.15 ps |

Samples 1 to 3 of the same circuits (commit 760d7d5) read 31.68, 10.71
and 9.25 ps with tap 0 at -6.45, +2.47 and +1.92 ps from T/2 (400 MHz):
tap 0's duty does not follow the figure, the span cells' mismatch does.

## Attempt 2: cells with six fingers a device (commit 7815d44)

Every device of dll_cell went from four fingers to six and every capacitor
to 1.5 times its size (Delay line: design notes, "Mismatch"), so each device's
threshold sigma fell by 1.22 at the same delay. The line's rows held at
tt and ss; the locked current at tt rose by 1.0 mA.

The first run (commit 7815d44, 2026-12-22, 20:57 to 21:18) was stopped
after 14 samples, once sample 12 had failed. The whole run was made on
commit 4a5e052, whose blocks are those of 7815d44 (21:45 to 22:19, 122 to
157 s a sample with two at once); its samples 1 to 14 read as the first
run's to the last digit. The cells' devices are ahead of everything they
changed, so every seed draws as in attempt 1, scaled by 1/1.22 on the
cells.

| seed | adj_period_ps | 400 MHz | 300 MHz | tap 0 high - T/2 (400, 300 MHz) |
|---|---|---|---|---|
| 1 | 24.257 | 20.443 | 24.257 | -5.25, -6.90 ps |
| 2 | 10.278 | 10.278 | 9.752 | +2.58, +2.62 ps |
| 3 | 8.717 | 8.717 | 8.695 | +1.50, +1.29 ps |
| 4 | 23.957 | 17.994 | 23.957 | -2.23, -3.64 ps |
| 5 | 8.400 | 8.400 | 6.107 | -3.20, -4.47 ps |
| 6 | 23.983 | 21.914 | 23.983 | +3.38, +3.79 ps |
| 7 | 8.406 | 8.406 | 6.902 | -1.43, -1.95 ps |
| 8 | 28.468 | 23.547 | 28.468 | +5.27, +5.87 ps |
| 9 | 17.006 | 15.175 | 17.006 | +0.18, -0.05 ps |
| 10 | 14.025 | 7.402 | 14.025 | -2.19, -3.10 ps |
| 11 | 11.869 | 5.028 | 11.869 | +0.21, -0.10 ps |
| 12 | 33.412 | 23.319 | 33.412 | +2.42, +2.63 ps |
| 13 | 19.180 | 19.180 | 16.325 | -1.67, -2.64 ps |
| 14 | 14.970 | 9.346 | 14.970 | +4.89, +5.51 ps |
| 15 | 8.891 | 6.086 | 8.891 | +1.07, +1.16 ps |
| 16 | 9.189 | 9.189 | 6.552 | +0.41, -0.15 ps |
| 17 | 22.645 | 19.108 | 22.645 | -7.85, -10.37 ps |
| 18 | 25.841 | 23.261 | 25.841 | +2.18, +2.18 ps |
| 19 | 19.641 | 14.664 | 19.641 | +3.78, +3.83 ps |
| 20 | 34.592 | 24.103 | 34.592 | -4.61, -6.42 ps |
| 21 | 18.142 | 15.769 | 18.142 | -0.50, -1.24 ps |
| 22 | 4.205 | 4.205 | 0.203 | +4.65, +5.35 ps |
| 23 | 23.817 | 23.329 | 23.817 | +3.14, +3.32 ps |
| 24 | 29.008 | 28.004 | 29.008 | +1.70, +1.66 ps |
| 25 | 15.659 | 12.153 | 15.659 | +0.18, -0.48 ps |
| 26 | 5.846 | 0.843 | 5.846 | -2.71, -3.98 ps |
| 27 | 4.254 | 1.432 | 4.254 | +2.47, +2.71 ps |
| 28 | 5.944 | 5.944 | 5.423 | +1.78, +2.23 ps |
| 29 | 9.639 | 5.602 | 9.639 | +4.13, +4.45 ps |
| 30 | 15.330 | 9.883 | 15.330 | -1.92, -2.76 ps |

Figures 4.205 to 34.592 ps, two over 30 (samples 12 and 20), median
15.5 ps, standard deviation 8.77 ps (signoff's summary); without mismatch
6.439 ps. Against attempt 1 the samples over 30 fell from 7 to 2 and the
worst from 45.15 to 34.59 ps; sample 1 fell from 31.68 to 24.26 ps and
sample 12 from 45.15 to 33.41 ps, by 1.3 to 1.35, a little more than the
1.22 of the sigma, since the nominal part and the corrector's residual do
not scale. Tap 0's duty spreads over -7.85 to +5.27 ps at 400 MHz.

The same cell in CI 985ede5, on the doubler bench after its speed-up
(25 ps steps, the 300 MHz run started from the sample's own corrector
state): 4.016 to 34.255 ps, two over 30, sample 20 the worst.

The budget at these sizes is 21.0 ps rms at 400 MHz and 25.9 ps at
300 MHz, and the median of the 30 figures lies near the 17.5 ps that a
normal spread of 25.9 ps rms gives. A further step of this kind costs
power: the loads' share falls as the square root of the line's current
at L 0.35, and eight fingers would take the loop to about 13.7 mW at tt
(estimate from the line bench's current) against the 12.5 mW aimed at.

## Attempt 3: a high-pass at the doubler's inputs (commit 1302e5b)

A duty error reaches the 2x edges as a component at fref in the tails,
beside the 2 fref that makes the edges, so a high-pass ahead of stage A
should weaken it. A 1.2 kohm poly resistor (res_high_po, W 0.69, L 1.04)
from each coupled gate to vcm made, with the 100 fF coupling capacitor, a
high-pass near 1.2 GHz; vcm got 100 fF to VDD, and the dummy the same
resistor to VDD so that tails 2 and 4 stay loaded as tails 1 and 3. In
the bench's deck run outside signoff (sensitivities as in the budget, ss,
resistor 1 kohm) cell 2's biased loads moved the figure 1.5 times less at
400 MHz and 1.7 times less at 300 MHz, cell 3's pair 1.1 and 1.3 times
less, but cell 1's biased loads 1.24 times more at 400 MHz, and the
nominal figure at 300 MHz moved by +7 to +8 ps with the corrector held.

The resistors add draws to the dummy ahead of cells 3 and 4, so from cell 3
on the samples do not draw as in attempt 2. Stopped after 12 samples
(2026-12-22, 21:21 to 21:38, 134 to 152 s a sample with two at once), once
two had failed:

| seed | adj_period_ps | 400 MHz | 300 MHz | tap 0 high - T/2 (400, 300 MHz) |
|---|---|---|---|---|
| 1 | 18.847 | 16.783 | 18.847 | -5.65, -7.85 ps |
| 2 | 2.995 | 2.995 | 1.594 | +2.90, +3.05 ps |
| 3 | 19.418 | 19.418 | 17.314 | +1.21, +0.72 ps |
| 4 | 21.789 | 17.883 | 21.789 | -2.10, -2.79 ps |
| 5 | 20.572 | 19.091 | 20.572 | -3.68, -4.98 ps |
| 6 | 21.414 | 19.778 | 21.414 | +3.83, +4.77 ps |
| 7 | 5.101 | 1.535 | 5.101 | -1.13, -1.86 ps |
| 8 | 33.761 | 30.738 | 33.761 | +5.04, +6.05 ps |
| 9 | 27.508 | 24.257 | 27.508 | +0.80, +0.52 ps |
| 10 | 15.880 | 9.595 | 15.880 | -2.46, -3.65 ps |
| 11 | 22.642 | 17.963 | 22.642 | -0.13, -0.20 ps |
| 12 | 31.528 | 25.468 | 31.528 | +2.26, +2.77 ps |

Figures 2.99 to 33.76 ps, two over 30 (samples 8 and 12), median 21.0 ps
over the 12, against 15.5 ps over the same 12 seeds of attempt 2. The
resistors were removed again (commit 2c683a0): what a high-pass takes
from cell 2's share it gives back on cell 1's and on the nominal part.

## Where it stands

The row stays open on signoff/pending with attempt 2's figures: the cell
of commit 7815d44, 4.205 to 34.592 ps over the 30 samples, two over. What is left needs
more load area at the same current, which at L 0.35 only power buys (the
share falls as the square root of the line's current), and which longer
loads give only together with dll_replica, its vbp buffer and dll_bias's
thresholds, all built from the cell's L 0.35 fingers. The worst sample
has come out at 1.3 to 1.4 times the budget's sum at 300 MHz (45.15
against 31.7 ps at commit 41fbf10, 34.59 against 25.9 ps at 7815d44), so
the row needs that sum under about 21 ps: about 2.6 times the load area
of commit b6b24fb at its current, where attempt 2 has 1.5 times the area
at 1.5 times the current.
