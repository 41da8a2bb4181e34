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
59 fF a side plus the devices' own (about 60 fF), then a binary bank of
3.2 x 3.2 um units (22 fF; 1, 2, 4 units) whose bottom plates an NMOS
switches to VSS (review R8). Band 0 is fast on purpose: 192.5 ps at V_lo at ss
against the 312 ps row, so an extracted line (slower than this schematic)
keeps room; seven units keep band 7 at V_hi at 515.6 ps at ff. The overlap
(85 % or more) leaves the band plan room for the extracted line too.

Pair: W L = 4.8 um2 a device (four W 4 / L 0.3 fingers), sigma dVth 2.2 mV
from the kit's 3.36 mV um (nfet_01v8). The loads are lvt, whose kit figure is
10.9 mV um: 5.6 um2 a side gives about 6.5 mV between the sides, about 2.2 to
2.6 mV referred to the input (load-to-pair gm ratio 0.3 to 0.4, estimate), so
sigma Vos is about 3.1 to 3.4 mV against R6's 3 mV. **Open**: a mismatch run
(the doubler bench's 30 samples) is the test; larger loads at the same W/L
would cut it at the cost of the delay budget. L = 0.3 is twice the minimum
(flicker).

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
| XA1, XA2, XM1, XM2 | detector amplifier, 2 uA tail: the filtered tap0p against the filtered tap0n |
| XCX | integrator, 1.5 pF on x |
| XRS, XRD | reference xr, where the mirror's diode node sits at balance |
| XE1, XE2, XPA..XOB, XBP, XBN | stage 2: x against xr to -6 to +6 uA into ofp and ofn |
| XSn, XSp, XKn, XKp | freeze: hold opens the integrator's switch and parks the amplifier's output at xr |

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
brings them within 5 to 8 mV. Under mismatch this is the detector's largest
error. Each low level follows its own load devices (lvt, 5.6 um2 a side,
sigma of the difference about 8 mV from the kit's 13.9 mV um), so the last
restoring cell's load mismatch moves the rest point by about 8 ps rms at
400 MHz (estimate: half the level difference, at 0.5 mV per ps). The
amplifier adds its pair (0.84 mV rms) and its mirror (about 2 mV rms at the
input), about 4.5 ps rms at 400 MHz. The detector's operating point is set
by its own tail current; its input common mode follows the taps' levels
(1.3 to 1.5 V), which the NMOS pair tolerates at every corner.

Loop. The integrator on x, stage 2, the offset network (with XCP, XCN) and
the averaging filters make the loop. An earlier version with a 100 um2
mirror rang under mismatch: its gates at 1 uA put a pole near 120 ns in half
the amplifier's signal path. With the 16 um2 mirror (pole near 25 ns) a
mismatch sample settles without overshoot within about 1 us from a balanced
start (scratch locked deck at ss, sample 1: tap 0 high time + 7.95, + 4.93,
+ 3.58, + 3.20, + 3.12 ps at 400, 600, 800, 1000, 1150 ns).

Range and freeze (review R17). Stage 2's tail (12 uA) and sinks (6 uA)
bound the correction to -6 to +6 uA. The locked runs below settle with x
20 to 35 mV below xr, at about a third of the range. While hold is
asserted the integrator's switch opens and x keeps its charge, and the
amplifier's output is parked at xr so that release moves x little. An
outage shorter than the watchdog's response is not frozen. The detector
then sees tap 0 stuck, and x slews at the amplifier's 2 uA into 1.5 pF
(1.3 mV/ns) until stage 2 reaches its end of range.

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

Command, from /work/main: `signoff sim signoff/dll.toml line --corner C`
(C = tt, ss, ff), one corner at a time. Dates: 2026-12-21 (machine clock).

Final set (2026-12-21, the files as they stand; dll_dummy with transistors
from the doubler's helper):

| corner | fastest_ps | slowest_ps | overlap_pct | tap_skew_ps | tap0_duty_ps | bench time |
|---|---|---|---|---|---|---|
| tt | 156.86 | 707.53 | 84.75 | 4.388 | 1.696 | 270 s |
| ss | 192.51 | 858.41 | 84.66 | 2.691 | 3.298 | 247 s |
| ff | 118.77 | 515.56 | 85.07 | 7.584 | 2.010 | 281 s |

Limits: fastest <= 312, slowest >= 417, overlap >= 10 %, skew <= 10 ps, duty
<= 5 ps: all met on the schematic at all three corners. Bench time is
line.py's own (printed), about 4 to 5 minutes a corner.

Information lines of the same runs (`info:` in the run's command.log):

| | tt | ss | ff |
|---|---|---|---|
| V_lo / V_hi / V_hold (V) | 0.788 / 1.106 / 0.691 | 0.703 / 1.081 / 0.597 | 0.878 / 1.169 / 0.783 |
| ib output (uA) | 10.03 | 7.89 | 13.16 |
| band 0 at V_lo / V_hi (ps, 200 MHz) | 156.7 / 333.6 | 194.2 / 421.4 | 119.6 / 241.3 |
| band 7 at V_lo / V_hi (ps, 200 MHz) | 344.6 / 707.5 | 436.9 / 858.4 | 248.7 / 515.6 |
| band 7 at V_hi, 300 MHz (ps) | 629.5 | no crossings at tap 4 | 483.3 |
| line + bias current, V_lo / V_hi (mA) | 4.04 / 1.39 | 3.56 / 1.10 | 4.91 / 1.83 |
| locked run: band, vctrl (V) | 1, 1.049 | 0, 0.994 | 3, 1.135 |
| tap errors k = 1..4 after k e4/4 (ps) | 2.9 -4.4 -3.1 0 | 2.0 -2.7 -2.0 0 | 1.7 -7.6 -5.1 0 |
| fixture span residual e4 (ps) | 2.36 | 2.04 | 1.39 |
| taps 1..4 high time - T/2 (ps) | 15.3 16.5 14.5 16.7 | 13.8 15.0 13.9 15.2 | 11.6 12.9 10.2 12.4 |
| vbp - vctrl (mV) | -1.9 | -1.7 | -2.3 |
| ofp - vbp, ofn - vbp (mV) | -131, +71 | -144, +90 | -121, +58 |
| locked current, line + refrx + bias (mA) | 1.81 | 1.60 | 2.13 |

Tap levels and edges in the locked runs (400 MHz; single-ended levels are
the 0.5 and 99.5 % points over the last 32 cycles; swing a side):

| | tt | ss | ff |
|---|---|---|---|
| tap 0 p / n (V) | 1.127..1.810 / 1.033..1.800 | 1.079..1.723 / 0.983..1.703 | 1.206..1.905 / 1.119..1.888 |
| tap 0 common mode, swing (V) | 1.442, 0.725 | 1.372, 0.682 | 1.530, 0.734 |
| taps 1..4 low, high (V) | 1.08..1.10, 1.757..1.764 | 1.03..1.05, 1.662..1.669 | 1.16..1.18, 1.849..1.857 |
| taps 1..4 common mode, swing (V) | 1.42..1.43, 0.66..0.68 | 1.35..1.36, 0.61..0.63 | 1.51..1.52, 0.67..0.69 |
| differential slope at the rising crossing (V/ns) | 1.58..1.76 | 1.50..1.73 | 1.57..1.79 |
| 20-80 % rise, single-ended (ps) | 556..634 | 585..630 | 564..629 |

Tails in the locked runs (DC; amplitude at fref and at 2 fref; min..max):

| | tt | ss | ff |
|---|---|---|---|
| tail1 | 0.667 V; 34.8, 108.2 mV; 0.523..0.822 | 0.613 V; 30.5, 96.7 mV; 0.485..0.753 | 0.733 V; 33.8, 111.5 mV; 0.583..0.874 |
| tail3 | 0.665 V; 4.5, 120.6 mV; 0.518..0.783 | 0.612 V; 3.8, 106.1 mV; 0.486..0.717 | 0.728 V; 3.6, 124.0 mV; 0.574..0.848 |
| tail2 (dummy) | 0.662 V; 2.4, 115.8 mV | 0.609 V; 1.6, 101.2 mV | 0.727 V; 1.9, 120.2 mV |
| tail4 (dummy) | 0.660 V; 4.3, 117.0 mV | 0.608 V; 3.7, 103.4 mV | 0.723 V; 3.4, 119.4 mV |

Earlier sets, same command (each row: tt / ss / ff):

| set | change before it | fastest | slowest | overlap | skew | duty |
|---|---|---|---|---|---|---|
| 1 | first full bench; unit 3.6 um, corrector +-2 uA, bands at 300 MHz | 211.2 / failed / 160.2 | 752.3 / failed / 581.7 | 84.8 / - / 85.6 | 6.31 / - / 7.44 | 1.54 / - / 26.09 |
| 2 | unit 2.7 um, +-3 uA, 14-cycle delay runs | 210.8 / 255.3 / 159.9 | 616.4 / 733.6 / 484.9 | 91.5 / 90.7 / 92.1 | 6.29 / 4.97 / 7.35 | 1.41 / 25.49 / 30.22 |
| 3 | pre-amplifier and cascodes in the corrector | 210.8 / failed / 159.8 | 626.2 / failed / 485.0 | 91.5 / - / 92.1 | 6.32 / - / 7.94 | 5.60 / - / 6.68 |
| 4 | bands at 200 MHz, 1 % mirror offset | 210.8 / 255.4 / 159.8 | 708.2 / 854.2 / 517.9 | 92.1 / 91.6 / 92.4 | 6.39 / 4.63 / 8.10 | 0.98 / 6.90 / 2.30 |
| 5 | integrator 0.4 pF, run 800 ns | 210.8 / 255.4 / 159.8 | 710.2 / 860.2 / 518.5 | 92.1 / 91.6 / 92.4 | 6.38 / 4.47 / 8.09 | 1.34 / 2.06 / 2.32 |
| 6 | fixed MIM 59 fF, unit 3.2 um | 156.7 / 194.0 / 120.2 | 707.1 / 861.4 / 518.1 | 84.7 / 84.8 / 85.2 | 4.17 / 4.80 / 8.11 | 1.99 / 3.40 / 2.40 |
| 7 | locked band: T/8 in the lower 3/4 of the window; dll_dummy arrived | 156.9 / 192.5 / 118.8 | 707.5 / 858.4 / 515.6 | 84.8 / 84.7 / 85.1 | 4.39 / 2.69 / 7.58 | 1.70 / 3.30 / 2.01 |

Set 1 ss failed at band 5 at V_hi (tap 4 crossing out of interval); set 3 ss
at band 7 at V_hi (same), before the bands moved to 200 MHz. Set 2's ss duty
was the corrector's detector offset before the cascodes; its ff duty the
corrector at the end of its range.

## Open

- tail1's fundamental (31 to 35 mV at fref, against 4 to 5 mV on tail3)
  from correcting tap 0's duty at cell 0's output: a risk for the doubler's
  adjacent-period row. Correcting the duty before cell 0 (in dll_refrx's
  CMOS path, with the corrector's output as its control) or feeding the
  doubler from tails 2 and 4 (cells whose inputs have symmetric levels)
  would avoid it; both change blocks or ports outside this helper's files.
- Taps 1 to 4 carry a duty error of +10 to +17 ps (tap 0 within 3.3 ps):
  phases 4 to 7 of the interpolator use the taps' falling edges.
- SAMPLER_OFFSET (10 mV) is a placeholder for the window samplers' measured
  offset.
- sigma Vos of cells 1 to 3 with the lvt load's mismatch figure (about 3.1
  mV) against R6's 3 mV: to be checked by the mismatch run.
- Replica 0.28 mA and bias 0.19 mA against the plan's 0.2 and 0.15 mA.
- The tap skew has 2.4 ps of margin at ff (7.6 ps against 10), on the
  schematic; the extracted line will move it.
