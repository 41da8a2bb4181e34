# Planted faults of the line bench

The architecture's planned line faults ("Planned faults"): band bit 2 stuck
off (line) and dummy on cell 2 removed (line tap_skew). Each was applied to a
copy of the project (`rsync -a --exclude build`, then `patch -p1`) and the
line bench run there, one corner a run, two runs at a time:
`signoff sim signoff/dll.toml line --corner C`. Every run here was made on
2026-12-21 (machine clock). The copies were taken at 21:22 from commit baaf774
with the uncommitted files of that time (line bench with the samplers' offsets,
43 mV at V_lo and 27 mV at V_hi); the clean copy of the same time is the
reference.

## Results (line bench, 2026-12-21, copies of 21:22)

Figures: fastest_ps / slowest_ps / overlap_pct / tap_skew_ps / tap0_duty_ps;
the locked run's band in brackets. A figure outside its row is in bold.

| corner | clean | b2 stuck off in cell 2 | b2 stuck off in all cells | no dummy on cell 2 |
|---|---|---|---|---|
| tt | 166.58 / 673.86 / 80.67 / 4.388 / 1.696 (1) | 166.58 / 625.54 / 80.68 / 4.388 / 1.698 (1) | 166.58 / 478.03 / 80.67 / 4.388 / 1.696 (1) | 167.50 / 675.38 / 80.77 / 1.673 / 1.640 (1) |
| ss | 201.75 / 825.54 / 81.07 / 2.690 / 3.283 (0) | 201.75 / 772.01 / 81.06 / 2.690 / 3.282 (0) | 201.75 / 605.27 / 81.05 / 2.690 / 3.282 (0) | 202.56 / 827.18 / 81.12 / 0.593 / 3.333 (0) |
| ff | 126.83 / 486.55 / 80.41 / 8.315 / 1.455 (4) | 126.83 / 450.82 / 80.41 / **47.719** / 1.538 (5) | bench exit 1: "no band holds T/8 = 312.5 ps" | 127.70 / 487.70 / 80.61 / 6.231 / 1.463 (4) |

Tap errors from k T/8 after k e4/4 (k = 1..4, ps, the same runs):

| corner | clean | b2 stuck off in cell 2 | no dummy on cell 2 |
|---|---|---|---|
| tt | 2.94 -4.39 -3.07 0 | 2.94 -4.39 -3.07 0 | 1.64 -1.67 -1.56 0 |
| ss | 2.00 -2.69 -1.96 0 | 2.00 -2.69 -1.96 0 | 0.59 -0.44 -0.51 0 |
| ff | 0.53 -8.31 -5.03 0 | 28.49 -47.72 -27.59 0 | -0.45 -6.23 -3.97 0 |

## The fault on the line with restoring cells (2026-12-22)

The patch's context was refreshed for the restoring cells of the duty
correction (levels/dll_line.spice, commit ff6639c). Run on a copy of that
commit with the patch applied (`git archive`, `git apply`),
`signoff sim signoff/dll.toml line --corner ff`: tap_skew_ps 46.246 ps in
band 4 (clean, same commit: 5.409 ps), so spec:tap_skew fails at ff. tt and
ss were not rerun with the fault; their locked bands (1 and 0) leave b2 off.

## The fault on the filtered bias (commit dc73cde)

With r1 and the tap-4 load cell on the filtered copy of vbp and vbn (commit
bdd29d3) the CI run of commit 8a10f26 ended the faulty line bench at ff with
"no band holds T/8 = 416.7 ps" at 300 MHz, after the 400 MHz figures: cell
2 without its bank leaves band 7 holding a 300 MHz cell delay only in the
upper quarter of its window, where the bench did not look. The bench now
takes, where no band holds T/8 in its lower three quarters, the lowest band
that holds it in its whole window, as the band search ends. Run on a copy of
commit dc73cde with the patch applied, `signoff sim signoff/dll.toml line
--corner ff`: band 5 at 400 MHz, tap_skew_ps 40.598 ps (clean, commit
868239a: 2.34 ps), band 7 at 300 MHz; the hot, low-supply crossing reads
4.482 ps in band 3, where b2 is off. spec:tap_skew fails at ff.

## Band bit 2 stuck off: tests/faults/line_band_bit2_stuck_off.patch

The patch ties cell 2's b2 input to VSS in levels/dll_line.spice. In bands 4
to 7 cell 2 then carries four units less than cells 1, 3 and 4. At ff the
locked run is in band 5 (band 4's mean window, now lower, no longer holds
T/8 in its lower three quarters), cell 2 is the fast cell and tap_skew_ps is
47.72 ps against the 10 ps row. At tt and ss the locked run is in band 1 or
0, where b2 is off, and every row is met. It fails **spec:tap_skew at ff**.
slowest_ps falls (450.82 ps at ff) but stays over 417 ps.

The same bit stuck off in every cell (b2 tied to VSS on all six cells) was
tried first:
- On the bench before the samplers' offsets (10 mV window narrowing; copies
  of 20:45, commit 73f9792 with that time's uncommitted files) it met every row
  at tt and ss (slowest 504.84 and 633.76 ps) and missed line_slowest at
  ff: 362.3 ps against 515.56 ps clean.
- On the current bench (43 / 27 mV) bands 4 to 7 repeat bands 0 to 3; at ff
  no band holds T/8 = 312.5 ps in the lower three quarters of its window
  (band 3: 187.5 to 342.5 ps clean, the faulty band 7 186.7 to 341.1 ps) and
  line.py exits 1 before it prints a figure. That is a failed run, not a
  missed row, so it is no catch; at tt and ss every row is met (table).
  Hence the one-cell form.
- The overlap figure does not see the stuck bit: bands 3 and 4 "overlap" by
  196 to 213 % (band 4 runs as band 0, faster than band 3), and the least
  overlap stays that of bands 0 and 1. The row asks for overlap, not for
  bands in order.

## Dummy on cell 2 removed: no catch

Removing Xd2 (dll_dummy on tail2) from levels/dll_line.spice lowers the tap
skew at every corner: 4.388 -> 1.673 ps (tt), 2.690 -> 0.593 ps (ss),
8.315 -> 6.231 ps (ff). The other figures move little (fastest and slowest
up by 0.8 to 1.7 ps, overlap by 0.2 % or less, tap 0 duty by 0.06 ps or less). The
bench before the samplers' offsets gave the same picture: 4.388 -> 1.672,
2.691 -> 0.591, 7.584 -> 5.219 ps (tt, ss, ff; clean figures from
doc/notes/line.md, set 7). No patch is kept under
tests/faults, since it fails no row; the design and the row are left as they
are. The patch that was run (scratch; its comment line shortened here):

    --- a/levels/dll_line.spice
    +++ b/levels/dll_line.spice
    @@ -18,7 +18,7 @@
     Xdcc tap0p tap0n ofp0 ofn0 ib_dcc VDD VSS dll_dcc
     Xc1 tap0p tap0n tap1p tap1n tail1 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
     Xc2 tap1p tap1n tap2p tap2n tail2 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
    -Xd2 tail2 VDD VSS dll_dummy
    +* TEST BUG: dummy on cell 2 removed
     Xc3 tap2p tap2n tap3p tap3n tail3 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
     Xc4 tap3p tap3n tap4p tap4n tail4 vbp vbn b0 b1 b2 vbp vbp VDD VSS dll_cell
     Xd4 tail4 VDD VSS dll_dummy

Why: the line bench's decks leave tails 1 and 3 open (benches/line_lock.cir
and line_delay.cir connect tail1 and tail3 to nothing), where the product
hangs the doubler's input on them. In the bench the dummies make cells 2
and 4 the odd ones, and removing Xd2 makes cell 2 like cells 1 and 3. From
the ff tap errors above, cell 2's delay less T/8 is -8.84 ps with its dummy
and -5.78 ps without, the other cells' each about 1 ps shorter without: the
dummy's load makes cell 2 about 4.1 ps faster, 3.1 ps after the loop shares
it over the span. Cell 2 is the fastest cell, so without its dummy the skew
shrinks.

A scratch A/B with the doubler's input load on tails 1 and 3 (one dll_dummy
on each, added to line_lock.cir and line_delay.cir in a copy; copies of
21:00, the current bench):

| corner | tails 1 to 4 loaded: skew (ps) | same, no dummy on cell 2 (ps) |
|---|---|---|
| tt | 5.797 | 4.329 |
| ss | 3.995 | 2.581 |
| ff | 8.298 | 6.366 |

Removing the dummy still lowers the skew, so with the bench's tails loaded as
in the product this fault would not fail tap_skew either. That load moved the
other figures too (against the clean runs above): tap skew at tt 4.388 ->
5.797 ps and at ss 2.690 -> 3.995 ps, fastest 166.58 -> 164.79 ps (tt),
slowest 673.86 -> 670.91 ps (tt); the bench's figures stand without the
doubler's load on tails 1 and 3.
