# Planted faults of the logic

Five faults guard the logic: the architecture's planned faults of the logic
(false-lock detector disabled, out-of-range flag never raised, loss of lock
on equal decisions), the watchdog that the second review's case 1 (R9)
rejected, and the trim tracking without hysteresis that review R21 found. Each is a patch under `tests/faults/` for `patch -p1` from the
project's root, entered as a [[fault]] of signoff/dll.toml. Each patch's
first lines, before its first `---`, say that it is a deliberate test bug
and what it breaks. No patch is a switch in the product, and each keeps
`verilator --lint-only -Wall` clean, so the bench's behaviour checks catch
it rather than lint.

| Patch | What it breaks | Row it fails |
|---|---|---|
| logic_false_lock_disabled.patch | `fl_match` ORed with 1 in dll_seq: every false-lock reading counts as the T/2 pattern, so FALSE-LOCK always passes and LOCKED never drops lock on a broken pattern | logic_failures, logic_out_of_range |
| logic_oor_flag_never.patch | every `fail_n = 1` in dll_seq made 0: the sequencer still stops in FAIL, but fail and the status fail bit never read 1 | logic_out_of_range (and logic_failures) |
| logic_lol_equal_decisions.patch | in LOCKED, 32 equal decisions in a row (TRACK_N) also raise a loss of lock, R3's failing case | logic_failures |
| logic_wd_free_toggle.patch | dll_watchdog replaced by the plan's kind: cfg_clk samples a clk_ctl toggle through two flops, ref_lost after 32 cfg_clk cycles with no change | logic_failures |
| logic_tracking_no_hysteresis.patch | in LOCKED every run of 32 equal decisions steps the trim, also against the last move, as before R21 | logic_failures |

## Runs

Each patch applied with `patch -p1` to a checkout of commit 639ea22 (the
model's fits of commit eda6639, written by `make model` at 2a8a4d1 on the
decoupled corrector), then `signoff sim signoff/dll.toml logic` in that
checkout:

| Patch | failures | out_of_range_flagged | line_coverage_pct | run_s | Rows |
|---|---|---|---|---|---|
| none | 0 | 1 | 99.4 | 70 | all three met |
| logic_false_lock_disabled | 21 | 0 | 93.8 | 66 | logic_failures and logic_out_of_range missed |
| logic_oor_flag_never | 60 | 0 | 99.4 | 91 | logic_failures and logic_out_of_range missed |
| logic_lol_equal_decisions | 55 | 1 | 99.2 | 79 | logic_failures missed |
| logic_wd_free_toggle | 139 | 1 | 99.2 | 80 | logic_failures missed |

The cases that caught each fault:

- False-lock detector disabled: the harmonic case at every corner (a locked
  loop whose reference moves to three times its frequency stays locked on
  3T/2: no FAIL, no rejection, status lock), and both false-lock cases (no
  retry in the band, no move up after two readings).
- Out-of-range flag never raised: too slow, too fast and the harmonic at
  every corner, and the calibration beyond the trim's reach both ways: no
  fail output, no status fail bit.
- Loss of lock on equal decisions: every lock case's calibration check
  (lock lost within 512 cycles, the trim walking 5 to 8 codes), the
  constant-decision case (R3), the drift-margin case, the reference-loss
  case (lock lost while running) and the outage case (lock lost after the
  relock, and at ss no lock before an outage).
- Watchdog sampling a toggle: the bench's cfg_clk of 40 ns against a 10 ns
  clk_ctl at 400 MHz aliases the toggle from the start, so ref_lost forces
  hold in the manual, crossing, lock and outage cases, at every corner.

The same five at commit c5571de (the tracking's hysteresis, the model's fits
of commit 8cea16b), each patch applied with `patch -p1` to an export of that
commit and `python3 tb/run.py` run in it (the command of bench `logic`, not
through signoff):

| Patch | failures | out_of_range_flagged | line_coverage_pct | run_s |
|---|---|---|---|---|
| none (`signoff sim signoff/dll.toml logic`) | 0 | 1 | 99.5 | 105 |
| logic_false_lock_disabled | 21 | 0 | 94.0 | 111 |
| logic_oor_flag_never | 60 | 0 | 99.5 | 155 |
| logic_lol_equal_decisions | 78 | 1 | 98.6 | 86 |
| logic_wd_free_toggle | 139 | 1 | 99.5 | 94 |
| logic_tracking_no_hysteresis | 10 | 1 | 98.4 | 87 |

Tracking without hysteresis: the tracking case at every corner (133 to 137
moves in the 5000 cycles with half a step of residual at tt and ss, 76 at
ff, and moves up before the reversal window), and at ff the calibration
check of two lock cases, where the dither held the arbiter's input 1.1 ps
late on average.

A fault's checkout runs more checks than the clean project (up to 1.69
million against 0.99 million): the monitors check every cycle, and a case
that waits for an event that never comes runs to its limit.
