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
yet). "CI b4c681c" is `.ci/run` (so `make test` and `signoff run
signoff/dll.toml`) on a clean clone of commit b4c681c, 2026-12-22 from
00:23 to 01:42 on 8 cores; its verdict was SIGNOFF OPEN (every failing item
on the pending list). A row on `signoff/pending` is not met or not built
yet; the reason is there. adjacent_period: 29 of its 30 mismatch samples
gave a figure; sample 21 ended with a bench error (its ideal loop found no
band at 400 MHz below the bench's limit), which signoff counts as a fail.
What the first closure of the loop on transistors showed, step by step, is
in `doc/bringup.md`.

<!-- results: begin -->
<!-- written by doc/results.py; do not edit by hand -->
| Row | Limit | tt | ss | ff | Met | Pending | Run |
|---|---|---|---|---|---|---|---|
| line_fastest | <= 312 ps | 166.58 | 201.75 | 126.83 | yes |  | CI b4c681c |
| line_slowest | >= 417 ps | 673.86 | 825.54 | 486.55 | yes |  | CI b4c681c |
| band_overlap | >= 10 % | 80.67 | 81.07 | 80.41 | yes |  | CI b4c681c |
| tap_skew | <= 10 ps | 4.388 | 2.69 | 8.315 | yes |  | CI b4c681c |
| tap0_duty | <= 5 ps | 1.696 | 3.283 | 1.455 | yes |  | CI b4c681c |
| pfd_start | >= 1  | 1 | 1 | 1 | yes |  | CI b4c681c |
| bb_null | <= 8 ps | 0.625 | 0.875 | 0.625 | yes |  | CI b4c681c |
| locks_typical | >= 1  | 1 | - | - | yes |  | CI b4c681c |
| locks | >= 1  | 1 | 1 | 1 | yes |  | CI b4c681c |
| static_phase_error | <= 20 ps |  |  |  |  | yes |  |
| static_phase_error_pretrim | printed (stretch) | 28.8257 | 26.6563 | 19.5993 | - |  | CI b4c681c |
| adjacent_period | <= 30 ps | - | 29 values, worst 165.28 | - | no | yes | CI b4c681c |
| supply_jitter | <= 10 ps | - |  | - |  | yes |  |
| supply_jitter_stretch | <= 5 ps (stretch) | - |  | - |  |  |  |
| random_jitter | <= 4 ps | - |  | - |  | yes |  |
| random_jitter_stretch | <= 2.5 ps (stretch) | - |  | - |  |  |  |
| pi_inl | <= 1 LSB | 0.375, 0.558 | 0.362, 0.414 | 0.577, 0.413 | yes |  | CI b4c681c |
| pi_dnl | <= 0.5 LSB (stretch) | 0.141, 0.188 | 0.188, 0.149 | 0.417, 0.188 | yes |  | CI b4c681c |
| lock_time | <= 10 us |  |  |  |  | yes |  |
| loop_bandwidth | <= 20 MHz |  |  |  |  | yes |  |
| trim_headroom | >= 2  |  |  |  |  | yes |  |
| lock_hold | <= 0  |  |  |  |  | yes |  |
| model_agreement | <= 20 % |  |  |  |  | yes |  |
| power | <= 15 mW | 9.6615 | - | - | yes |  | CI b4c681c |
| pump_trim_monotonic | >= 1  | 1 | 1 | 1 | yes |  | CI b4c681c |
| logic_failures | <= 0  | 0 | - | - | yes |  | CI b4c681c |
| logic_out_of_range | >= 1  | 1 | - | - | yes |  | CI b4c681c |
| logic_coverage | >= 90 % | 100 | - | - | yes |  | CI b4c681c |
| logic_setup | >= 0 ns |  | - | - |  | yes |  |
| logic_hold | >= 0 ns |  | - | - |  | yes |  |
| logic_drc | <= 0  |  | - | - |  | yes |  |
| logic_power | <= 1 mW |  | - | - |  | yes |  |
<!-- results: end -->

## What is built and what is not

Built: every analog leaf block as transistors on the kit's 1.8 V devices,
with the reason for each size beside it; the levels dll_line and dll_core;
the logic (register port, crossings, watchdog, band search with the
drift-margin threshold, false lock, trim, lock and loss of lock,
interpolator stepper) with its Icarus bench closed around the model and a
reset test; the real-number model (`model/`, `make model`), fitted at each
corner by the model bench; the benches line, pfd, bbpd, pump, sampler,
doubler, pi, model, loop and logic; eight planted faults. The loop bench
takes the band and trim from the model's calibration, starts the
transistor deck in lock, writes the trim through the register port and
compares a phase step with the model.

Not built yet, and listed on `signoff/pending`: the supply and budget
benches, the logic's OpenROAD flow, the layout of dll_cell and dll_doubler,
and four planted faults of the analog benches. Rows built but not met
(adjacent_period under mismatch, static_phase_error at ss, locks at tt and
ss in the step run, model_agreement) are on the same list with their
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
