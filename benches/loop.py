"""Bench `loop`: the whole DLL on transistors, closed, with the logic in d_cosim."""
import os
import subprocess
import sys
import time

import numpy as np

from simlib import ROOT, Run, SimError, corner, crossings, emit, main

sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import sim  # noqa: E402

FREF = float(os.environ.get("LOOP_FREF", "400e6"))
T = 1.0 / FREF
STEP_PS = 100.0
TRIM_MID = 16
N_LAST = 32

# cycles of the run, counted from the release of the detector's reset; the
# loop acquires from V_hold, where the logic's hold has taken vctrl
ACQUIRE_SLEW = 24        # cycles of the acquisition from V_hold at the pump's full current
ACQUIRE_TAUS = 8         # then time constants of the model's loop, before the window at trim 16
PRETRIM_CYCLES = N_LAST  # the window at trim 16, held to the lock's drift test
DRIFT_MAX = 2e-12        # a window's halves differ by less than this when the span has settled
TRIM_CYCLES = 32         # from the trim's arrival to the window before the step
RESP_CYCLES = 32         # spans compared with the model from the stepped pulse
PP_CYCLES = 64           # span's peak-to-peak before the step
RELEASE_WATCH = 300e-9   # tap 0's high time watched after the release

# the logic's timing at 100 MHz clk_ctl (cosim deck, four phases of
# clk_ctl): pfd_rst falls 113 to 121 ns, a trim write lands 36 to 43 ns after
# its cfg_clk edge; scaled with the reference period
T_RELEASE_MAX = 17.5e-9 + 42.0 * T
T_WRITE = 18.0 * T
T_FIRST_WRITE = 12.5e-9
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def bias_levels(run):
    v = run.sim("loop_bias.cir", tag="bias")
    for k in ("vlo", "vhi", "vhold"):
        if k not in v:
            raise SimError("loop_bias.cir printed no %s" % k)
    return v["vhold"], v["vlo"], v["vhi"]


def on_grid(t):
    """The next falling edge of cfg_clk (2.5 ns + k 5 ns) at or after t."""
    return 2.5e-9 + 5e-9 * np.ceil((t - 2.5e-9) / 5e-9 - 1e-9)


def cfg_sources(writes, vdd):
    """PWL sources for the host's register writes (time, address, data):
    each holds cfg_we, address and data from a falling edge of cfg_clk over
    the next rising one."""
    names = ["cfg_we"] + ["cfg_a%d" % i for i in range(3)] + \
            ["cfg_d%d" % i for i in range(8)]
    pts = {n: [(0.0, 0)] for n in names}
    for t, addr, data in writes:
        level = {"cfg_we": 1}
        level.update({"cfg_a%d" % i: addr >> i & 1 for i in range(3)})
        level.update({"cfg_d%d" % i: data >> i & 1 for i in range(8)})
        for n in names:
            pts[n].append((t, level[n]))
            pts[n].append((t + 5e-9 - 0.2e-9, 0 if n == "cfg_we" else level[n]))
    lines = ["* register writes, written by benches/loop.py"]
    for n in names:
        body, last = [], None
        for t, v in pts[n]:
            if v != last:
                if last is not None:
                    body.append("%.6gn %g" % (t * 1e9, last * vdd))
                body.append("%.6gn %g" % (t * 1e9 + 0.1 if t else 0.0, v * vdd))
                last = v
        lines.append("V%s %s 0 pwl(%s)" % (n, n, " ".join(body)))
    return "\n".join(lines) + "\n"


def reference(vdd, tstop, step_pulse=None, step=0.0):
    """Vclk: pulses rising at 1 ns + n T, high for 45 % of T (50 % points),
    125 ps ramps; from the falling edge of pulse step_pulse on, every edge
    is step later. Returns the source and the 50 % rise of that pulse."""
    ramp = 125e-12
    pts = [(0.0, 0.0)]
    n = 0
    while True:
        shift = step if step_pulse is not None and n > step_pulse else 0.0
        fall_shift = step if step_pulse is not None and n >= step_pulse else 0.0
        r = 1e-9 + n * T + shift
        f = r - shift + 0.45 * T + fall_shift
        if r > tstop:
            break
        pts += [(r, 0.0), (r + ramp, vdd), (f, vdd), (f + ramp, 0.0)]
        n += 1
    body = ["%.6gn %g" % (t * 1e9, v) for t, v in pts]
    lines = ["Vclk clk 0 pwl(" + " ".join(body[:8])]
    for k in range(8, len(body), 8):
        lines.append("+ " + " ".join(body[k:k + 8]))
    lines[-1] += ")"
    rise = None if step_pulse is None else 1e-9 + step_pulse * T + ramp / 2
    return "\n".join(lines) + "\n", rise


def code_at(t, bits, vdd):
    """The trim code the logic drives at each time point."""
    return sum((b > vdd / 2).astype(int) << k for k, b in enumerate(bits))


def spans(t, tap0, tap4):
    """Rising crossings of tap 0 and, for each, the time to tap 4's next
    rising crossing."""
    r0 = crossings(t, tap0, 0.0)
    r4 = crossings(t, tap4, 0.0)
    out = [(a, r4[r4 > a][0] - a) for a in r0 if len(r4[r4 > a])]
    if not out:
        raise SimError("no span of tap 0 to tap 4 in the run")
    a = np.array(out)
    return a[:, 0], a[:, 1]


def parts(t, w, starts, vdd):
    """Means over the reference cycles that start at tap 0's rising
    crossings `starts`: tap 0's high time less T/2, fbc - refc at the
    detector, converter A's delay less B's, and the arbiter's decisions."""
    f0 = crossings(t, w["tap0"], 0.0, rising=False)
    r4 = crossings(t, w["tap4"], 0.0)
    ra = crossings(t, w["refc"], vdd / 2)
    rb = crossings(t, w["fbc"], vdd / 2)
    duty, skew, offset, late = [], [], [], []
    for a in starts:
        fall = f0[f0 > a]
        rise4 = r4[r4 > a]
        if not len(fall) or not len(rise4):
            raise SimError("cycle at %.2f ns: no tap 0 fall or tap 4 rise" % (a * 1e9))
        ea = ra[(ra > fall[0]) & (ra < fall[0] + T / 2)]
        eb = rb[(rb > rise4[0]) & (rb < rise4[0] + T / 2)]
        if not len(ea) or not len(eb):
            raise SimError("cycle at %.2f ns: no converter edge" % (a * 1e9))
        duty.append(fall[0] - a - T / 2)
        skew.append((ea[0] - fall[0]) - (eb[0] - rise4[0]))
        offset.append(eb[0] - ea[0])
        late.append(np.interp(a, t, w["late"]) > vdd / 2)
    return dict(duty=np.mean(duty), skew=np.mean(skew), offset=np.mean(offset),
                late=np.mean(late))


def power(t, ivdd, vdd, t0, t1):
    sel = (t >= t0) & (t <= t1)
    return -_trapezoid(ivdd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd


def read_waves(run):
    cols = run.table("loop.dat")
    names = ["t", "tap0", "tap4", "refc", "fbc", "vctrl", "ivdd", "hold",
             "pfd_rst", "late", "t0", "t1", "t2", "t3", "t4", "dcc_x"]
    if len(cols) != len(names):
        raise SimError("loop.dat holds %d columns, %d expected" % (len(cols), len(names)))
    return dict(zip(names, cols))


def trajectory(w, t_rel, every=8):
    """Lines of the run's course from release: span - T/2, tap 0's high time
    less T/2, the corrector's x - xr and vctrl, every `every` cycles."""
    t = w["t"]
    r0, span = spans(t, w["tap0"], w["tap4"])
    f0 = crossings(t, w["tap0"], 0.0, rising=False)
    lines = []
    for k in np.where(r0 > t_rel)[0][::every]:
        fall = f0[f0 > r0[k]]
        if not len(fall):
            break
        lines.append("%7.1f ns  span %+7.2f ps  tap 0 high %+7.2f ps  x - xr %+.4f V  vctrl %.4f V" % (
            r0[k] * 1e9, (span[k] - T / 2) * 1e12, (fall[0] - r0[k] - T / 2) * 1e12,
            np.interp(r0[k], t, w["dcc_x"]), np.interp(r0[k], t, w["vctrl"])))
    return lines


def release_time(w, vdd):
    falls = crossings(w["t"], w["pfd_rst"], vdd / 2, rising=False)
    falls = falls[falls > 2e-9]
    if not len(falls):
        raise SimError("the logic never released the detector's reset: "
                       "manual mode not reached")
    i = np.searchsorted(w["t"], falls[0])
    if w["hold"][i] > vdd / 2:
        raise SimError("pfd_rst fell at %.1f ns with hold still set" % (falls[0] * 1e9))
    return falls[0]


def acquire_cycles(params, band, v, fref):
    """Cycles from the release to the window at trim 16: the slew from
    V_hold, then ACQUIRE_TAUS time constants of the model's loop at the
    lock point v with the down current."""
    g = sim.loop_gain(params, band, v, fref, current=fit.down_current(params, v))
    if not 0 < g < 1:
        raise SimError("the model's loop takes out %.3g of an error a period" % g)
    return ACQUIRE_SLEW + int(np.ceil(ACQUIRE_TAUS / g))


def half_drift(err):
    """Difference of the means of a window's second and first halves."""
    n = len(err) // 2
    return abs(np.mean(err[n:]) - np.mean(err[:n]))


def pretrim_window(r0, err, t_rel, t_trim):
    """Indices of the last PRETRIM_CYCLES spans after the release that end
    before the trim arrives, and their drift."""
    pre = np.where((r0 > t_rel) & (r0 + T / 2 < t_trim))[0][-PRETRIM_CYCLES:]
    if len(pre) < PRETRIM_CYCLES:
        raise SimError("only %d cycles at trim 16 before the trim arrived" % len(pre))
    return pre, half_drift(err[pre])


def analyse_step(w, vdd, vlo, vhi, trim, step_rise):
    t = w["t"]
    t_rel = release_time(w, vdd)
    code = code_at(t, [w["t%d" % k] for k in range(5)], vdd)
    after = np.where((t > t_rel) & (code == trim))[0]
    if trim != TRIM_MID and not len(after):
        raise SimError("the trim never reached code %d" % trim)
    t_trim = t[after[0]] if trim != TRIM_MID else t_rel
    if np.any(code[(t > t_rel) & (t < t_trim)] != TRIM_MID):
        raise SimError("the trim left code 16 before the calibrated code arrived")

    r0, span = spans(t, w["tap0"], w["tap4"])
    err = span - T / 2
    k0 = int(np.argmax(r0 > step_rise))
    if not r0[k0] > step_rise or k0 < PP_CYCLES:
        raise SimError("the stepped pulse's span was not found")
    win = np.arange(k0 - N_LAST, k0)
    if trim != TRIM_MID and r0[k0 - PP_CYCLES] < t_trim:
        raise SimError("the trim arrived at %.1f ns, too late to settle before the step"
                       % (t_trim * 1e9))
    if trim == TRIM_MID:
        pre, pre_drift = win, half_drift(err[win])
    else:
        pre, pre_drift = pretrim_window(r0, err, t_rel, t_trim)
    resp = err[k0:k0 + RESP_CYCLES]
    if len(resp) < RESP_CYCLES:
        raise SimError("only %d spans after the step" % len(resp))
    last = err[win]
    drift = half_drift(last)
    t_a, t_b = r0[win[0]], r0[k0]
    sel = (t >= t_a) & (t < t_b)
    vmean = float(np.mean(w["vctrl"][sel]))
    back = np.all(np.abs(err[-8:]) <= T / 64)
    locked = (np.all(np.abs(last) <= T / 64) and drift < DRIFT_MAX
              and vlo <= vmean <= vhi and back)
    out = np.where((r0 > t_rel) & (r0 < t_trim) & (np.abs(err) > T / 64))[0]
    acquired = (r0[out[-1] + 1] - t_rel) if len(out) else 0.0
    release, held = release_excursion(t, w["tap0"], t_rel, r0[win])
    return dict(t_rel=t_rel, t_trim=t_trim, locked=int(locked), drift=drift,
                spe=last.mean(), pretrim=err[pre].mean(), n_pre=len(pre), pre_drift=pre_drift,
                vctrl=vmean, power=power(t, w["ivdd"], vdd, t_a, t_b),
                resp=resp - last.mean(), base=last.mean(), acquired=acquired,
                release=release, held=held,
                span_pp=np.ptp(err[k0 - PP_CYCLES:k0]),
                parts=parts(t, w, r0[win], vdd), parts_pre=parts(t, w, r0[pre], vdd))


def release_excursion(t, tap0, t_rel, settled):
    """Largest excursion of tap 0's high time from its mean over the cycles
    that start at `settled` (before the step), over RELEASE_WATCH after the
    release t_rel, with its sign; and the mean over the cycles before the
    release."""
    from simlib import high_times
    r = crossings(t, tap0, 0.0)
    h = high_times(t, tap0, T)
    starts = r[:len(h)]
    sel = np.isin(starts, settled)
    if not sel.any():
        raise SimError("none of the settled cycles is among tap 0's cycles")
    final = np.mean(h[sel])
    after = h[(starts > t_rel) & (starts < t_rel + RELEASE_WATCH)]
    before = h[starts < t_rel]
    if len(after) < 0.8 * RELEASE_WATCH / T or not len(before):
        raise SimError("%d cycles of tap 0 after the release, %d before" % (len(after), len(before)))
    dev = after - final
    return dev[np.argmax(np.abs(dev))], np.mean(before) - final


def model_agreement(resp, model_resp):
    """Largest difference of the two span-error trajectories over the step,
    in percent, and the largest over the transistor run's own peak."""
    diff = np.abs(np.asarray(resp) - np.asarray(model_resp))
    return diff.max() / (STEP_PS * 1e-12) * 100, diff.max() / np.abs(resp).max() * 100


def decay(err):
    try:
        return sim.decay_per_period(err)
    except sim.ModelError:
        return float("nan")


def build_cosim():
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    if subprocess.run(["flock", os.path.join(ROOT, "build", "cosim.lock"),
                       "make", "-s", "cosim"], cwd=ROOT).returncode:
        raise SimError("make cosim failed: the logic's library is not built")


def fitted_model(name, run):
    """The corner's fitted parameters (model/fits/CORNER.svh), refused when
    they were fitted on other netlists than the run's."""
    path = os.path.join(ROOT, "model", "fits", "%s.svh" % name)
    try:
        params, origin = fit.read_current_svh(path)
    except fit.FitError as exc:
        raise SimError(str(exc)) from None
    origin = origin.replace("// written by model/fit.py from ", "")
    print("# model parameters: %s, from %s" % (os.path.relpath(path, ROOT), origin), flush=True)
    return params, origin, sim.Model(params, workdir=os.path.join(run.dir, "sv"), origin=origin)


def body():
    t_start = time.time()
    name, vdd, temp = corner()
    run = Run("loop")
    run.kit_cells(["sky130_fd_sc_hd__clkbuf_8"])

    # the model's calibration at this reference
    params, origin, model = fitted_model(name, run)
    cal = sim.calibrate(params, FREF, model=model, **sim.CALIBRATION)
    band, trim = cal["band"], cal["trim"]
    print("# model calibration at %.0f MHz: band %d, trim %d, vctrl %.4f V, lock %.3f us"
          % (FREF / 1e6, band, trim, cal["vctrl"], cal["lock_us"]), flush=True)
    vhold, vlo, vhi = bias_levels(run)
    v_model = sim.lock_vctrl(params, band, FREF)
    if v_model is None:
        raise SimError("the model's line has no lock point in band %d" % band)
    rest = fit.corrector_rest(run, band, v_model, FREF, log=lambda text: print("# " + text, flush=True))
    ic = "".join(".ic v(xcore.%s)=%.6g\n" % (node, v) for node, v in sorted(rest["start"].items()))
    print("# corrector at rest on the line at %.4f V: x - xr %.4f V, tap 0 high %+.2f ps, %d periods"
          % (v_model, rest["dx"], rest["residual"] * 1e12, rest["periods"]), flush=True)
    t_prep = time.time() - t_start

    # the corrector starts at rest and the logic's hold takes vctrl to
    # V_hold; the loop acquires from there at trim 16, the host writes the
    # calibrated trim, and once that has settled the reference's phase steps
    writes = [(T_FIRST_WRITE, 3, band), (T_FIRST_WRITE + 5e-9, 1, 0b010)]
    acquire = acquire_cycles(params, band, v_model, FREF)
    t_write = on_grid(T_RELEASE_MAX + (acquire + PRETRIM_CYCLES) * T - T_WRITE)
    if trim != TRIM_MID:
        writes.append((t_write, 4, trim))
    t_step = t_write + T_WRITE + 2 * T + (TRIM_CYCLES + N_LAST) * T
    step_pulse = int(np.ceil((t_step - 1e-9) / T))
    tstop = 1e-9 + (step_pulse + RESP_CYCLES + 1) * T
    ref, step_rise = reference(vdd, tstop, step_pulse, STEP_PS * 1e-12)

    build_cosim()
    run.sim("loop.cir", {"fref": FREF, "vstart": "%.5f" % vhold,
                         "tstop": "%.6g" % tstop, "tmax": "%.4g" % (T / 100)},
            tag="loop", extra=ref + cfg_sources(writes, vdd) + ic)
    t_sim = time.time() - t_start - t_prep
    w = read_waves(run)
    for line in trajectory(w, release_time(w, vdd)):
        print("# " + line, flush=True)

    r = analyse_step(w, vdd, vlo, vhi, trim, step_rise)
    model_resp = sim.step_spans(params, band, trim, FREF, STEP_PS, RESP_CYCLES, model=model)
    err_pct, err_peak_pct = model_agreement(r["resp"], model_resp)
    print("# span error after the step, ps (transistors / model):", flush=True)
    for k in range(0, RESP_CYCLES, 4):
        print("#   %2d  %s" % (k, "  ".join("%6.2f / %6.2f" % (r["resp"][j] * 1e12, model_resp[j] * 1e12)
                                          for j in range(k, min(k + 4, RESP_CYCLES)))), flush=True)
    emit("locked", r["locked"], "%d")
    emit("spe_ps", abs(r["spe"]) * 1e12)
    emit("spe_pretrim_ps", abs(r["pretrim"]) * 1e12)
    emit("power_mw", r["power"] * 1e3)
    emit("model_error_pct", err_peak_pct, "%.2f")
    emit("model_error_step_pct", err_pct, "%.2f")
    emit("span_pp_ps", r["span_pp"] * 1e12, "%.2f")
    emit("release_ps", abs(r["release"]) * 1e12, "%.2f")
    emit("release_signed_ps", r["release"] * 1e12, "%.2f")
    emit("tap0_in_hold_ps", r["held"] * 1e12, "%.2f")
    emit("drift_ps", r["drift"] * 1e12, "%.2f")
    emit("trim", trim, "%d")
    emit("spe_signed_ps", r["spe"] * 1e12, "%.2f")
    emit("spe_pretrim_signed_ps", r["pretrim"] * 1e12, "%.2f")
    emit("pretrim_cycles", r["n_pre"], "%d")
    emit("pretrim_drift_ps", r["pre_drift"] * 1e12, "%.2f")
    emit("pretrim_settled", int(r["pre_drift"] < DRIFT_MAX), "%d")
    for tag, pr in (("", r["parts"]), ("_pretrim", r["parts_pre"])):
        emit("tap0_duty%s_ps" % tag, pr["duty"] * 1e12, "%.2f")
        emit("pfd_offset%s_ps" % tag, pr["offset"] * 1e12, "%.2f")
        emit("d2s_skew%s_ps" % tag, pr["skew"] * 1e12, "%.2f")
        emit("late_fraction%s" % tag, pr["late"], "%.3f")
    emit("step_peak_ps", np.abs(r["resp"]).max() * 1e12, "%.2f")
    emit("model_step_peak_ps", np.abs(model_resp).max() * 1e12, "%.2f")
    for key, err in (("decay_per_period", r["resp"]), ("model_decay_per_period", model_resp)):
        g = decay(err)
        if np.isfinite(g):
            emit(key, g, "%.4f")
    emit("release_ns", r["t_rel"] * 1e9, "%.1f")
    emit("acquire_ns", r["acquired"] * 1e9, "%.1f")
    emit("acquire_cycles", acquire, "%d")
    emit("trim_arrival_ns", r["t_trim"] * 1e9, "%.1f")
    emit("band", band, "%d")
    emit("vctrl_end_v", r["vctrl"], "%.4f")
    emit("vlo_v", vlo, "%.4f")
    emit("vhi_v", vhi, "%.4f")
    emit("prep_s", t_prep, "%.0f")
    emit("sim_s", t_sim, "%.0f")
    emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    main(body)
