# Planted faults of the logic

The architecture's planned faults of the logic ("Planned faults":
false-lock detector disabled, out-of-range flag never raised, loss of lock
on equal decisions) and the second review's case 1 (review R9: the watchdog
sampling a toggle from clk_ctl with cfg_clk), each a patch under
`tests/faults/` for `patch -p1` from the project's root. Each patch's first
lines (before its first `---`, which patch skips) say that it is a
deliberate test bug and what it breaks. No patch is a switch in the product;
rtl/ is unchanged. All runs below on this machine, 2026-12-21.

## The faults

| Patch | What it breaks | Row it fails | Failed checks | out_of_range_flagged |
|---|---|---|---|---|
| logic_false_lock_disabled.patch | `fl_match` ORed with 1 in dll_seq: every false-lock reading counts as the T/2 pattern; FALSE-LOCK always passes to TRIM, LOCKED never drops lock on a broken pattern | logic_failures (and logic_out_of_range) | 8 | 0 |
| logic_oor_flag_never.patch | every `fail_n = 1` in dll_seq made 0: the sequencer still stops in FAIL, but `fail` and the status fail bit never read 1 | logic_out_of_range (and logic_failures) | 12 | 0 |
| logic_lol_equal_decisions.patch | in LOCKED, 32 equal decisions in a row (TRACK_N) also raise loss of lock (R3's failing case; the plan had 64) | logic_failures | 8 | 1 |
| logic_wd_free_toggle.patch | dll_watchdog replaced by the plan's kind: cfg_clk samples a clk_ctl toggle through two flops, ref_lost after 32 cfg_clk cycles with no change | logic_failures (and logic_out_of_range) | 136 | 0 |

Checks that failed, by case (`python3 tb/run.py` in a copy of the project
with the patch applied by `patch -p1`, 2026-12-21):

- false-lock detector disabled: "harmonic in every band" (no FAIL, stuck
  locked in band 0, status), "false lock once" (no retry, locks in band 1),
  "pattern broken: lock lost".
- out-of-range flag never raised: the four out-of-range cases (250 MHz,
  500 MHz, harmonic in every band, gap between bands 2 and 3), each "no
  FAIL", "FAIL does not stay" and its status read.
- loss of lock on equal decisions: "drift: lock kept", "10,000 late" and
  "10,000 early" (R3's test: 10,000 and 20,000 cycles out of lock),
  "decisions back: lock kept", "7 of 16 broken: lock kept", "relock after
  false-lock loss", and the watchdog cases at cfg/ctl 2.00 and 0.25 (lock
  lost while running).
- watchdog sampling a toggle: the bench's default cfg_clk (40 ns against a
  10 ns clk_ctl, a period ratio of 4) aliases the toggle from the start, so
  ref_lost forces hold in the manual, crossing, lock and out-of-range cases;
  the watchdog case itself fails at cfg/ctl 2.00 and 4.00 ("ref_lost or lock
  loss while running (3000)", no relock) and passes at 0.43 and 0.25 (a fast
  cfg_clk sees the toggle change). Seen with the bench's print limit of 40
  FAIL lines raised in a scratch copy of tb/ only (not in the project).

Clean copy (the same command, no patch): checks = 1806839, failures = 0,
out_of_range_flagged = 1, line_coverage_pct = 100.0; `signoff sim
signoff/dll.toml logic --corner tt`: rows logic_failures, logic_out_of_range
and logic_coverage met.

Each patched copy under signoff, as its fault check runs it (`signoff run
signoff/dll.toml --only =spec --items=ROW` in the patched copy, 2026-12-21):

| Patch | ROW | signoff's item |
|---|---|---|
| logic_false_lock_disabled | logic_failures | fail: 8 (at most 0) at tt |
| logic_false_lock_disabled | logic_out_of_range | fail: 0 (at least 1) at tt |
| logic_oor_flag_never | logic_out_of_range | fail: 0 (at least 1) at tt |
| logic_oor_flag_never | logic_failures | fail: 12 (at most 0) at tt |
| logic_lol_equal_decisions | logic_failures | fail: 8 (at most 0) at tt |
| logic_wd_free_toggle | logic_failures | fail: 136 (at most 0) at tt |

Each patch keeps `verilator --lint-only -Wall` clean (checked in each
copy), so the behaviour checks, not lint, catch it. (`fl_match = 1'b1`
alone left `fl` and FL_PATTERN unused, which lint would have caught first.)

## The bench change that the faults needed

Every fault was caught by the bench's checks as first built, but signoff
did not see a failed row. `tb/run.py` exited 1 whenever a check failed, and
the bench ended by `$fatal` (which writes no coverage). signoff voids a run
whose command exits non-zero: in the first fault run ("false-lock detector
disabled", `signoff run --only faults` in a scratch copy, 2026-12-21) its
item read "ERROR ... logic_failures: 1 of 1 runs gave no value: the command
of bench logic exited with 1", not a failed row, and signoff counts a crash
as no catch. Fix (tb/ only; no check removed or loosened):

- tb/tb_dll_ctrl.sv ends by `$finish` after printing `failures = N` (with a
  `FAIL: logic bench: N failed checks` line when N > 0), so its coverage is
  written; only its 200 ms time-out ends by `$fatal`.
- tb/run.py prints every figure and exits 0 when the bench ran to its end,
  whatever N is: N > 0 fails row logic_failures (max 0) as a measured figure.
  It exits 1 when anything could not run: a build error, the bench's exit
  non-zero (its time-out or a crash), a missing `failures` or
  `out_of_range_flagged` figure (the latter is new: it was printed only when
  present), or missing coverage. A run with failed checks ends with a line on
  standard error naming the count.

So `python3 tb/run.py` on its own no longer exits 1 on failed checks; read
its `failures =` line (doc/notes/logic.md still says "exit 1 on a
failure").

## Note on the faults check

`signoff run signoff/dll.toml --only faults` (scratch copy with the first
entry, 2026-12-21) starts with a clean run of the whole specification
(`--only =spec --items=` with `-j 8`: the line, loop and other benches at
every corner) before the faults' own runs; it was stopped after two
minutes, as it would take the shared cores. Each fault's own run is the
logic bench alone (46 s).
