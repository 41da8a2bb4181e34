# Converters, bang-bang detector and samplers (helper "conv")

Blocks: `blocks/dll_d2s.spice`, `blocks/dll_bbpd.spice`,
`blocks/dll_sampler.spice`. Bench: `benches/bbpd.py` with `benches/bbpd.cir`
(signoff bench `bbpd`, row `bb_null`). Scratch runs were plain ngspice decks
in a scratch folder with the corner headers `/tmp/dllhdr/{tt,ss,ff}.spice`
(the same kit files that signoff's header includes), one thread a run; the
mismatch runs set `MC_MM_SWITCH=1` in that header and `.option seed=N`,
N = 1..samples. Every figure below names its run; dates are 2026-12-21.

## dll_d2s: differential to CMOS converter

Ports `inp inn out ibias VDD VSS`; out rises when inp rises through inn.

### What it has to do

Taps swing between VDD and vctrl (0.45 to 1.1 V): common mode 1.0 to 1.5 V,
high level VDD. A and B must match in delay (SPE budget: 5 ps for A/B
mismatch), and the delay should not move with the tap common mode.

Two facts of the kit decide the circuit:

- An NMOS pair is the only input that works over the whole common-mode range,
  and with one input at VDD its common source sits at VDD - Vgs (about
  1.05 V): no node that the pair drives can reach ground, so its current has
  to be carried down by PMOS devices (a mirror or a folded cascode).
- Short devices match badly in this kit. From the kit's mismatch parameters
  (`sw_mm_vth0_*` and the geometry factors of `delvto` in `models_fet.spice`):
  sigma Vt is about 20 mV for an nfet w=1 l=0.15, 20 mV for a pfet w=2
  l=0.15, 56 mV for a minimum nfet (w=0.42 l=0.15), 2 to 3 mV for w=2..8
  l=2 devices. A current that charges a node rail to rail through a short
  mirror is therefore uncertain by 10 to 25 %, and so is the time the node
  takes.

### Circuit (final)

Folded, with every timing current from a DC source (long devices whose gates
sit at fixed bias):

- NMOS pair XM1/XM2 (w=4 l=0.15), tail It = 30 uA.
- Each drain (x, x2) has a PMOS source IF = 40 uA (pfet l=2) and a
  low-threshold PMOS cascode (gate vc about 0.65 V): x stays near 1.4 V and
  moves only about 0.25 V, since IF > It keeps the cascode on.
- x's cascode feeds z; an NMOS sink IS = 25 uA = IF - It/2 takes the rest, so
  the net current into z goes from +15 to -15 uA and crosses zero when the
  pair is balanced. x2's cascode goes to VSS: it is there so that inp and
  inn load the tap equally.
- z is the input of a transimpedance stage (inverter with a transmission-gate
  feedback): z stays near the inverter's threshold, and the current step
  becomes a swing at t. The inverter's own threshold does not move the zero
  crossing. A footer (XTF, from ibias) caps the stage's current at ff and turns
  it off when ibias is tied to VSS.
- Two inverters (the first sized as the TIA's inverter, the second w=2/4)
  drive out.

Sources are long: NMOS l=4, PMOS l=2. At a given current a source's
current matching goes as 1/l (sigma I / I = (gm/I) sigma Vt, with Vov growing
as the square root of l/w and sigma Vt falling as 1/sqrt(w l)); going from
l=2 to l=4 on the NMOS sources took the A-B sigma from 5.4 to 4.6 ps at tt
and from 7.5 to 6.1 ps at ss (30 samples each), for 14 ps more delay.

Current 0.16 mA at tt, 0.15 mA at ss, 0.18 mA at ff (scratch runs below): a
little over the 0.15 mA of the architecture's table (the inn side's source,
added for equal tap load, costs 0.04 mA).

The bias nodes are slow (about 1.6 pF of gate on ibias and 0.8 pF on pb,
estimated from the gate areas, each driven by a 10 uA diode): from a start
with both inputs low the delay takes about 15 cycles (37 ns) to settle
(scratch, ss, low level 0.45 V: 234 ps in the first cycle, 323 ps from the
fifteenth). In the loop the converters run continuously; the
bench starts its inputs in a consistent state and reads A and B together.

### Figures

Scratch runs of one converter driving a kit dfrtp clock pin plus 5 fF
(2026-12-21, final block): inputs are ideal raised-cosine taps at 400 MHz
(rising 10-90 % time `edge`, falling 0.7 x edge), rising delay from the input
crossing to out at VDD/2, six cycles from a start with both inputs low (so
the delays still include part of the bias settling described above), current
averaged over the last five.

| corner | low 0.45 V, 150 ps | low 0.80 V, 200 ps | low 1.10 V, 300 ps | current |
|---|---|---|---|---|
| tt | 240.6 ps | 238.7 ps | 241.2 ps | 0.158 to 0.165 mA |
| ss | 307.8 ps | 309.3 ps | 318.7 ps | 0.153 to 0.160 mA |
| ff | 182.3 ps | 176.5 ps | 173.2 ps | 0.179 to 0.186 mA |

Over the whole range of tap levels (common mode 1.125 to 1.45 V at tt) and
edges the delay moves by 2.5 ps at tt, 11 ps at ss, 9 ps at ff. A and B see
the same tap shapes at lock, so only their difference matters for the null.
The falling delay (not used by the PFD or the detector) is 320 to 430 ps, so
out is high for about 90 ps more than half a cycle.

Input load (scratch AC run at 100 MHz, tt, final block): 4.00 fF on inp and
4.09 fF on inn at the crossing (both inputs at 1.3 V), 2.21 and 2.24 fF with
that input high; with ibias tied to VSS (the level's dummies): 2.75 fF on inp,
4.31 fF on inn at the crossing. An unbiased converter is therefore not the same load as a biased
one; see "Outside my files".

Converter C's load in the core: the divider's input inverter (w=0.84/1.68,
about 3.5 fF), five sampler clock inputs (a kit inv_2 each; 3.2 to 3.8 fF
small-signal, scratch AC run at tt with clk at either rail) and about 100 um
of wire (20 fF): about 45 fF. The output stage (w=2/4) drives it with 51 ps
more delay than A at tt (bench `bbpd`: C 300.5 ps, A 249.7 ps), 58 ps at ss,
44 ps at ff. No buffer is needed for function: the false-lock samplers take
F's outputs 44 to 58 ps later in the tap's phase than a matched clock would,
inside the T/8 (312 ps at 400 MHz) between tap 0's edge and tap 1's.

Mismatch (scratch, final block, A and B from the same ideal taps, 8 fF
load each, kit mismatch on, 30 samples each): sigma of the A-B delay
difference

| corner | tap low level, edge | sigma | largest |
|---|---|---|---|
| tt | 0.45 V, 150 ps | 4.21 ps | 9.2 ps |
| tt | 0.80 V, 200 ps | 4.58 ps | 9.8 ps |
| tt | 1.10 V, 300 ps | 5.56 ps | 10.9 ps |
| ss | 0.80 V, 200 ps | 6.14 ps | 14.3 ps |
| ff | 0.80 V, 200 ps | 5.52 ps | 11.8 ps |

This is about the budget's 5 ps at one sigma, not at three: it is open (see
the end). By groups (scratch, an earlier version of the same circuit, 8
samples a group, the other devices' mismatch off): input pair 1.3 ps, NMOS
sources 1.8 ps, PMOS sources 0.6 ps, transimpedance stage 1.3 ps, output
inverters 1.7 ps. No single part dominates; a large cut needs more current
(faster nodes) or an exchange of A and B in operation.

## dll_bbpd: bang-bang detector

Ports `ref fb late VDD VSS`; late = 1 when fb's edge comes after ref's.

- A mutual-exclusion element: two cross-coupled NAND gates drawn as one
  gate twice (request on the lower NMOS, cross input on the upper).
- A metastability filter (PMOS with its source on the other output): gr = 1
  only when ref has won by more than a PMOS threshold, gf likewise; both 0
  while the pair is metastable.
- A capture flip-flop (kit dfxtp) takes gr on cap = AND(ref, fb) delayed by
  a kit delay buffer and an inverter: cap rises 226 ps after the later input
  at tt, 302 ps at ss, 174 ps at ff (scratch run, ideal 80 ps edges, 5 ps
  skew; the mutex's n1 fell 42 ps after the later input at tt): after the
  mutex's resolution, before the inputs fall. A mutex passes its
  grant to the input still high when the winner falls first, so an SR latch
  on gr/gf would flip at every falling edge near the null; sampling while
  both inputs are high avoids it. A twin flip-flop on gf gives gr and gf the
  same load. AND(ref, fb) is two half-size NAND gates in parallel with their
  inputs swapped, so ref and fb see the same load.
- late holds for a whole cycle (until the next capture).

Arbiter alone (scratch, ideal CMOS edges of 80 ps 10-90 %, 400 MHz, tt):
nominal null 0.85 ps; under kit mismatch (20 samples) mean 0.49 ps, sigma
1.88 ps, largest 3.95 ps. The nominal offset of 0.6 to 0.9 ps is in the block
or the simulation, not in the converters: with ref and fb exchanged at the
block's ports it stays on the fb port (a scratch run: the step moves from
+0.9 to -0.7 ps in source terms), and the bench finds the same 0.6 to 0.9 ps
with A and B in front.

## dll_sampler: StrongARM with SR latch

Ports `clk inp inn q VDD VSS`; q = 1 when inp > inn at clk's rising edge, held
until the next edge.

PMOS (low threshold) input StrongARM: clk low resets the internal nodes to
VSS; clk high evaluates. A local kit inverter makes clkb. The outputs on1/on2
drive one kit inverter each (a state-free load), then an SR latch of kit NAND
gates.

Decision time (clock edge to the winning output at VDD/2), scratch, +-2 mV
input, 400 MHz clock:

| corner | 0.45 V | 0.80 V | 1.15 V | 1.20 V |
|---|---|---|---|---|
| tt | 454 ps | 438 ps | 614 ps | 708 ps |
| ss | 508 ps | 498 ps | 736 ps | 854 ps |
| ff | 384 ps | 360 ps | 440 ps | 486 ps |

Every decision was right (two cycles each sign). The clock from C is high for
more than half a cycle (1.25 ns at 400 MHz), so the window's range (0.45 to
1.15 V) resolves at every corner; above 1.2 V at ss the decision slows
further.

False-lock use (CMOS level against vhi): 0 V and VDD against 1.0 and 1.15 V
are right at every corner, within 176 to 474 ps.

Input-referred offset (scratch, final block, tt, kit mismatch on, 20 samples;
for each sample a differential ramp of +-60 mV over 60 clock cycles at 400
MHz, up and down; offset = mean of the two thresholds, resolution 2 mV):

| common mode | mean | sigma | largest | hysteresis |
|---|---|---|---|---|
| 0.5 V (the vlo sampler) | -3.8 mV | 14.3 mV | 28 mV | 2 mV at most (one ramp step) |
| 1.1 V (the vhi sampler) | -5.1 mV | 9.1 mV | 26 mV | 2 mV at most |

For the line bench: narrow the window by 3 sigma, 43 mV at V_lo and 27 mV at
V_hi (tt figures; the mismatch run was not repeated at ss and ff).

## Bench `bbpd`

`cd /work/main && signoff sim signoff/dll.toml bbpd --corner CORNER`

What it runs: d2s A, B and C, dll_bbpd on A and B, a kit dfrtp clock pin on
A and on B (the PFD's load), C with the divider, five samplers and 20 fF of
wire. The taps are ideal piecewise-linear sources shaped like the line's
taps (not the line): raised-cosine edges, rising 10-90 % time `edge`, falling
0.7 x edge, each side between VDD and a low level; B's input has the shape of
A's (tap 4 inverted of an ideal line), shifted by a skew that changes cycle by
cycle. Two tap conditions a corner: "fast" (low level 0.45 V, 150 ps edges)
and "slow" (1.10 V, 300 ps edges), 400 MHz. Skew is measured from the inputs
(B's differential crossing less A's); zero skew is SPE = 0. late is read once
a cycle. Three runs a condition: coarse (0, +-5, +-10, +-20, +-60 ps; late
must be monotonic in skew, and a null beyond +-60 ps voids the run), fine (1
ps steps from 1 ps below to 1 ps above the coarse bracket, up then down),
finest (0.25 ps steps over +-1 ps about the fine result). The transient is
noiseless, so late is a step in skew up to the simulation's scatter (a few
tenths of a ps from run to run); at the fine and finest levels the 50 % point
is interpolated by counting the zeros (the middle of the bracket for a clean
step). Steps: trap, 1 ps step, 20 ps largest step (125 points a cycle at
least).

Figures (final blocks, 2026-12-21, `signoff sim signoff/dll.toml bbpd
--corner CORNER`; delays in ps; run times with a load average of 7 to 8 on
the 8 cores, from other helpers' runs):

| corner | null_ps | null fast / slow | hyst fast / slow | A fast / slow | B fast / slow | A-B fast / slow | C fast / slow | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.625 | 0.625 / 0.625 | 0 / 0 | 249.67 / 241.94 | 249.65 / 241.90 | 0.021 / 0.040 | 300.45 / 293.02 | 367 s |
| ss | 0.875 | 0.875 / 0.875 | 0 / 1 | 321.32 / 319.49 | 321.37 / 319.44 | -0.051 / 0.057 | 379.14 / 377.51 | 364 s |
| ff | 0.625 | 0.625 / 0.625 | 0 / 0 | 188.06 / 171.86 | 188.05 / 171.88 | 0.009 / -0.019 | 232.41 / 216.43 | 525 s |

Row bb_null (<= 8 ps) is met on the schematic at every corner. The null is
positive: late = 1 needs fb 0.6 to 0.9 ps after ref (the arbiter's own
offset, above). The 1 ps "hysteresis" at ss is the run-to-run scatter of the
simulation at the 1 ps step. At ff the finest sweeps were a clean step
(0 up to 0.50 ps, 1 from 0.75 ps, both conditions; the run's summary.txt); at
tt and ss the next run emptied the folder before the summary was copied, and
the figures are those of a clean step at the 0.25 ps grid. Per-cycle A-B
differences stayed within -1.01 to 0.94 ps at ff (its summary), after the
coarse sweep's 40 ps jumps of B's skew too.

The fault "arbiter fed from d2s C instead of A" is one line of the deck
(`Xbb refc fbc late` -> `Xbb clkc fbc late`); C's delay is 44 to 58 ps
longer than B's, so the null moves by about that much.

## Design failures

1. `mult=` does not multiply. The kit's fet subcircuits take `mult` only in
   their mismatch formula; the device inside gets no `m`. A first converter
   with `mult=4` tails drew a quarter of its current (scratch .op: 10 uA in a
   `mult=4` mirror of 10 uA). Fix: `mult=N m=N` on every multiplied device
   (my blocks use widths instead, with mult=1 m=1).
2. Symmetric OTA converter (NMOS pair, PMOS diode loads, PMOS and NMOS
   mirrors to a push-pull node, two inverters): 190 ps at tt, 0.11 mA, but
   17 ps sigma of the A-B delay difference (scratch mismatch run, 20
   samples). Cause: the output node swings rail to rail on short-mirror
   currents (10 to 25 % uncertain); by group, the NMOS mirror gave 14 ps, the
   PMOS mirrors 8 ps, the inverters 6 ps. Mirrors twice as long were slower
   and no better (19 ps). Fix: fold with DC sources (failure 3 on the way).
3. Other mirror-based converters (two-stage with a 5-transistor second stage,
   cross-coupled loads, one mirror into a DC sink with a transimpedance stage,
   a self-biased complementary amplifier): 11 to 34 ps sigma (scratch, 10
   samples each). Cross-coupled loads added hysteresis. The folded design
   came to 5.7 ps, then: its PMOS sources were low-threshold devices (kit
   mismatch coefficient 10.9 mV um against 5.9 for pfet_01v8): regular pfet
   l=2, 4.2 ps. A source smaller than the tail (40 < 41 uA) let x collapse
   to the tail node when the pair switched fully (scratch .op: x at 0.24 V),
   so the falling edge took 400 ps: the tail went to 30 uA.
4. The long regular pfet is nearly off at the gate voltages a diode gives:
   at Vsg = 0.8 V, w=1 passes 4.7 uA at l=0.15, 0.14 uA at l=0.3, 0.03 uA at
   l=0.5 (tt, scratch .op). PMOS diodes at l=0.3 put the pair's drains below
   its sources. Fix: short pfets where a PMOS must conduct at a diode's
   voltage, long pfets only as sources with a high Vsg.
5. Converter inputs loaded unequally: with the inn side's drain on VDD, inp
   loaded the tap with 4.3 fF and inn with 3.2 fF at the crossing (Miller
   effect of x). Taps 0 and 4 would have had unequal p/n loads. Fix: the same
   source and cascode on x2 (4.05 and 4.13 fF), 0.04 mA more.
6. NMOS-input StrongARM sampler (first version, low-threshold input pair):
   it did not evaluate at all at a 0.45 V common mode (the internal nodes
   stayed at VDD for three cycles, tt, ss and ff). Fix: PMOS (low threshold)
   input: resolves from 0 V to 1.2 V common mode at ss.
7. Sampler offset 25 mV sigma at a 0.5 V common mode (scratch, tt, 30
   samples; 9.1 mV at 1.1 V). Cause: at a low common mode the PMOS pair has a
   large overdrive and little gain, and the minimum latch devices (sigma Vt
   35 to 45 mV) dominate. Fix: a narrower clocked tail (w=6 to 1.5) and
   latch devices twice as wide: 12.7 mV at 0.5 V, 8.0 mV at 1.1 V (20
   samples, up ramp only). On the slow ramp one sample of the first run and
   two of the second changed their decision back after the first change; a load on on1/on2 that depends on the
   stored state (the latch's NOR inputs) was the suspected cause. Fix: an
   inverter on each of on1/on2 before the latch (final block): in the final
   run no sample changed back and up and down thresholds differed by one
   ramp step at most. The mean offset of -4 to -5 mV stayed (1.2 and 2.5
   standard errors from zero over 20 samples; not explained).
   A scratch offset run once went without the single-thread start-up file
   (a new folder) and gave one sample with a 32 mV up/down difference; the
   same seeds single-threaded gave none (the final table).
8. Bench run time: the first bbpd bench (10 ps coarse steps over +-100 ps,
   0.1 ps finest, 4 ps largest step) took 761 s at tt. Fewer cycles (coarse
   points at 0, 5, 10, 20, 60 ps) and a 20 ps largest step: 177 s at tt with
   one other run of mine beside it; the null moved by 0.1 to 0.25 ps.
9. The bench voided its run at ss: the finest sweep (0.2 ps steps inside the
   fine bracket 1 to 2 ps) found late = 1 at every skew, though the fine run
   had late = 0 at 1.0 ps. Cause: near the step the decision scatters by a
   few tenths of a ps from run to run (different time steps). Fix: the fine
   sweep starts 1 ps below the coarse bracket, the finest sweep covers +-1 ps
   about the fine result, and the 50 % point is interpolated by counting the
   zeros (it needs only 0 at the lowest and 1 at the highest skew).
10. The final runs took 364 to 525 s a corner, against the brief's "a couple
   of minutes": the machine's other runs held a load average of 7 to 8. Not
   fixed: the remaining cycles are 43 a tap condition (3 warm-up, 9 coarse,
   16 fine up and down, 9 finest, plus 3 warm-up for each of the last two
   runs); dropping the down sweep would save about a fifth.

## Outside my files

- tool-notes / all helpers: `mult=N` alone does not multiply a kit fet
  (failure 1); write `mult=N m=N`.
- levels/dll_core.spice: the dummies `XdX1..XdX4` (dll_d2s with ibias on
  VSS) load a tap with 2.7 fF (p) and 4.3 fF (n) at the crossing, against
  4.05 and 4.13 fF for a biased converter; tap 0 carries two biased
  converters (A, C), taps 1 to 4 one biased and one unbiased. If the tap
  loads must be equal to better than about 1.5 fF, the dummies need bias (10
  uA each from dll_bias, 0.16 mA each) or another load element.
- SPE budget (architecture, "converter A/B mismatch 5 ps"): the converters'
  random A-B delay difference has a sigma of 4.2 to 5.6 ps at tt, 6.1 ps at
  ss, 5.5 ps at ff (30 samples each), plus the arbiter's own 1.9 ps sigma.
  The nominal rows (bb_null, spe) do not see it. Open; options, not mine to
  choose: swap A and B (and the arbiter's inputs) every other decision
  period in the logic and average, which cancels both; or give the
  converters about twice the current.
- Faults: the deck has converter C with its real load, so the fault
  "arbiter fed from d2s C instead of A" is the one-line patch `Xbb refc fbc
  late` -> `Xbb clkc fbc late` in benches/bbpd.cir; C is 44 to 58 ps slower
  than B, so the null moves by about that much (not run).
- Power: 0.16 mA a converter at tt (six biased: 0.95 mA, 1.7 mW), against
  0.15 mA in the architecture's table.
- The sampler's inputs: vlo and vhi (dll_bias) see the StrongARM's kickback
  at each clock edge; their source impedance is the bias helper's to check.
