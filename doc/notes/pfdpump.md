# PFD, charge pump, filter and bias (dll_pfd, dll_pump, dll_filter, dll_bias)

## dll_pfd

Two kit flip-flops with D tied high: XFU, clocked by fb, gives up and XFD,
clocked by ref, gives dn. Both are reset by rb = NOT((qu AND qd) OR armb), a
single a21oi gate. The reset path (the gate and the flop's own reset to Q)
is the delay that lets both outputs reach the rails before they clear, so
no delay cell is added: the overlap of up and dn at zero phase error (the
reset pulse t_reset) is 184 ps at ff, 258 ps at tt and 335 to 373 ps at ss.
The trim's step is 2 % of t_reset, so the pulse is kept as short as the kit
flops allow while it stays above 150 ps at ff.

Outputs: Q and Q_N of each flop through a clkinv_1 and a clkinv_2, two
stages on every path, into the pump's drivers.

Arming (review R1). rst resets two negative-edge flops clocked by fb, whose
output holds the core reset until the second falling feedback edge after rst
falls; the second flop keeps a late arm out of the first flop's recovery
window. After the arming edge the next rising feedback edge is half a period
away, so the first pair compared is the nearest pair: feedback early by 0 to
T/2 is compared feedback edge first and raises vctrl, feedback late by less
than T/2 less the arming delay (fb falling to rb rising, 263 to 448 ps) is
compared reference edge first and lowers vctrl. Out of hold the line is at
its minimum delay and the feedback leads, so the first edge compared there
is a feedback edge. Arming on rising feedback edges pairs the arming edge
with the next reference edge and cannot lower vctrl for late feedback.

Input loads: ref and fb each drive three flop-clock-sized pins (ref: the dn
flop and two buf_2 dummies; fb: the up flop and the two arming flops), so
converters A and B see equal loads.

## dll_pump

Current steering: a 100 uA NMOS down source (ten w16/l4 on the 10 uA diode)
and an up source of 36 + code PMOS units of 2 uA (w2/l1 on pb). Each
source's drain (nu, nd) is switched between vctrl and vbuf by low-threshold
transmission gates (n w4, p w8, l 0.35); vbuf is a copy of vctrl held by a
unity-gain buffer, so a source's drain stays at about the same voltage in
both states.

Drivers: one gate each, the same for up and dn (NOR2 and NAND2 x4), so up
and down pulses reach their switches through identical paths. The up NOR
and NAND also take the clamp's `over`.

Trim: 36 units always on nu and binary groups of 1, 2, 4, 8 and 16 units,
each always conducting, steered by t0..t4 to nu or to vbuf through
transmission gates scaled with the group's current. Steering the drains and
not the gates leaves pb undisturbed when the code changes (switching the
groups' gates put 0.3 pC into pb and the up current fell by 70 % for 20 ns).
Code 16 runs about 2 % above Idn at mid-window: one unit more than a DC match
needs, which centres the PFD and pump offset over the corners and crossings
(below).

Buffer: two five-transistor OTAs, one NMOS-input and one PMOS-input (LVT
pairs, 50 uA tails), with their output currents summed on vbuf and a 1 pF MIM
from vbuf to VDD as the dominant pole. vbuf's idle load is about zero at
every code: 134 uA of up units in, Idn and a 30 uA sink out.

Clamp: a differential pair (LVT NMOS, w4/l1, 20 uA tail, LVT PMOS mirror)
compares vctrl with vclamp from dll_bias; above vclamp `over` steers the up
current to vbuf whatever up says, while the down current still acts. It
draws no current from vctrl. vclamp comes from the same load replica as
V_hi (dll_bias, below), so the margin between them holds at every corner
and crossing.

Hold: while hold is set the buffer's input is switched from vctrl to vhold
and vbuf drives vctrl through the hold gate (n w4, p w8). vhold alone sinks
only 20 uA and the 3 pF filter would pull it up: with vctrl tied to vhold
directly, vctrl took over 150 ns to come within 50 mV of V_hold at tt.

## dll_filter

One cap_mim_m3_1, w = l = 38.58 um, top plate on vctrl, bottom plate on VDD,
so vctrl follows supply ripple above the loop bandwidth (review R5). The
kit's model is area only, C = ca (w + dw)(l + dw) with ca = 2.0 fF/um2 and
dw = 0.15 um: 1500 um2, 3.00 pF nominal, 3.35 pF with the high capacitor
corner and 2.67 pF with the low one. The model takes no `mf` multiplier.

## dll_bias

A beta multiplier in weak inversion sets the reference: XN1 and XN2 (eight
times XN1 at the same current) differ in Vgs by n UT ln 8 across a triode
NMOS (gate on VDD) standing in for a resistor, under a PMOS mirror, with a
start-up. The current moves less than a strong-inversion multiplier's: 7.9 uA
at ss, 10.0 uA at tt, 13.2 uA at ff. PMOS mirrors of the reference source
10 uA into each block's ibias.

Thresholds come from a load replica: each is the drain of a diode-connected
LVT PMOS of the load's length (l 0.35), fed by an NMOS mirror of the
reference, so V = VDD - |Vtp| - Vov at a fixed current density, referred to
VDD (review R5), with a 0.2 pF MIM to VDD. V_hi, V_hm and vclamp also take
the cold boost (below).

| Output | Replica | Current | Vov against V_hi's |
|---|---|---|---|
| vhold | w 0.42 | 2 x ref | about 2 x |
| vlo | w 0.42 | 1.5 x ref | about 1.8 x |
| vhm | 2 x w 1 | 3 x ref + XZM | about 1.2 x (1.11 x at ss, 1.71 V, -40 C) |
| vhi | w 1 | 1 x ref + XZH | 1 |
| vclamp | 4 x w 1 | 2.5 x ref + XZC | about 0.8 x |

V_hm and vclamp use fingers of V_hi's width, so the width effect is the same
and their distance from V_hi follows V_hi's own overdrive.

### Cold boost

The loop's bandwidth, Icp / (4 pi C Vov), is largest at V_hi, and with a
fixed current density V_hi's overdrive goes as the square root of the
reference over the load's mobility. In the cold the mobility rises faster
than the weak-inversion reference does, and at ss, 1.71 V, -40 C V_hi sat at
an overdrive of 0.30 V, where the model bench gave 23.0 MHz against the 20 MHz
limit (commit dbe2899). So V_hi, V_hm and vclamp sink a boost current as well
as the reference, and only the slow, cold, low-supply corner turns it on.
XB, four long standard PMOS units with their gates on VSS, carries 1.24 to
1.34 times four references at the corners and 0.82 times at ss, 1.71 V,
-40 C, where the standard PMOS's threshold is high and its gate drive short.
Its current leaves nz through the mirror XBD and XBZ, and XOZ brings four
references in. XZD takes what is left: 7.2 uA at that crossing, and nothing
at the corners, where nz falls and XZD is off. XZH, XZC and XZM (w 2 units
against XZD's w 8) return it to the thresholds.

The boost is a small difference of two currents, so its mismatch is
amplified. A first version subtracted one reference through a mirror of the
weak-inversion reference device, and V_hi's sigma at ss, 1.71 V, -40 C was
47 mV (sampler bench, 20 samples, commit 006d6fa). One reference compared in
long strong-inversion mirrors gave 35 mV (commit a4c609d), and four
references' worth of current and area 34 mV (commit e6f94ee, the present
design), so the comparison's own devices are not the main part. The spread
of the reference that XOZ copies and XB does not follow is a likely one; it
was not separated. Without the boost the same run gives 21 mV (commit
dbe2899).

The window must still hold a lock point at every reference. The search
accepts a band only with its lock point between V_lo and V_hm, and at ss,
1.71 V, -40 C the lock points of neighbouring bands lie up to 52 mV apart
(400 MHz), so V_lo to V_hm must exceed that by the two samplers' offsets.
V_lo stays on the reference: one unit of its mirror on the boost lowered it
to 0.525 V, where the pfd bench gave a PFD and pump offset of -33.5 ps
(commit 44d9bf0), over the 30 ps that the trim's reach allows for. V_hm takes
a smaller share of the boost than its 3 x the reference would give, so at
that crossing it sits 50 mV under V_hi (1.11 x V_hi's overdrive, against
1.2 x at the corners), and the window V_lo to V_hm is 105 mV. With the full
share it was 79 mV at V_hi 0.740 V. The drift margin can be smaller there
because a chip locked at -40 C can only warm, and the line then slows
(its delay rises about 0.11 % per degree in the model's fit), which moves
the lock point down, away from V_hi.

Other gains, from the model bench at ss, 1.71 V, -40 C: V_hi 0.755 V gave
17.8 MHz (commit 3f429ac) and 0.740 V gave 16.9 MHz (commit 006d6fa). At
V_hi 0.722 V the largest bandwidth no longer falls near V_hi but at band 3's
lock point at 300 MHz (0.718 V), so a lower V_hi gains little while the
window keeps shrinking.

Model bench (`signoff sim signoff/dll.toml model`, rows lock_time,
loop_bandwidth, trim_headroom and lock_hold), before the boost at commit
dbe2899 and with it at commit e6f94ee:

| | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| bw_max_mhz, before / with the boost | 12.5 / 12.5 | 7.5 / 7.5 | 18.9 / 18.9 | 23.0 / 16.7 | not run / 7.8 |
| lock_time_us, with the boost | 3.89 | 3.52 | 4.45 | 4.05 (3.41 before) | 4.67 |
| trim_margin_codes, with the boost | 15 | 14 | 15 | 11 (15 before) | 14 |
| lol_events, with the boost | 0 | 0 | 0 | 0 | 0 |
| run_s, with the boost | 53 | 52 | 62 | 143 | 59 |

At ss, 1.71 V, -40 C the largest bandwidth now falls at 300 MHz in band 3
at 0.718 V (the run took 143 s on a loaded machine, 78 s of CPU). The ff
corner (1.89 V, -40 C) keeps 18.9 MHz, since the boost is off there.

The point where the boost turns on lies between the corners and the cold
crossing, so conditions between them see part of it. At tt, 1.8 V, -40 C
(the pump bench's cold rows run at tt, commit e6f94ee) V_hi is 0.977 V and
the clamp margin 83.0 mV. No bench was run at ss, 1.89 V, -40 C.

### Clamp margin

The clamp must let the up current flow up to V_hi plus the window
samplers' offset, so that the loop never parks where win_hi reads inside the
window while the pump can no longer raise vctrl, and it must keep vctrl
where the cells still pass edges. At 0.8 x V_hi's overdrive it sits 81 to
97 mV above V_hi (pump bench, clamp_margin_mv, below), against three sigma
of the V_hi sampler's offset, 32 mV at worst (ss, -40 C). Under mismatch the
replica devices (XTH 18 mV sigma, XTC 9 mV, from the kit's mismatch
coefficients) and the comparator's pair and mirror (about 4 mV, estimated
the same way, not simulated) add to the sampler's 9 to 10.5 mV: about 23 mV
sigma in all, so the margin is 4.2 sigma at ss, -40 C and 3.5 at tt. The
boost's own mismatch moves V_hi and vclamp together and is left out of that
figure.

### Drift margin (review R12)

In ACQUIRE the search steps up when vctrl is above V_hm, not V_hi, so a band
is accepted only with its lock point at least the drift margin inside V_hi,
and a chip that cools after lock keeps lock (a faster line raises vctrl).
V_hm at 1.2 x V_hi's overdrive sits 85 to 96 mV below V_hi at the corners
and the hot crossing, and 49.9 mV below at ss, 1.71 V, -40 C, where it takes
only part of the cold boost (above). The figures are the sampler bench's
nominal switching points, hm_margin_mv at commit e6f94ee: 84.6 mV at tt,
90.0 at ss, 85.0 at ff, 49.9 at ss, -40 C and 96.1 at ff, 1.71 V, 125 C.
With the cell delay about inversely proportional to the load's overdrive,
that is a drift of about 17 % of the delay at V_hi, or about 38 % of a
band's span from V_lo to V_hi at tt (the span is 0.44 of the delay at V_hi
for Vov from 0.40 to 0.72 V). Adjacent bands overlap by far more than that:
band b at V_hi is slower than band b + 1 at V_lo by 85 to 92 % of a band's
span at tt (Delay line: design notes, the line bench's band delays at 200
MHz), so a lock point that the step-up moves to band b + 1 lies well inside
that band's window. The margin must also exceed the two samplers' offsets
together: three sigma of their difference is 44 mV at tt. Under mismatch the
distance between the two switching points has a sigma of 20 to 27 mV (the
thresholds' replica devices and the samplers), so the margin was 2.6 sigma
at ss, -40 C before the cold boost (71 mV, one of 20 samples within 0.5 mV).
With the boost the 20 samples there give 18.6 to 119.5 mV (sigma 27.9 mV,
commit e6f94ee), and it is over 3.5 sigma at the corners (Converters,
bang-bang detector and samplers: window samplers' offset).

### Thresholds at the corners and crossings

Thresholds, and overdrive against a load finger's model vth at the
threshold (scratch operating points of dll_bias, each ib output into an NMOS
diode as in the line bench's bias deck), before the boost (commit dbe2899)
and with it (commit e6f94ee). The corners are tt (1.8 V, 25 C), ss (1.71 V,
125 C) and ff (1.89 V, -40 C). The pump, sampler and pfd benches read the
same values at their corners.

| | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| V_hold (V), both | 0.691 | 0.597 | 0.783 | 0.480 | 0.785 |
| V_lo (V), both | 0.788 | 0.702 | 0.878 | 0.567 | 0.890 |
| V_hm (V), before / with the boost | 1.022 / 1.022 | 0.992 / 0.992 | 1.084 / 1.084 | 0.791 / 0.672 | 1.133 / 1.132 |
| V_hi (V), before / with the boost | 1.106 / 1.106 | 1.081 / 1.081 | 1.169 / 1.169 | 0.862 / 0.722 | 1.229 / 1.228 |
| vclamp (V), before / with the boost | 1.189 / 1.189 | 1.168 / 1.168 | 1.253 / 1.253 | 0.930 / 0.822 | 1.323 / 1.323 |
| Vov of V_hi (V), before / with the boost | 0.398 / 0.398 | 0.430 / 0.430 | 0.404 / 0.404 | 0.298 / 0.437 | 0.516 / 0.516 |
| Vov of vclamp (V), with the boost | 0.315 | 0.344 | 0.320 | 0.337 | 0.422 |
| Vov of V_hm (V), with the boost | 0.482 | 0.519 | 0.489 | 0.486 | 0.613 |
| supply current (uA), before / with the boost | 252 / 338 | 197 / 268 | 332 / 444 | 238 / 389 | 232 / 312 |

V_hi's overdrive is now at least 0.40 V at every corner and crossing,
against the 0.35 V of review R4. The boost's comparison draws 71 to 112 uA
at the corners (XOZ and XB), so the block's current rises by about a third
there.

Under mismatch (sampler bench, `--samples 20`, ss, 1.71 V, -40 C, commit
e6f94ee) V_hi spreads over 0.664 to 0.779 V (sigma 34 mV), V_hm over 0.608
to 0.739 V (sigma 32 mV) and V_lo over 0.537 to 0.593 V (sigma 18 mV). The
window V_lo to V_hm runs from 52 to 155 mV over the samples, so in the worst
one it only equals the 52 mV between neighbouring bands' lock points, which
stays open on the pending list. Without the boost (commit dbe2899) V_hi
spreads over 0.826 to 0.902 V (sigma 21 mV) and V_hm has a sigma of 16 mV.

## Benches

### pfd

`signoff sim signoff/dll.toml pfd --corner C` runs dll_pfd and dll_pump (trim
16) into an ideal integrator: vctrl is held by a source, and the charge into
it over 3 pF is the change of vctrl. The pump's bias current, vhold and
vclamp are dll_bias's values at the corner (pump_bias.cir in the same run).
Inputs are CMOS clocks at 400 MHz with 50 ps edges; the feedback is the
reference shifted by err (err > 0: feedback early). All transients of a run
are one ngspice session, their sources altered between them.

Starts: rst released at eight phases of the reference period and once
between a feedback edge and its reference edge, with the feedback 100 ps
early and 100 ps late, at mid-window, five periods after release. A start
passes when the first pulse is up from a feedback edge (early) or dn from a
reference edge (late), its partner follows |err| later, every later pair
keeps that pairing, and every cycle's charge and the total have the sign of
err. A detector without arming fails the starts released between the
pair (the planted fault "PFD arming removed": three of 18 failed at tt).

Sequences: once armed, the error steps cycle by cycle through 0, 0, +-2,
+-5, +-10, +-20, +-50 ps at V_lo, mid-window and V_hi of the corner.

| Figure | Meaning |
|---|---|
| start_ok | 1 when all 18 starts pass (row pfd_start) |
| starts_failed, starts_fb_edge_first, starts_ref_edge_first | the starts, and which input's edge came first after release (both flop states) |
| reset_pulse_ps | up and dn width at err = 0, mid-window |
| pd_gain_small_ua, pd_gain_ua | (Q(+5) - Q(-5)) / 10 ps and (Q(+50) - Q(-50)) / 100 ps, mid-window |
| deadzone_ok | 1 when Q rises through every step at all three points and the small-error gain is within 50 % of the large-error gain |
| offset_lo_ps, offset_ps, offset_hi_ps | -Q(0) / gain at V_lo, mid-window and V_hi: the feedback lead the PFD and pump settle to at trim 16 (positive: feedback early) |
| offset_max_ps | the largest magnitude of the three |
| run_s | the bench's run time |

### pump

`signoff sim signoff/dll.toml pump --corner C` runs dll_pump on dll_bias.

DC: at code 16 the pump idle, with dn on and with both on, then with both on
at every code, over vctrl from V_lo - 43 mV to V_hi + 27 mV (the window
widened by three sigma of the window samplers' offset) in 16 points, in one
ngspice session. Iup = I(dn) - I(both) and Idn = I(dn) - I(idle), the idle
current being leakage; with both on only the up current moves with the
code. The clamp's static level comes from a 1 mV sweep at code 16 about
vclamp.

Transients: up held on at code 31 on the real filter from vclamp - 0.15 V
(clamp peak and hold); hold set at 1 ns with vctrl at the clamp (hold time);
the code stepped 15 to 16 and back with up and dn held on at mid-window.

| Figure | Meaning |
|---|---|
| trim_monotonic | 1 when Iup rises with every code at every point (rows pump_trim_monotonic and the crossing rows) |
| idn_ua, iup16_ua | Idn and Iup at code 16, mid-window |
| match_pct | largest |Iup(16) / Idn - 1| over the points |
| span_lo_pct, span_hi_pct | Iup(0) / Idn - 1 and Iup(31) / Idn - 1, mid-window |
| lsb_pct, lsb_min_pct, lsb_max_pct | mean step, and the smallest and largest single step over every code and point, % of Idn |
| buf_offset_mv | largest |vbuf - vctrl|, idle, code 16 |
| clamp_v, clamp_margin_mv | vctrl where Iup(16) falls through half, and its distance above V_hi |
| clamp_ok | 1 when clamp_margin_mv exceeds three sigma of the V_hi sampler's offset (rows pump_clamp and the crossing rows) |
| clamp_peak_mv, clamp_hold_mv | overshoot above clamp_v with up held on at code 31, and the movement over the last 5 ns |
| hold_ns, hold_error_mv | time for vctrl to settle within 5 mV after hold is set, and where it settles against V_hold |
| trim_step_ok, trim_settle_ns | 1 when both 15/16 steps settle to the dc value within half an LSB, and then the longer time for Iup - Idn to come within a quarter LSB |
| supply_ua | the pump's supply current at code 16, mid-window, idle |

## Figures

pfd runs at commit b56cae5, `signoff sim signoff/dll.toml BENCH --corner C`, the
crossings with `--corner ss --at temp=-40` and `--corner ff --at vdd=1.71
--at temp=125`. run_s is the bench's own time on one core of this machine
(8 cores shared with other runs, load average 4 to 6).

pfd bench:

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| start_ok (row pfd_start) | 1 | 1 | 1 | 1 | 1 |
| starts failed / fb first / ref first | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 |
| reset_pulse_ps | 258.0 | 373.8 | 184.6 | 334.9 | 241.2 |
| pd_gain_small_ua / pd_gain_ua | 143.4 / 129.9 | 105.6 / 103.0 | 144.7 / 162.1 | 137.3 / 139.4 | 115.6 / 107.4 |
| deadzone_ok | 1 | 1 | 1 | 1 | 1 |
| offset at V_lo / mid / V_hi (ps) | -4.4 / -3.0 / -11.4 | -22.0 / -12.3 / -21.9 | 1.5 / 0.1 / -7.4 | -21.2 / 21.1 / 28.0 | -17.9 / -24.8 / -26.9 |
| run_s | 106 | 123 | 126 | 102 | 88 |

With the cold boost the window at ss, -40 C moved down (V_hi 0.722 V), and
the pfd bench there at commit e6f94ee (56 s) gave start_ok 1, deadzone_ok 1,
reset_pulse_ps 334.9, pd_gain_small_ua 137.3 and pd_gain_ua 137.0, and
offsets of -21.3 / 3.2 / 22.6 ps at V_lo / mid-window / V_hi. At tt the same
commit gave the figures of the table (50 s).

The PD gain is 1.0 to 1.25 x the pump current rather than 1.0: the gates
break before they make, the source's drain moves in the gap and drains into
vctrl after it, so a pulse of 200 to 400 ps carries a little more than
Icp x width. No charge is lost. The model takes the measured Q(err).

pump bench, commit e6f94ee (dll_bias with the cold boost):

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| trim_monotonic | 1 | 1 | 1 | 1 | 1 |
| V_lo, V_hi (V) | 0.788, 1.106 | 0.703, 1.081 | 0.878, 1.169 | 0.567, 0.722 | 0.891, 1.228 |
| V_hm, V_hold (V) | 1.022, 0.691 | 0.992, 0.597 | 1.084, 0.783 | 0.672, 0.480 | 1.132, 0.785 |
| idn_ua / iup16_ua | 101.4 / 103.3 | 79.6 / 81.8 | 133.3 / 134.9 | 96.6 / 99.1 | 93.4 / 94.8 |
| match_pct | 3.5 | 4.6 | 2.7 | 3.7 | 3.3 |
| span_lo_pct / span_hi_pct | -29.4 / +31.1 | -28.8 / +32.2 | -29.9 / +30.2 | -28.9 / +32.1 | -29.7 / +30.6 |
| lsb_pct (min .. max) | 1.95 (1.92 .. 1.99) | 1.97 (1.93 .. 2.01) | 1.94 (1.91 .. 1.97) | 1.97 (1.94 .. 1.99) | 1.94 (1.90 .. 1.98) |
| buf_offset_mv | 8.6 | 14.3 | 9.0 | 17.2 | 12.7 |
| clamp_v (V) | 1.188 | 1.165 | 1.252 | 0.819 | 1.318 |
| clamp_margin_mv (clamp_ok) | 81.5 (1) | 84.4 (1) | 83.2 (1) | 96.7 (1) | 90.2 (1) |
| clamp_peak_mv / clamp_hold_mv | 86.7 / 0.61 | 79.0 / 0.53 | 93.9 / 0.24 | 71.4 / 0.46 | 86.9 / 0.92 |
| hold_ns / hold_error_mv | 55.4 / 10.3 | 95.8 / 16.1 | 33.3 / 7.0 | 77.8 / 19.1 | 57.2 / 9.3 |
| trim_settle_ns | 1.3 | 1.1 | 0.5 | 1.7 | 20.6 |
| supply_ua | 262 | 209 | 341 | 225 | 245 |
| run_s | 29 | 29 | 31 | 28 | 21 |

The pump's current follows dll_bias's reference (7.9 to 13.2 uA), which the
loop bandwidth's bound allows for. lsb_max_pct is 2.01 % at ss against the
2 % that the architecture asks, and the span reaches -28.8 % at ss: with a
2 % step and code 16 near Idn, code 31 is only 15 steps above it, so a
+-30 % span holds only when the step is exactly 2 %. Neither is a row; the
model takes the trim's reach from its own measurement.

hold_ns is the time from the clamp to V_hold. The logic holds for 8 clk_ctl
cycles between bands (80 ns at 400 MHz): at ss vctrl is then within about
30 mV of V_hold and 70 mV below V_lo. After a code step at ff, 1.71 V,
125 C, the up current settles in 20.6 ns against 0.5 to 2.4 ns elsewhere;
the trim changes once every 32 clk_ctl cycles at most.

## Crossings

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with `signoff sim signoff/dll.toml BENCH
--corner ss --at temp=-40` (slow and cold at 1.71 V) and `--corner ff --at
vdd=1.71 --at temp=125` (fast and hot at low supply).

Passives against transistors (ss devices with low R and C, ff devices with
high R and C) cannot be set: `--at` sets vdd, temp or a parameter, and res
and cap belong to the corner. Those two cases were run outside signoff
(commit b56cae5): the bench scripts were started with SIGNOFF_HEADER set to
signoff's own ss header (or ff header) with the resistor and capacitor
parameter files and the rescap files of the other extreme, SIGNOFF_NETLIST
set to the cells that signoff wrote for the pfd bench, and SIGNOFF_VDD and
SIGNOFF_TEMP those of the corner. They stay on the pending list with that
reason. Only the MIM capacitors (filter, vbuf, thresholds' decoupling) and
no resistor take part, so the figures move little:

| | ss, low R and C | ff, high R and C |
|---|---|---|
| pump: trim_monotonic, clamp_margin_mv, clamp_peak_mv, hold_ns | 1, 84.3, 94.3, 78.7 | 1, 83.2, 78.5, 41.0 |
| pfd: start_ok, deadzone_ok, offset_max_ps | 1, 1, 21.9 | 1, 1, 7.4 |
| bbpd: null_ps | 2.5 | 0.5 |
| sampler, nominal: hi / hm / lo offset (mV), hm_margin_mv | +1 / +1 / -6, 89.0 | 0 / +1 / -3, 84.0 |

Found at commit 655f6ca and mended:

| Case | Failure | Mend |
|---|---|---|
| pump, ss, -40 C | up current stopped at vctrl 0.90 V with V_hi at 0.86 V, inside the samplers' offset; the clamp run ended with an error | clamp from the load replica of V_hi (vclamp): margin 66 mV there; rows pump_trim_monotonic_cold and pump_clamp_cold keep the case |
| pfd, ss, -40 C | PFD and pump offset 45.7 ps at 0.80 V | up source one unit above the DC match and the bench's points from the window: 28.0 ps at V_hi |
| pfd, ss, -40 C | dead-zone check failed at its fixed 1.10 V, above that crossing's clamp | the sequences run at V_lo, mid-window and V_hi of the corner |
| pump, ff, 1.71 V, 125 C | clamp at VDD - 0.36 V, 120 mV above V_hi | clamp from the replica: 90 mV above V_hi; rows pump_trim_monotonic_hot_low and pump_clamp_hot_low |

PFD and pump offset at trim 16 (pfd bench, commit b56cae5; the passives
cases with the bench run outside signoff as described above):

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|---|---|
| offset at V_lo / mid / V_hi (ps) | -4.4 / -3.0 / -11.4 | -22.0 / -12.3 / -21.9 | 1.5 / 0.1 / -7.4 | -21.2 / 21.1 / 28.0 | -17.9 / -24.8 / -26.9 | -21.9 / -12.0 / -21.4 | 1.3 / -0.1 / -7.4 |

Every point is inside the pre-trim budget of 30 ps, with about 2 ps to
spare at ss, -40 C (V_hi) and at ff, 1.71 V, 125 C (V_hi). The spread
comes from the switches: at ss, -40 C both halves of the up gate are weak
near V_hi (nu sits 0.15 to 0.19 V above vctrl) and the reset pulse
(335 ps) is not much longer than the drivers' edges, so the up charge of a
short pulse comes short; an ideal buffer moved the offset there by under
4 ps. Attempts to narrow the spread (scratch runs of the pfd bench's
sequences at those two crossings, on the pump with 35 base units, one less
than now), none kept: drivers of twice the
strength (V_lo -27 ps, V_hi +35 ps at ss, -40 C), larger PMOS halves in the
up gates (+36 to +46 ps), a smaller vctrl-side PMOS half (+65 ps), and a
cascode on the down source (-53 to -61 ps at ff, 1.71 V, 125 C); cascodes on
both sources need a bias that holds the up source's headroom at 1.71 V,
which was not finished.
