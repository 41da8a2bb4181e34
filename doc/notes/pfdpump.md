# PFD, charge pump and loop filter (dll_pfd, dll_pump, dll_filter)

Files: `blocks/dll_pfd.spice`, `blocks/dll_pump.spice`,
`blocks/dll_filter.spice`; benches `benches/pfd.py` with `benches/pfd.cir`,
`benches/pump.py` with `benches/pump.cir`, `benches/pump_tr.cir`,
`benches/pump_step.cir`. Ports as in `doc/interfaces.md`, unchanged.
All figures below are from the runs named with them (signoff sim, this
machine, 2026-12-21); scratch runs are marked "scratch".

## dll_pfd

- Two kit flip-flops with D tied high (conb_1): `XFU` (dfrbp_1) clocked by
  fb gives up, `XFD` (dfrbp_1) clocked by ref gives dn. Both are reset by
  `rb = NOT((qu AND qd) OR armb)`, one a21oi_1. The reset path (a21oi and
  the flop's own reset-to-Q) is the delay: no delay cell is added. The
  overlap of up and dn at zero phase error, measured at the PFD's outputs
  with the pump's drivers as load: 184 ps ff, 258 ps tt, 373 ps ss (pfd
  bench, reset_pulse_ps; the row asks 150 ps or more at ff). A first cut
  with NAND2 + buf_1 + AND2 in the loop gave 300 ps at ff and 560 ps at ss
  (scratch), which doubles the trim step; see failures.
- Outputs: Q and Q_N of each dfrbp through clkinv_1 and clkinv_2 (two
  stages on every path). They drive the pump's NOR2/NAND2 drivers and 6 fF
  of estimated wire each.
- Arming (review R1). `rst` resets two negative-edge flops (dfrtn_1) clocked
  by fb; their output holds the core flops reset until the second fb
  falling edge after rst falls (the second flop keeps a late arm out when
  rst falls in the first flop's recovery window). After the arming edge the
  next fb rising edge is half a period away, so the first pair compared is
  the nearest pair of edges: feedback early by 0 to T/2 is compared
  feedback edge first and raises vctrl; feedback late by less than T/2 less
  the arming delay is compared reference edge first and lowers vctrl. The
  arming delay, fb falling edge to rb rising, is 448 ps ss, 334 ps tt,
  263 ps ff (scratch, 400 MHz), plus the flops' recovery time. Out of hold the line is at minimum delay and the
  feedback is early, so there the first edge compared is a feedback edge,
  as `doc/interfaces.md` says.
  Arming on fb *rising* edges (the brief's example: the ref flop held until
  an arming flop has seen a fb edge) cannot give "late lowers vctrl": the
  feedback edge that arms is paired with the next reference edge, a period
  less 100 ps later. A scratch variant (arming flops on fb rising, up flop
  free after rst, tt, 0.80 V) failed all four starts it was given: with late
  feedback the first pulse was up and vctrl rose 58 mV.
- Input loads: fb drives the up flop's and two arming flops' clock pins;
  ref drives the dn flop's clock pin and two buf_2 inputs of the same size
  (n 0.42 um, p 0.64 um), so converters A and B see equal loads: three
  flop-clock pins each.

## dll_pump

- Current steering: a 100 uA NMOS down source (10 x w16/l4 on the 10 uA
  diode) and an up source of 65 PMOS units of 2 uA (w2/l1, gate on pb).
  Each source's drain node (nu, nd) is switched between vctrl and vbuf by
  LVT transmission gates (n w4, p w8, l 0.35). Between vctrl 0.45 and
  1.15 V one half of each gate conducts well; with regular devices at
  l 0.15 both halves are weak near 0.9 V at ss (scratch sweep of a gate
  with n w2 p w4 over 0.3 to 1.3 V: LVT 0.6 to 2.8 kohm, regular up to
  4.9 kohm at 0.9 V, ss).
- Switch drivers inside the pump, one gate each and the same for up and dn:
  su = NOR2(upb, over), sub = NAND2(up, nover), sd = NOR2(dnb, 0),
  sdb = NAND2(dn, 1) (x4 cells).
- Trim: 34 units always on nu; groups of 1, 2, 4, 8, 16 units, each with
  its gate on pb and always conducting, steered by t0..t4 to nu (t = 1) or
  to vbuf (t = 0) through transmission gates scaled with the group's
  current. Iup = (34 + code) units = Idn x (0.68 + 0.02 code).
- Buffer: two 5-transistor OTAs (NMOS-input and PMOS-input, LVT pairs, 50 uA
  tails) with their output currents summed on vbuf, 1 pF MIM from vbuf to
  VDD. vbuf's idle load is zero at every code: the 65 up units (130 uA)
  flow in, Idn and a 30 uA sink (XMNV) flow out.
- Clamp: an LVT PMOS (w5/l0.5, gate on vctrl, source on VDD) against 20 uA;
  above the level `over` = 1 steers the up current to vbuf whatever up says.
  Level, with up held on at code 31 on the real filter (the fastest rise,
  comparator delay included): VDD - 0.574 V tt, VDD - 0.534 V ss,
  VDD - 0.572 V ff (pump bench, clamp_vdd_minus_v). Its static threshold,
  reached when vctrl rises slowly, is VDD - 0.639 V tt, VDD - 0.595 V ss,
  VDD - 0.635 V ff (scratch DC sweep of this netlist): vctrl stops between
  the two, about 0.2 V above V_hi. It follows the LVT |Vtp| as the line's
  LVT loads do. It takes no current from vctrl below the level. The
  comparator's reference is 2 x ibias: with dll_bias's currents (7.9 uA ss,
  13.2 uA ff, line notes) the fast-rise level moves to VDD - 0.500 V at ss
  and VDD - 0.603 V at ff (scratch, this netlist, up held on at code 31).
  At ss the static threshold (VDD - 0.595 V = 1.115 V) is also the top of
  the pump's working range: the brief's 1.15 V is VDD - 0.56 V there.
- Hold: LVT transmission gate (n w4, p w8) from vctrl to vhold: 1.0 V to
  within 5 mV of 0.5 V on the 3 pF filter in 8.0 ns tt, 14.3 ns ss, 4.6 ns
  ff (hold_ns).
- Supply current, one pump, code 16, 0.80 V: 256 uA tt, 253 uA ss, 257 uA
  ff (supply_ua): the 65 up units (130 uA, all always conduct), the
  buffer's tails (up to 100 uA), the PMOS bias diode (20 uA), the
  comparator (20 uA) and the bench's 10 uA ibias.

## dll_filter

One cap_mim_m3_1, w = l = 38.58 um, top plate on vctrl, bottom plate on
VDD. The kit's model is area only: C = ca (w + dw)(l + dw), ca = 2.0 fF/um2,
dw = 0.15 um (nominal); 1500 um2, 3.00 pF; 3.36 pF with the high corner's
parameters (ss headers), 2.66 pF with the low (ff), computed from
`parameters_cap_high/low.spice`. The model has no `mf` parameter; `mf=1` is
accepted and ignored.

## Benches

`signoff sim signoff/dll.toml pfd --corner C` and `... pump --corner C`.
The docstrings of `benches/pfd.py` and `benches/pump.py` define every
figure. In short:

- pfd: PFD and pump (trim 16) on an ideal current integrator (vctrl held by
  a source, its current integrated and divided by 3 pF), 400 MHz, ideal
  CMOS inputs with 50 ps edges. 18 starts: rst released at 8 phases and
  once halfway between a feedback edge and its reference edge, fb 100 ps
  early and 100 ps late, 0.80 V. A start passes when the first pulse
  is up from a feedback edge (early) or dn from a reference edge (late),
  its partner follows |err| later, every later cycle keeps the pairing, and
  every cycle's charge and the total have the sign of err. The starts
  between the pair are the ones a detector without arming gets wrong: a
  scratch variant of dll_pfd whose core reset is released with rst failed
  both (first pulse of the wrong kind, vctrl -62 mV for early and +59 mV
  for late feedback, tt) and passed 15 of the 16 others. Then one run per
  vctrl (0.50, 0.80, 1.10 V) stepping the error cycle by cycle through 0,
  +-2, +-5, +-10, +-20, +-50 ps.
- pump: three copies of the pump (idle; up and dn on; dn on) swept over
  vctrl 0.45 .. 1.10 V at every code; the clamp and hold transients on the
  real filter; a trim step 15 <-> 16 with up and dn held on.

## Figures (2026-12-21)

pump bench (`signoff sim signoff/dll.toml pump --corner C`):

| figure | tt | ss | ff |
|---|---|---|---|
| trim_monotonic (row, >= 1) | 1 | 1 | 1 |
| idn_ua at 0.80 V | 100.25 | 100.17 | 100.35 |
| idn_min_ua .. idn_max_ua (0.45-1.10 V) | 98.55 .. 101.43 | 98.53 .. 101.17 | 98.39 .. 101.79 |
| iup16_ua at 0.80 V | 99.37 | 99.52 | 99.50 |
| match_pct (0.50-1.10 V) | 3.13 | 2.91 | 3.22 |
| match_wide_pct (0.45-1.10 V) | 3.13 | 2.91 | 3.22 |
| span_lo_pct / span_hi_pct | -32.53 / +28.75 | -32.33 / +28.97 | -32.54 / +28.84 |
| lsb_pct (min .. max step) | 1.977 (1.924 .. 2.026) | 1.977 (1.918 .. 2.030) | 1.980 (1.927 .. 2.030) |
| buf_offset_mv (code 16) / buf_offset_end_mv (codes 0, 31) | 14.0 / 14.6 | 16.2 / 17.3 | 12.8 / 13.0 |
| clamp_vdd_minus_v | 0.574 | 0.534 | 0.572 |
| clamp_hold_mv | 0.12 | 0.20 | 0.09 |
| hold_ns | 7.99 | 14.33 | 4.61 |
| trim_settle_ns | 1.6 | 0.9 | 7.5 |
| supply_ua | 255.8 | 253.4 | 256.9 |
| run time | 127 s | 98 s | 145 s |

Iup16/Idn falls from 1.018 at 0.45 V to 0.969 at 1.10 V (tt; ss and ff
within 0.003 of it): the down source's output resistance (L 4) and the up
units' (L 1). span_hi is +28.8 % rather than +30 % because code 16 is 0.9 %
low at 0.80 V.

pfd bench (`signoff sim signoff/dll.toml pfd --corner C`):

| figure | tt | ss | ff |
|---|---|---|---|
| start_ok (row, >= 1) | 1 | 1 | 1 |
| starts_failed (of 18) | 0 | 0 | 0 |
| starts_fb_edge_first / starts_ref_edge_first | 10 / 8 | 10 / 8 | 10 / 8 |
| reset_pulse_ps (row asks >= 150 at ff) | 257.8 | 373.5 | 184.1 |
| pd_gain_small_ua / pd_gain_ua | 132.8 / 127.4 | 130.7 / 124.9 | 136.4 / 126.7 |
| deadzone_ok | 1 | 1 | 1 |
| offset_ps (0.80 V) | +11.0 | +14.6 | +1.9 |
| offset_lo_ps (0.50 V) | -25.7 | -29.9 | -30.7 |
| offset_hi_ps (1.10 V) | +7.2 | +7.5 | +8.5 |
| run time (starts) | 273 s (181 s) | 287 s (161 s) | 295 s (192 s) |

Per start (tt): vctrl moved +10.1 to +15.4 mV for early feedback and
-12.7 to -16.8 mV for late over the five periods after release; the first
pulse came 1.6 to 2.5 periods after release (command.log of the run).

Q(err) at 0.80 V, tt (fC, per cycle; err in ps, + = feedback early):
-50: -7.53, -20: -3.99, -10: -2.71, -5: -2.03, -2: -1.65, 0: -1.40, +2: -1.09,
+5: -0.71, +10: -0.01, +20: +1.37, +50: +5.21. No dead zone: every 2 ps
step moves the charge by 0.3 fC or more.

Run times: the machine's load average was about 7 during these runs (other
benches of the project on the same cores); the pump runs overlapped pfd
runs of my own. An earlier pfd run at tt (before the pump's trim change,
4.3 ps steps in the middle sequence, since 9.7 ps) took 192 s, 99 s of it
the starts.

## What the figures mean for the loop

- PD gain near lock is 1.25 to 1.4 x Icp (pd_gain_small_ua 130 to 140 uA,
  pd_gain_ua about 125 uA), not Icp. The up and dn gates break before they
  make at mid-range vctrl (TG2's PMOS turns off early in su's rise, TG1's
  NMOS on late), nu or nd rises during the gap and drains into vctrl
  through TG1 with a time constant of about 0.25 ns (scratch, up pulse of
  1 ns at 0.80 V: 115 uA into vctrl 0.2 ns into the pulse, 96 uA after
  0.7 ns). No charge is lost, but the incremental current of a pulse 200
  to 400 ps long is above Icp. The model should use
  the measured Q(err); with 1.27 x Icp the architecture's worst bandwidth
  (13 MHz) becomes about 16.5 MHz, inside 20 MHz.
- Offset at trim 16 (offset_ps: the feedback lead the PFD and pump settle
  to): from -31 ps (0.50 V, ff) to +15 ps (0.80 V, ss); see the table.
  About half of it is the buffer: vbuf - vctrl runs from +13 mV (0.50 V) to -14 mV
  (1.10 V) (dc sweep, tt), and nu and nd (about 180 fF together) share
  that difference at every switching. A scratch run with an ideal buffer
  (vbuf = vctrl) left +1.6 fC at 0.50 V and 1.10 V and -1.2 fC at 0.80 V
  (about -12 to +12 ps). The trim reaches +-30 % x t_reset, +-55 ps at
  ff, so the offset leaves room, but it takes part of the pre-trim budget
  (30 ps).
- Trim step = 2 % x t_reset: 3.7 ps ff, 5.2 ps tt, 7.5 ps ss. The
  architecture's SPE budget assumed 3 ps.

## Design failures met

| What failed | Cause | Fix |
|---|---|---|
| Pump currents 10 x low (10 uA down, 20 uA up), scratch | the kit's `mult` only scales mismatch, it does not multiply the device | `mult=N m=N` on every multiple device |
| Reset pulse 300 ps ff, 560 ps ss (NAND2, buf_1 delay, AND2 in the loop; 253/480 ps with no buf_1), scratch | three gates in the reset loop and the flop's slow reset-to-Q; trim step 2 % of it | one a21oi gate in the loop, no delay cell: 164 ps ff in scratch, 184 ps with the pump's drivers as load (bench) |
| up/upb skew 35 to 48 ps (two stages to up, three to upb), scratch | unequal stage count | dfrbp Q and Q_N, two stages each |
| Late feedback raised vctrl with arming on fb rising edges (scratch variant, tt, 58 mV) | the arming feedback edge pairs with the next reference edge, a period less the error later | arming on fb falling edges (nearest-edge pairing) |
| Clamp of one PMOS with a replica gate (scratch): 128 uA at 1.2 V but still 5.4 uA at 1.0 V (tt) and 12.8 uA (ss) drawn from vctrl | one device's current falls only 1.4 decades in 0.2 V here; V_hi sits about 0.25 V below the clamp | comparator (PMOS sensing VDD - vctrl against a current) steering the up current to vbuf: no current from vctrl below the level |
| Up pulse of 230 ps at vctrl 1.1 V delivered 0.5 fC instead of 23 fC (scratch) | switch drivers were kit and2/or2; or2's falling output (series PMOS NOR, then an inverter) too slow for the PMOS half that carries the current at high vctrl | single-stage NOR2/NAND2 x4 drivers, equal for up and dn |
| Clamp overshoot 80 mV past its static level (scratch) | the comparator node slewed at 10 uA through about 28 fF (the l 4 reference device; 0.35 V/ns seen) | 20 uA reference on an l 2 device, sense device sized for the level with the overshoot included (overshoot now 60 to 65 mV) |
| "Timestep too small" at node sf (pfd bench, tt) | positive feedback branch added to the comparator: a node between an off switch and a current source, with no capacitance in the model | branch removed (the comparator needs no hysteresis: a chattering `over` only steers the up current) |
| "Timestep too small" at 42.76 ns (pfd bench sequence, tt, 5 ps steps; the same with trtol, reltol, abstol, gmin or xmu changed) | largest step exactly equal to the gap between two source breakpoints (err = 5 ps) | steps of 4.3, 9.7 and 19.7 ps, equal to no gap of the sources |
| After a trim step 15 -> 16 the up current fell 70 % and took 50 to 100 ns to return (scratch, tt) | trim by switching the groups' gates: 0.3 pC of gate charge dumped into pb | groups always conduct; their drains are steered to nu or vbuf (settles in 0.9 to 7.5 ns) |
| A gate "off" level at VDD - 0.85 V to cut that charge: code 0 gave -23 % instead of -32 % at ss (scratch) | units 0.2 V below threshold at 125 C leak | dropped for drain steering |
| DC up current with up held on differed by 1 uA from the transient at ss (scratch) | up held on asks the buffer for 100 uA: vbuf collapses and the off switch from nu leaks | the bench measures idle, both-on and dn-on states, which the buffer holds |

## Open

- Buffer accuracy: vbuf - vctrl +-14 mV over the window, about half of the
  PFD and pump offset (above). A buffer with matched mirror drains (folded
  cascode) would take it down; not done.
- PD gain above Icp from break-before-make of the steering gates (above).
  Delaying the vbuf-side gates against the vctrl-side ones would make them
  overlap; not done.
- The pfd bench took 4.5 to 5 minutes a corner on the loaded machine (18
  starts, about 3 minutes, and three sequences); the brief asked for a
  couple of minutes. Fewer release phases would shorten it.
