import os
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import simlib  # noqa: E402
import fit  # noqa: E402
import sim  # noqa: E402

LOCK_FREF = 300e6
HOLD_FREF = 400e6
LOCK_TMAX_US = 20.0
AFTER_US = 2.0
CLEAN_US = 1.0
HOLD_US = 50.0
BW_FREFS = np.linspace(300e6, 400e6, 11)
STEP_PS = 100.0

# noise and drift of the lock runs (doc/notes/model.md, "Run conditions of the bench")
BBPD_SIGMA_PS = 1.0
SAMPLER_SIGMA_V = 1.0e-3
HOLD_TEMP_C = 20.0
HOLD_OFFSET_PS = 10.0

# limits of rows tap0_duty and static_phase_error, which lock time waits for
DUTY_LIMIT_PS = 5.0
SPAN_LIMIT_PS = 20.0


def info(text):
    print("# " + text, flush=True)


def commit():
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                           cwd=HERE, timeout=10)
        return r.stdout.strip() if r.returncode == 0 else "no commit"
    except (OSError, subprocess.TimeoutExpired):
        return "no commit"


def start_conditions(p):
    """Starts the logic allows from reset: the divider's four phases, each
    with the detector's flops all clear and the corrector at one end of its
    range, and all set with it at the other, vctrl at V_hold; vctrl at 0 V
    and at the clamp once each."""
    out = []
    for div in range(4):
        for flops, dcc in ((0b0000, -p["DCC_RANGE_PS"]), (0b1111, p["DCC_RANGE_PS"])):
            out.append({"div": div, "pfd": flops, "dcc_ps": dcc, "vstart": p["BIAS_V_HOLD"]})
    out.append({"div": 0, "pfd": 0b1000, "dcc_ps": 0.0, "vstart": 0.0})
    out.append({"div": 2, "pfd": 0b0100, "dcc_ps": 0.0, "vstart": p["PUMP_V_CLAMP"]})
    return out


def margin(trim):
    return min(trim, 31 - trim)


def least_margin(trims):
    """The (trim, label) with the fewest codes left at either end."""
    return min(trims, key=lambda x: margin(x[0]))


def settled_time(r):
    """Time from release to lock (us): the lock flag, and tap 0's duty and
    the span inside their limits from then on, whichever is later. None
    when either was outside its limit within CLEAN_US of the run's end."""
    out = max(r["duty_out_us"], r["span_out_us"])
    if out > r["t_us"] - CLEAN_US:
        return None
    return max(r["lock_us"], out)


def lock_time(model, p):
    """Worst lock time at 300 MHz over the start conditions (settled_time),
    its start, tap 0's duty at the start of the last trim search and at the
    lock flag there, and the trim codes the calibrations end on."""
    locks, trims = [], []
    for k, start in enumerate(start_conditions(p)):
        r = model.case(fref=LOCK_FREF, tmax_us=LOCK_TMAX_US, after_us=AFTER_US, seed=k + 1,
                       bb_sigma=BBPD_SIGMA_PS, win_sigma=SAMPLER_SIGMA_V, duty_limit_ps=DUTY_LIMIT_PS,
                       span_limit_ps=SPAN_LIMIT_PS, **start)
        label = "div %d, detector flops %s, corrector %+.0f ps, vctrl %.3f V" % (
            start["div"], format(start["pfd"], "04b"), start["dcc_ps"], start["vstart"])
        t = settled_time(r) if r["locked"] == 1 else None
        if t is None:
            info("300 MHz, %s: not settled in lock in %.0f us (lock %d at %.3f us, fail %d, band %d; "
                 "tap 0 duty out until %.3f us, span until %.3f us)" % (
                     label, LOCK_TMAX_US, r["locked"], r["lock_us"], r["fail"], r["band"],
                     r["duty_out_us"], r["span_out_us"]))
            return LOCK_TMAX_US, label, None, trims
        info("300 MHz, %s: lock flag %.3f us, settled %.3f us, band %d, trim %d, vctrl %.4f V; "
             "tap 0 duty %+.2f ps at the trim search's start, %+.2f ps at the lock flag" % (
                 label, r["lock_us"], t, r["band"], r["trim"], r["vctrl"], r["duty_trim_ps"],
                 r["duty_lock_ps"]))
        trims.append((r["trim"], "300 MHz, " + label))
        locks.append((t, label, r))
    worst = max(locks, key=lambda x: x[0])
    return worst[0], worst[1], worst[2], trims


def lock_hold(model, p):
    """Losses of lock over HOLD_US locked at 400 MHz while the line drifts
    toward V_hi by HOLD_TEMP_C and the detector's offset by HOLD_OFFSET_PS."""
    toward_hi = -1.0 if p["LINE_TC_PER_C"] > 0 else 1.0
    r = model.case(fref=HOLD_FREF, tmax_us=LOCK_TMAX_US + HOLD_US + 1, hold_us=HOLD_US, seed=101,
                   bb_sigma=BBPD_SIGMA_PS, win_sigma=SAMPLER_SIGMA_V, stop_on_fail=1,
                   temp_drift=toward_hi * HOLD_TEMP_C / HOLD_US,
                   offset_drift=HOLD_OFFSET_PS / HOLD_US)
    if r["lock_us"] < 0:
        info("400 MHz hold: no lock in %.0f us, counted as one loss of lock" % (LOCK_TMAX_US + HOLD_US))
        r["lol_events"] = max(r["lol_events"], 1)
    elif abs(r["held_us"] - HOLD_US) > 0.01:
        info("400 MHz hold: the search failed after %.3f us of the hold" % r["held_us"])
        r["lol_events"] = max(r["lol_events"], 1)
    for line in r["lol_lines"]:
        info("400 MHz hold: " + line[len("model: "):])
    return r


def still_hold(model):
    """Trim changes after the first microsecond of HOLD_US locked at 400 MHz
    with no drift, or None when the run did not lock or did not hold."""
    r = model.case(fref=HOLD_FREF, tmax_us=LOCK_TMAX_US + HOLD_US + 1, hold_us=HOLD_US, seed=102,
                   bb_sigma=BBPD_SIGMA_PS, win_sigma=SAMPLER_SIGMA_V, stop_on_fail=1)
    if r["lock_us"] < 0 or abs(r["held_us"] - HOLD_US) > 0.01:
        info("400 MHz still: no lock, or the hold ended after %.3f us: no trim count" % r["held_us"])
        return None
    info("400 MHz still: lock %.3f us, band %d, trim %d at the end, lol %d, trim changes after 1 us %d" % (
        r["lock_us"], r["band"], r["trim"], r["lol_events"], r["trim_changes"]))
    return r["trim_changes"]


def out_of_range(model, p):
    """Too fast for band 0 at V_lo, too slow for band 7 at V_hi, and a
    reference at which band 0's shortest span lies between T and 3T/2 (the
    armed detector heads for a span of 3T/2). Each must end in FAIL."""
    fastest = 4 * sim.cell_delay(p, 0, p["BIAS_V_LO"], sim.T400)
    slowest = 4 * sim.cell_delay(p, 7, p["BIAS_V_HI"], sim.T300)
    cases = [("too fast", 1.25 / (2 * fastest)), ("too slow", 0.8 / (2 * slowest)),
             ("harmonic", 1.25 / fastest)]
    flagged = 0
    for name, fref in cases:
        r = model.case(fref=fref, tmax_us=40.0, seed=7, bb_sigma=BBPD_SIGMA_PS, win_sigma=SAMPLER_SIGMA_V)
        ok = r["fail"] == 1 and r["locked"] == 0
        flagged += ok
        info("out of range, %s (%.1f MHz): %s, band %d, vctrl %.4f V at %.3f us" % (
            name, fref / 1e6, "FAIL flagged" if ok else "NOT flagged (locked %d)" % r["locked"],
            r["band"], r["vctrl"], r["t_us"]))
    return len(cases), flagged


def body():
    start = time.time()
    corner, vdd, temp = simlib.corner()
    run = simlib.Run("model")
    digest = fit.netlist_digest()

    p = fit.measure(run, log=info)
    t_measure = time.time() - start
    if fit.netlist_digest() != digest:
        raise simlib.SimError("blocks/ or levels/ changed while the blocks were measured")
    origin = "signoff sim signoff/dll.toml model --corner %s at commit %s" % (corner, commit())
    fit.write_svh(p, os.path.join(run.dir, "fit.svh"), origin, digest=digest)
    info("parameters (fit.svh in the run folder):")
    for k in fit.ORDER:
        info("  %s = %.6g" % (k, p[k]))

    model = sim.Model(p, workdir=os.path.join(run.dir, "sv"), origin=origin)

    for fref in (300e6, 400e6):
        pts = sim.lock_points(p, fref)
        info("lock points at %.0f MHz: %s" % (fref / 1e6, ", ".join(
            "band %d %.4f V" % bv for bv in pts) or "none"))

    lock_us, worst, worst_run, trims = lock_time(model, p)

    hold = lock_hold(model, p)
    info("400 MHz hold: lock %.3f us, band %d, trim %d at the end, vctrl %.4f V, lol %d, "
         "trim changes after 1 us %d" % (hold["lock_us"], hold["band"], hold["trim"], hold["vctrl"],
                                         hold["lol_events"], hold["trim_changes"]))
    still = still_hold(model)
    cal400 = model.case(fref=HOLD_FREF, tmax_us=LOCK_TMAX_US, seed=11, bb_sigma=BBPD_SIGMA_PS,
                        win_sigma=SAMPLER_SIGMA_V)
    if cal400["locked"] == 1:
        trims.append((cal400["trim"], "400 MHz calibration"))
        info("400 MHz calibration: band %d, trim %d, vctrl %.4f V" % (
            cal400["band"], cal400["trim"], cal400["vctrl"]))
    else:
        trims.append((0, "400 MHz calibration, which did not lock (counted as no margin)"))
        info("400 MHz calibration: no lock in %.0f us" % LOCK_TMAX_US)

    bw, bw_fref, bw_band, bw_v = sim.bandwidth_sweep(p, BW_FREFS)
    g = sim.loop_gain(p, bw_band, bw_v, bw_fref)
    info("bandwidth: largest at %.0f MHz, band %d, vctrl %.4f V: g %.4f a period, %.2f MHz" % (
        bw_fref / 1e6, bw_band, bw_v, g, bw / 1e6))

    # after a step that makes the span long, the down current takes the error out
    g_dn = sim.loop_gain(p, bw_band, bw_v, bw_fref, current=fit.down_current(p, bw_v))
    try:
        t, err, _ = sim.phase_step(p, bw_band, 16, bw_fref, STEP_PS, 0.2e-6, model=model)
        g_step = sim.decay_per_period(err)
        info("bandwidth check at that point, trim 16, %.0f ps step: the model's response decays %.4f "
             "a period (%.2f MHz), the small-signal gain with the down current is %.4f (%.2f MHz), %+.1f %%" % (
                 STEP_PS, g_step, sim.bandwidth(g_step, bw_fref) / 1e6, g_dn,
                 sim.bandwidth(g_dn, bw_fref) / 1e6, (g_step / g_dn - 1) * 100))
    except sim.ModelError as exc:
        g_step = None
        info("bandwidth check at that point failed: %s" % exc)

    cases, flagged = out_of_range(model, p)

    worst_trim = least_margin(trims)
    info("worst lock time: %s" % worst)
    if worst_run is not None:
        info("there: tap 0 high time less T/2 %+.3f ps at the trim search's start, %+.3f ps at the "
             "lock flag (rest %+.3f ps)" % (worst_run["duty_trim_ps"], worst_run["duty_lock_ps"],
                                            p["DCC_RESIDUAL_PS"]))
    info("least trim margin: code %d (%s)" % worst_trim)
    info("model bench at %s: measurements %.1f s, model %.1f s" % (
        corner, t_measure, time.time() - start - t_measure))
    simlib.emit("lock_time_us", lock_us, "%.4f")
    if worst_run is not None:
        simlib.emit("dcc_at_trim_ps", worst_run["duty_trim_ps"], "%.3f")
        simlib.emit("dcc_at_lock_ps", worst_run["duty_lock_ps"], "%.3f")
    simlib.emit("bw_max_mhz", bw / 1e6, "%.3f")
    if g_step is not None:
        simlib.emit("bw_step_mhz", sim.bandwidth(g_step, bw_fref) / 1e6, "%.3f")
    simlib.emit("trim_margin_codes", margin(worst_trim[0]), "%d")
    simlib.emit("lol_events", hold["lol_events"], "%d")
    if still is not None:
        simlib.emit("trim_changes_still", still, "%d")
    if hold["lock_us"] >= 0 and abs(hold["held_us"] - HOLD_US) <= 0.01:
        simlib.emit("trim_changes_drift", hold["trim_changes"], "%d")
    simlib.emit("oor_cases", cases, "%d")
    simlib.emit("oor_failed_flagged", flagged, "%d")
    used = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    simlib.emit("run_s", time.time() - start, "%.1f")
    simlib.emit("cpu_s", sum(u.ru_utime + u.ru_stime for u in used), "%.1f")


if __name__ == "__main__":
    simlib.main(body)
