"""Bench `startup`: dll_core from a power-up, with por held for its stated width."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

FREF = 400e6
T = 1.0 / FREF
V_MIN = 1.71             # the supply's lower limit
POR_WIDTH = 20e-6        # por's least width after VDD reaches V_MIN (README, interfaces)
T_LEAD = 30e-9           # por's last stretch, run in the second part with the reference running
WATCH_FROM = 140e-9      # edges counted from this long after por falls
WATCH = 100e-9

# supply cases: PWL points (time, fraction of vdd)
CASES = [
    ("ramp_10ns", [(0, 0), (10e-9, 1)]),
    ("ramp_1us", [(0, 0), (1e-6, 1)]),
    ("drop_100ns", [(0, 1), (20e-9, 1), (30e-9, 0), (130e-9, 0), (140e-9, 1)]),
]

# clocks whose edges are counted: (figure name, column in startup.dat, period, level)
CLOCKS = [("tap4", 1, T, 0.0), ("clk_ctl", 2, 4 * T, None),
          ("clk2x", 3, T / 2, None), ("clk1x", 4, T, None)]


def supply_up(points, vdd):
    """Time at which a supply of PWL `points` (fractions of vdd) last rises
    through V_MIN."""
    for i in range(len(points) - 1, 0, -1):
        (t0, f0), (t1, f1) = points[i - 1], points[i]
        if f0 * vdd < V_MIN <= f1 * vdd:
            return t0 + (V_MIN / vdd - f0) / (f1 - f0) * (t1 - t0)
    if all(f * vdd >= V_MIN for _, f in points):
        return 0.0
    raise simlib.SimError("the supply never rises through %.2f V" % V_MIN)


def edge_share(edges, period, t_from, span):
    """Rising edges over the expected count in span (a whole number of
    periods), from half a period before the first edge within a period of
    t_from, so a clean clock counts exactly; a clock with no edge there is
    counted from t_from."""
    edges = np.asarray(edges)
    n = int(round(span / period))
    if n < 1:
        raise simlib.SimError("a window of %.3g s holds no period of %.3g s" % (span, period))
    first = edges[(edges >= t_from) & (edges < t_from + period)]
    start = first[0] - period / 2 if len(first) else t_from
    count = np.count_nonzero((edges >= start) & (edges < start + n * period))
    return count / n, start + n * period


def supply_part(run, name, points, vdd):
    """The first part: x when the second part takes over, and x at the
    start (the operating point at full supply where the case starts
    there)."""
    t_up = supply_up(points, vdd)
    # whole ns: the deck's tran line carries tstop in six digits
    tstop = np.ceil((t_up + POR_WIDTH - T_LEAD) * 1e9) * 1e-9
    src = "Vsup VDD 0 pwl(%s)\n" % " ".join("%.6gn %.6g" % (t * 1e9, f * vdd) for t, f in points)
    run.sim("startup_supply.cir", {"tstop": "%.6g" % tstop}, tag="supply_" + name, extra=src)
    cols = run.table("supply.dat")
    os.replace(os.path.join(run.dir, "supply.dat"), os.path.join(run.dir, "supply_%s.dat" % name))
    if len(cols) != 3:
        raise simlib.SimError("supply.dat holds %d columns, 3 expected" % len(cols))
    t, v, x = cols
    if t[-1] < tstop - 1e-11 or abs(v[-1] - vdd) > 1e-3:
        raise simlib.SimError("%s: the supply run ended at %.4g s, %.3f V" % (name, t[-1], v[-1]))
    return x[-1], x[0]


def core_part(run, name, x0):
    """The second part: each clock's share of its expected edges after por
    falls, x - xr at the start, and tap 0's high time less T/2 over the
    last 16 cycles."""
    trel = T_LEAD
    tstop = trel + WATCH_FROM + WATCH + 2 * max(p for _, _, p, _ in CLOCKS)
    run.sim("startup.cir", {"fref": FREF, "trel": "%.6g" % trel, "tstop": "%.6g" % tstop,
                            "tmax": "%.4g" % (T / 50), "x0": "%.6f" % x0}, tag="core_" + name)
    cols = run.table("startup.dat")
    os.replace(os.path.join(run.dir, "startup.dat"), os.path.join(run.dir, "startup_%s.dat" % name))
    if len(cols) != 7:
        raise simlib.SimError("startup.dat holds %d columns, 7 expected" % len(cols))
    t = cols[0]
    shares = {}
    for clock, col, period, level in CLOCKS:
        edges = simlib.crossings(t, cols[col], run.vdd / 2 if level is None else level)
        share, end = edge_share(edges, period, trel + WATCH_FROM, WATCH)
        if end > t[-1]:
            raise simlib.SimError("%s: the run ends before %s's window" % (name, clock))
        shares[clock] = share
    highs = simlib.high_times(t, cols[5], T, after=trel + WATCH_FROM)
    tap0 = np.mean(highs[-16:]) if len(highs) >= 16 else float("nan")
    return shares, cols[6][0], tap0


def body():
    t_start = time.time()
    name, vdd, temp = simlib.corner()
    run = simlib.Run("startup")
    run.kit_cells(["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4",
                   "sky130_fd_sc_hd__clkbuf_8"])
    # the cases differ only in x at the takeover; the second part starts
    # from the one whose x lies farthest from its operating point, where
    # the tie holds it to xr (the drop case's start)
    takeover, x_op = {}, None
    for case, points in CASES:
        x, x_first = supply_part(run, case, points, vdd)
        takeover[case] = x
        if points[0][1] == 1:
            x_op = x_first
    if x_op is None:
        raise simlib.SimError("no supply case starts at full supply, so x's operating point is unknown")
    for case, x in takeover.items():
        print("# %-11s x %+8.3f mV from its operating point at the takeover" % (case, (x - x_op) * 1e3),
              flush=True)
        simlib.emit("x_offset_mv_" + case, (x - x_op) * 1e3, "%.3f")
    case = max(takeover, key=lambda c: abs(takeover[c] - x_op))
    shares, x_start, tap0 = core_part(run, case, takeover[case])
    print("# second part from %s: x - xr %+.3f mV at the core's start, tap 0 high less T/2 "
          "%+.2f ps at the end; edge shares %s"
          % (case, x_start * 1e3, tap0 * 1e12, ", ".join("%s %.3f" % kv for kv in shares.items())),
          flush=True)
    simlib.emit("edge_share_min", min(shares.values()), "%.3f")
    simlib.emit("edge_share_max", max(shares.values()), "%.3f")
    simlib.emit("por_width_us", POR_WIDTH * 1e6, "%.1f")
    simlib.emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    simlib.main(body)
