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
125 C). "CI 41fbf10" is `.ci/run` (so `make test` and `signoff run` of
every configuration) on a clean clone of commit 41fbf10, 2026-12-22 from
17:59 on 8 cores. A row on `signoff/pending` is not met or not built yet;
the reason is there. The crossings are recorded in `doc/crossings.md`.

<!-- results: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Row | Limit | tt | ss | ff | Met | Pending | Run |
|---|---|---|---|---|---|---|---|
| line_fastest | <= 312 ps | 164.68 | 200.47, 197.75 | 125.43, 153.37 | yes |  | CI 41fbf10 |
| line_slowest | >= 417 ps | 662.33 | 805.06, 587.52 | 485.11, 510.04 | yes |  | CI 41fbf10 |
| band_overlap | >= 10 % | 80.4 | 80.73, 20.43 | 79.71, 78.44 | yes |  | CI 41fbf10 |
| tap_skew | <= 10 ps | 3.533 | 3.888, 5.058 | 5.393, 2.782 | yes |  | CI 41fbf10 |
| tap0_duty | <= 5 ps | 1.918 | 1.901, 0.398 | 1.115, 1.61 | yes |  | CI 41fbf10 |
| pfd_start | >= 1  | 1 | 1 | 1 | yes |  | CI 41fbf10 |
| bb_null | <= 8 ps | 1.5 | 2.5 | 0.5 | yes |  | CI 41fbf10 |
| locks_typical | >= 1  | 0 | - | - | no | yes | CI 41fbf10 |
| locks | >= 1  | 0 | 0 | 0 | no | yes | CI 41fbf10 |
| static_phase_error | <= 20 ps | 3.75183 | 45.5979 | 2.12705 | no | yes | CI 41fbf10 |
| static_phase_error_pretrim | printed (stretch) | 42.4011 | 41.3314 | 42.98 | - |  | CI 41fbf10 |
| adjacent_period | <= 30 ps | - | 30 values, worst 45.145 | - | no | yes | CI 41fbf10 |
| supply_jitter | <= 10 ps | - |  | - |  | yes |  |
| supply_jitter_stretch | <= 5 ps (stretch) | - |  | - |  |  |  |
| random_jitter | <= 4 ps | - |  | - |  | yes |  |
| random_jitter_stretch | <= 2.5 ps (stretch) | - |  | - |  |  |  |
| pi_inl | <= 1 LSB | 0.351, 0.303 | 0.259, 0.451 | 0.513, 0.426 | yes |  | CI 41fbf10 |
| pi_dnl | <= 0.5 LSB (stretch) | 0.168, 0.161 | 0.141, 0.356 | 0.265, 0.19 | yes |  | CI 41fbf10 |
| lock_time | <= 10 us | 3.8907 | 3.7841 | 4.4506 | yes |  | CI 41fbf10 |
| loop_bandwidth | <= 20 MHz | 12.927 | 7.87 | 19.069 | yes |  | CI 41fbf10 |
| trim_headroom | >= 2  | 15 | 14 | 15 | yes |  | CI 41fbf10 |
| lock_hold | <= 0  | 0 | 0 | 0 | yes |  | CI 41fbf10 |
| model_agreement | <= 20 % | 140.99 | 100.97 | 51.12 | no | yes | CI 41fbf10 |
| power | <= 15 mW | 10.1121 | - | - | yes |  | CI 41fbf10 |
| pump_trim_monotonic | >= 1  | 1 | 1, 1 | 1, 1 | yes |  | CI 41fbf10 |
| logic_failures | <= 0  | 0 | - | - | yes |  | CI 41fbf10 |
| logic_out_of_range | >= 1  | 1 | - | - | yes |  | CI 41fbf10 |
| logic_coverage | >= 90 % | 98.9 | - | - | yes |  | CI 41fbf10 |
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
| bbpd | 3 | 1.5 |
| doubler | 30 | 77.9 |
| line | 5 | 18.5 |
| logic | 1 | 0.8 |
| loop | 3 | 91.5 |
| model | 3 | 13.3 |
| pfd | 3 | 3.1 |
| pi | 6 | 26.6 |
| pump | 5 | 1.8 |
| fault: PFD arming removed | 3 | 5.9 |
| fault: band bit 2 stuck off in cell 2 | 3 | 18.3 |
| fault: false-lock detector disabled | 1 | 1.2 |
| fault: filter capacitor at a quarter of its area | 3 | 24.9 |
| fault: loss of lock on equal decisions | 1 | 1.2 |
| fault: out-of-range flag never raised | 1 | 1.6 |
| fault: trim bits reversed | 3 | 2.7 |
| fault: watchdog sampling a toggle from clk ctl with cfg clk | 1 | 1.2 |
| all (CI 41fbf10) | 75 | 292.1 |
<!-- run times: end -->

## What is built and what is not

Built: every analog leaf block as transistors on the kit's 1.8 V devices,
with the reason for each size beside it; the levels dll_line and dll_core;
the logic (register port, crossings, watchdog, band search with the
drift-margin threshold, false lock, trim, lock and loss of lock,
interpolator stepper) with its Icarus bench closed around the model and a
reset test; the real-number model (`model/`, `make model`), fitted at each
corner by the model bench; the benches line, pfd, bbpd, pump, sampler,
doubler, pi, model, loop and logic; eight planted faults. The loop bench
reads the corner's fitted parameters from `model/fits` (written by `make
model`, and refused when the netlists they were fitted on have changed),
takes the band and trim from the model's calibration, starts the
transistor deck in lock with the duty corrector at its rest, writes the
trim through the register port and compares a phase step with the model.

Not built yet, and listed on `signoff/pending`: the supply and budget
benches, the logic's OpenROAD flow and the layout of dll_cell and
dll_doubler. Four planted faults of the analog benches are left out of CI,
with their reasons in the review table (doc/design_review.rst). Rows built
but not met (adjacent_period under mismatch, static_phase_error at ss,
locks in the step run, model_agreement) are on the same list with their
figures and runs.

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
