# PFD, charge pump, filter and bias (dll_pfd, dll_pump, dll_filter, dll_bias)

## dll_pfd

Two kit flip-flops with D tied high: XFU, clocked by fb, gives up and XFD,
clocked by ref, gives dn. Both are reset by rb = NOT((qu AND qd) OR armb), a
single a21oi gate. The reset path (the gate and the flop's own reset to Q)
is the delay that lets both outputs reach the rails before they clear, so
no delay cell is added: the overlap of up and dn at zero phase error (the
reset pulse t_reset) is 184 ps at ff, 258 ps at tt and 335 to 373 ps at ss.
The pulse is kept as short as the kit flops allow while it stays above 150
ps at ff (dead zone). Its spread over the corners is what the trim's LSB
tracks (dll_pump, below, and "The trim's step").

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
and an up source of a base plus five binary groups of LSB units (below).
Each source's drain (nu, nd) is switched between vctrl and vbuf by
low-threshold transmission gates (n w4, p w8, l 0.35); vbuf is a copy of
vctrl held by a unity-gain buffer, so a source's drain stays at about the
same voltage in both states.

Drivers: one gate each, the same for up and dn (NOR2 and NAND2 x4), so up
and down pulses reach their switches through identical paths. The up NOR
and NAND also take the clamp's `over`.

Trim (review R21; "The trim's step", below): binary groups of 1, 2, 4, 8 and
16 LSB units (lvt PMOS w2/l2), each always conducting, steered by t0..t4 to
nu or to vbuf through transmission gates. Steering the drains and not the
gates leaves the bias undisturbed when the code changes (switching the
groups' gates put 0.3 pC into pb and the up current fell by 70 % for 20 ns).
The units mirror pt, the diode (11 units) of a chain of sixteen of the reset
path's minimum NMOS (w 0.42, l 0.15) in series with their gates on VDD
(14 uA at tt). That current over the pump's reference follows Idn / t_reset,
so the step, LSB x (the up switch's conduction, about 0.8 t_reset) / Idn,
stays at 2.6 to 2.9 ps while t_reset spreads 2.1 times: the LSB is 0.87 % of
Idn at ss, 1.28 % at tt and 1.60 % at ff. Each group has a dummy: units of
the same size with their gates on VDD (no current) behind the same
transmission gates, steered the other way, so that the code moves no
capacitance onto nu. The gates are small (minimum for groups 0 to 2, n w1
and p w2 for group 4), since their channels on nu are charge that nu's
swing takes from every pulse.

Base: 34 units (std PMOS w2/l1) on nu, mirrored from pbb (8 units), which
carries 2.47 references less 4 LSB units (XMPTB from pt). The base thus
falls by 17 LSB as the groups' 16 rise, and code 16 stays at Idn (0.998 to
1.010 Idn over the corners and crossings) whatever the LSB, with a
residual of one LSB. XMNBB's 2.47 references (w 7.9 where 8 would give 2.5)
put code 16 between the PFD and pump offsets of ss, -40 C and ff, 1.71 V,
125 C (Crossings).

Buffer: two five-transistor OTAs, one NMOS-input and one PMOS-input (LVT
pairs, 50 uA tails), with their output currents summed on vbuf and a 1 pF MIM
from vbuf to VDD as the dominant pole. vbuf's idle load is small at every
code: the base and the 31 LSB units in (121 uA at tt), Idn and a 20 uA
sink out (-5 uA at ss to +2 uA at ff).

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

Trim (review R21): once armed, three cycles at zero error at mid-window at
each of the codes 3, 15, 16, 17 and 29, in the same session; Idn from an
operating point of the pump with dn held on, less the idle pump
(pfd_idn.cir, the same bias).

| Figure | Meaning |
|---|---|
| start_ok | 1 when all 18 starts pass (row pfd_start) |
| starts_failed, starts_fb_edge_first, starts_ref_edge_first | the starts, and which input's edge came first after release (both flop states) |
| reset_pulse_ps | up and dn width at err = 0, mid-window |
| pd_gain_small_ua, pd_gain_ua | (Q(+5) - Q(-5)) / 10 ps and (Q(+50) - Q(-50)) / 100 ps, mid-window |
| deadzone_ok | 1 when Q rises through every step at all three points and the small-error gain is within 50 % of the large-error gain |
| offset_lo_ps, offset_ps, offset_hi_ps | -Q(0) / gain at V_lo, mid-window and V_hi: the feedback lead the PFD and pump settle to at trim 16 (positive: feedback early) |
| offset_max_ps | the largest magnitude of the three |
| idn_ua | Idn at mid-window, trim 16 |
| trim_step_ps | the change of the charge per cycle for one code at zero error, mid-window, over Idn: the mean of 15 to 16 and 16 to 17 (row trim_step, 2.3 to 3.0 ps at tt, ss and ff); the two single steps are in the log |
| trim_reach_ps | the change of the charge per cycle over 13 codes from 16 (to 3 and to 29) over Idn, the smaller of the two: what the trim can take out of a pre-trim offset (30 ps) |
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
| trim_step_ok, trim_settle_ns | 1 when both 15/16 steps settle to the dc value within half an LSB, and then the longer time for Iup - Idn to come within a quarter LSB (the mean LSB at mid-window; it was 0.5 % of Idn while the LSB was 2 %) |
| supply_ua | the pump's supply current at code 16, mid-window, idle |

## Figures

Runs at commit 90bdc0f (the tracking LSB), `signoff sim signoff/dll.toml
BENCH --corner C`, the crossings with `--corner ss --at temp=-40` and
`--corner ff --at vdd=1.71 --at temp=125`. run_s is the bench's own time on
one core of this machine, two benches at once (8 cores shared with other
runs, load average 9 to 12).

pfd bench:

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| start_ok (row pfd_start) | 1 | 1 | 1 | 1 | 1 |
| starts failed / fb first / ref first | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 | 0 / 10 / 8 |
| reset_pulse_ps | 258.0 | 373.8 | 184.6 | 334.9 | 241.2 |
| pd_gain_small_ua / pd_gain_ua | 141.7 / 128.3 | 103.9 / 101.6 | 144.2 / 160.7 | 132.5 / 131.6 | 115.2 / 107.1 |
| deadzone_ok | 1 | 1 | 1 | 1 | 1 |
| offset at V_lo / mid / V_hi (ps) | -3.7 / -0.9 / -7.0 | 0.6 / 11.2 / 8.1 | -7.6 / -8.2 / -16.1 | 3.4 / 19.9 / 32.0 | -21.6 / -27.4 / -26.3 |
| idn_ua | 101.36 | 79.62 | 133.31 | 96.57 | 93.46 |
| trim_step_ps (row trim_step) | 2.841 | 2.705 | 2.706 | 2.850 | 2.606 |
| single steps 15 to 16 / 16 to 17 (ps) | 2.951 / 2.730 | 2.792 / 2.618 | 2.813 / 2.600 | 2.726 / 2.973 | 2.582 / 2.629 |
| trim_reach_ps (down / up) | 35.63 (35.76 / 35.63) | 34.16 (34.30 / 34.16) | 33.91 (34.00 / 33.91) | 36.69 (36.86 / 36.69) | 33.77 (34.00 / 33.77) |
| run_s | 101 | 91 | 100 | 90 | 86 |

The row trim_step is met at tt, ss and ff, and the crossings read 2.850 and
2.606 ps: 2.61 to 2.85 ps in all, a spread of 1.09 against the 1.3 allowed.
13 codes reach 33.8 to 36.7 ps. Before (dll_pump of commit dc73cde, its DC
LSB 2 % of Idn, the same pfd bench): 3.483 ps at tt, 5.142 at ss, 2.568 at
ff, 5.174 at ss, -40 C (trim_reach_ps 42.4, 63.5, 30.5 and 44.2).

The PD gain is 1.0 to 1.25 x the pump current rather than 1.0: the gates
break before they make, the source's drain moves in the gap and drains into
vctrl after it, so a pulse of 200 to 400 ps carries a little more than
Icp x width. No charge is lost. The model takes the measured Q(err).

pump bench:

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| trim_monotonic (rows) | 1 | 1 | 1 | 1 | 1 |
| V_lo, V_hi (V) | 0.788, 1.106 | 0.703, 1.081 | 0.878, 1.169 | 0.567, 0.722 | 0.891, 1.228 |
| V_hm, V_hold (V) | 1.022, 0.691 | 0.992, 0.597 | 1.084, 0.783 | 0.672, 0.480 | 1.132, 0.785 |
| idn_ua / iup16_ua | 101.38 / 101.60 | 79.64 / 80.43 | 133.34 / 133.03 | 96.58 / 96.98 | 93.47 / 93.86 |
| match_pct | 1.94 | 2.92 | 1.76 | 1.59 | 2.39 |
| span_lo_pct / span_hi_pct | -20.26 / +19.37 | -13.00 / +14.09 | -25.91 / +23.80 | -15.44 / +15.27 | -20.95 / +20.37 |
| lsb_pct (min .. max) | 1.278 (1.232 .. 1.315) | 0.874 (0.840 .. 0.902) | 1.603 (1.541 .. 1.647) | 0.990 (0.948 .. 1.014) | 1.333 (1.165 .. 1.380) |
| buf_offset_mv | 11.2 | 25.1 | 12.3 | 11.0 | 14.8 |
| clamp_v (V) | 1.1879 | 1.1652 | 1.2523 | 0.8190 | 1.3183 |
| clamp_margin_mv (clamp_ok, rows) | 81.5 (1) | 84.4 (1) | 83.2 (1) | 96.7 (1) | 90.2 (1) |
| clamp_peak_mv / clamp_hold_mv | 82.1 / 0.55 | 71.6 / 0.48 | 92.0 / 0.09 | 66.4 / 0.37 | 81.6 / 0.81 |
| hold_ns / hold_error_mv | 57.8 / 8.5 | 96.9 / -0.2 | 34.1 / 14.6 | 91.3 / -1.5 | 56.8 / 11.3 |
| trim_step_ok / trim_settle_ns | 1 / 2.3 | 1 / 0.8 | 1 / 0.4 | 1 / 0.7 | 1 / 0.9 |
| supply_ua | 290 | 226 | 385 | 244 | 272 |
| run_s | 53 | 49 | 50 | 56 | 52 |

The same runs at tt, 1.8 V, -40 C and tt, 1.71 V, 125 C (the crossing rows
at tt) gave trim_monotonic 1, clamp_margin_mv 83.0 and 87.5 and lsb_pct
1.306 and 1.119.

The pump's current follows dll_bias's reference (7.9 to 13.2 uA), which the
loop bandwidth's bound allows for. The LSB is no longer 2 % of Idn: it is
what keeps the step in time (2.3 to 3.0 ps), 0.87 to 1.60 % of Idn, and
the span in % (-13 to +14 % at ss, -26 to +24 % at ff) follows it; what the
trim must reach is a time, trim_reach_ps of the pfd bench. The smallest
single LSB is 1.165 % at ff, 1.71 V, 125 C at the window's top, where the
16-unit group's switch leaves its units the least headroom (lsb_pct 1.333
at mid-window). The supply current rose by 28 uA at tt (the chain's 14 uA
and pbb's 21 uA, less 10 uA of XMNV).

hold_ns is the time from the clamp to V_hold. The logic holds for 8 clk_ctl
cycles between bands (80 ns at 400 MHz): at ss vctrl is then within about
30 mV of V_hold and 70 mV below V_lo. The trim changes once every 32
clk_ctl cycles at most; the code step settles within 2.3 ns (0.5 to 20.6 ns
before, the 20.6 at ff, 1.71 V, 125 C).

Before (pump bench at commit e6f94ee, LSB 2 % of Idn): idn_ua / iup16_ua
101.4 / 103.3 at tt, lsb_pct 1.94 to 1.97, span -28.8 to -29.9 % and +30.2
to +32.2 %, buf_offset_mv 8.6 to 17.2, supply_ua 209 to 341; clamp,
hold and trim_monotonic as now.

Planted faults, at commit 90bdc0f with each patch applied in a copy:
"trim bits reversed" gave trim_monotonic 0 at tt, tt -40 C and tt 1.71 V
125 C (pump bench; lsb_min_pct -37.97), so pump_trim_monotonic and its
crossing rows fail; "PFD arming removed" gave start_ok 0, three of 18
starts failed (pfd bench at tt), so pfd_start fails.

## The trim's step (review R21)

The review took the step as t_reset x LSB / Idn, from model/fits: 5.1 ps
at tt, 7.5 ps at ss, 3.5 ps at ff against the 3 ps booked. The pfd bench now
measures it as the change of the charge per cycle for one code at zero
error: with the DC LSB at 2 % of Idn it read 3.48 ps at tt, 5.14 at ss,
2.57 at ff and 5.17 at ss, -40 C (above). 13 codes from mid-scale must reach
the 30 ps pre-trim offset, so the step may spread only 1.3 times (2.3 to
3.0 ps), while t_reset spreads 2.1 times (184.6 ps at ff to 373.8 ps at
ss) and must stay at 150 ps or more at ff.

What the LSB must track. With the step LSB x t / Idn at a fixed t, the LSB
must follow Idn / t_reset. Idn follows dll_bias's reference, itself 1.67
times from ss to ff, so the LSB must spread 3.4 times (0.57 uA at ss,
1.92 uA at ff for 2.65 ps at t = t_reset), not 2.1. A scratch deck (dll_pfd
and dll_pump at zero error, 27 points: tt, ss, ff at -40, 25, 125 C and
1.71, 1.8, 1.89 V) gave t_reset and Idn; its supply slope is strong
(t_reset 271.6 to 224.9 ps and Idn 105.4 to 122.6 uA from 1.71 to 1.89 V at
tt, -40 C), so the LSB must rise about as VDD^3. Scratch operating points
of candidate currents, as the step's spread over the five signoff points
(and over the 27):

| Current for the LSB | spread over tt, ss, ff and the crossings | over the 27 points |
|---|---|---|
| a share of Idn (the old design) | 2.04 | 2.04 |
| one NMOS w1/l0.15, gate on VDD (its on-current) | 1.63 | 1.64 |
| the same, lvt | 1.66 | 1.67 |
| one PMOS lvt, gate on 0 | 1.79 | 1.79 |
| NMOS with its gate 0.5 V below VDD | 1.24 | 1.52 |
| NMOS l 1 or 2 (long channel) at VDD | 1.70 to 1.97 | 1.77 to 2.07 |
| two kit NMOS in series at VDD | 1.44 | 1.47 |
| 4, 8, 16 kit NMOS (w 0.42, l 0.15) in series at VDD | 1.15, 1.12, 1.11 | 1.17, 1.14, 1.13 |
| 16 in series under an lvt PMOS diode (the design) | 1.11 | 1.13 |

A single device's on-current follows 1 / t_reset roughly but not Idn as
well; a long chain of the reset path's own minimum NMOS does both: its upper
devices run with their sources raised (the body effect lowers their
overdrive), which gives the chain the process and supply slope of
Idn / t_reset while it keeps the on-current's temperature slope. No current
here is a true ratio of time: there is no time reference on the chip but
the reference clock, whose period spans 300 to 400 MHz, and a poly
resistor times a MIM capacitor moves +28 % and -25 % at the corners (the
signoff corners put high R and C with ss).

What the step measures. The first build (no dummies, the groups' switches
of the old sizes; pfd bench on the working tree) read 1.52 ps at tt and
1.16 ps at ss for an LSB that gives t_reset x LSB / Idn
= 2.8 ps, and 15 to 16 read twice 16 to 17. nu swings 60 to 130 mV between
its two states at tt (nu sits above vctrl while the up switch is only
partly on through a pulse of 258 ps), so every capacitance that a code puts
on nu (its group's drains and the channels of its switch) takes charge from
the pulse and returns it to vbuf: about 0.1 fC for the 1-unit group against
the 0.25 fC of its current. An ideal 1 uA moved from vbuf to nu reaches
vctrl for 212 ps a cycle at tt (scratch), the time the up switch conducts.
The dummies (each group's units and switches, no current, steered the
other way) keep the capacitance on nu the same at every code, and the
charge per code became even (0.222 fC at tt, 0.263 at the carry 15 to 16,
scratch); the smaller switches cut the charge that the constant capacitance
takes from every pulse (Q(0) -3.2 fC at tt with the old switch sizes,
-1.2 fC with a quarter of them). The step then tracks: 2.19 ps at tt and
2.12 ps at ss with a 13-unit diode, and 11 units set it at 2.6 to 2.9 ps.

Skewed corners (not signoff corners; the pfd bench run outside signoff with
the kit's fs and sf models, 1.8 V, 25 C, commit 90bdc0f): trim_step_ps
2.179 at fs and 3.605 at sf (reach 27.85 and 46.87 ps). The chain is NMOS
only and t_reset depends on the PMOS too; a chain with a PMOS share (lvt
PMOS in series, summed into pt) fitted the skewed corners within 1.27 but
the signoff corners only within 1.26 (scratch operating points), so it was
not taken.

Not simulated: mismatch. The chain (16 devices in series) and the pt
mirror set the LSB's scale, not its monotonicity; the groups are lvt w2/l2
units as the old w2/l1 units, at 0.7 to 2.1 uA each.

The model. model/fit.py fitted PUMP_IUP_LSB as the DC LSB, and the model's
trim moves the charge by K x LSB x t_reset per code, 3.83 ps at tt against
the 2.84 ps of the pfd bench. It now takes the LSB from the trim's charge
per code (model_charge.cir, codes 8 and 24 at mid-window, zero error) over
K x t_reset, and moves PUMP_IUP0 so that code 16 keeps the DC current: a
scratch run of fit.py's pump, pfd and charge measurements at tt (commit
90bdc0f) gave the model a step of 2.81 ps (make model not run).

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

PFD and pump offset at trim 16 (pfd bench, commit 90bdc0f), with the trim's
reach over 13 codes and the codes the offset takes:

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| offset at V_lo / mid / V_hi (ps) | -3.7 / -0.9 / -7.0 | 0.6 / 11.2 / 8.1 | -7.6 / -8.2 / -16.1 | 3.4 / 19.9 / 32.0 | -21.6 / -27.4 / -26.3 |
| trim_reach_ps, codes for the largest offset | 35.6, 2.5 | 34.2, 4.1 | 33.9, 5.9 | 36.7, 11.2 | 33.8, 10.5 |

At ss, 1.71 V, -40 C (review R21: 45.7 ps at 0.80 V at commit 655f6ca,
which would have needed 15 codes of 3 ps) the offset is 32.0 ps at V_hi,
2 ps over the 30 ps budget, and takes 11.2 of the 13 codes; at ff, 1.71 V,
125 C -27.4 ps takes 10.5. XMNBB's share puts code 16 between the two: with
w 8 (2.5 references) they read 26.5 and -33.2 ps (pfd bench on the
working tree before commit 90bdc0f). The two extremes lie 59.4 ps apart
against 49.5 before (commits e6f94ee and b56cae5, table below): the dummies keep the groups' full
capacitance on nu at every code, which the up switch's swing turns into
charge, more so where the switch is weak (slow, cold, V_hi). Narrower units
(w1/l1 for the groups, dummies and pt, scratch at both crossings) gave 30.1
and -27.6 ps at the cost of a quarter of the units' area, and were not
taken. The passives cases below were not run again.

Before (pfd bench, commit b56cae5; the passives cases with the bench run
outside signoff as described above):

| | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|---|---|
| offset at V_lo / mid / V_hi (ps) | -4.4 / -3.0 / -11.4 | -22.0 / -12.3 / -21.9 | 1.5 / 0.1 / -7.4 | -21.2 / 21.1 / 28.0 | -17.9 / -24.8 / -26.9 | -21.9 / -12.0 / -21.4 | 1.3 / -0.1 / -7.4 |

Then every point was inside the pre-trim budget of 30 ps, with about 2 ps
to spare at ss, -40 C (V_hi) and at ff, 1.71 V, 125 C (V_hi). The spread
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
