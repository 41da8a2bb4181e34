# Loop model

The model is real-number SystemVerilog in `model/`, one block a file, each
block written as the equation that its measurement fits. `dll_afe` contains
the analog core's instances and wiring, with exactly the ports that
`rtl/dll_ctrl.sv` has towards the core, so the real logic closes around it
in Icarus Verilog, and it builds in Verilator 5 with `--timing`. Times are
in ps (`timescale 1ps/1fs`), voltages in V, currents in A and charges in C.
The model bench (`benches/model.py`, signoff bench `model`) measures the
blocks at its corner, fits the parameters, closes the logic around the
model and prints the rows lock_time, loop_bandwidth, trim_headroom and
lock_hold.

## Blocks

| File | Block | Equation or behaviour |
|---|---|---|
| dll_reference_model.sv | ref_in | period 1/fref, high for ref_duty of it; phase steps move the edges from the next falling edge on |
| dll_dcc_model.sv | receiver, cell 0, duty corrector | tap 0 follows ref_in by DCC_DELAY_PS; the falling edge moves by the correction c; once a period the detector's output d follows the error, d += (T / DCC_LAG) (H0 - T/2 - DCC_RESIDUAL - d), and the integrator takes c -= (T / DCC_TAU) d, clipped to +-DCC_RANGE; a reference that makes no edge for DCC_TIMER_NS freezes c, a period with such a gap sets d to 0 (the filters' inputs tied), and c moves again DCC_RELEASE_NS after the edge that ends the gap; at power-on c is 0, the middle of the range |
| dll_line_model.sv | cells 1 to 4 | tap k = tap 0 delayed by k td, td = (d0 + a / (vx - vctrl)) (1 + tc dT), d0, a, vx each linear in the band, fitted at 300 and 400 MHz and interpolated in the period the line sees |
| dll_d2s_model.sv | converters A, B, C, F1 to F3 | a delay on both edges; A on tap 0 falling, B on tap 4 rising, C on tap 0 rising |
| dll_pfd_model.sv | phase detector | two flops set by fb and ref, cleared PFD_RESET_PS after both are set; held clear until the second falling fb edge after rst, PFD_ARM_PS later; dn lags up by PFD_SKEW_PS |
| dll_bbpd_model.sv | arbiter | late = (t_fb - t_ref - BBPD_NULL + sigma N(0,1) > 0), captured when both inputs are high |
| dll_pump_model.sv | pump | Iup = K (IUP0 + trim IUP_LSB)(1 + IUP_SLOPE (v - V_REF)), Idn = K IDN (1 + IDN_SLOPE (v - V_REF)) while up or dn is set; Q_SHARE(v), a quadratic, at the end of each pump cycle; up current steered away above V_CLAMP; hold through G_HOLD to V_hold |
| dll_filter_model.sv | filter | C dv/dt = i_up - i_dn - g_hold (v - v_hold), solved exactly between events |
| dll_sampler_model.sv | window and false-lock samplers | q = (inp - inn - offset + sigma N(0,1) > 0) at the clock's rising edge, presented SAMPLER_CQ_PS later |
| dll_div4_model.sv | divider | clk_ctl toggles on every second rising edge of converter C |
| dll_bias_model.sv | thresholds | V_lo, V_hi, V_hm and V_hold as measured |
| dll_ramp_model.sv | drifts | a run condition that changes at a set rate |

Every delayed output is written by one delayed assignment a level, since
Verilator applies a delayed assignment's value when it matures, and every
process that keeps state is edge-triggered.

## Ports of dll_afe

| Port | Direction | Meaning |
|---|---|---|
| hold | in | 1 ties vctrl to V_hold through the pump's hold switch; the duty-cycle corrector does not see it |
| pfd_rst | in | 1 holds the phase detector reset and disarmed |
| band[2:0] | in | delay band, 0 the fastest |
| trim[4:0] | in | pump up-current trim, 16 matched |
| clk_ctl | out | the reference divided by 4 (converter C and the divider) |
| late | out | arbiter: 1 when the feedback edge comes after the reference edge |
| win_hi, win_lo, win_hm | out | window samplers: vctrl above V_hi, below V_lo, above V_hm |
| fl[2:0] | out | false-lock samplers of taps 3, 2, 1 at tap 0's rising edge |

## Run conditions

A testbench sets these variables of `dll_afe` hierarchically (for example
`u_afe.fref_hz = 400e6;`). Each takes effect at the next edge that uses it,
and the two drift rates within 10 ns.

| Variable | Default | Meaning |
|---|---|---|
| fref_hz | 300e6 | reference frequency |
| ref_on | 1 | 0 stops the reference after the current period |
| ref_lost_level | 1 | level at which a stopped reference is held |
| ref_duty | 0.45 | high time of ref_in over the period |
| phase_ps | 0 | reference phase; the task `phase_step(step_ps)` adds to it |
| offset_ps | 0 | delay of the feedback edge as the phase detector alone sees it (negative: of the reference edge), a detector and pump offset that the trim must cancel |
| offset_drift_ps_per_us | 0 | drift of offset_ps |
| temp_c | 0 | temperature of the line above the corner's |
| temp_drift_c_per_us | 0 | drift of temp_c |
| bbpd_sigma_ps | 0 | normal jitter of the arbiter's skew, each decision |
| sampler_sigma_v | 0 | normal noise of the window samplers, each decision |
| win_hi_offset_v, win_lo_offset_v, win_hm_offset_v | 0 | offsets of the window samplers |
| seed | 1 | seed of the arbiter's and samplers' noise |

`phase_step(step_ps)` moves every reference edge later by step_ps from the
falling edge of the first pulse that starts after the call, so the step
lands inside a high phase and the phase detector sees it for one period.
The line's span itself does not move with the reference's phase; the
detector sees the step once, as tap 0's falling edge moves against tap 4's
rising edge of the same pulse.

`power_up(vctrl_v, dcc_ps, div_count, pfd_flops)` sets the state before
reset: vctrl, the corrector's correction of tap 0's falling edge, the
divider's count and the detector's flops {up, dn, arm1, arm2}.

## Corner parameters

The parameters are in a package `dll_fit`, one file a corner,
`model/fits/CORNER.svh`, written by `model/fit.py` from the model bench's
run at that corner; `make model` runs the bench at tt, ss and ff and copies
each run's file. The first line of each file names the command and commit
that wrote it, the second the sha256 of the netlists it was fitted on
(blocks/*.spice and levels/*.spice, names and contents, as the run read
them). The loop bench refuses a file whose digest differs from the files
it simulates, so a circuit change needs `make model` before the loop bench
runs. `model/dll_fit.sv` includes the file named by the macro
`DLL_FIT` (default `"fits/tt.svh"`), so a compile selects the corner with
`-I model -DDLL_FIT='"fits/ss.svh"'`. The files are compiled in this order:
`dll_model_pkg.sv`, `dll_fit.sv`, the block files `dll_*_model.sv`,
`dll_afe.sv`, then a top.

## Measurements

Each model bench run measures the blocks at its own corner with its own
decks (`benches/model_*.cir`) and `benches/line_delay.cir`; it shares no
result with another bench.

| Deck | Circuit | Parameters |
|---|---|---|
| model_pump.cir | dll_bias with a pump on its pump output (operating point), then four pumps fed with that current, swept over vctrl 0.45 to 1.30 V: down on; up and down on at codes 0 and 31; hold on | V_LO, V_HI, V_HOLD, IDN, IUP0, IUP_LSB, both slopes, V_CLAMP (the comparator's switching point, 50 mV steps), G_HOLD |
| model_pfd.cir | dll_pfd loaded by the pump's switch drivers, 400 MHz, rst released between edges, zero error | PFD_RESET_PS (up's width), PFD_SKEW_PS, PFD_ARM_PS (second falling fb edge to the reset's release), the up edge |
| model_charge.cir | three pumps at trim 16 held at V_lo, mid-window and V_hi, and two at trim 8 and 24 at mid-window, driven by pulses shaped as the detector's (its reset width and edge), errors 0 and +-20 ps; dll_filter charged by 1 uA | K, Q_SHARE at the three levels (quadratic), FILTER_C; IUP_LSB again, as the trim's charge per code at zero error over K x PFD_RESET, with IUP0 moved so that the up current at code 16 stays model_pump.cir's (the added current of a code reaches vctrl only while the up switch conducts, about 0.8 of the reset pulse at tt, so the DC LSB overstated the trim's step: 3.83 ps against 2.81 ps at tt, scratch run of fit.py's pump, pfd and charge measurements at commit 90bdc0f) |
| model_bbpd.cir | converters A, B, C and dll_bbpd, taps as piecewise-linear sources (tap 4 rising a skew after tap 0 falling), three periods at zero skew, then -4, -1, 0, 1, 4 ps | BBPD_NULL_PS (middle of the step), D2S_DELAY_PS (A), D2S_C_DELAY_PS (C into 45 fF), BBPD_CAPTURE_PS |
| line_delay.cir | the line at band and vctrl, 9 periods, the corrector's integrator started at its reference xr by .ic (xr from loop_dcc.cir's operating point) | the line fit at 300 and 400 MHz, eight points each |
| model_bias.cir, line_delay.cir at the corner's temperature + 20 C | dll_bias's V_hi hot, and the last band-3 point of the fit moved by the change of V_hi | LINE_TC_PER_C, the change of td at a fixed distance below V_hi |
| loop_dcc.cir | receiver, line and dll_bias, the taps loaded by the converters, their dummies and the interpolator's multiplexer, at the lock point of the band where the model's calibration at 400 MHz ends (run on the measured blocks with provisional corrector values, which the band search does not depend on); dll_line's por low; the corrector started by .ic alone | an approach run of 56 periods from x - xr = -50 mV (xr from the deck's operating point) and the rest its trajectory tends to; then a run of 144 periods after its release, started 5 mV off that rest: DCC_LAG_NS and DCC_TAU_NS, T over the lag and the gain a period of the fit below, and DCC_RESIDUAL_PS, the rest of tap 0's high time less T/2 in that fit |

The line's points are band 0 at V_lo, mid-window and V_hi; band 7 at V_lo
and two points up to where its span reaches 0.6 of the period, judged from
band 0's shape scaled by band 7's delay at V_lo; band 3 at a third and two
thirds of its own such range. A delay is kept only when the span is at most
0.65 of the period (the edges settle, as they do near lock) and it rises with
vctrl; otherwise it is measured again halfway to the band's last good point,
twice at most. Beyond that the line is not measured, because in the real
loop it only runs there while vctrl passes through.

line_delay.cir leaves the corrector's integrator where its own start puts
it, and the rising delays of the slow bands follow tap 0's duty. With the
corrector of commit 4be888f that start left x at an end of its range at
ss: at band 7, 0.7025 V, 400 MHz tap 0 was high for T/2 - 440 ps and no
edge reached tap 3, so the model bench failed there, and at tt band 0's
delay at V_hi read 340.0 ps against 330.5 ps before. Started at xr, that
ss point reads 370.0 ps on the netlists of 478f476 and 369.9 ps on those
of 9470023 (line_delay.cir, 9 periods).

The arbiter's taps start at their crossing level for the operating point,
so the converters' bias starts near its mean under switching; from a start
with the taps at their levels, A and B took more than ten periods to agree
within 1 ps.

No source or switch holds a node of the corrector after t = 0. A run
other than the first starts from the node voltages that the last one
echoed at its end (every internal node of dll_dcc), with ref_in low as at
that end and the release node r at 0, so the integrator waits about 30 ns
for its release, as after a reference outage, while the line starts up
from its operating point. Started with the release running, the line's
start-up moved x by 1.3 mV (about 5 ps of tap 0) in the first 14 periods,
and by 9 mV with ref_in balanced at vdd/2 for the operating point
(loop_dcc.cir on the netlists of commit 9470023, tt, band 2, vctrl
1.0018 V, 400 MHz). The release itself moves x by about 0.85 mV for one
period and 0.2 mV after it (the switches' charge, and o parked at xd),
which the fit below absorbs.

The kicked run is fitted, from 20 ns after the release on, with the
model's own equation, d += lag (e - d), then e -= gain d, each period,
where e is tap 0's high time less its rest and the detector's start d(0)
is a parameter of the fit, since a kick by .ic of x leaves the detector at
its rest. The loop is second order (the detector's lag and the
integrator), so a single time constant does not fit it. The fit fails
when the lag or the gain ends at a bound of the fit, or when the run covers
fewer than two of the slower time constants. The approach run's rest
comes from the same fit on x - xr, sampled at tap 0's rising crossings,
over whatever span of time constants the run covers; where that fit ends
at a bound (at ff and 300 MHz the approach from -50 mV to the rest near
-72 mV slews), the run's last value stands for it.

Not measured by this bench, and given in `model/fit.py` (`FIXED`): the
sampler's and divider's delays (150 ps each), the receiver and cell 0's
delay (250 ps), the corrector's range (+-250 ps), its missing-edge timer
(3.5 ns; dll_dcc trips 2.4 ns at ff to 4.7 ns at ss after the last edge)
and its release (30 ns after the edges return). The delays set when
decisions are taken within a period, not the rows' figures.

## Rows and figures

| Figure | Definition |
|---|---|
| lock_time_us | the longest time from the release of rst_n to lock, at 300 MHz, over the start conditions below: the lock flag, and tap 0's high time within 5 ps of T/2 (row tap0_duty) and the span within 20 ps of T/2 (row static_phase_error) every period from then to 2 us after the flag, whichever is later; a start that does not lock in 20 us, or whose tap 0 or span is outside its limit in the last microsecond of the run, gives 20 |
| dcc_at_trim_ps, dcc_at_lock_ps | information: tap 0's high time less T/2 where the last trim search starts and at the lock flag, in the start with the longest lock time |
| bw_max_mhz | largest g fref / 2 pi over every band's lock points inside the window at 300, 310 .. 400 MHz, with g = K I S / C, S = 4 dtd/dvctrl at the lock point and I the larger of the down current and the up current at trim 29 (the highest code the logic keeps) |
| bw_step_mhz | information: the same from the model's own step response at that point (trim 16, a 100 ps step): g from a fit of A (1 - g)^n + B over 16 periods, B taking the corrector's slow move |
| trim_margin_codes | fewest codes left at either end, min(trim, 31 - trim), over the calibrations of the lock-time runs and a calibration at 400 MHz; a calibration that does not lock counts as 0 |
| lol_events | losses of lock (lock falling) over 50 us locked at 400 MHz; no lock at all counts as one |
| oor_cases, oor_failed_flagged | information: the out-of-range cases run and those that end in FAIL with lock 0 |
| run_s | the bench's own run time |

Start conditions of lock_time (the logic starts every search from its
reset HOLD, with trim 16 and band 0; the reference runs from 100 ns before
rst_n rises): the divider's four counts, each once with the detector's
flops all clear and the corrector at -250 ps and once with the flops all
set and the corrector at +250 ps (the ends of its range, review R24),
vctrl at V_hold; once vctrl at 0 V with only up set, and once at the clamp
with only dn set, each with the corrector at 0 ps, where dll_dcc's
power-on switch puts it (ten starts).

Run conditions of the bench: arbiter jitter 1 ps rms and sampler noise
1 mV rms in every run, each run with its own seed. In the 50 us hold the
line drifts by 20 C in the direction that raises the lock point towards
V_hi (cooling, since td rises with temperature at a fixed distance below
V_hi), and the offset between detector and arbiter drifts by 10 ps, so the
trim must track. Both rates are far above a chip's: they show the margin,
not a use case.

Out-of-range cases, each to 40 us: too fast (1.25 times the reference at
which band 0's span at V_lo is T/2), too slow (0.8 times the one at which
band 7's span at V_hi is T/2), and a harmonic, at which band 0's shortest
span lies between T and 3T/2, so that the armed detector heads for a span
of 3T/2 (review R13). These references lie outside what the circuits pass
(1 to 2.7 GHz for the harmonic), so they test the logic's flags on the
model, not the blocks.

## Results

`make model` at commit 2a8a4d1 (the model bench at tt, ss and ff,
`signoff sim signoff/dll.toml model --corner C`), on the schematic
netlists of that commit, with other simulations on the same 8 cores. Its
files are the committed `model/fits`.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_us | <= 10 | 3.877 | 3.477 | 4.451 |
| bw_max_mhz | <= 20 | 12.862 | 7.764 | 18.131 |
| trim_margin_codes | >= 2 | 15 | 14 | 14 |
| lol_events | 0 | 0 | 0 | 0 |
| dcc_at_trim_ps, dcc_at_lock_ps (information) | | -2.360, -2.360 | -1.326, -1.326 | -2.840, -2.841 |
| bw_step_mhz (information) | | 10.081 | 6.120 | 14.370 |
| oor_failed_flagged of oor_cases (information) | | 3 of 3 | 3 of 3 | 3 of 3 |
| run_s (information) | | 324.5 | 288.7 | 349.7 |

| Information | tt | ss | ff |
|---|---|---|---|
| V_lo, V_hi, V_hm, V_hold (V) | 0.788, 1.106, 1.022, 0.691 | 0.702, 1.081, 0.992, 0.597 | 0.878, 1.169, 1.084, 0.783 |
| line fit at 300 / 400 MHz, rms (largest) residual, ps | 1.13 (2.00) / 0.73 (1.36) | 0.94 (1.78) / 0.32 (0.58) | 1.03 (1.41) / 0.79 (1.32) |
| bands with a lock point in the window, 300 MHz | 2 to 7 | 1 to 7 | 5 to 7 |
| bands with a lock point in the window, 400 MHz | 0 to 6 | 0 to 4 | 3 to 7 |
| 300 MHz lock, the slowest start: band, trim, vctrl | 4, 15, 1.019 V | 2, 14, 0.981 V | 7, 16, 1.110 V |
| 400 MHz calibration: band, trim, vctrl | 2, 15, 1.001 V | 1, 14, 0.928 V | 5, 15, 1.071 V |
| largest bandwidth at | 390 MHz, band 0, 1.106 V | 310 MHz, band 0, 1.080 V | 360 MHz, band 3, 1.167 V |
| step check: decay a period, model / small signal (down current) | 0.1624 / 0.1648 (-1.4 %) | 0.1240 / 0.1244 (-0.3 %) | 0.2508 / 0.2532 (-0.9 %) |
| corrector's point: band, vctrl | 2, 1.0023 V | 1, 0.9270 V | 5, 1.0721 V |
| corrector's rest x - xr (approach's estimate) | -36.6 mV (-36.8) | -37.0 mV (-28.7) | -52.1 mV (-51.5) |
| kicked run: from, detector lag and integrator gain a period, rms residual | -17.4 ps, 0.0766, 0.0241, 0.00 ps | -55.8 ps, 0.0546, 0.0178, 0.08 ps | -10.6 ps, 0.1357, 0.0298, 0.18 ps |
| DCC_LAG_NS, DCC_TAU_NS, DCC_RESIDUAL_PS | 32.6, 103.5, -2.36 | 45.8, 140.2, -1.33 | 18.4, 83.9, -2.84 |
| lock error at the corrector's point (tap 4 rise less tap 0 fall) | +55.1 ps | +57.4 ps | +51.0 ps |
| measurements / model runs (s) | 314.9 / 9.6 | 282.0 / 6.8 | 342.3 / 7.4 |

Every start of lock_time met tap 0's and the span's limits before the lock
flag, so the lock time is the flag's. In every start the corrector had come
within 0.01 ps of its rest by the time the last trim search began: it
integrates from the reference's first edges, through the start HOLD and
every band step, and its 84 to 140 ns time constant is over long before
the 57 cycles of clk_ctl (at least 0.76 us at 300 MHz) that precede TRIM.
The logic therefore starts TRIM with no wait of its own (review R25).
From either end of the corrector's range (-250 and +250 ps, review R24)
the model locks at every corner in the same time as from the middle.

The lock error at the corrector's point is the loaded line's (converters,
dummies and multiplexer on its taps) against the line fit's lock point from
line_delay.cir; the loop bench solves its own start on the line with the
core's loads.

The planted fault "filter capacitor at a quarter of its area" read
bw_max_mhz 28.14 at ss (the bench at commit 8e1e430) and 73.90 at ff (at
7d58e07), and FILTER_C 0.67 pF at ff; the other rows read as without the
fault.

The lock transient at tt, 300 MHz, from `python3 model/plot_lock.py tt`
(the parameters of `model/fits/tt.svh`, seed 1):

![lock transient at tt](model_lock_tt.png)

## Python interface

`model/fit.py` is what another bench imports (with `model/` on its path):

| Function | Returns |
|---|---|
| `measure(run, fref=None)` | the parameters, measured through the simlib.Run `run` at its corner; with fref the line is measured at that reference only (8 line runs instead of 16) and its fit serves every period |
| `read_svh(path)` | the parameters of a `model/fits` file and its first line |
| `read_current_svh(path)` | the same, refused unless the file's netlist digest equals `netlist_digest()` of the files now |
| `netlist_digest()` | sha256 over the names and contents of blocks/*.spice and levels/*.spice |
| `measure_dcc(run, band, vctrl, fref)` | the corrector's DCC_LAG_NS, DCC_TAU_NS and DCC_RESIDUAL_PS at that point, and its rest x - xr |
| `corrector_rest(run, band, vctrl, fref, core_loads=False, near=None)` | the corrector at rest on loop_dcc.cir at that point, with the doubler and the interpolator on the line when core_loads is true: every internal node of dll_dcc (`state`, named `xline.xdcc.NODE`), the .ic values that start a deck there (`start`: the release restarted and x moved by what the restart loses), x - xr, that loss, tap 0's high time less T/2 and the lock error (tap 4's rising crossing less tap 0's falling one) there, and the periods it simulated; `near`, an earlier result at a nearby point, saves the approach run |
| `calibrate(params, fref)` | `{"band", "trim", "vctrl", "lock_us"}` of the logic and the model from reset at fref |
| `phase_step(params, band, trim, fref, step_ps, duration_s)` | arrays, one value a reference period from the step: time (s), the span tap 0 to tap 4 less its mean over the 64 periods before the step (s), and the detector's error at its inputs (s; the feedback edge less the nearer reference edge, positive when the feedback is late) |

corrector_rest makes an approach run of 112 periods, then runs of 64
periods, each from the last one's end with x moved to the rest the last
trajectory tends to, until the means of x - xr over the last three blocks
of 8 periods agree within 0.2 mV (1 ps of tap 0 or less at every corner);
three such runs at most, else it fails. x is judged rather than tap 0,
whose high time scatters by 1 to 4 ps from period to period once the
doubler and the interpolator load the line and the integrator runs. A
held start loses part of x - xr by its release, since x is frozen at the
phase where the state was echoed rather than at its mean and the release
switches inject charge (0.8 mV at ss, band 1, 0.937 V, 400 MHz, the
netlists of b25b95a); each run measures that loss, the next start makes it
up, and so does `start`. At that ss point, with no doubler or
interpolator, the first call took 176 periods (173 s) and a call with
`near` at vctrl 10 mV higher one run of 64 (55 s); at tt with the doubler
and the interpolator the first call took 176 periods (202 s, the netlists
of 478f476). After a held start tap 0's high time still moved by 1 to
2.5 ps over 100 ns at ss while x stayed within 0.1 mV: the line's own
start-up from its operating point, which a deck started from `start`
sees as well. A deck started from `start` must leave the release
switches' gates go and gob to its operating point (they are not in it),
and should start with ref_in low, as loop_dcc.cir does.

`sim.step_spans(params, band, trim, fref, step_ps, periods)` runs the same
step and returns the span error of each pulse from the stepped one on (the
"span:" lines of dll_step), the trajectory the loop bench compares with
its transistor run.

phase_step starts dll_afe at the band and trim given and at the vctrl
where the span is T/2, releases the detector and lets it settle for 2 us,
then calls `phase_step(step_ps)`. The detector's error reads -step_ps in the
period of the step; the span moves in the next one, by g x step_ps, and
then decays by g a period, while the corrector, which sees one period of
tap 0 high for step_ps longer, moves the lock point through its lag and
integrator. `model/sim.py`
holds these runs and the small-signal figures (`lock_vctrl`,
`lock_points`, `loop_gain`, `bandwidth_sweep`, `decay_per_period`).

## Bench cost

The bench runs each deck once a corner: 16 line runs (8 at each of 300 and
400 MHz, 9 periods each), 2 for the temperature coefficient, and one each of
the bias and pump sweep, the detector, the pump's charge and the arbiter;
then three operating points of loop_dcc.cir (xr for the line runs, at the
corner's temperature and 20 C hotter, and the corrector's start) and the
corrector's approach run of 56 periods and kicked run of 164 (144 after
its release); then 16
runs of the logic and the model in Icarus (10 lock runs, each 2 us past
its lock flag, the 50 us hold, a calibration at 400 MHz, three
out-of-range cases) and one step run. At 2a8a4d1 a corner took 289 to
350 s with other simulations on the machine, of which the corrector's
220 periods took 195 to 231 s and the model runs 7 to 10 s.

The planted fault "filter capacitor at a quarter of its area" reruns the
bench at every corner, and took 8.3 minutes a corner in CI 41fbf10
against 4.4 without it. The bench in a copy of dbf415a with the fault
applied, at tt, beside the bench's own runs at edfbecd (`signoff sim
signoff/dll.toml model --corner tt`): 436 s, every deck within 1 s of the same deck in the
run without the fault, the model runs 6.0 s (bw_max_mhz 51.3, every model
case locked or flagged within its first microseconds). Its extra 100 s
against the run at edfbecd is the older secant search for the corrector's
rest. Nothing in the bench waits on a figure that the fault decides: the
capacitor enters only model_charge.cir (3 s) and the model, whose runs
stop on lock or on the failure flag. In CI 41fbf10 every fault's runs took
1.6 to 1.9 times its own bench's (README, run times), so the 8.3 minutes
there came from the load on the machine while the faults ran, not from
the bench.
