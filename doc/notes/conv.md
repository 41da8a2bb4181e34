# Converters, bang-bang detector and samplers (dll_d2s, dll_bbpd, dll_sampler)

## dll_d2s

The converter turns a tap (each side between VDD and about vctrl, common
mode 1.0 to 1.5 V) into a CMOS edge. Six biased instances are used: A on
tap 0 inverted (tap0n, tap0p) and B on tap 4 (tap4p, tap4n) feed the PFD and
the bang-bang detector, so both compare tap 0 falling with tap 4 rising and
the loop sets the rising span to tap 0's high time; C on tap 0 clocks the
divider and the six samplers; F1 to F3 feed the false-lock samplers. Four
unbiased instances load taps 1 to 4 as dummies.

An NMOS pair is the only input stage that works over the whole common-mode
range, and with one input at VDD its common source sits near VDD - Vgs, so
its current is folded down by PMOS cascodes. Every current that sets the
timing comes from a long fixed-bias source, because short mirrors in the
signal path match badly in this kit (sigma Vt about 20 mV for an nfet w=1
l=0.15):

- NMOS pair XM1/XM2 (w=4 l=0.15) on a 30 uA tail.
- On each drain a PMOS source of 40 uA (pfet l=2) and a low-threshold PMOS
  cascode with its gate near 0.65 V. The fold node moves only about 0.25 V.
- The inp side's cascode feeds node z, which an NMOS sink of 25 uA
  (IF - It/2) loads, so the net current into z crosses zero when the pair is
  balanced. The inn side's cascode goes to VSS and only equalises the two
  inputs' loads (4.05 and 4.13 fF at the crossing).
- z is the input of a transimpedance stage (inverter with a transmission
  gate in feedback), whose own threshold does not move the zero crossing. A
  footer caps its current at ff and turns it off when ibias is tied to VSS.
- Two inverters drive the output.

NMOS sources are l=4 and PMOS sources l=2: at a given current a source's
matching improves as 1/l.

The bias nodes are slow (about 1.6 pF of gate on ibias): from the
operating point a converter's delay settles over about eight cycles of
400 MHz, which every bench that uses converters must wait out.

### Figures

bbpd bench, commit b56cae5, `signoff sim signoff/dll.toml bbpd --corner C`
(crossings with `--at`): rising delay from the input crossing to the output
at VDD/2, mean over a sweep, with the tap low level at V_lo (fast, 150 ps
edges) and at V_hi (slow, 300 ps edges) of the corner.

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| A fast / slow (ps) | 243.3 / 241.5 | 331.1 / 330.0 | 171.1 / 168.6 | 390.5 / 387.7 | 248.3 / 246.8 |
| A - B fast / slow (ps) | 0.46 / 0.77 | 0.72 / 1.29 | 0.36 / 0.46 | 0.13 / 0.17 | 1.87 / 2.55 |

Under kit mismatch (scratch runs of this circuit, A and B from the same
ideal taps, 8 fF load each, 30 fixed-seed samples, commit ea1ad80, not
repeated since): sigma of the A - B delay difference 4.2 to 5.6 ps at tt
over tap low levels 0.45 to 1.10 V, 6.1 ps at ss, 5.5 ps at ff. By group
(8 samples each): input pair 1.3 ps, NMOS sources 1.8 ps, PMOS sources
0.6 ps, transimpedance stage 1.3 ps, output inverters 1.7 ps. No single part
dominates. This is the budget's 5 ps at one sigma, and stays open
(d2s_ab_mismatch on the pending list).

At commit dc73cde the bbpd bench at ss over 30 samples (`signoff sim
signoff/dll.toml bbpd --corner ss --samples 30`) reads a sigma of the A - B
delay of 6.45 ps with fast taps and 7.27 ps with slow ones, against 2.5 ps
asked. By group (8 samples each, the other devices' mismatch switched off
in a scratch copy) the input pair gives 1.44 / 2.21 ps, the NMOS sources
3.40 / 3.79 ps, the PMOS sources 2.95 / 3.40 ps, the transimpedance stage
3.29 / 3.28 ps and the output inverters 1.30 / 1.42 ps. Larger sources and
a wider transimpedance stage made it worse, since they slowed the
current-limited ramp of z and t that the mismatch scales (14.7 and 17.4 ps,
scratch, 30 seeds). The runs are in "d2s_ab_mismatch and review_R16:
attempts".

Current: 0.16 mA at tt, 0.15 mA at ss, 0.18 mA at ff per biased converter
(scratch runs, commit ea1ad80).

## dll_bbpd

A symmetric arbiter on the outputs of converters A and B; late = 1 when the
feedback edge comes after the reference edge.

- A mutual-exclusion element of two cross-coupled NAND gates, drawn as one
  gate twice (request on the lower NMOS, cross-coupled input on the upper).
- A metastability filter: gr = 1 only when the reference has won by more
  than a PMOS threshold, gf likewise for the feedback; both stay 0 while the
  pair is metastable.
- A kit flip-flop takes gr on cap = AND(ref, fb) delayed by a kit delay
  buffer and an inverter, after the element has resolved and before either
  input falls. An element passes its grant to the input still high when the
  winner falls first, so a latch on gr and gf would flip at every falling
  edge near the null. A twin flip-flop on gf equalises the loads, and the
  AND is two half-size NAND gates with their inputs swapped, so ref and fb
  see the same load.
- late holds for a whole cycle; the logic reads it once a clk_ctl cycle.

Edges with no overlap (skew near T/2) make no capture edge, and late keeps
the previous decision: the detector is used near lock only.

### Bench `bbpd`

`signoff sim signoff/dll.toml bbpd --corner C` runs converters A and B, the
detector and a kit flip-flop clock pin on each converter output (the PFD's
load), biased with the corner's dll_bias output current. The taps are ideal
piecewise-linear sources shaped like the line's taps: each side between VDD
and a low level, rising in `edge` and falling in 0.7 x `edge`, with
raised-cosine edges of four points. A takes tap 0 inverted, B tap 4; tap 4
is shifted by a skew that changes cycle by cycle, measured from the inputs
(B's crossing less A's), so zero skew is a static phase error of zero.

Each tap condition is one transient: ten cycles at -12 ps while the
converters settle, then the skew rises from -12 to +12 ps in 1 ps steps.
The skew rises in small steps because a converter's delay depends on the
previous cycle's skew (by up to 6 ps after a 30 ps jump at tt), which a loop
near lock holds nearly constant. late is read 0.1 ns before the next
compared edge. The null is the 50 % point found by counting the zeros
(s_0 - h/2 + h x zeros), which is the middle of the bracket for a clean
step; where late does not change within +-12 ps, a second sweep from -100
to +100 ps in 4 ps steps gives it.

| Figure | Meaning |
|---|---|
| null_ps | largest magnitude of the null over the two tap conditions (row bb_null) |
| null_fast_ps, null_slow_ps | signed null: positive means late = 1 needs the feedback after the reference |
| mixed_fast_ps, mixed_slow_ps | width over which decisions are mixed (0 for a clean step) |
| d2s_a_*_ps, d2s_b_*_ps, d2s_ab_*_ps | rising delays of A and B and their difference |
| run_s | the bench's run time |

Figures, commit b56cae5 (the crossings with `--corner ss --at temp=-40` and
`--corner ff --at vdd=1.71 --at temp=125`; run_s on one core of this machine,
shared with other runs):

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| null_ps (row: 8 ps at most) | 1.5 | 2.5 | 0.5 | 1.5 | 2.5 |
| null fast / slow (ps) | 0.5 / 1.5 | 1.5 / 2.5 | 0.5 / 0.5 | 1.5 / 1.5 | 2.5 / 2.5 |
| mixed fast / slow (ps) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| run_s | 39 | 38 | 40 | 37 | 36 |

With ss devices and low R and C, and ff devices and high R and C (run
outside signoff, PFD, charge pump, filter and bias: Crossings), null_ps is
2.5 and 0.5 ps.

The arbiter alone has a nominal offset of 0.6 to 0.9 ps that stays on its fb
port when ref and fb are exchanged, and a sigma of 1.9 ps under kit mismatch
(scratch runs, commit ea1ad80, 20 samples).

Converter C and its clock load are not in this bench, since bb_null does not
depend on them; the fault "arbiter fed from converter C" would have to add C
and its load to the deck.

## dll_sampler

A StrongARM comparator with PMOS low-threshold inputs and an SR latch of kit
NAND gates: q = 1 when inp > inn at clk's rising edge, held until the next
edge. An NMOS-input version did not evaluate at a 0.45 V common mode; the
PMOS inputs resolve from 0 V up to about 1.2 V at ss. Each of on1 and on2
drives one kit inverter before the latch, because the latch's own inputs are
a load that depends on its state and biased a decision towards the stored
value.

Uses in the core, all clocked by converter C:

| Instance | inp | inn | q = 1 when |
|---|---|---|---|
| XsHi | vctrl | vhi | vctrl above V_hi (win_hi) |
| XsHm | vctrl | vhm | vctrl above V_hm, the drift-margin threshold (win_hm) |
| XsLo | vlo | vctrl | vctrl below V_lo (win_lo) |
| XsF1..3 | converter F1..F3 output | vhi | the tap is high at tap 0's edge (fl1..fl3) |

Decision time (clock edge to the winning output at VDD/2, +-2 mV input,
scratch, commit ea1ad80): 440 to 710 ps at tt, 500 to 850 ps at ss and 360
to 490 ps at ff over common modes 0.45 to 1.2 V; converter C's output is
high for about 1.3 ns, so every window decision resolves.

### Window samplers' offset

`signoff sim signoff/dll.toml sampler --corner C [--samples 20]` runs dll_bias
and the three window samplers as the core connects them, clocked at 400 MHz
by a kit inverter, each q loading a kit flip-flop's data pin. Each sampler's
vctrl input is its threshold's unclocked value plus a staircase from -60 to
+60 mV and back in 2 mV steps that moves while the clock is low, so the
samplers' kickback on the thresholds counts in the offset. The offset is the
mean of the switching points on the way up and on the way down, as a
departure of vctrl from the threshold's unclocked value (for XsLo, the
vctrl at which win_lo falls). hm_margin_mv is the distance between the
switching points of XsHi and XsHm.

The nominal run shows that win_hm and win_hi switch at their thresholds
(sampler bench at tt, commit b56cae5; the two passives cases run outside
signoff at commit b56cae5):

| | tt | ss, low R and C | ff, high R and C |
|---|---|---|---|
| V_hi, V_hm, V_lo (V) | 1.1064, 1.0218, 0.7878 | 1.0810, 0.9919, 0.7025 | 1.1691, 1.0840, 0.8782 |
| hi / hm / lo offset (mV) | +1 / +1 / -4 | +1 / +1 / -6 | 0 / +1 / -3 |
| hm_margin_mv | 84.6 | 89.0 | 84.0 |
| run_s | 25 | 26 | 43 |

Mismatch, 20 fixed-seed samples a corner (`--samples 20`), at commit
2b485ae and, for ss at -40 C and the last samples of ff at 1.71 V and
125 C, at commit 48c2863, which only adds the late read described below:
sigma of the offset, the largest magnitude in brackets, all in mV.

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| XsHi | 9.1 (21) | 9.0 (21) | 9.0 (21) | 10.5 (23) | 9.1 (24) |
| XsHm | 11.7 (21) | 11.8 (21) | 11.4 (20) | 12.3 (23) | 12.2 (27) |
| XsLo | 12.2 (33) | 13.2 (35) | 11.8 (29) | 14.7 (43) | 12.7 (31) |
| hm_margin_mv, least of 20 | 28.0 | 33.2 | 31.5 | 0.5 | 55.8 |
| hm_margin_mv, sigma | 23.4 | 23.1 | 21.8 | 26.9 | 19.8 |

Three sigma of the offset, the worst over the corners and crossings, is
44 mV at V_lo (ss, -40 C) and 32 mV at V_hi (ss, -40 C). These are the
window's narrowing at each end for the line bench, and the widening by which
the pump bench judges its trim and clamp (45 and 32 mV).

At ss, -40 C a decision with about 1 mV of input can leave the StrongARM
undecided through its whole evaluation phase, and the SR latch then
resolves late in the reset phase: in one sample of the first run the V_hi
sampler's latch was still at 0.97 V 0.9 T after the edge and resolved just
before the next one. The bench reads such a decision again 0.995 T after its
edge and counts it (late_reads: 0 or 1 a sample at ss, -40 C); the logic
takes the samplers' outputs through its own input register.

The drift margin between win_hm and win_hi is 84 mV nominal at tt and 71
mV at ss, -40 C, so under mismatch it is 2.6 sigma at that crossing (one of
20 samples came within 0.5 mV) and over 3.5 sigma at the corners. A sample
with no margin steps up at V_hi, as the search did before V_hm existed.

The thresholds themselves move under mismatch: sigma of V_hi 19 mV, V_hm
15 mV, V_lo 16 mV at tt (the replica devices and their mirrors). These move
the window as a whole, not the samplers' decision about it.

