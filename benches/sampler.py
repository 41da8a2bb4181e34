"""sampler bench: the window samplers' switching points on dll_bias's thresholds."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402
import pump_window  # noqa: E402

FCLK = 400e6
T = 1.0 / FCLK
TCK = 1e-9              # first clock rising edge
SPAN = 0.060            # staircase from -SPAN to +SPAN and back
STEP = 0.002
WARM = 4                # cycles at -SPAN before the staircase


def staircase():
    up = np.round(np.arange(-SPAN, SPAN + STEP / 2, STEP), 6)
    return np.concatenate([np.full(WARM, -SPAN), up, up[-2::-1]])


def step_points(values):
    """PWL points: value k holds from 0.75 T before decision k to 0.75 T
    before decision k + 1 (the clock is low when it moves)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        tc = TCK + (k - 0.25) * T
        pts += [(tc, values[k - 1]), (tc + 20e-12, values[k])]
    return pts


def trips(steps, q, rising):
    """Step values at which the output changes on the way up and on the way
    down, each the middle of its pair of steps. rising: the output goes to 1
    as the step rises. Fails unless the output changes exactly once each way."""
    steps = np.asarray(steps, dtype=float)
    q = np.asarray(q)
    if len(steps) != len(q) or len(q) < 4:
        raise simlib.SimError("decisions missing")
    top = int(np.argmax(steps))
    out = []
    for a, b, level in ((0, top + 1, rising), (top, len(q), not rising)):
        s, x = steps[a:b], q[a:b]
        ch = np.where(np.diff(x) != 0)[0]
        if len(ch) != 1 or x[ch[0] + 1] != (1 if level else 0):
            raise simlib.SimError("output changes %d times on the way %s" % (
                len(ch), "up" if a == 0 else "down"))
        out.append(0.5 * (s[ch[0]] + s[ch[0] + 1]))
    return out[0], out[1]


def read_decisions(t, q, vdd, n):
    """q's level 0.9 T after each of n clock edges, or 0.995 T after it where
    the latch is still resolving at 0.9 T; returns the decisions and how
    many needed the later read. A level that is still no logic level fails."""
    t = np.asarray(t)
    q = np.asarray(q)
    out = []
    late = 0
    for k in range(n):
        for frac in (0.9, 0.995):
            i = np.searchsorted(t, TCK + (k + frac) * T)
            if i >= len(t):
                raise simlib.SimError("run ended before decision %d was read" % k)
            if not 0.2 * vdd < q[i] < 0.8 * vdd:
                break
        else:
            raise simlib.SimError("decision %d is not at a logic level at the next edge" % k)
        late += frac > 0.9
        out.append(1 if q[i] > vdd / 2 else 0)
    return np.array(out), late


def body():
    name, vdd, temp = simlib.corner()
    run = simlib.Run("sampler")
    t_start = time.time()
    w = pump_window.window(run)
    th = {"hi": w["vhi"], "hm": w["vhm"], "lo": w["vlo"]}
    values = staircase()
    tstop = TCK + (len(values) + 0.5) * T
    pts = step_points(values)
    extra = ""
    for label in th:
        extra += "vin%s in%s 0 pwl(%s)\n" % (label, label, " ".join(
            "%.6e %.5f" % (x, th[label] + y) for x, y in pts))
    extra += ".tran 1p %.6e 0 %.3e\n" % (tstop, T / 50)
    run.sim("sampler.cir", {"fclk": FCLK, "tck": TCK, "tedge": "80p"}, tag="sampler", extra=extra)
    t, clk, inhi, qhi, qhm, qlo, vhi, vhm, vlo = run.table("sampler_out.dat")

    # one decision a cycle, read 0.9 T after each clock edge; a latch still
    # resolving then is read again just before the next edge
    dec = {}
    late = 0
    for label, q in (("hi", qhi), ("hm", qhm), ("lo", qlo)):
        d, n = read_decisions(t, q, vdd, len(values))
        dec[label] = d
        late += n
    simlib.emit("late_reads", late, "%d")
    steps = np.interp(TCK + np.arange(len(values)) * T, t, inhi) - th["hi"]
    if np.max(np.abs(steps - values)) > 1e-4:
        raise simlib.SimError("staircase not at its values at the decisions")

    off = {}
    for label, rising in (("hi", True), ("hm", True), ("lo", False)):
        up, down = trips(values[WARM:], dec[label][WARM:], rising)
        off[label] = 0.5 * (up + down)
        simlib.emit("v" + label, th[label], "%.4f")
        simlib.emit(label + "_offset_mv", off[label] * 1e3, "%.1f")
        simlib.emit(label + "_hyst_mv", (up - down) * 1e3, "%.1f")
    for label, v in (("hi", vhi), ("hm", vhm), ("lo", vlo)):
        simlib.emit(label + "_kick_mv", (v[-1] - th[label]) * 1e3, "%.1f")
    simlib.emit("hm_margin_mv", ((th["hi"] + off["hi"]) - (th["hm"] + off["hm"])) * 1e3, "%.1f")
    simlib.emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    simlib.main(body)
