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
125 C). "CI 8a10f26" is `.ci/run` (so `make test` and `signoff run` of
every configuration) on a clean clone of commit 8a10f26, 2026-12-23 from
12:41 on 8 cores shared with another run (about 42 minutes). It ended
SIGNOFF FAIL on one planted fault that the line bench no longer catches
(pending dll:faults:band_bit_2_stuck_off_in_cell_2); every failing row
there is on the pending list. A row on `signoff/pending` is not met or not built yet;
the reason is there. The crossings are recorded in "Crossings of the ranges".

<!-- results: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Row | Limit | tt | ss | ff | Met | Pending | Run |
|---|---|---|---|---|---|---|---|
| line_fastest | <= 312 ps | 165.7 | 200.07, 196.9 | 126.61, 154.91 | yes |  | CI 8a10f26 |
| line_slowest | >= 417 ps | 664.84 | 791.2, 581.47 | 484.52, 511.69 | yes |  | CI 8a10f26 |
| band_overlap | >= 10 % | 80.78 | 81.52, 22.86 | 80.45, 78.91 | yes |  | CI 8a10f26 |
| tap_skew | <= 10 ps | 3.75 | 4.882, 1.178 | 2.335, 4.524 | yes |  | CI 8a10f26 |
| tap0_duty | <= 5 ps | 0.13 | 0.266, 0.3 | 0.793, 0.345 | yes |  | CI 8a10f26 |
| pfd_start | >= 1  | 1 | 1 | 1 | yes |  | CI 8a10f26 |
| bb_null | <= 8 ps | 1.5 | 2.5 | 0.5 | yes |  | CI 8a10f26 |
| locks_typical | >= 1  | 1 | - | - | yes |  | CI 8a10f26 |
| locks | >= 1  | 1 | 1 | 1 | yes |  | CI 8a10f26 |
| static_phase_error | <= 20 ps | 2.8352 | 9.79919 | 1.18037 | yes |  | CI 8a10f26 |
| static_phase_error_pretrim | printed (stretch) | 4.94979 | 14.3015 | 1.21684 | - |  | CI 8a10f26 |
| adjacent_period | <= 30 ps | - | 26 values, worst 39.838 | - | no | yes | CI 8a10f26 |
| supply_jitter | <= 10 ps | - |  | - |  | yes |  |
| supply_jitter_stretch | <= 5 ps (stretch) | - |  | - |  |  |  |
| random_jitter | <= 4 ps | - |  | - |  | yes |  |
| random_jitter_stretch | <= 2.5 ps (stretch) | - |  | - |  |  |  |
| pi_inl | <= 1 LSB | 0.127, 0.141 | 0.129, 0.301 | 0.343, 0.254 | yes |  | CI 8a10f26 |
| pi_dnl | <= 0.5 LSB (stretch) | 0.118, 0.122 | 0.099, 0.239 | 0.27, 0.145 | yes |  | CI 8a10f26 |
| lock_time | <= 10 us | 3.8774 | 3.4774 | 4.4506 | yes |  | CI 8a10f26 |
| loop_bandwidth | <= 20 MHz | 12.303 | 7.308 | 18.359 | yes |  | CI 8a10f26 |
| trim_headroom | >= 2  | 15 | 14 | 14 | yes |  | CI 8a10f26 |
| lock_hold | <= 0  | 0 | 0 | 0 | yes |  | CI 8a10f26 |
| model_agreement | <= 20 % | 134.49 | 132.66 | 82.6 | no | yes | CI 8a10f26 |
| power | <= 15 mW | 13.3964 | - | - | yes |  | CI 8a10f26 |
| pump_trim_monotonic | >= 1  | 1 | 1, 1 | 1, 1 | yes |  | CI 8a10f26 |
| logic_failures | <= 0  | 0 | - | - | yes |  | CI 8a10f26 |
| logic_out_of_range | >= 1  | 1 | - | - | yes |  | CI 8a10f26 |
| logic_coverage | >= 90 % | 99.4 | - | - | yes |  | CI 8a10f26 |
| logic_setup | >= 0 ns |  | - | - |  | yes |  |
| logic_hold | >= 0 ns |  | - | - |  | yes |  |
| logic_drc | <= 0  |  | - | - |  | yes |  |
| logic_power | <= 1 mW |  | - | - |  | yes |  |
<!-- results: end -->

Run times of the same run: each bench's and each planted fault's runs,
summed as wall time from the run's command script to its last file (so on
a loaded machine they overstate one idle core's time).

<!-- run times: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Bench or fault | Runs | Minutes |
|---|---|---|
| bbpd | 3 | 1.1 |
| dcc | 3 | 6.3 |
| doubler | 30 | 97.7 |
| line | 5 | 19.8 |
| logic | 1 | 0.9 |
| loop | 3 | 58.4 |
| model | 3 | 11.8 |
| pfd | 3 | 2.3 |
| pi | 6 | 27.5 |
| pump | 5 | 1.9 |
| fault: PFD arming removed | 3 | 4.7 |
| fault: band bit 2 stuck off in cell 2 | 3 | 11.2 |
| fault: false-lock detector disabled | 1 | 1.3 |
| fault: filter capacitor at a quarter of its area | 3 | 10.0 |
| fault: loss of lock on equal decisions | 1 | 1.2 |
| fault: out-of-range flag never raised | 1 | 1.6 |
| fault: trim bits reversed | 3 | 2.2 |
| fault: watchdog sampling a toggle from clk ctl with cfg clk | 1 | 1.3 |
| all (CI 8a10f26) | 78 | 261.2 |
<!-- run times: end -->

## What is built and what is not

Built: every analog leaf block as transistors on the kit's 1.8 V devices,
with the reason for each size beside it; the levels dll_line and dll_core;
the logic (register port, crossings, watchdog, band search with the
drift-margin threshold, false lock, trim, lock and loss of lock,
interpolator stepper) with its Icarus bench closed around the model and a
reset test; the real-number model (`model/`, `make model`), fitted at each
corner by the model bench; the benches line, pfd, bbpd, pump, sampler,
doubler, pi, dcc, model, loop and logic; eight planted faults. The duty
corrector of tap 0 (dll_dcc) acts on cell 0, which sits with r0 in band 4
on a replica of its own at dll_bias's fixed vfix, so tap 0's duty follows
neither vctrl nor the band. The corrector is never switched off. A
missing-edge timer on the receiver's outputs freezes its integrator within
a few nanoseconds of a missing reference edge, and the power-on input por
sets the integrator to the middle of its range. No bench holds a node of
the IP with an ideal switch; a start state is given by .ic. The loop bench
reads the corner's fitted parameters from `model/fits` (written by `make
model`, and refused when the netlists they were fitted on have changed),
takes the band and trim from the model's calibration, starts the
transistor deck at V_hold with the corrector at its rest, writes the trim
through the register port and compares a phase step with the model.

`make loop CORNER=C FREF=400e6` at commit 8cea16b (three corners at once on
8 cores shared with other runs):

| Corner | Locked | Static phase error (ps) | Before the trim (ps) | Drift (ps) | Release (ps) | Power (mW) | Run (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 2.84 | 4.95 | 0.29 | 2.27 | 13.40 | 1080 |
| ss | 1 | 9.80 | 14.30 | 0.08 | 2.42 | 11.29 | 1015 |
| ff | 1 | 1.18 | 1.22 | 0.16 | 4.80 | 17.76 | 1163 |

Not built yet, and listed on `signoff/pending`: the supply and budget
benches, the logic's OpenROAD flow and the layout of dll_cell and
dll_doubler. Four planted faults of the analog benches are left out of CI,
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
