# Delay line: design notes

Blocks: `blocks/dll_cell.spice`, `blocks/dll_replica.spice`,
`blocks/dll_dcc.spice`, `blocks/dll_bias.spice`; level
`levels/dll_line.spice`; bench `benches/line.py` with the decks
`benches/line_bias.cir`, `benches/line_delay.cir`, `benches/line_lock.cir`
and the bench-only loop `benches/behav/line_loop.spice`. Each device's
size has its reason beside it in the netlists; this note gives the why of
the topology and the numbers, the failures met, and the runs. Scratch
figures name their deck; bench figures name the signoff run. Runs of the
cell, replica and bias sections were made on 2026-12-21, those of the duty
correction, the bench and the final set on 2026-12-22 (machine clock);
scratch runs used the corner headers of this machine and are not kept.

## Topology and numbers

### Cell

NMOS pair on an NMOS tail, symmetric loads (a diode PMOS in parallel with a
PMOS on vbp), non-inverting (inp high pulls outn low). The loads are **lvt**
PMOS: the standard pfet_01v8's |Vt| is about 0.95 V at L = 0.3 (kit model,
tt), so its swing |Vtp| + Vov would put the low level, vctrl, at 0.25 to
0.55 V, under the pair and tail. With lvt loads (model vth about 0.30 V for
a W 2 / L 0.35 finger) vctrl sits 0.7 to 1.2 V over the window and corners.
At fixed overdrive the delay follows mobility: about 1.7 x from ff (-40 C)
to ss (125 C) (scratch sweep of a six-cell line, tt/ss/ff).

The load is sized for current (about 0.24 mA at Vov 0.40, 0.37 mA at 0.50,
0.73 mA at 0.70, tt) and the delay is set with capacitance: a fixed MIM of
88 fF a side plus the devices' own, then a binary bank of 3.95 x 3.95 um
units (33.6 fF; 1, 2, 4 units) whose bottom plates an NMOS switches to VSS
(review R8). Band 0 is fast on purpose: 198.0 ps at V_lo at ss against the
312 ps row, so an extracted line (slower than this schematic) keeps room;
seven units keep band 7 at V_hi at 485.3 ps at ff (six-finger cell, see
Mismatch). The overlap
(85 % or more) leaves the band plan room for the extracted line too.

Pair: W L = 7.2 um2 a device (six W 4 / L 0.3 fingers), sigma dVth 1.25 mV
a device from the kit's 3.36 mV um (nfet_01v8). The loads are lvt, whose kit
figure is 10.9 mV um, at 8.4 um2 a side. The doubler bench's 30 mismatch
samples are the test of both (Mismatch, below). L = 0.3 is twice the
minimum (flicker).

Device arrays are written `mult=N m=N`. In this kit's continuous models
`mult` only scales the mismatch term (the subcircuit does not pass it to the
device) and `m` multiplies the device: scratch op, tt, W 4 L 0.3 mult 4 m 4
gives 5.07 mA, W 4 mult 1 gives 1.27 mA, W 16 gives 5.17 mA. `mf` on
cap_mim_m3_1 is ignored too (W 10 L 10 mf 2 gives 206 fF, m 2 gives 412 fF),
so the bank's units are separate instances.

### Duty correction

The reference's duty (45 to 55 %) is corrected in cell 0 and restored to
equal levels before tap 0. Cell 0 (`Xc0`) takes the corrector's offset
currents. Two plain cells (`Xr0`, `Xr1`) follow it, and their output is
tap 0, which feeds cell 1, converters A and C, and the corrector's
detector. The corrector measures tap 0 and closes around all three cells.

| Node or device | Role |
|---|---|
| ofp, ofn (dll_cell) | half of each output's vbp load device has its gate here; each node returns to vbp through a transmission gate (about 120 kohm at tt, 60 to 210 kohm over corners and vctrl); cells other than cell 0 tie both to vbp |
| XRF1, XRF2, XA1, XA2 gates | averaging filters: 37 kohm of xhigh_po into the detector pair's 0.28 pF, about 10 ns |
| XA1, XA2, XM1, XM2, XAT | detector amplifier, 2 uA tail: the filtered tap0p against the filtered tap0n |
| XCX | integrator, 3 pF on x |
| XRS, XRD | reference xr, where the mirror's diode node sits at balance |
| XE1, XE2, XPA..XOB, XBP, XBN | stage 2: x against xr, 12 uA steered between ofp and ofn, 6 uA out of each |
| XSn, XSp, XKn, XKp, XAH | freeze: hold opens the integrator's switch, turns the amplifier's tail off and parks its output at xr |

Current into ofp weakens outp's load of cell 0, so its low level falls and
its rise slows. The restoring cells turn that level difference into a
shorter high time with equal levels. A high time longer than T/2 raises
the mean of tap0p over tap0n, x rises, and stage 2 pushes current into
ofp.

The detector compares the mean levels of tap0p and tap0n. When the two
sides carry the same waveform half a period apart, which is exactly a 50 %
crossing duty with equal levels, their means are equal whatever the edge
shape and whatever the resistors' nonlinearity and value. A difference of
the sides' low levels reads as duty: with one restoring cell the levels
stayed about 17 mV apart and tap 0 settled 7 to 10 ps long; the second cell
brings them within 5 to 8 mV. Under mismatch the rest point moves with the last restoring cell's load
mismatch, which sets the levels, and with the amplifier's pair and mirror.
The level term costs less than its size suggests: a low-level difference
also moves tap 0's differential crossings, in the same direction, so what
remains scales with the flat part of the half period (T/2 less the edge,
about 480 of 1250 ps at ss) rather than with T/2. The amplifier alone reads
2.5 ps rms (24 seeds at ss, scratch deck of dll_dcc on ideal 50 % taps of
equal levels). The sum over fixed seeds of the line at ss is given under Detector under
mismatch below. The detector's operating point is set
by its own tail current; its input common mode follows the taps' levels
(1.3 to 1.5 V), which the NMOS pair tolerates at every corner.

Loop. The integrator on x, stage 2, the offset network (with XCP, XCN) and
the averaging filters make the loop. An earlier version with a 100 um2
mirror rang under mismatch: its gates at 1 uA put a pole near 120 ns in half
the amplifier's signal path. With the 16 um2 mirror (pole near 25 ns) and
a 1.5 pF integrator a mismatch sample settled without overshoot within
about 1 us from a balanced start (scratch locked deck at ss, sample 1: tap
0 high time + 7.95, + 4.93, + 3.58, + 3.20, + 3.12 ps at 400, 600, 800,
1000, 1150 ns), but the loop rang at ss, 1.71 V, -40 C, where stage 2's
weak-inversion gain and the detector's swing are largest (120 ns period,
+-80 ps decaying to +-20 ps over 1.2 us). With 3 pF the same scratch run
settles within 1 ps by 500 ns in the cold, and by 240 ns at tt.

Range and freeze (review R17). Stage 2 steers 12 uA between ofp and ofn
against 6 uA sinks, so each node takes -6 to +6 uA. The locked runs settle
at about a third of that. At ss, 400 MHz, band 0, with hold asserted and x
preset (scratch deck of the doubler bench with hold high), the line passed
edges to tap 4 with ofp - ofn at -0.68 V, -0.09 V and +0.28 V, and passed
none at -0.88, +0.53, +0.68 and +0.99 V. The full range (about -0.9 to
+1.0 V there) therefore reaches points where tap 4 stops, which the review
asks to avoid; a -6 to +2 uA range leaned to the 45 % side was tried and
dropped because its balance point carries a 2 uA offset, from which the
line delay deck lost its edges in the slow bands (signoff/pending
review_R17_range). While hold is asserted the integrator's switch opens and
x keeps its charge, the amplifier's tail is off and its output is parked at
xr, so release moves x little. Leakage through the open switch draws x
towards xr, the middle of the range. An outage shorter than the watchdog's
response is not frozen: the detector sees tap 0 stuck, and x slews at the
amplifier's 2 uA into 3 pF (0.67 mV/ns) towards an end of the range.

A range bounded in volts was built and withdrawn (commit c13baa7, reverted
in fee65f4). Cell 0's transmission gates were replaced by 36 kohm of
xhigh_po (31 kohm tt, 27 kohm ff) and the integrator by 0.75 pF, which
kept the loop gain at tt; stage 2's 12 uA then spanned about +-0.31 V of
ofp - ofn at ss and +-0.40 V at ff, since the bias current and the
resistor's corner move in opposite directions. With ofp - ofn forced at the
ss lock point (band 0, 400 MHz, vctrl 0.992 V) tap 4 kept its edges from
-0.75 to +0.40 V, while a 45 % reference needs about -0.22 V, and a 55 %
one the mirror image. With hold asserted and x held at 0.3 V and at VDD -
10 mV (stage 2 fully switched), the line passed edges at both ends at
every point run (scratch, 45 % reference, fixed vctrl):

| corner, band, fref, vctrl | ofp - ofn at the ends (V) | tap 0 high time - T/2 at the ends (ps) | tap 4 |
|---|---|---|---|
| ss, 0, 400 MHz, 0.992 V (lock point) | -0.312, +0.315 | +66.9, -392.2 | edges at both ends |
| ss 1.71 V -40 C, 2, 400 MHz, 0.6726 V (lock point) | -0.302, +0.397 | +61.1, -396.8 | edges at both ends |
| ss, 7, 300 MHz, 0.746 V (V_lo + 43 mV) | -0.325, +0.328 | -8.2, -475.1 | edges at both ends |
| ff, 4, 400 MHz, 1.1015 V (lock point) | -0.382, +0.398 | +150.0, -467.7 | edges at both ends, peak +0.09 V at the upper end |
| ff, 7, 300 MHz, 1.079 V (T/8 in band 7) | -0.383, +0.400 | +121.2, -533.0 | edges at both ends |
| ff, 0, 400 MHz, 0.921 V | -0.391, +0.408 | -52.9, -184.1 | edges at both ends |


Three things failed. At ff, 1.71 V, 125 C the bias current falls to
9.2 uA, and the line bench's locked run (commit c13baa7) ended with tap 0
22.32 ps short with ofp - ofn at -0.246 V, where the
former design reads 1.61 ps (commit a0be3e4). At ss, 45 % of the reference takes about
70 % of the range, so stage 2 works 120 to 210 mV of x below xr, where its
weak-inversion pair has little gain left: the loop kept a slow tail, and
the amplifier's balance followed its output level differently in every
sample (tap 0's sigma over fixed seeds 5.30 ps against 3.84 ps, below).
With 29 kohm (+-0.28 V at ss) the ss lock point sat at 80 % of the range.
A range that holds edges at both ends must therefore scale with what the
line needs, which grows at the hot, low-supply corner while the bias
current falls, and stage 2 needs gain close to its ends.

Detector under mismatch (review R16). Tap 0's high time less T/2 was
measured over fixed seeds at ss (a scratch deck of dll_refrx and dll_line
at the ss lock point's vctrl, 0.992 V from the line bench's ss run on
commit b6b24fb, 45 % reference at 400 MHz, 900 ns, the mean over the last
100 ns; each seed written as signoff's sample header writes it, with
`.option seed=N` ahead of the ss header and MC_MM_SWITCH=1):

| design | seeds | nominal (ps) | mean (ps) | sigma (ps) | rms (ps) | worst (ps) | last 100 ns drift, largest (ps) |
|---|---|---|---|---|---|---|---|
| transmission gates, 3 pF (present; commit b6b24fb) | 1 to 30 | +1.80 | -0.26 | 3.84 | 3.85 | -9.93 | 0.04 |
| 36 kohm poly, 0.75 pF (withdrawn; commit c13baa7) | 1 to 24 | -0.92 (1200 ns) | -1.88 | 5.30 | 5.63 | -13.73 | 0.61 |

The detector of commit b6b24fb met 5 ps rms at ss over 30 seeds; its
worst sample read -9.93 ps.

On the corrector of commit dc73cde (stage 2 at 36 uA, 4.6 pF integrator,
the six-finger cell) the same measure reads 7.62 ps sigma, 9.28 ps rms and
a worst sample of +24.21 ps over seeds 1 to 30 at ss (scratch deck of
benches/line_lock.cir with the loop off at vctrl 0.989 V, each sample's
rest fitted to its last 200 ns, see "d2s_ab_mismatch and review_R16:
attempts"). Some samples had not settled within the runs, so the figure
carries a few ps of fitting error. The range bounded in volts cost it accuracy, for the
reason given under Range and freeze.

A crossing detector was tried first and dropped: two comparators with
swapped inputs (NMOS pair, lvt PMOS mirrors, an NMOS mirror to a
rail-to-rail output, two inverters), whose averaged outputs are compared.
On ideal taps of exactly 50 % (24 seeds at ss, scratch), it read 32 ps rms
at 15 uA a comparator, 18 ps rms at 30 uA, and 39 to 180 ps rms with a larger
pair or with larger or smaller mirrors. Each comparator's output slews over about 500 ps, and a
few percent of current mismatch in its mirrors becomes tens of ps between
its rise and fall delays. Chopping both comparators (swapping their inputs
and outputs at a low rate) would cancel that, at the cost of a divided tap 0
clock, input switches on tap 0, and a blanking of the swap's transient. It
was not built. On the same ideal taps the present amplifier alone reads
2.5 ps rms.

### Replica

Quarter-size replica half cell built from the cell's own fingers, an
lvt-PMOS-input amplifier driving vbn, and a quarter-size vbp buffer (both
load devices diode-connected) so vbp = vctrl from a low impedance (vbp -
vctrl -2.3 to -1.7 mV in the final locked runs): the cells' gates and the
corrector's offset network do not load the filter node. The replica's
biased load device takes its gate from vctrl: on vbp the buffer closes a
positive loop (vbp fell to 0.54 V for vctrl 1.05 V in a scratch run).
Start-up: a weak NMOS follower from the replica output to vbn. Loop (scratch
AC, loop opened at the amplifier's input gate): DC gain 38 to 40 dB,
unity-gain frequency 342 to 586 MHz (ss Vov 0.4 lowest, ff Vov 0.4
highest), phase margin about 64 degrees; R5 asks >= 250 MHz. About
0.28 mA at tt, above the plan's 0.2 mA: the amplifier's 80 uA sets the
bandwidth on vbn's 0.5 pF, and the buffer is an exact copy of the replica.

### Bias

Beta multiplier in weak inversion: XN1 and XN2 (8 x) differ in Vgs by
n UT ln 8 across a triode NMOS with its gate on VDD (the kit's 1.8 V list
here has no resistor), under a PMOS mirror, with a start-up. Current per
output 7.9 uA ss, 10.0 uA tt, 13.2 uA ff (line_bias.cir in the bench runs).
A strong-inversion version of the same multiplier gave 4.1 to 13.4 uA; a
version with the triode device's gate on the reference's own gate line had
no high-current limit and ran to the PMOS mirror's rail. Thresholds: lvt
PMOS diodes of the load's length fed by mirrors of the reference, referred
to VDD, each with 0.2 pF of MIM decoupling to VDD. Overdrive against a load
finger's model vth (scratch op of the block): V_hi 0.43 / 0.40 / 0.40 V
(ss / tt / ff; R4 asks >= 0.35 V), V_lo 0.81 / 0.72 / 0.69 V, V_hold 0.91 /
0.81 / 0.79 V. 0.17 mA at tt (168 uA, line_bias.cir in a scratch run).

### Level

Cell 0 with the corrector, restoring cells r0 and r1, cells 1 to 5,
dll_dummy on tails 2 and 4, replica. Every cell carries the band bits, so
the restoring cells run at the band's delay (they lie outside the locked
span). The line's hold input goes to the corrector alone. **Cell 5 (tap 4's load) has its tail on**, not off as planned: with its tail
off its pair's gates load tap 4 less than a working cell's, and cell 4 ran
about 11 ps faster than the others (scratch A/B of the locked deck, tt,
band 0, corrector settled: tail off, tap errors -2.7, +0.9, +10.5, 0 ps after
the fixture correction; tail on -0.7, -5.7, -6.3, 0 ps). The cost is one
cell's current, 0.16 to 0.57 mA at tt from V_hi to V_lo.

## Bench

`benches/line.py`:
1. dll_bias's operating point gives V_lo, V_hi, V_hold (line_bias.cir).
2. Per band, delay at V_lo + 10 mV and V_hi - 10 mV (SAMPLER_OFFSET, a
   placeholder: it must come from the sampler bench) at 200 MHz; band 0 at
   V_lo again at 400 MHz for the fastest figure; band 7 at V_hi at 300 MHz as
   information. 200 MHz, because a locked line has T/2 = 4 td: its edges
   settle; at 300 MHz band 7 at V_hi at ss (over 800 ps settled) does not
   settle and the line lost its crossings by tap 4, and where it does run
   the unsettled delay reads shorter (tt band 7 at V_hi: 708 ps at 200 MHz,
   626 ps at 300 MHz, scratch).
3. The locked run at 400 MHz, 45 % duty through dll_refrx, 1200 ns, figures
   over the last 32 cycles, in the lowest band whose window holds T/8 in its
   lower three quarters.

Fixture details:
- The operating point of the delay and lock decks starts balanced: cell 0's
  inputs (or dll_refrx's outputs) at vdd/2, and an ideal switch ties the
  corrector's integrating node to its reference for the first 0.1 ns. The
  integrator is a high-impedance node that the operating point leaves
  anywhere, and from a rail it takes microseconds to come back.
- The loop (behav/line_loop.spice) holds tap 4's rising crossing on tap 0's
  falling crossing, the edges that the PFD compares, with two ideal delay
  lines (T -+ 20 ps) that open a 40 ps window. The span then equals tap 0's
  high time, and its error from T/2 (e4, printed) holds tap 0's duty error
  and the integral's residual. line.py takes k e4 / 4 out of tap k's error,
  as if the span were held at T/2.

## Design failures met

| What failed | Cause | Fix |
|---|---|---|
| Cell low level 0.25 to 0.55 V: pair and tail out of headroom | standard pfet_01v8 threshold about 0.95 V at L 0.3 | lvt PMOS loads |
| Replica and buffer currents off by 2 to 4 x, vbp 60 mV off vctrl | `mult` does not multiply devices in this kit (mismatch only) | `mult=N m=N`; replicas built from the cell's own fingers |
| vbp at 0.54 V for vctrl 1.05 V | replica's load gate on vbp: a positive loop through the buffer | replica load gate on vctrl |
| Reference stuck at the PMOS rail (pg 0.2 V) | start-up never released (XS3 too weak at ng 0.6 V) | lvt, wider XS3; weaker XS2 |
| Reference with no high-current limit | triode device's gate on the reference's gate line | gate on VDD, weak-inversion multiplier |
| Reference 4.1 to 13.4 uA over corners | strong inversion: I follows mobility | weak inversion: 7.9 to 13.2 uA |
| Locked run: vctrl ran to a rail | behavioural detector's sign; loop gain too high (lost edges) | sign; 2e-4 A/V on 1 pF |
| Line stopped passing edges in the locked run | corrector started at a rail; tap 0 so lopsided that pulses died down the line | balanced operating point in the decks; full scale +-4 uA cut to +-2, then +-3 uA |
| Corrector pushed the wrong way at first | stage-1 mirror (lvt L 4) had Vsg 0.89 V: the switched pair had no drain headroom | shorter mirror, then pre-amplifier and cascodes |
| Tap 0 high time +9, -15.5, then +26 ps (ss) | detector: mirror and pair output resistance at x - xa of 50 mV, and the switching of tap 0's unequal edges | cascodes, pre-amplifier, 4 uA detector, 1 % mirror offset |
| Tap 0 high time +26 ps (ff) | corrector at the end of its range: the offset network is 60 kohm at ff, +-2 uA gave +-0.12 V | +-3 uA |
| Behavioural detector left a 19 ps span error | its window was symmetric in voltage, not time, on a curved edge | window from two delay lines |
| Tap 4 about 11 ps early | tail-off load cell loads tap 4 less | load cell's tail on |
| ss band 5 and 7 at V_hi: tap 4 crossing "out of interval" | at 300 MHz over 700 ps cells do not settle; offsets grow down the line | bands measured at 200 MHz |
| Tap 0 high time -6.9 ps at ss | corrector not settled in 600 ns (time constant about 200 ns) | integrator 0.8 -> 0.4 pF; run 800 ns |
| Locked run at tt and ff ended above V_hi | band picked from 200 MHz delays, shorter at 400 MHz near V_hi | band: T/8 in the lower three quarters of its window |

## Runs

Command: `signoff sim signoff/dll.toml line --corner C`
(C = tt, ss, ff), files as in commit a0be3e4, 2026-12-22. Bench time is
line.py's own (printed), with about eight other simulations sharing the
machine's 8 cores; on commit 5577041 under a heavier load the same bench
took 341 to 377 s.

| corner | fastest_ps | slowest_ps | overlap_pct | tap_skew_ps | tap0_duty_ps | bench time |
|---|---|---|---|---|---|---|
| tt | 164.68 | 662.33 | 80.40 | 3.540 | 1.388 | 224 s |
| ss | 200.47 | 805.37 | 80.75 | 3.905 | 1.876 | 214 s |
| ff | 125.43 | 485.11 | 79.71 | 5.394 | 1.090 | 207 s |

Information lines of the same runs:

| | tt | ss | ff |
|---|---|---|---|
| tap 0 p / n (V) | 1.100..1.743 / 1.106..1.744 | 1.053..1.649 / 1.061..1.650 | 1.153..1.832 / 1.158..1.833 |
| taps 1..4 high time - T/2 (ps) | -1.4 -2.5 -2.7 -2.4 | 0.2 -1.1 -1.4 -1.0 | -2.2 -2.7 -2.5 -2.2 |
| tail1 at fref, 2 fref (mV) | 1.3, 110.0 | 1.2, 96.7 | 0.9, 116.5 |
| tail3 at fref, 2 fref (mV) | 1.5, 119.2 | 1.5, 105.3 | 1.2, 124.3 |
| ofp - vbp, ofn - vbp (mV) | -152, +36 | -164, +60 | -151, +42 |
| locked current, line + refrx + bias (mA) | 2.34 | 2.06 | 3.12 |

Crossings of the ranges (`signoff sim signoff/dll.toml line --corner ss
--at vdd=1.71 --at temp=-40`, and `--corner ff --at vdd=1.71 --at
temp=125`):

| crossing | commit | fastest_ps | slowest_ps | overlap_pct | tap_skew_ps | tap0_duty_ps | bench time |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 5577041 | 197.71 | 891.31 | 81.52 | 5.622 | **6.123** | 190 s |
| ss, 1.71 V, -40 C | a0be3e4 | 197.75 | 887.49 | 81.56 | 5.302 | 0.108 | 223 s |
| ff, 1.71 V, 125 C | a0be3e4 | 153.37 | 510.79 | 78.52 | 2.783 | 1.610 | 180 s |
| tt, 1.71 V, 125 C | a0be3e4 | 175.70 | 649.32 | 79.39 | 3.267 | 1.965 | 216 s |

Runs of the present blocks (those of commit b6b24fb, unchanged at fee65f4),
2026-12-22, same commands with `-j 1`; tt and ss on the files of b6b24fb, tt
and the hot crossing on fee65f4:

| corner | commit | fastest_ps | slowest_ps | overlap_pct | tap_skew_ps | tap0_duty_ps |
|---|---|---|---|---|---|---|
| tt | fee65f4 | 164.68 | 662.33 | 80.40 | 3.533 | 1.918 |
| ss | b6b24fb | 200.47 | 805.06 | 80.73 | 3.888 | 1.901 |
| ff | b6b24fb | 125.43 | 485.11 | 79.71 | 5.393 | 1.115 |
| ss, 1.71 V, -40 C | b6b24fb | 197.75 | 587.52 | 20.43 | 5.058 | 0.398 |
| ff, 1.71 V, 125 C | fee65f4 | 153.37 | 510.04 | 78.44 | 2.782 | 1.610 |
| tt, 1.71 V, 125 C | fee65f4 | 175.70 | 648.84 | 79.35 | 3.297 | 1.989 |
| tt, 1.8 V, -40 C | fee65f4 | 156.67 | 583.55 | 72.16 | 5.608 | 0.822 |

The withdrawn range (commit c13baa7) gave tap0_duty_ps 0.873 at ss, 0.264
at ss, 1.71 V, -40 C, 0.325 at ff and 22.321 at ff, 1.71 V, 125 C.

Both crossings are kept as rows of signoff/dll.toml (tap0_duty_cold and
tap0_duty_hot_low); the review had 14.2 ps at the ff crossing with the
corrector on cell 0's outputs. The tt row at 1.71 V and 125 C came with the
tt run, since signoff applies the hot row's `at` to the corner asked for.
With a 1.5 pF integrator (commit 5577041) the corrector's loop rang at the
ss crossing with a 120 ns period and had not settled by the end of the run.
The line bench runs through at the ss crossing (it ended with an error in
the review); its slow bands do not settle at the bench's 200 MHz there
(band 6 at V_hi 755.0 ps and band 7 735.3 ps on commit ff6639c).

Sets on the way (tap0_duty_ps, tt / ss / ff; 800 ns locked run unless
noted):

| set | change | tap0_duty_ps | tap_skew_ps |
|---|---|---|---|
| 0 | corrector on cell 0's outputs, tap 0 there (commit 52ab4b6) | 1.70 tt | 4.39 tt |
| 1 | averaging detector, one restoring cell | 9.82 / 8.65 / 7.08 | 4.71 / 5.54 / 8.69 |
| 2 | second restoring cell (commit 0c44e35) | 1.32 / 0.43 / 1.31 | 3.84 / 3.72 / 5.64 |
| 3 | stage 2 at 12 uA | 1.62 tt | 3.63 tt |
| 4 | loop on tap 0 falling against tap 4 rising (commit 2b49efa) | 0.09 / 4.93 / - | 3.55 / 4.31 / - |
| 5 | 16 um2 mirror, 1200 ns (commit ff6639c) | 1.42 / 1.91 / 1.04 | 3.52 / 3.91 / 5.41 |
| 6 | wide integrator switch, amplifier off in hold (commit 5577041) | 0.86 / 1.87 / 1.09 | 3.56 / 3.91 / 5.40 |
| 7 | integrator 3 pF (commit a0be3e4) | 1.39 / 1.88 / 1.09 | 3.54 / 3.91 / 5.39 |

Set 4's ss figure was taken while the corrector's slow tail (the 100 um2
mirror's pole) was still moving: vctrl drifted 2.2 mV over the measured
window.

## Open

- The detector's error under mismatch (review R16): 7.62 ps sigma and
  9.28 ps rms of tap 0's high time over 30 seeds at ss on commit dc73cde,
  worst +24.21 ps (Detector under mismatch), against 2.5 ps sigma asked;
  the 30-sample adjacent_period run (doubler bench) carries what is left.
- The corrector's range (review R17): at either end of +-6 uA the line
  passes no edge at ss. A range bounded in volts by a poly network passed
  edges at both ends but could not correct the ff, 1.71 V, 125 C crossing
  and doubled the mismatch tail (Range and freeze). The range must follow
  what the line needs over corners and temperature, with stage 2's gain
  kept near its ends.
- The corrector's settling: up to about 500 ns from a balanced start with
  the 3 pF integrator, which sets the doubler bench's 600 ns and the line
  bench's 1200 ns.
- A 55 % reference at 300 MHz was not run; the corrections measured here
  are all for 45 % at 400 MHz.
- The two restoring cells add about 0.3 to 0.9 mA (two cells' current)
  and two cell delays ahead of tap 0, outside the locked span.
- Taps 1 to 4 carry their own cells' duty errors under mismatch (+20 to
  +49 ps on taps 3 and 4 in the scratch sample): the interpolator's phases
  4 to 7 use those falling edges.
- Replica 0.28 mA and bias 0.19 mA against the plan's 0.2 and 0.15 mA.

## Mismatch

The loads of cells 1 and 2 set the 2x clock's adjacent-period difference
under mismatch (the doubler's design notes, "Mismatch budget of the 2x
clock"): an
lvt load finger (W 2, L 0.35) has 13.0 mV of threshold sigma in the kit
against 3.1 mV for a pair finger, and a load's threshold shift changes its
side's charging current through the whole edge, so it shows as a duty
error of the cell's output. Cell 2's biased load devices alone carry two
thirds of the variance.

The cell therefore has six fingers a device in place of four (diode
half six, biased half three and three, pair six, tail six) and every
capacitor 1.5 times larger (fixed 88 fF a side, bank unit 33.6 fF, switch
width 4.5 um a unit), so the delay, the band plan and the replica's ratio
a finger stay as they were, and every device's sigma falls by 1.22. The
load length stays at 0.35 um: an lvt pfet's threshold rises by 80 mV at
L 0.5 and 130 mV at L 0.7 at ss, and dll_replica and dll_bias are built
from the cell's own fingers at that length.

| Device | Before (commit b6b24fb) | After (commit 7815d44) | Threshold sigma, before / after |
|---|---|---|---|
| XLPd, XLNd | W 2, L 0.35, 4 fingers | W 2, L 0.35, 6 fingers | 6.51 / 5.32 mV |
| XLPb, XLNb, XLPt, XLNt | W 2, L 0.35, 2 fingers | W 2, L 0.35, 3 fingers | 9.20 / 7.51 mV |
| XM1, XM2 | W 4, L 0.3, 4 fingers | W 4, L 0.3, 6 fingers | 1.53 / 1.25 mV |
| XMT | W 7.5, L 0.3, 4 fingers | W 7.5, L 0.3, 6 fingers | 1.12 / 0.91 mV |
| XCPf, XCNf | 5.3 x 5.3 um, 59 fF | 6.5 x 6.5 um, 88 fF | |
| bank unit | 3.2 x 3.2 um, 22.4 fF | 3.95 x 3.95 um, 33.6 fF | |
| bank switch, a unit | W 3, L 0.15 | W 4.5, L 0.15 | |

The line bench on commit 7815d44 (`signoff sim signoff/dll.toml line
--corner C`, 2026-12-22):

| corner | fastest_ps | slowest_ps | overlap_pct | tap_skew_ps | tap0_duty_ps | locked current, line + refrx + bias |
|---|---|---|---|---|---|---|
| tt | 162.90 | 659.98 | 80.22 | 3.328 | 1.549 | 3.34 mA |
| ss | 197.97 | 799.86 | 80.61 | 2.560 | 1.968 | 2.91 mA |
| ff | 124.61 | 485.30 | 79.41 | 4.781 | 1.506 | 4.51 mA |
| ff, 1.71 V, 125 C | 152.05 | 509.88 | 78.03 | 1.858 | 1.607 | 2.97 mA |

The locked current at tt rose from 2.34 mA (commit a0be3e4) to 3.34 mA,
1.8 mW at 1.8 V, so the loop's 10.1 mW at tt becomes about 11.9 mW. That
is an estimate from the line bench: the loop bench was not run on this
cell, nor the line bench at the crossings other than the one above. The
locked runs take band 1 at tt, band 0 at ss, band 4 at ff and band 3 at
the ff crossing, as on the four-finger cell.

At ss, 1.71 V, -40 C the line bench on the six-finger cell (commit 299be93,
`signoff sim signoff/dll.toml line --corner ss --at vdd=1.71 --at temp=-40`)
read fastest 195.23 ps, slowest 580.85 ps, overlap 20.32 %, tap_skew
4.385 ps and tap0_duty 0.787 ps.

The planted fault (band bit 2 stuck off in cell 2) still applies and is
caught: on a patched copy of commit e7607b8 the line bench at ff
(`signoff sim signoff/dll.toml line --corner ff --at vdd=1.89 --at
temp=-40`) read tap_skew_ps 46.905 against 10, with the locked run in
band 5 and tap errors +30.1, -46.9, -25.7 ps.
