"""Interpolator bench: dll_pimux and dll_pi on the line held at T/2, one reference."""
import os
import time

import numpy as np

from simlib import (Run, SimError, cell_delay, corner, corrector_rest,
                    crossings, emit, high_times, ic_lines, main, read_raw,
                    solve_vctrl)

REST_NS = 320     # the corrector's first free run from power-on (line deck)
LOCK_NS = 400     # lock run from the corrector's rest, ns
LOCK_STEPS = 64   # largest time step of the lock run: T / LOCK_STEPS (trap)
N_PRE = 3         # sweep run: reference cycles before the first code
N_CYC = 3         # reference cycles a code
N_SET = 1.6       # cycles into a slot before its edges are measured: one or
                  # two edges, the last taken, their spread printed
STEPS = 128       # largest time step of the sweep: T / STEPS (trap)
# nodes of the lock run not carried into the sweep: driven by sources whose
# value differs (en, vctrl) or restarted on purpose (the loop's delay lines)
NO_IC = ("en", "xloop.", "vctrl")


def fref():
    try:
        return float(os.environ["SIGNOFF_FREF"])
    except (KeyError, ValueError):
        raise SimError("SIGNOFF_FREF (the row's fref, Hz) is not set") from None


def code_map(c):
    """Select indices (side A, side B) and weight of code c
    (doc/interfaces.md, "Phases and the interpolator code")."""
    s, r = divmod(c, 8)
    if s % 2 == 0:
        pa, pb, w = s, s + 1, r
    else:
        pb, pa, w = s, (s + 1) % 8, 8 - r
    return pa // 2, (pb - 1) // 2, w


def pwl(points, vdd):
    """A PWL source body from (time, level) pairs, 10 ps edges."""
    body, last = [], None
    for t, v in points:
        if v != last:
            if last is not None:
                body.append("%.6gn %g" % (t * 1e9, last * vdd))
                body.append("%.6gn %g" % (t * 1e9 + 0.01, v * vdd))
            else:
                body.append("0 %g" % (v * vdd))
            last = v
    return "pwl(%s)" % " ".join(body)


def code_sources(codes, t0, T, vdd):
    """PWL sources stepping the code: slot i starts at t0 + i N_CYC T; its
    weight changes there, a select one cycle later."""
    sel_a = {i: [] for i in range(4)}
    sel_b = {i: [] for i in range(4)}
    w = {i: [] for i in range(8)}
    for i, c in enumerate(codes):
        a, b, wt = code_map(c)
        ts = 0.0 if i == 0 else t0 + i * N_CYC * T
        tsel = 0.0 if i == 0 else ts + T
        for k in range(4):
            sel_a[k].append((tsel, int(a == k)))
            sel_b[k].append((tsel, int(b == k)))
        for k in range(8):
            w[k].append((ts, int(k < wt)))
    lines = ["* code sources, written by benches/pi.py"]
    for k in range(4):
        lines.append("Vsa%d sela%d 0 %s" % (k, k, pwl(sel_a[k], vdd)))
        lines.append("Vsb%d selb%d 0 %s" % (k, k, pwl(sel_b[k], vdd)))
    for k in range(8):
        lines.append("Vw%d w%d 0 %s" % (k, k, pwl(w[k], vdd)))
    return "\n".join(lines) + "\n"


def bias(run):
    v = run.sim("pi_bias.cir", tag="bias")
    for k in ("vlo", "vhi"):
        if k not in v:
            raise SimError("pi_bias.cir printed no %s" % k)
    return v["vlo"], v["vhi"]


def choose_band(run, f, vlo, vhi):
    """The logic's band: the lowest whose delay at V_hi reaches T/8 (or that
    passes no edges there, being slower still)."""
    target = 1 / f / 8
    for band in range(8):
        thi = cell_delay(run, band, vhi, f)
        print("band %d: %s at V_hi" % (band, "%.1f ps" % (thi * 1e12) if thi else "no edges"),
              flush=True)
        if thi is None or thi >= target:
            tlo = cell_delay(run, band, vlo, f)
            if tlo is None:
                raise SimError("band %d passes no edges at V_lo" % band)
            print("band %d: %.1f ps at V_lo" % (band, tlo * 1e12), flush=True)
            if tlo > target:
                raise SimError("band %d is already slower than T/8 = %.1f ps "
                               "at V_lo (%.1f ps): a gap below it" % (
                                   band, target * 1e12, tlo * 1e12))
            return band, tlo, thi
    raise SimError("no band reaches T/8 = %.1f ps at V_hi" % (target * 1e12))


def lock_vctrl(run, f, band, vlo, vhi, tlo, thi):
    """vctrl of td = T/8 in band, from V_lo and V_hi (or the middle of the
    window where V_hi passes no edges)."""
    target = 1 / f / 8
    pts = [(vlo, tlo)]
    if thi is None:
        vmid = (vlo + vhi) / 2
        pts.append((vmid, cell_delay(run, band, vmid, f)))
    else:
        pts.append((vhi, thi))
    return solve_vctrl(lambda v: cell_delay(run, band, v, f), target, pts)[0]


def restore(run, vecs, raw):
    """.ic lines for every node voltage at the last point, into
    restore.spice in the run folder."""
    out = ["* written by benches/pi.py from %s (t = %g s)"
           % (raw, vecs["time"][1][-1])]
    for name, (kind, v) in vecs.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if (kind != "voltage" or "#" in node or node in ("time", "0")
                or node.startswith(NO_IC) or node in NO_IC):
            continue
        out.append(".ic v(%s)=%.9g" % (node, v[-1]))
    if len(out) < 10:
        raise SimError("%s: only %d node voltages" % (raw, len(out) - 1))
    with open(os.path.join(run.dir, "restore.spice"), "w") as f:
        f.write("\n".join(out) + "\n")
    return len(out) - 1


def lock_span(vecs, T):
    """From the lock run's last eight cycles (loop off, vctrl stepped by a
    charge four cycles before the end): the span error (tap 0 to tap 4,
    rising differential crossings, less T/2), tap 0's high time less T/2
    and vctrl before and after the step, each the mean over the three whole
    cycles that follow a settling cycle."""
    def vec(n):
        for k in (n, "v(%s)" % n):
            if k in vecs:
                return vecs[k][1]
        raise SimError("the lock run saved no %s" % n)
    t = vec("time")
    vc = vec("vctrl")
    d0 = vec("tap0p") - vec("tap0n")
    r0 = crossings(t, d0, 0.0)
    r4 = crossings(t, vec("tap4p") - vec("tap4n"), 0.0)
    t_end = t[-1]
    out = []
    for a, b in ((t_end - 7 * T, t_end - 4 * T), (t_end - 3 * T, t_end)):
        spans = [r4[r4 > x][0] - x for x in r0 if a <= x < b - T / 2
                 and len(r4[r4 > x])]
        if len(spans) < 2:
            raise SimError("the lock run's last cycles hold %d spans"
                           % len(spans))
        high = high_times(t, d0, T, a)
        high = high[:len(spans)]
        sel = (t >= a) & (t < b)
        out.append((float(np.mean(spans)) - T / 2, float(np.mean(high)),
                    float(np.mean(vc[sel]))))
    (e1, h1, v1), (e2, h2, v2) = out
    if not v2 - v1 > 0.5e-3:
        raise SimError("the lock run's vctrl step moved vctrl %.2f mV"
                       % ((v2 - v1) * 1e3))
    slope = (e2 - e1) / (v2 - v1)
    if not slope > 0:
        raise SimError("the span falls as vctrl rises (%.1f ps/mV)"
                       % (slope * 1e9))
    return e1, h1, v1, e2, v2, slope


def analyse(run, codes, t0, T, vdd, vlo, vhi):
    t, clk, tap0, vctrl, ipi, _, _, _, tap4, vbn, vbp, tap1, tap2, tap3 = \
        run.table("pi_sweep.dat")
    rc = crossings(t, clk, vdd / 2)
    r0 = crossings(t, tap0, 0.0)
    r4 = crossings(t, tap4, 0.0)
    phases, spreads = [], []
    for i, c in enumerate(codes):
        ts = t0 + i * N_CYC * T
        e = rc[(rc > ts + N_SET * T) & (rc <= ts + N_CYC * T)]
        if len(e) == 0:
            raise SimError("code %d (slot %d): no clk1x rising edge" % (c, i))
        ph = []
        for x in e:
            ref = r0[r0 <= x]
            if len(ref) == 0:
                raise SimError("code %d: no tap 0 crossing before clk1x" % c)
            ph.append(x - ref[-1])
        phases.append(ph[-1])
        spreads.append(np.ptp(ph))
    phases = np.array(phases)
    cc = np.array(codes, dtype=float)
    lsb = T / 64
    err = (phases - cc * lsb - phases[0] + T / 2) % T - T / 2
    e64 = err[:64] - err[:64].mean()
    steps = np.diff(np.r_[e64, e64[0]])
    drift = (err[64] - err[0]) / lsb
    sel = t >= t0
    spans = []
    for a in r0[r0 >= t0]:
        nxt = r4[r4 > a]
        if len(nxt):
            spans.append(nxt[0] - a)
    if len(spans) < len(codes):
        raise SimError("only %d spans of tap 0 to tap 4 over the sweep" % len(spans))
    span_err = float(np.mean(spans)) - T / 2
    # the eight phases at the taps themselves: rising crossings of taps 0..3
    # and their falling crossings (phases 4..7), against k T/8 from tap 0's
    # rising crossing, mean over the sweep, mean of the eight removed
    taps = (tap0, tap1, tap2, tap3)
    tph = np.zeros(8)
    starts = r0[(r0 >= t0) & (r0 < t[-1] - 1.2 * T)]
    for k in range(8):
        cr = crossings(t, taps[k % 4], 0.0, rising=k < 4)
        if len(cr) == 0:
            raise SimError("tap %d: no crossings over the sweep" % (k % 4))
        d = []
        for a in starts:
            x = cr[np.argmin(np.abs(cr - a - k * T / 8))]
            d.append(x - a - k * T / 8)
        tph[k] = np.mean(d)
    tph -= tph.mean()
    vmean = float(np.mean(vctrl[sel]))
    if abs(span_err) > lsb or not (vlo <= vmean <= vhi):
        raise SimError("the line is not held at T/2: span error %.1f ps, vctrl "
                       "%.4f V (window %.4f..%.4f V)" % (span_err * 1e12, vmean,
                                                         vlo, vhi))
    return dict(err=e64 / lsb, inl=np.abs(e64).max() / lsb,
                dnl=np.abs(steps).max() / lsb, drift=drift,
                spread=max(spreads) / lsb, delay0=phases[0],
                vctrl=vmean, span_err=span_err,
                vbn_pp=float(np.ptp(vbn[sel])), vbp_pp=float(np.ptp(vbp[sel])),
                tap_phases=tph,
                ipi=float(-np.mean(ipi[sel])))


def body():
    t_start = time.time()
    vdd = corner()[1]
    f = fref()
    T = 1 / f
    run = Run("pi_%d" % round(f / 1e6))
    run.kit_cells(["sky130_fd_sc_hd__clkbuf_8"])
    vlo, vhi = bias(run)
    band, tlo, thi = choose_band(run, f, vlo, vhi)
    vc0 = lock_vctrl(run, f, band, vlo, vhi, tlo, thi)

    # the corrector's rest from power-on at vc0, then the lock run from it;
    # the loop waits a cycle, until its delay line holds tap 0
    t_rest = time.time()
    state, notes = corrector_rest(run, f, band, vc0, first_ns=REST_NS)
    for line in notes:
        print("corrector's free run " + line, flush=True)
    t_rest = time.time() - t_rest
    n_lock = int(np.ceil(LOCK_NS * 1e-9 / T))
    t_lock = time.time()
    v = run.sim("pi_lock.cir", {"fref": f, "band": band, "vc0": "%.5f" % vc0,
                                "tstop": "%.6g" % (n_lock * T),
                                "ten": "%.6g" % T,
                                "tmax": "%.4g" % (T / LOCK_STEPS)},
                tag="lock", extra=ic_lines(state))
    if "vctrl_end" not in v:
        raise SimError("pi_lock.cir printed no vctrl_end")
    vecs = read_raw(run, "pi_lock.raw")
    nodes = restore(run, vecs, "pi_lock.raw")
    e1, h1, v1, e2, v2, sslope = lock_span(vecs, T)
    # the sweep holds vctrl where the span is T/2: from the lock run's last
    # point, by the span's slope measured there
    vhold = v2 - e2 / sslope
    t_lock = time.time() - t_lock
    codes = list(range(64)) + [0]
    t0 = N_PRE * T
    tstop = t0 + len(codes) * N_CYC * T
    t_sim = time.time()
    run.sim("pi.cir", {"fref": f, "band": band, "vc0": "%.5f" % v["vctrl_end"],
                       "vhold": "%.6f" % vhold,
                       "tsave": "%.6g" % (t0 - 2 * T), "tstop": "%.6g" % tstop,
                       "tmax": "%.4g" % (T / STEPS)},
            tag="sweep", extra=code_sources(codes, t0, T, vdd))
    t_sim = time.time() - t_sim
    r = analyse(run, codes, t0, T, vdd, vlo, vhi)
    with open(os.path.join(run.dir, "pi_codes.csv"), "w") as fh:
        fh.write("code,error_lsb\n")
        for c, e in enumerate(r["err"]):
            fh.write("%d,%.4f\n" % (c, e))
    emit("inl_lsb", r["inl"], "%.3f")
    emit("dnl_lsb", r["dnl"], "%.3f")
    emit("band", band, "%d")
    emit("vctrl_v", r["vctrl"], "%.5f")
    emit("vlo_v", vlo, "%.4f")
    emit("vhi_v", vhi, "%.4f")
    emit("span_err_ps", r["span_err"] * 1e12, "%.2f")
    emit("vbn_pp_mv", r["vbn_pp"] * 1e3, "%.2f")
    emit("vbp_pp_mv", r["vbp_pp"] * 1e3, "%.2f")
    for k in range(8):
        emit("tap_phase%d_ps" % k, r["tap_phases"][k] * 1e12, "%.2f")
    emit("tap_inl_lsb", np.abs(r["tap_phases"]).max() / (T / 64), "%.3f")
    emit("drift_lsb", r["drift"], "%.3f")
    emit("spread_lsb", r["spread"], "%.3f")
    emit("delay0_ps", r["delay0"] * 1e12, "%.1f")
    emit("i_pi_ma", r["ipi"] * 1e3, "%.3f")
    emit("lsb_ps", T / 64 * 1e12, "%.2f")
    emit("lock_vctrl_v", v1, "%.5f")
    emit("lock_span_err_ps", e1 * 1e12, "%.2f")
    emit("lock_tap0_duty_ps", h1 * 1e12, "%.2f")
    emit("span_slope_ps_per_mv", sslope * 1e9, "%.3f")
    emit("ic_nodes", nodes, "%d")
    emit("rest_s", t_rest, "%.0f")
    emit("lock_s", t_lock, "%.0f")
    emit("sweep_s", t_sim, "%.0f")
    emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    main(body)
