# withinfabric_dll

withinfabric_dll is a multiphase delay-locked clock IP on SKY130 (1.8 V
devices, one 1.8 V supply, -40 to 125 C) for the fabric of a
network-on-chip switch die. It takes a 300 to 400 MHz CMOS reference and
delivers two clocks: a fabric clock at twice the reference (600 to 800 MHz),
made by combining the second-harmonic components of the tail nodes of delay
cells 1 and 3, and a port clock at the reference rate, placed anywhere in
the period by a 64-code phase interpolator. Four differential cells lock to
half a reference period (45-degree taps); there is no feedback divider. The
circuits are hand-written SPICE on the kit's devices, the logic is
synthesisable SystemVerilog, co-simulated with the transistors in ngspice
through d_cosim and Verilator.

## Block diagram

```
 ref_in -> [refrx]-> p/n -> [cell0 + DCC]-tap0-> [cell1]-t1-> [cell2]-t2-> [cell3]-t3-> [cell4]-tap4-> [tap load]
                                  |                  |tail1     |dummy      |tail3     |dummy
                                  |                  +------> [doubler] <---+          |
                                  |                               +--> clk2x (600-800 MHz)
    tap0 -> [d2s A]--ref--> [PFD, reset/arm] <--fb-- [d2s B] <- tap4 inverted
                  +-------> [bang-bang arbiter] <------+           (A and B equally loaded)
                                  | up/dn (fb early -> vctrl up)
    trim[4:0], hold -> [pump, clamp] -> vctrl ; [C 3 pF: vctrl to VDD] ; vctrl -> [replica] -> vbp, vbn -> every cell
    taps 0..4 (8 phases) -> [pimux] -> A, B -> [PI] -> clk1x (300-400 MHz)
    tap0 -> [d2s C] -> [div4 TSPC] -> clk_ctl (75-100 MHz) -> [logic]  <-> cfg_clk register port
    [samplers, clock from d2s C]: false lock (taps 1..3 via matched converters), window (vctrl against V_lo, V_hi)
    [bias: beta multiplier + start-up; load replica -> V_hold, V_lo, V_hi at fixed overdrive]
```

## Set-up and the two commands

The project needs these tools on the machine: `signoff` (the sign-off
command: it judges every row of the specification; its last line is the
verdict, and only `SIGNOFF PASS` is signed off — `SIGNOFF OPEN` means every
failing item is on `signoff/pending`), ngspice 45 with XSPICE and d_cosim,
Verilator, Icarus Verilog, Python 3 with numpy, scipy and matplotlib
(`requirements.txt`), and the SKY130 kit under `$PDK_ROOT`. `.ci/run`
installs the Python packages and checks for the rest.

    make loop CORNER=tt FREF=400e6     # the main job: the whole loop on transistors
    make test                          # the tests: logic bench, signoff run, pending list

`make loop` refuses a corner other than tt, ss or ff and a reference
outside 300 to 400 MHz. `make blocks CORNER=ss` runs the block benches at
one corner; `make cosim` builds the logic's d_cosim library.

## Results

The table below is written by `doc/results.py` from the run it names: the
rows of the locked limits (`signoff/dll.limits.toml`), each with its limit
and the figure at each corner on the schematic netlists (no block is drawn
yet); a second value at ss or ff is the crossing row's (1.71 V and -40 C or
125 C). "CI 6936dfa" is `.ci/run` (so `make test` and `signoff run` of
every configuration) on a clean clone of commit 6936dfa with an empty HOME,
2026-12-24 from 06:54 on 8 cores with no other job (56 minutes of wall
time, 348 minutes of user CPU). It ended SIGNOFF OPEN for dll, dll_cell and
dll_doubler, with all nine planted faults caught, and every failing row
there is on the pending list. A row on `signoff/pending` is not met or not built yet;
the reason is there. The crossings are recorded in "Crossings of the ranges".

<!-- results: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Row | Limit | tt | ss | ff | Met | Pending | Run |
|---|---|---|---|---|---|---|---|
| line_fastest | <= 312 ps | 165.7 | 200.07, 196.9 | 126.61, 154.91 | yes |  | CI 6936dfa |
| line_slowest | >= 417 ps | 664.84 | 791.2, 581.47 | 484.52, 511.69 | yes |  | CI 6936dfa |
| band_overlap | >= 10 % | 80.78 | 81.52, 22.86 | 80.45, 78.91 | yes |  | CI 6936dfa |
| tap_skew | <= 10 ps | 3.75 | 4.882, 1.178 | 2.335, 4.524 | yes |  | CI 6936dfa |
| tap0_duty | <= 5 ps | 0.13 | 0.266, 0.3 | 0.793, 0.345 | yes |  | CI 6936dfa |
| pfd_start | >= 1  | 1 | 1 | 1 | yes |  | CI 6936dfa |
| bb_null | <= 8 ps | 1.5 | 2.5 | 0.5 | yes |  | CI 6936dfa |
| locks_typical | >= 1  | 1 | - | - | yes |  | CI 6936dfa |
| locks | >= 1  | 1 | 1 | 1 | yes |  | CI 6936dfa |
| static_phase_error | <= 20 ps | 2.47788 | 10.1519 | 1.08852 | yes |  | CI 6936dfa |
| static_phase_error_pretrim | printed (stretch) | 6.15803 | 19.5782 | 1.27994 | - |  | CI 6936dfa |
| adjacent_period | <= 30 ps | - | 27 values, worst 41.049 | - | no | yes | CI 6936dfa |
| supply_jitter | <= 10 ps | - |  | - |  | yes |  |
| supply_jitter_stretch | <= 5 ps (stretch) | - |  | - |  |  |  |
| random_jitter | <= 4 ps | - |  | - |  | yes |  |
| random_jitter_stretch | <= 2.5 ps (stretch) | - |  | - |  |  |  |
| pi_inl | <= 1 LSB | 0.127, 0.141 | 0.129, 0.301 | 0.343, 0.254 | yes |  | CI 6936dfa |
| pi_dnl | <= 0.5 LSB (stretch) | 0.118, 0.122 | 0.099, 0.239 | 0.27, 0.145 | yes |  | CI 6936dfa |
| lock_time | <= 10 us | 3.8774 | 3.4774 | 4.4506 | yes |  | CI 6936dfa |
| loop_bandwidth | <= 20 MHz | 12.303 | 7.308 | 18.359 | yes |  | CI 6936dfa |
| trim_headroom | >= 2  | 15 | 14 | 15 | yes |  | CI 6936dfa |
| lock_hold | <= 0  | 0 | 0 | 0 | yes |  | CI 6936dfa |
| model_agreement | <= 20 % | 122.62 | 131.14 | 78.28 | no | yes | CI 6936dfa |
| power | <= 15 mW | 13.3996 | - | - | yes |  | CI 6936dfa |
| pump_trim_monotonic | >= 1  | 1 | 1, 1 | 1, 1 | yes |  | CI 6936dfa |
| logic_failures | <= 0  | 0 | - | - | yes |  | CI 6936dfa |
| logic_out_of_range | >= 1  | 1 | - | - | yes |  | CI 6936dfa |
| logic_coverage | >= 90 % | 99.5 | - | - | yes |  | CI 6936dfa |
| logic_setup | >= 0 ns |  | - | - |  | yes |  |
| logic_hold | >= 0 ns |  | - | - |  | yes |  |
| logic_drc | <= 0  |  | - | - |  | yes |  |
| logic_power | <= 1 mW |  | - | - |  | yes |  |
<!-- results: end -->

Run times of the same run: each bench's and each planted fault's runs,
summed as wall time from the run's command script to its last file (so on
a loaded machine they overstate one idle core's time). The sum is over the
180 minutes that CI may take (pending ci_two_cores).

<!-- run times: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Bench or fault | Runs | Minutes |
|---|---|---|
| bbpd | 3 | 1.4 |
| dcc | 3 | 6.9 |
| doubler | 30 | 117.3 |
| line | 5 | 22.9 |
| logic | 1 | 1.7 |
| loop | 3 | 90.6 |
| model | 3 | 16.1 |
| pfd | 3 | 2.9 |
| pi | 6 | 32.2 |
| pump | 5 | 2.0 |
| startup | 4 | 15.5 |
| fault: PFD arming removed | 3 | 5.5 |
| fault: band bit 2 stuck off in cell 2 | 3 | 22.7 |
| fault: false-lock detector disabled | 1 | 2.3 |
| fault: filter capacitor at a quarter of its area | 3 | 24.0 |
| fault: loss of lock on equal decisions | 1 | 2.0 |
| fault: out-of-range flag never raised | 1 | 2.6 |
| fault: trim bits reversed | 3 | 1.7 |
| fault: trim tracking without hysteresis | 1 | 2.0 |
| fault: watchdog sampling a toggle from clk ctl with cfg clk | 1 | 2.2 |
| all (CI 6936dfa) | 83 | 374.5 |
<!-- run times: end -->

### Planted faults in the same run

| Fault | Row | tt | ss | ff |
|---|---|---|---|---|
| filter capacitor at a quarter of its area | loop_bandwidth, at most 20 MHz | 48.835 | 28.868 | 73.228 |
| band bit 2 stuck off in cell 2 | tap_skew, at most 10 ps | 3.765 | 4.882 | 40.598 |
| PFD arming removed | pfd_start, at least 1 | 0 | 0 | 0 |
| trim bits reversed | pump_trim_monotonic, at least 1 | 0 | 0 | 0 |
| false-lock detector disabled | logic_failures, at most 0 | 21 | - | - |
| out-of-range flag never raised | logic_out_of_range, at least 1 | 0 | - | - |
| loss of lock on equal decisions | logic_failures, at most 0 | 79 | - | - |
| watchdog sampling a toggle from clk_ctl with cfg_clk | logic_failures, at most 0 | 139 | - | - |
| trim tracking without hysteresis | logic_failures, at most 0 | 10 | - | - |

## What is built and what is not

Built: every analog leaf block as transistors on the kit's 1.8 V devices,
with the reason for each size beside it; the levels dll_line and dll_core;
the logic (register port, crossings, watchdog, band search with the
drift-margin threshold, false lock, trim, lock and loss of lock,
interpolator stepper) with its Icarus bench closed around the model and a
reset test; the real-number model (`model/`, `make model`), fitted at each
corner by the model bench; the benches line, pfd, bbpd, pump, sampler,
doubler, pi, dcc, startup, model, loop and logic; nine planted faults. In LOCKED
the trim follows the arbiter with direction hysteresis: 32 equal decisions
along its last move step it, and a move back waits 255 such runs, so a
residual under a step leaves the code still (row trim_still). The model's
detector carries the charge curve that the model bench measures on dll_pfd
and dll_pump. The duty
corrector of tap 0 (dll_dcc) acts on cell 0, which sits with r0 in band 4
on a replica of its own at dll_bias's fixed vfix, so tap 0's duty follows
neither vctrl nor the band. The corrector is never switched off. A
missing-edge timer on the receiver's outputs freezes its integrator within
a few nanoseconds of a missing reference edge, and the power-on input por
ties the integrator to the middle of its range. por must stay high for at
least 20 us after VDD has reached 1.71 V, and rst_n must stay low until por
has fallen. A supply ramp lifts the integrator to VDD through its
capacitor, and the tie brings it back at 1 uA, within 0.2 mV in 20 us at
ss, 1.71 V, -40 C (startup bench, CI 6936dfa). No bench holds a node of
the IP with an ideal switch; a start state is given by .ic. The loop bench
reads the corner's fitted parameters from `model/fits` (written by `make
model`, and refused when the netlists they were fitted on have changed),
takes the band and trim from the model's calibration, starts the
transistor deck at V_hold with the corrector at its rest, writes the trim
through the register port and compares a phase step with the model.

`make loop CORNER=C FREF=400e6` at commit 24d3d7c (three corners at once on
8 cores). The figure before the trim is the mean of span less T/2 over the
32 spans at trim 16 before the calibrated trim arrives, after eight of the
model's loop time constants, and its drift is the difference of the means
of that window's two halves. The bench prints pretrim_settled, which is 1
when that drift is under the lock's 2 ps (1 at each corner here).

| Corner | Locked | Static phase error (ps) | Before the trim (ps) | Its drift (ps) | Drift (ps) | Release (ps) | Power (mW) | Run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.48 | 6.16 | 0.32 | 0.02 | 2.18 | 13.40 | 1764 |
| ss | 1 | 10.15 | 19.58 | 0.19 | 0.69 | 2.45 | 11.29 | 1800 |
| ff | 1 | 1.09 | 1.28 | 0.10 | 0.02 | 4.80 | 17.76 | 1813 |

Not built yet, and listed on `signoff/pending`: the supply and budget
benches, the logic's OpenROAD flow and the layout of dll_cell and
dll_doubler. A pump whose trim LSB follows the reset pulse (a step of
2.61 to 2.85 ps at tt, ss, ff and both crossings on the pfd bench) is
recorded in the history as commit d85821a and not yet taken, since its
model fit and loop runs are still to be made. Four planted faults of the analog benches are left out of CI,
with their reasons in the design review table. Rows built but not met
(adjacent_period under mismatch, dcc_outage, model_agreement) are on the
same list with their figures and runs.

## Repository

| Folder | What it holds |
|---|---|
| blocks/ | one leaf block a file, hand-written SPICE on the kit's devices |
| levels/ | dll_line and dll_core: instances and wiring only |
| benches/ | ngspice decks and their Python scripts (`simlib.py` runs them under signoff); `behav/` holds bench-only behavioural stand-ins and the d_cosim wrapper |
| rtl/, tb/ | the logic (SystemVerilog) and its bench |
| signoff/ | `dll.toml` (benches), `dll.limits.toml` (the locked limits), `pending` |
| doc/ | `interfaces.md` (ports and senses), `design_review.rst` (every review finding with its severity, fix, test or run and status), `crossings.md` (each block's shortest bench at the crossings of the ranges), `failures.md` (each design failure, cause, fix), `bringup.md` (the loop's first closure, run times), `notes/` (each block's design notes and runs), `results.py` (writes the table above) |
| tests/ | cases, fixtures and planted faults |
