"""pump bench: dll_pump on dll_bias over the corner's window."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402
import pump_window  # noqa: E402

CODES = 32
POINTS = 16             # dc points from V_lo - offset to V_hi + offset
CLAMP_SPAN = 0.06       # fine clamp sweep, either side of vclamp
TRIM_TOL = 0.25         # settled: within a quarter of the mean LSB at mid-window


def bits(code, prefix="c"):
    return {"%s%d" % (prefix, i): (code >> i) & 1 for i in range(5)}


def code_blocks(data, points):
    """Splits the appended sweeps of every code into [code, point] arrays."""
    if data.shape[0] != CODES * points:
        raise simlib.SimError("%d dc rows, expected %d codes of %d points" % (
            data.shape[0], CODES, points))
    return data.reshape(CODES, points, -1)


def up_currents(i_both, i_idle, i_dn):
    """Iup[code, point] and Idn[point] from the current into the pump's
    vctrl pin with both switches on at each code, idle and with dn on (code
    16): the idle current is leakage and is taken out of both."""
    idn = i_dn - i_idle
    iup = i_dn[None, :] - i_both
    return iup, idn


def monotonic(iup):
    """1 if the up current rises with every code at every point."""
    return 1 if np.all(np.diff(iup, axis=0) > 0) else 0


def clamp_level(v, iup):
    """vctrl where the up current falls through half of its value at the
    lowest point of the sweep."""
    v = np.asarray(v)
    iup = np.asarray(iup)
    if len(v) < 3 or len(v) != len(iup) or not iup[0] > 0:
        raise simlib.SimError("clamp sweep: no up current at its start")
    x = simlib.crossings(v, iup, 0.5 * iup[0], rising=False)
    if len(x) != 1:
        raise simlib.SimError("clamp sweep: up current crosses half %d times" % len(x))
    return float(x[0])


def settle_time(t, x, t0, tol):
    """Time after t0 until x stays within tol of its final value (the mean of
    the last tenth of the run)."""
    t = np.asarray(t)
    x = np.asarray(x)
    final = x[t >= t[-1] - 0.1 * (t[-1] - t0)].mean()
    away = np.where((t >= t0) & (np.abs(x - final) > tol))[0]
    if len(away) == 0:
        return 0.0, final
    if away[-1] >= len(t) - 2:
        raise simlib.SimError("not settled within the run")
    return float(t[away[-1] + 1] - t0), final


def dc(run, w):
    vstart = w["vlo"] - pump_window.SAMPLER_OFFSET_LO
    vstop = w["vhi"] + pump_window.SAMPLER_OFFSET_HI
    vstep = (vstop - vstart) / (POINTS - 1)
    p = dict(vstart="%.6f" % vstart, vstop="%.6f" % (vstop + vstep / 4),
             vstep="%.6f" % vstep, cstart="%.4f" % (w["vclamp"] - CLAMP_SPAN),
             cstop="%.4f" % (w["vclamp"] + CLAMP_SPAN))
    for f in ("pump_idle.dat", "pump_dn.dat", "pump_both.dat", "pump_clamp.dat"):
        path = os.path.join(run.dir, f)
        if os.path.exists(path):
            os.remove(path)
    run.sim("pump.cir", p, tag="pump_dc")
    v, i_idle, vbuf, i_sup = run.table("pump_idle.dat")
    _, i_dn = run.table("pump_dn.dat")
    both = code_blocks(np.loadtxt(os.path.join(run.dir, "pump_both.dat"), ndmin=2), len(v))
    if not np.allclose(both[:, :, 0], v[None, :]):
        raise simlib.SimError("dc sweeps of the codes do not share their points")
    iup, idn = up_currents(both[:, :, 1], i_idle, i_dn)
    vc, i_clamp, over = run.table("pump_clamp.dat")
    return dict(v=v, iup=iup, idn=idn, vbuf_off=vbuf - v, supply=-i_sup,
                vc=vc, iup_c=np.interp(vc, v, i_dn, right=i_dn[-1]) - i_clamp)


def transient(run, tag, code, upon, t_hold, v0, tstop):
    """up held on (upon = 1) or hold set at t_hold, from vctrl = v0."""
    p = dict(bits(code), upon=upon, th="%.4e" % t_hold, v0="%.4f" % v0)
    run.sim("pump_tr.cir", p, tag=tag, extra=".tran 5p %.4e 0 19.7p\n" % tstop)
    t, vc, vhold = run.table("pump_tr.dat")
    os.replace(os.path.join(run.dir, "pump_tr.dat"), os.path.join(run.dir, tag + ".dat"))
    return t, vc, vhold[-1]


def trim_step(run, a, b, vc, ts=5e-9, tstop=30e-9):
    p = dict(vc="%.4f" % vc, ts=ts)
    p.update(bits(a, "a"))
    p.update(bits(b, "b"))
    tag = "pump_step_%02d_%02d" % (a, b)
    run.sim("pump_step.cir", p, tag=tag, extra=".tran 10p %.4e 0 50p\n" % tstop)
    t, im = run.table("pump_step.dat")
    os.replace(os.path.join(run.dir, "pump_step.dat"), os.path.join(run.dir, tag + ".dat"))
    return t, -im, ts


def body():
    name, vdd, temp = simlib.corner()
    run = simlib.Run("pump")
    t_start = time.time()
    w = pump_window.window(run)
    for k in pump_window.NAMES:
        simlib.emit(k, w[k], "%.4f")

    d = dc(run, w)
    v, iup, idn = d["v"], d["iup"], d["idn"]
    mid = int(np.argmin(np.abs(v - pump_window.points(w)[1])))
    simlib.emit("trim_monotonic", monotonic(iup), "%d")
    for k in np.where(~np.all(np.diff(iup, axis=0) > 0, axis=1))[0]:
        print("# trim step %d->%d not rising at vctrl %s" % (
            k, k + 1, np.round(v[np.diff(iup, axis=0)[k] <= 0], 3)), flush=True)
    ratio = iup[16] / idn
    steps = np.diff(iup, axis=0) / idn[None, :]
    simlib.emit("idn_ua", idn[mid] * 1e6, "%.2f")
    simlib.emit("iup16_ua", iup[16][mid] * 1e6, "%.2f")
    simlib.emit("match_pct", np.max(np.abs(ratio - 1)) * 100, "%.2f")
    simlib.emit("span_lo_pct", (iup[0][mid] / idn[mid] - 1) * 100, "%.2f")
    simlib.emit("span_hi_pct", (iup[31][mid] / idn[mid] - 1) * 100, "%.2f")
    simlib.emit("lsb_pct", (iup[31][mid] - iup[0][mid]) / 31 / idn[mid] * 100, "%.3f")
    simlib.emit("lsb_min_pct", steps.min() * 100, "%.3f")
    simlib.emit("lsb_max_pct", steps.max() * 100, "%.3f")
    simlib.emit("buf_offset_mv", np.max(np.abs(d["vbuf_off"])) * 1e3, "%.1f")
    simlib.emit("supply_ua", d["supply"][mid] * 1e6, "%.1f")
    print("# vctrl   Idn(uA)  Iup(0)  Iup(16)  Iup(31)  Iup16/Idn", flush=True)
    for j in range(len(v)):
        print("# %.3f  %7.2f  %7.2f  %7.2f  %7.2f  %.4f" % (
            v[j], idn[j] * 1e6, iup[0][j] * 1e6, iup[16][j] * 1e6,
            iup[31][j] * 1e6, ratio[j]), flush=True)

    # clamp: static level against V_hi, then the peak with up held on at code 31
    vcl = clamp_level(d["vc"], d["iup_c"])
    simlib.emit("clamp_v", vcl, "%.4f")
    simlib.emit("clamp_margin_mv", (vcl - w["vhi"]) * 1e3, "%.1f")
    simlib.emit("clamp_ok", 1 if vcl - w["vhi"] > pump_window.SAMPLER_OFFSET_HI else 0, "%d")
    t, vc, _ = transient(run, "pump_clamp", 31, 1, 1.0, w["vclamp"] - 0.15, 25e-9)
    if vc.max() < w["vclamp"] - 0.02:
        raise simlib.SimError("clamp run: vctrl stopped at %.3f V, below the clamp" % vc.max())
    late = t >= t[-1] - 5e-9
    simlib.emit("clamp_peak_mv", (vc.max() - vcl) * 1e3, "%.1f")
    simlib.emit("clamp_hold_mv", (vc[late].max() - vc[late].min()) * 1e3, "%.2f")

    # hold: from the clamp to V_hold, hold set at 1 ns
    t, vc, vh = transient(run, "pump_hold", 16, 0, 1e-9, vcl, 150e-9)
    ts, final = settle_time(t, vc, 1e-9, 5e-3)
    if abs(final - vh) > 0.03:
        raise simlib.SimError("hold run: vctrl settled at %.3f V, V_hold %.3f V" % (final, vh))
    simlib.emit("hold_ns", ts * 1e9, "%.2f")
    simlib.emit("hold_error_mv", (final - vh) * 1e3, "%.1f")

    # trim steps across the largest group at mid-window; a step that does not
    # settle to its dc value is reported, not an error, so that a broken trim
    # still shows in trim_monotonic
    worst, agree = 0.0, 1
    tol = TRIM_TOL * (iup[31][mid] - iup[0][mid]) / 31
    for a, b in ((15, 16), (16, 15)):
        t, i, t0 = trim_step(run, a, b, v[mid])
        dc_val = iup[b][mid] - idn[mid]
        try:
            ts, final = settle_time(t, i, t0, tol)
        except simlib.SimError:
            print("# trim step %d->%d: not settled in %.0f ns" % (a, b, (t[-1] - t0) * 1e9), flush=True)
            agree = 0
            continue
        if abs(final - dc_val) > 2 * tol:
            agree = 0
        print("# trim step %d->%d: %.1f ns to within %.2f uA of %.2f uA (dc %.2f uA)" % (
            a, b, ts * 1e9, tol * 1e6, final * 1e6, dc_val * 1e6), flush=True)
        worst = max(worst, ts)
    simlib.emit("trim_step_ok", agree, "%d")
    if agree:
        simlib.emit("trim_settle_ns", worst * 1e9, "%.1f")
    simlib.emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    simlib.main(body)
