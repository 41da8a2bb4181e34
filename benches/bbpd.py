"""bbpd bench: the bang-bang detector's null with converters A and B and their loads."""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402
import pump_window  # noqa: E402

FREF = 400e6
T = 1.0 / FREF
T0 = 2.0e-9            # first reference edge
FALL_RATIO = 0.7       # falling 10-90 % time / rising 10-90 % time, each side
# tap conditions: low level at V_lo with fast edges, at V_hi with slow ones
COND = [("fast", "vlo", 150e-12), ("slow", "vhi", 300e-12)]
# cycles at a sweep's first skew before it is judged: the converters' delays
# settle over about eight cycles from the operating point
WARM = 10
FINE = np.arange(-12, 12.5, 1.0) * 1e-12
WIDE = np.arange(-100, 101, 4.0) * 1e-12
TSTEP = "1p"
MAXSTEP = "20p"        # 125 points a 2.5 ns cycle at least
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def edge_points(tc, rising, vh, vl, t1090, n=4):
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
    """Tap-like sources for tap 0 and tap 4. A compares tap 0 falling, B tap 4
    rising, which at lock comes T/2 after tap 0 rising; skews[k] shifts tap
    4's edges in cycle k."""
    n = len(skews)
    tr, tf = edge, FALL_RATIO * edge
    sk = list(skews) + [0.0]
    t0_r = [T0 + k * T for k in range(n + 1)]
    t0_f = [T0 + k * T + T / 2 for k in range(n + 1)]
    t4_r = [T0 + k * T + T / 2 + sk[k] for k in range(n + 1)]
    t4_f = [T0 + (k + 1) * T + sk[k] for k in range(n + 1)]
    out = pwl_source("vap", "tap0p", side(t0_r, t0_f, vdd, vl, tr, tf, False))
    out += pwl_source("van", "tap0n", side(t0_f, t0_r, vdd, vl, tr, tf, True))
    out += pwl_source("vbp", "tap4p", side(t4_r, t4_f, vdd, vl, tr, tf, False))
    out += pwl_source("vbn", "tap4n", side(t4_f, t4_r, vdd, vl, tr, tf, True))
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


def simulate(run, tag, skews, vdd, w, vl, edge, kit_inc):
    """One transient: warm-up, then the judged skews. Returns per judged
    cycle: (measured skew, late, A delay, B delay)."""
    allsk = [skews[0]] * WARM + list(skews)
    tstop = T0 + (len(allsk) + 0.5) * T + 0.2e-9
    extra = kit_inc + sources(allsk, vdd, vl, edge)
    extra += ".tran %s %.6e 0 %s\n" % (TSTEP, tstop, MAXSTEP)
    run.sim("bbpd.cir", {"ib": "%.4fu" % w["ib_ua"]}, tag=tag, extra=extra)
    t, va, vb, ref, fb, late = run.table("bbpd_out.dat")
    os.replace(os.path.join(run.dir, "bbpd_out.dat"), os.path.join(run.dir, tag + ".dat"))
    return decisions(t, va, vb, ref, fb, late, vdd, WARM, len(allsk), tag)


def decisions(t, va, vb, ref, fb, late, vdd, first, n, tag):
    """Per cycle from `first` to n: B's input crossing less A's (the skew),
    late read 0.1 ns before the next compared edge, and the rising delays of
    A and B."""
    xa = simlib.crossings(t, va, 0.0, True)
    xb = simlib.crossings(t, vb, 0.0, True)
    xr = simlib.crossings(t, ref, vdd / 2, True)
    xf = simlib.crossings(t, fb, vdd / 2, True)
    rows = []
    for k in range(first, n):
        ta = T0 + k * T + T / 2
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
        i = np.searchsorted(t, a + T - 0.1e-9)
        if i >= len(t):
            raise simlib.SimError("%s: run ended before cycle %d was read" % (tag, k))
        lv = late[i]
        if 0.2 * vdd < lv < 0.8 * vdd:
            raise simlib.SimError("%s: cycle %d: late at %.2f V, not a logic level" % (tag, k, lv))
        rows.append((b - a, 1 if lv > vdd / 2 else 0, after(xr, a), after(xf, b)))
    return rows


def step_point(rows, tag):
    """The 50 % point of late over evenly spaced skews, by counting: with
    skews s_0 < ... < s_n a step h apart, it is s_0 - h/2 + h x (number of
    zeros), the middle of the bracket for a clean step. The lowest skew must
    give 0 and the highest 1.
    Also returns the width over which decisions are mixed (0 for a clean
    step)."""
    rows = sorted(rows, key=lambda r: r[0])
    sk = np.array([r[0] for r in rows])
    lt = np.array([r[1] for r in rows])
    if len(sk) < 3:
        raise simlib.SimError("%s: %d skews" % (tag, len(sk)))
    if lt[0] != 0 or lt[-1] != 1:
        raise simlib.SimError("%s: late is %d at %.2f ps and %d at %.2f ps" % (
            tag, lt[0], sk[0] * 1e12, lt[-1], sk[-1] * 1e12))
    h = (sk[-1] - sk[0]) / (len(sk) - 1)
    mixed = sk[lt == 0].max() - sk[lt == 1].min()
    return sk[0] - h / 2 + h * int((lt == 0).sum()), max(mixed, 0.0)


def condition(run, name, vdd, w, vl, edge, kit_inc, log):
    """A sweep rising in 1 ps steps over +-12 ps gives the null; where late
    does not change within it, a wide sweep in 4 ps steps does. Skews rise in
    small steps, because a converter's delay depends on the previous cycle's
    skew, which a loop near lock holds nearly constant."""
    t_start = time.time()
    rows = simulate(run, name + "_fine", list(FINE), vdd, w, vl, edge, kit_inc)
    lt = [r[1] for r in rows]
    if min(lt) == max(lt):
        rows = simulate(run, name + "_wide", list(WIDE), vdd, w, vl, edge, kit_inc)
    null, mixed = step_point(rows, name)
    da = np.mean([r[2] for r in rows])
    db = np.mean([r[3] for r in rows])
    dab = np.array([r[2] - r[3] for r in rows])
    log.write("%s: %s, null %.3f ps, mixed over %.2f ps, A %.2f B %.2f ps, "
              "A-B range %.2f..%.2f ps, %.0f s\n" % (
                  name, " ".join("%.2f:%d" % (r[0] * 1e12, r[1]) for r in rows),
                  null * 1e12, mixed * 1e12, da * 1e12, db * 1e12, dab.min() * 1e12,
                  dab.max() * 1e12, time.time() - t_start))
    return null, mixed, da, db


def body():
    corner, vdd, _ = simlib.corner()
    run = simlib.Run("bbpd")
    kit_inc = kit_cell_include(run)
    t0 = time.time()
    w = pump_window.window(run)
    nulls = []
    with open(os.path.join(run.dir, "summary.txt"), "w") as log:
        log.write("bbpd bench, corner %s, vdd %.2f V, fref %.0f MHz\n" % (corner, vdd, FREF / 1e6))
        for name, key, edge in COND:
            null, mixed, da, db = condition(run, name, vdd, w, w[key], edge, kit_inc, log)
            nulls.append(null)
            simlib.emit("null_%s_ps" % name, null * 1e12, "%.3f")
            simlib.emit("mixed_%s_ps" % name, mixed * 1e12, "%.2f")
            simlib.emit("d2s_a_%s_ps" % name, da * 1e12, "%.2f")
            simlib.emit("d2s_b_%s_ps" % name, db * 1e12, "%.2f")
            simlib.emit("d2s_ab_%s_ps" % name, (da - db) * 1e12, "%.3f")
        log.write("run time %.0f s\n" % (time.time() - t0))
    simlib.emit("run_s", time.time() - t0, "%.0f")
    simlib.emit("null_ps", max(abs(x) for x in nulls) * 1e12, "%.3f")


if __name__ == "__main__":
    simlib.main(body)
