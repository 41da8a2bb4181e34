"""bbpd bench: the bang-bang detector's null, converters A and B, and their loads.

Deck benches/bbpd.cir: d2s A (tap 0 -> refc), d2s B (tap 4 inverted -> fbc),
dll_bbpd on refc and fbc, a kit dfrtp clock pin on each (the PFD's load), and
d2s C with its clock load. The taps are ideal piecewise-linear sources shaped
like the line's taps (not the line): each side swings between VDD and a low
level, with raised-cosine edges; rising edges are slower than falling ones
(10-90 % times `edge` and 0.7 x `edge`), so the common mode moves during an
edge as at a real tap. B's input has the same shape as A's (tap 4 inverted,
an ideal line) and its edges in cycle k are shifted by a skew s_k.

Skew is measured from the simulated inputs: the time of B's differential
crossing (bp - bn rising through 0) less A's (tap0p - tap0n). Zero skew is
SPE = 0. `late` is read once a cycle, 0.1 ns before the next reference edge
(after the capture of that cycle's decision, before the next one).

The transient is noiseless, so `late` is a step function of the skew, up to
the simulation's own scatter (a few tenths of a ps from run to run). Three
sweeps in successive runs: coarse (0, +-5, +-10, +-20, +-60 ps; the step must
be monotonic, and a null beyond +-60 ps voids the run), fine (1 ps steps
from 1 ps below to 1 ps above the coarse bracket, up and then down, which
shows any dependence on the previous decision) and finest (0.25 ps steps over
+-1 ps about the fine result). At the fine and finest levels the 50 % point is
interpolated by counting (step_point): the lowest skew of a sweep must give
0 and the highest 1. The null is the middle of the finest bracket;
null_ps is its largest magnitude over two tap conditions at the corner:
  fast: low level 0.45 V, 150 ps edges (vctrl low, large swing)
  slow: low level 1.10 V, 300 ps edges (vctrl high, small swing)
at fref = 400 MHz. Each run starts with warm-up cycles (alternating +-30 ps)
that are not judged.

Figures: null_ps (the row bb_null), and per condition (suffix _fast, _slow):
null_*_ps (signed: positive means late = 1 needs fb after ref), hyst_*_ps
(fine sweep up less down), d2s_a_*_ps and d2s_b_*_ps (rising delay, input
crossing to output at VDD/2, mean over the judged cycles), d2s_ab_*_ps (A less
B), d2s_c_*_ps (converter C at its clock load).
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

FREF = 400e6
T = 1.0 / FREF
T0 = 2.0e-9            # first reference edge
FALL_RATIO = 0.7       # falling 10-90 % time / rising 10-90 % time, each side
COND = [("fast", 0.45, 150e-12), ("slow", 1.10, 300e-12)]
WARM = [30e-12, -30e-12, 30e-12]
COARSE_PS = [-60, -20, -10, -5, 0, 5, 10, 20, 60]
TSTEP = "1p"
MAXSTEP = "20p"        # 125 points a 2.5 ns cycle at least
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def edge_points(tc, rising, vh, vl, t1090, n=10):
    """A raised-cosine edge centred on tc, 10-90 % time t1090."""
    span = t1090 / 0.5903
    u = np.linspace(0.0, 1.0, n)
    s = 0.5 - 0.5 * np.cos(np.pi * u)
    v = vl + (vh - vl) * s if rising else vh - (vh - vl) * s
    return list(zip(tc - span / 2 + u * span, v))


def side(rise_times, fall_times, vh, vl, tr, tf, start_high):
    """One side of a tap: PWL points from edge times."""
    edges = sorted([(t, True) for t in rise_times] + [(t, False) for t in fall_times])
    pts = [(0.0, vh if start_high else vl)]
    for t, rising in edges:
        pts += edge_points(t, rising, vh, vl, tr if rising else tf)
    return pts


def pwl_source(name, node, pts):
    body = " ".join("%.6e %.6f" % p for p in pts)
    words = body.split(" ")
    lines, cur = [], []
    for w in words:
        cur.append(w)
        if len(cur) >= 16:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "%s %s 0 PWL(\n+ %s )\n" % (name, node, "\n+ ".join(lines))


def sources(skews, vdd, vl, edge):
    """Tap-like sources for A (tap0p/tap0n) and B (bp/bn); skews[k] shifts
    B's edges in cycle k."""
    n = len(skews)
    tr, tf = edge, FALL_RATIO * edge
    a_r = [T0 + k * T for k in range(n + 1)]
    a_f = [T0 + k * T + T / 2 for k in range(n + 1)]
    b_r = [T0 + k * T + (skews[k] if k < n else 0.0) for k in range(n + 1)]
    b_f = [T0 + k * T + T / 2 + (skews[k] if k < n else 0.0) for k in range(n + 1)]
    out = pwl_source("vap", "tap0p", side(a_r, a_f, vdd, vl, tr, tf, False))
    out += pwl_source("van", "tap0n", side(a_f, a_r, vdd, vl, tr, tf, True))
    out += pwl_source("vbp", "bp", side(b_r, b_f, vdd, vl, tr, tf, False))
    out += pwl_source("vbn", "bn", side(b_f, b_r, vdd, vl, tr, tf, True))
    return out


def kit_cell_include(run):
    """The deck's dfrtp loads need the kit cell. signoff adds the kit cells
    that the blocks use to cells.spice; if no block uses dfrtp yet, its
    subcircuit is taken from the kit's library into the run folder."""
    cells = open(os.path.join(run.dir, "cells.spice")).read()
    if re.search(r"^\.subckt\s+sky130_fd_sc_hd__dfrtp_1\s", cells, re.M | re.I):
        return ""
    if not os.path.exists(KIT):
        raise simlib.SimError("kit cell library not found: %s" % KIT)
    text = open(KIT).read()
    m = re.search(r"^\.subckt sky130_fd_sc_hd__dfrtp_1 .*?^\.ends", text, re.M | re.S)
    if not m:
        raise simlib.SimError("sky130_fd_sc_hd__dfrtp_1 not in %s" % KIT)
    path = os.path.join(run.dir, "kit_dfrtp.spice")
    with open(path, "w") as f:
        f.write("* sky130_fd_sc_hd__dfrtp_1, from %s\n" % KIT + m.group(0) + "\n")
    return ".include kit_dfrtp.spice\n"


def simulate(run, tag, skews, vdd, vl, edge, kit_inc):
    """One transient: warm-up, then the judged skews. Returns per judged
    cycle: (measured skew, late, A delay, B delay, C delay)."""
    allsk = WARM + list(skews)
    tstop = T0 + len(allsk) * T + 0.2e-9
    extra = kit_inc + sources(allsk, vdd, vl, edge)
    extra += ".tran %s %.6e 0 %s\n" % (TSTEP, tstop, MAXSTEP)
    run.sim("bbpd.cir", {}, tag=tag, extra=extra)
    out = os.path.join(run.dir, "bbpd_out.dat")
    t, va, vb, ref, fb, clkc, late = run.table("bbpd_out.dat")
    os.replace(out, os.path.join(run.dir, tag + ".dat"))
    xa = simlib.crossings(t, va, 0.0, True)
    xb = simlib.crossings(t, vb, 0.0, True)
    xr = simlib.crossings(t, ref, vdd / 2, True)
    xf = simlib.crossings(t, fb, vdd / 2, True)
    xc = simlib.crossings(t, clkc, vdd / 2, True)
    rows = []
    for k in range(len(WARM), len(allsk)):
        ta = T0 + k * T
        a = xa[np.abs(xa - ta) < T / 4]
        b = xb[np.abs(xb - ta) < T / 4]
        if len(a) != 1 or len(b) != 1:
            raise simlib.SimError("%s: cycle %d: input crossings not found" % (tag, k))
        a, b = a[0], b[0]

        def after(x, t0):
            y = x[(x > t0) & (x < t0 + T / 2)]
            if len(y) == 0:
                raise simlib.SimError("%s: cycle %d: no output edge" % (tag, k))
            return y[0] - t0
        da, db, dc = after(xr, a), after(xf, b), after(xc, a)
        ts = ta + T - 0.1e-9
        i = np.searchsorted(t, ts)
        if i >= len(t):
            raise simlib.SimError("%s: run ended before cycle %d was read" % (tag, k))
        lv = late[i]
        if 0.2 * vdd < lv < 0.8 * vdd:
            raise simlib.SimError("%s: cycle %d: late at %.2f V, not a logic level" % (tag, k, lv))
        rows.append((b - a, 1 if lv > vdd / 2 else 0, da, db, dc))
    return rows


def bracket(rows, tag):
    """The step of late against skew: (last skew with late 0, first with 1).
    Every skew below must give 0 and every one above 1."""
    rows = sorted(rows, key=lambda r: r[0])
    sk = np.array([r[0] for r in rows])
    lt = np.array([r[1] for r in rows])
    if lt.min() == lt.max():
        raise simlib.SimError("%s: late is %d at every skew from %.1f to %.1f ps" % (
            tag, lt[0], sk[0] * 1e12, sk[-1] * 1e12))
    first1 = int(np.argmax(lt == 1))
    if not (lt[:first1] == 0).all() or not (lt[first1:] == 1).all():
        raise simlib.SimError("%s: late is not monotonic in skew: %s" % (
            tag, ", ".join("%.2f:%d" % (s * 1e12, l) for s, l in zip(sk, lt))))
    return sk[first1 - 1], sk[first1]


def step_point(rows, tag):
    """The 50 % point of late over evenly spaced skews, by counting: with
    skews s_0 < ... < s_n a step h apart, it is s_0 - h/2 + h x (number of
    zeros). For a clean step this is the middle of the bracket; a decision
    that flips near the step (numerical noise of a few tenths of a ps between
    runs) moves it by less than a step. The lowest skew must give 0 and the
    highest 1."""
    rows = sorted(rows, key=lambda r: r[0])
    sk = np.array([r[0] for r in rows])
    lt = np.array([r[1] for r in rows])
    if lt[0] != 0 or lt[-1] != 1:
        raise simlib.SimError("%s: late is %d at %.2f ps and %d at %.2f ps" % (
            tag, lt[0], sk[0] * 1e12, lt[-1], sk[-1] * 1e12))
    h = (sk[-1] - sk[0]) / (len(sk) - 1)
    return sk[0] - h / 2 + h * int((lt == 0).sum())


def condition(run, name, vdd, vl, edge, kit_inc, log):
    t_start = time.time()
    coarse = [s * 1e-12 for s in COARSE_PS]
    rows = simulate(run, name + "_coarse", coarse, vdd, vl, edge, kit_inc)
    lo, hi = bracket(rows, name + " coarse")
    fine_up = list(np.arange(lo - 1e-12, hi + 1.5e-12, 1e-12))
    fine = fine_up + fine_up[::-1]
    rows_f = simulate(run, name + "_fine", fine, vdd, vl, edge, kit_inc)
    n = len(fine_up)
    up = step_point(rows_f[:n], name + " fine up")
    down = step_point(rows_f[n:], name + " fine down")
    hyst = up - down
    centre = 0.5 * (up + down)
    finest = list(centre + np.arange(-1.0e-12, 1.01e-12, 0.25e-12))
    rows_ff = simulate(run, name + "_finest", finest, vdd, vl, edge, kit_inc)
    null = step_point(rows_ff, name + " finest")
    allrows = rows + rows_f + rows_ff
    da = np.mean([r[2] for r in allrows])
    db = np.mean([r[3] for r in allrows])
    dc = np.mean([r[4] for r in allrows])
    # A less B at the same instant: the spread of the per-cycle difference
    # shows how much a cycle's skew moved it
    dab = np.array([r[2] - r[3] for r in allrows])
    log.write("%s: coarse bracket %.2f..%.2f ps, fine up %.2f down %.2f ps, finest %s, "
              "null %.3f ps, A %.2f B %.2f C %.2f ps, A-B range %.2f..%.2f ps, %.0f s\n" % (
                  name, lo * 1e12, hi * 1e12, up * 1e12, down * 1e12,
                  " ".join("%.2f:%d" % (r[0] * 1e12, r[1]) for r in sorted(rows_ff)),
                  null * 1e12, da * 1e12, db * 1e12, dc * 1e12, dab.min() * 1e12,
                  dab.max() * 1e12, time.time() - t_start))
    return null, hyst, da, db, dc


def body():
    corner, vdd, _ = simlib.corner()
    run = simlib.Run("bbpd")
    kit_inc = kit_cell_include(run)
    t0 = time.time()
    nulls = []
    with open(os.path.join(run.dir, "summary.txt"), "w") as log:
        log.write("bbpd bench, corner %s, vdd %.2f V, fref %.0f MHz\n" % (corner, vdd, FREF / 1e6))
        for name, vl, edge in COND:
            null, hyst, da, db, dc = condition(run, name, vdd, vl, edge, kit_inc, log)
            nulls.append(null)
            simlib.emit("null_%s_ps" % name, null * 1e12, "%.3f")
            simlib.emit("hyst_%s_ps" % name, hyst * 1e12, "%.3f")
            simlib.emit("d2s_a_%s_ps" % name, da * 1e12, "%.2f")
            simlib.emit("d2s_b_%s_ps" % name, db * 1e12, "%.2f")
            simlib.emit("d2s_ab_%s_ps" % name, (da - db) * 1e12, "%.3f")
            simlib.emit("d2s_c_%s_ps" % name, dc * 1e12, "%.2f")
        log.write("run time %.0f s\n" % (time.time() - t0))
    simlib.emit("run_time_s", time.time() - t0, "%.0f")
    simlib.emit("null_ps", max(abs(x) for x in nulls) * 1e12, "%.3f")


if __name__ == "__main__":
    simlib.main(body)
