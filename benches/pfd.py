"""pfd bench: dll_pfd and dll_pump on an ideal integrator, starts from reset, charge sequences and the trim's step and reach."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402
import pump_window  # noqa: E402

FREF = 400e6
T = 1.0 / FREF
T0 = 0.3e-9             # first reference rising edge
EDGE = 50e-12           # 10-90 % edge of the CMOS inputs
RAMP = EDGE / 0.8       # the linear ramp with that 10-90 % time
C_INT = 3e-12           # the filter: charge to vctrl
ERR = 100e-12
PHASES = [k / 8.0 for k in range(8)]
N_AFTER = 5             # periods simulated after release
SEQ = [0, 0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50]   # ps
SEQ_WARM = 2            # periods after release before the sequence
PAIR_TOL = 40e-12
# largest time steps; neither may equal a gap between two source breakpoints
# (|err| and the ramps), where ngspice cut its step to 6e-24 s and stopped
MAXSTEP_START = "49.7p"
MAXSTEP_SEQ = "14.7p"
# the trim's step and reach (review R21): charges per cycle at zero error at
# these codes, mid-window; the step is taken about mid-scale (15, 16, 17) and
# the reach 13 codes either side of it
CODE_MID = 16
REACH = 13
STEP_CODES = (CODE_MID - REACH, CODE_MID - 1, CODE_MID, CODE_MID + 1, CODE_MID + REACH)
CODE_CYCLES = 3         # judged cycles of each code job


def clock_points(rises, vdd, tstop):
    """PWL points of a CMOS clock with the given rising-edge (50 %) times, 50 % duty."""
    pts = [(0.0, 0.0)]
    for tr in rises:
        for tc, up in ((tr, True), (tr + T / 2, False)):
            a, b = tc - RAMP / 2, tc + RAMP / 2
            if a <= pts[-1][0]:
                continue
            if b >= tstop:
                break
            pts.append((a, 0.0 if up else vdd))
            pts.append((b, vdd if up else 0.0))
    if tstop > pts[-1][0]:
        pts.append((tstop, pts[-1][1]))
    return pts


def job(tag, vc, ref_rises, fb_rises, trel, tstop, maxstep, code=CODE_MID):
    return dict(tag=tag, vc=vc, ref=list(ref_rises), fb=list(fb_rises), trel=trel,
                tstop=tstop, maxstep=maxstep, code=code)


def code_levels(code, vdd):
    """Levels of the trim inputs t0..t4 for a code."""
    return [vdd * ((code >> k) & 1) for k in range(5)]


def simulate(run, w, jobs, vdd):
    """Runs every job in one ngspice session (the deck's sources altered
    between transients) and returns, by tag, time, the charge into the pump
    and the up and dn pulses (rise and fall times) after each release."""
    def vec(pts):
        return " ".join("%.6e %.4f" % p for p in pts)
    ctl = [".control"]
    for j in jobs:
        ctl += ["alter vt%d %.4f" % (k, x) for k, x in enumerate(code_levels(j["code"], vdd))]
        ctl += ["alter vvc %.4f" % j["vc"],
                "alter @vref[pwl] = [ %s ]" % vec(clock_points(j["ref"], vdd, j["tstop"])),
                "alter @vfb[pwl] = [ %s ]" % vec(clock_points(j["fb"], vdd, j["tstop"])),
                "alter @vrst[pwl] = [ %s ]" % vec([(0.0, vdd), (j["trel"], vdd),
                                                   (j["trel"] + 20e-12, 0.0)]),
                "tran 1p %.6e 0 %s" % (j["tstop"], j["maxstep"]),
                "wrdata %s.dat v(ref) v(fb) v(rst) v(up) v(dn) i(vm)" % j["tag"]]
    ctl += [".endc"]
    p = {"ib": "%.4fu" % w["ib_ua"], "vhold": "%.4f" % w["vhold"], "vclamp": "%.4f" % w["vclamp"]}
    for j in jobs:
        path = os.path.join(run.dir, j["tag"] + ".dat")
        if os.path.exists(path):
            os.remove(path)
    run.sim("pfd.cir", p, tag="pfd", extra="\n".join(ctl) + "\n")
    out = {}
    for j in jobs:
        t, ref, fb, rst, up, dn, im = run.table(j["tag"] + ".dat")
        q = np.concatenate([[0.0], np.cumsum(-0.5 * (im[1:] + im[:-1]) * np.diff(t))])
        pulses = {}
        for name, x in (("up", up), ("dn", dn)):
            r = simlib.crossings(t, x, vdd / 2, True)
            f = simlib.crossings(t, x, vdd / 2, False)
            r = r[r > j["trel"]]
            f = np.array([f[f > y][0] if np.any(f > y) else np.nan for y in r])
            pulses[name] = (r, f)
        out[j["tag"]] = (t, q, pulses)
    return out


def cycle_charge(t, q, ref_rises):
    """Net charge of each compare, from half a period before each reference
    edge to half a period after it."""
    out = []
    for tr in ref_rises:
        a, b = tr - T / 2, tr + T / 2
        if a < t[0] or b > t[-1]:
            out.append(np.nan)
            continue
        out.append(np.interp(b, t, q) - np.interp(a, t, q))
    return np.array(out)


def start_job(phase, err, vc):
    """Release at a phase of the reference period, counted from a quarter
    period after its first edge, with the feedback err early."""
    n = int(np.ceil(N_AFTER + 2))
    trel = T0 + (0.25 + phase) * T
    tag = "start_%+04.0f_%03d" % (err * 1e12, phase * 1000)
    j = job(tag, vc, [T0 + k * T for k in range(n + 1)],
            [T0 + k * T - err for k in range(n + 1)], trel, trel + N_AFTER * T, MAXSTEP_START)
    j.update(phase=phase, err=err)
    return j


def start_check(j, result):
    """A start passes when its first pulse is up from a feedback edge (feedback
    early) or dn from a reference edge (late), its partner follows |err| later,
    every later pair keeps that pairing, and every cycle's charge and the
    total have the sign of err. Returns (pass, first input edge, log line)."""
    t, q, pulses = result
    err, trel, ref_rises, fb_rises = j["err"], j["trel"], j["ref"], j["fb"]
    ur, uf = pulses["up"]
    dr, df = pulses["dn"]
    why = []
    first_in = "fb" if min(x for x in fb_rises if x > trel) < min(x for x in ref_rises if x > trel) else "ref"
    if len(ur) < 3 or len(dr) < 3:
        why.append("fewer than 3 up/dn pulses (%d, %d)" % (len(ur), len(dr)))
    else:
        first = "up" if ur[0] < dr[0] else "dn"
        want = "up" if err > 0 else "dn"
        if first != want:
            why.append("first pulse %s, not %s" % (first, want))
        # the first pulse starts at an edge of its own input, within 0.6 ns
        src = fb_rises if first == "up" else ref_rises
        t1 = ur[0] if first == "up" else dr[0]
        if not [x for x in src if 0 < t1 - x < 0.6e-9]:
            why.append("first pulse not started by a %s edge" % ("fb" if first == "up" else "ref"))
        m = min(len(ur), len(dr))
        dlt = ur[:m] - dr[:m]
        bad = np.where(np.abs(dlt + err) > PAIR_TOL)[0]
        if len(bad):
            why.append("pairing: up-dn rise %s ps at pairs %s" % (
                np.round(dlt[bad] * 1e12, 1).tolist(), bad.tolist()))
        # reference edges from the first compare on
        t_first = min(ur[0], dr[0])
        qc = cycle_charge(t, q, [x for x in ref_rises if x > t_first - 0.6e-9 - abs(err)])
        qc = qc[np.isfinite(qc)]
        need = 100e-6 * abs(err) / 3
        if len(qc) < 3 or np.any(np.sign(qc) != np.sign(err)) or np.any(np.abs(qc) < need):
            why.append("cycle charges %s fC" % np.round(qc * 1e15, 2).tolist())
        if np.sign(q[-1]) != np.sign(err):
            why.append("vctrl moved %+.2f mV" % (q[-1] / C_INT * 1e3))
    ok = not why
    line = "# start err %+4.0f ps phase %.3f T: first input edge %s, %s" % (
        err * 1e12, j["phase"], first_in, "pass" if ok else "FAIL: " + "; ".join(why))
    if ok:
        line += ", first pulse %.2f T after release, dV %+.2f mV, Q/cycle %s fC" % (
            (t_first - trel) / T, q[-1] / C_INT * 1e3, np.round(qc * 1e15, 2).tolist())
    return ok, first_in, line


def sequence_job(label, vc):
    """Once armed, the feedback error steps cycle by cycle through SEQ."""
    errs = np.array(SEQ) * 1e-12
    n = SEQ_WARM + len(errs) + 1
    fb_err = np.concatenate([np.full(SEQ_WARM + 1, 0.0), errs, [0.0, 0.0]])
    j = job("seq_" + label, vc, [T0 + k * T for k in range(n + 2)],
            [T0 + k * T - fb_err[k] for k in range(n + 2)], T0 + 0.1 * T,
            T0 + (n - 0.4) * T, MAXSTEP_SEQ)
    j.update(errs=errs, judged=list(range(SEQ_WARM + 1, SEQ_WARM + 1 + len(errs))))
    return j


def sequence_charges(j, result):
    """Per-cycle charge of the judged cycles and the reset pulse width (mean of
    up and dn at the first two cycles, err = 0)."""
    t, q, pulses = result
    qc = cycle_charge(t, q, [j["ref"][k] for k in j["judged"]])
    if np.any(~np.isfinite(qc)):
        raise simlib.SimError("%s: cycle charges missing" % j["tag"])
    widths = []
    for k in j["judged"][:2]:
        tr = j["ref"][k]
        for r, f in (pulses["up"], pulses["dn"]):
            i = np.where(np.abs(r - tr) < 0.6e-9)[0]
            if len(i) != 1 or not np.isfinite(f[i[0]]):
                raise simlib.SimError("%s: no single up/dn pulse at cycle %d" % (j["tag"], k))
            widths.append(f[i[0]] - r[i[0]])
    return j["errs"], qc, float(np.mean(widths))


def code_job(code, vc):
    """Once armed, CODE_CYCLES cycles at zero error with the trim at code."""
    n = SEQ_WARM + CODE_CYCLES + 1
    j = job("code_%02d" % code, vc, [T0 + k * T for k in range(n + 2)],
            [T0 + k * T for k in range(n + 2)], T0 + 0.1 * T, T0 + (n - 0.4) * T,
            MAXSTEP_SEQ, code=code)
    j.update(judged=list(range(SEQ_WARM + 1, SEQ_WARM + 1 + CODE_CYCLES)))
    return j


def code_charge(j, result):
    """Mean charge per cycle of a code job's judged cycles."""
    t, q, _ = result
    qc = cycle_charge(t, q, [j["ref"][k] for k in j["judged"]])
    if np.any(~np.isfinite(qc)):
        raise simlib.SimError("%s: cycle charges missing" % j["tag"])
    return float(np.mean(qc))


def trim_figures(q_by_code, idn, mid=CODE_MID, reach=REACH):
    """The trim's step and reach in time, from the charge per cycle at zero
    error at each code (C) and the down current (A): the step is the mean
    change of the charge for one code about mid-scale (mid - 1 to mid + 1,
    halved) over Idn; the reach is the change from mid over `reach` codes,
    the smaller of the two directions, over Idn. Returns step, the two single
    steps (mid - 1 to mid, mid to mid + 1), the reach and the reach down and
    up (s)."""
    need = (mid - reach, mid - 1, mid, mid + 1, mid + reach)
    missing = [c for c in need if c not in q_by_code or not np.isfinite(q_by_code[c])]
    if missing:
        raise simlib.SimError("no charge at code %s" % ", ".join(map(str, missing)))
    if not idn > 0:
        raise simlib.SimError("down current %r" % idn)
    q = q_by_code
    s_lo = (q[mid] - q[mid - 1]) / idn
    s_hi = (q[mid + 1] - q[mid]) / idn
    r_dn = (q[mid] - q[mid - reach]) / idn
    r_up = (q[mid + reach] - q[mid]) / idn
    if not (s_lo > 0 and s_hi > 0 and r_dn > 0 and r_up > 0):
        raise simlib.SimError("charge does not rise with the code: steps %.3g, %.3g s, reach %.3g, %.3g s"
                              % (s_lo, s_hi, r_dn, r_up))
    return 0.5 * (s_lo + s_hi), s_lo, s_hi, min(r_dn, r_up), r_dn, r_up


def down_current(run, w, vcs):
    """Idn at each point: dll_pump with dn held on less the idle pump
    (leakage), same bias as the transients, at trim 16."""
    ctl = [".control"]
    for k, vc in enumerate(vcs):
        ctl += ["alter vvc %.4f" % vc, "op", "let idn%d = i(vmd) - i(vmi)" % k,
                'echo "idn%d = $&idn%d"' % (k, k)]
    ctl += [".endc"]
    p = {"ib": "%.4fu" % w["ib_ua"], "vhold": "%.4f" % w["vhold"], "vclamp": "%.4f" % w["vclamp"]}
    vals = run.sim("pfd_idn.cir", p, tag="pfd_idn", extra="\n".join(ctl) + "\n")
    out = []
    for k in range(len(vcs)):
        if "idn%d" % k not in vals:
            raise simlib.SimError("pfd_idn.cir printed no idn%d" % k)
        out.append(vals["idn%d" % k])
    return out


def charge_figures(errs, qc):
    """From per-cycle charges Q(err): whether Q rises through every distinct
    error (repeats averaged), the small- and large-error gains (A) and the
    offset (s), the feedback lead at which the net charge is zero: -Q(0)
    over the large-error gain."""
    errs = np.asarray(errs)
    qc = np.asarray(qc)
    if len(errs) != len(qc) or not np.all(np.isfinite(qc)):
        raise simlib.SimError("charges missing")
    ue = np.unique(errs)
    for e in (0.0, 5e-12, -5e-12, 50e-12, -50e-12):
        if not np.any(np.isclose(ue, e, atol=0.1e-12)):
            raise simlib.SimError("no cycle at %.0f ps" % (e * 1e12))
    qm = np.array([qc[errs == e].mean() for e in ue])

    def at(e):
        return qm[np.argmin(np.abs(ue - e))]
    g_small = (at(5e-12) - at(-5e-12)) / 10e-12
    g_large = (at(50e-12) - at(-50e-12)) / 100e-12
    if not g_large > 0:
        raise simlib.SimError("charge falls with the feedback lead")
    rising = bool(np.all(np.diff(qm) > 0))
    return rising, g_small, g_large, -at(0.0) / g_large, ue, qm


def body():
    name, vdd, temp = simlib.corner()
    run = simlib.Run("pfd")
    t_start = time.time()
    w = pump_window.window(run)
    vlo, vmid, vhi = pump_window.points(w)
    for k in ("vlo", "vhi", "vclamp", "ib_ua"):
        simlib.emit(k, w[k], "%.4f")

    # the eight phases, and a release between the feedback edge and its
    # reference edge, where a detector without arming compares the wrong pair
    starts = [start_job(ph, err, vmid) for err in (ERR, -ERR)
              for ph in PHASES + [0.75 - err / (2 * T)]]
    seqs = [sequence_job(label, vc) for label, vc in (("lo", vlo), ("mid", vmid), ("hi", vhi))]
    codes = [code_job(c, vmid) for c in STEP_CODES]
    results = simulate(run, w, starts + seqs + codes, vdd)

    oks, firsts = [], []
    for j in starts:
        ok, first_in, line = start_check(j, results[j["tag"]])
        print(line, flush=True)
        oks.append(ok)
        firsts.append(first_in)
    n_fb = firsts.count("fb")
    n_ref = firsts.count("ref")
    if n_fb == 0 or n_ref == 0:
        raise simlib.SimError("the phases did not exercise both flop states")
    simlib.emit("start_ok", 1 if all(oks) else 0, "%d")
    simlib.emit("starts_failed", len(oks) - sum(oks), "%d")
    simlib.emit("starts_fb_edge_first", n_fb, "%d")
    simlib.emit("starts_ref_edge_first", n_ref, "%d")

    dz_ok = True
    offsets = {}
    for j in seqs:
        label = j["tag"][4:]
        errs, qc, wreset = sequence_charges(j, results[j["tag"]])
        rising, g_small, g_large, off, ue, qm = charge_figures(errs, qc)
        dz_ok &= rising and 0.5 < g_small / g_large < 1.5
        offsets[label] = off
        print("# sequence vc %.3f: err(ps) %s -> Q(fC) %s; reset pulse %.1f ps, "
              "gain %.1f / %.1f uA" % (j["vc"], np.round(ue * 1e12, 1).tolist(),
                                       np.round(qm * 1e15, 2).tolist(), wreset * 1e12,
                                       g_small * 1e6, g_large * 1e6), flush=True)
        if label == "mid":
            simlib.emit("reset_pulse_ps", wreset * 1e12, "%.1f")
            simlib.emit("pd_gain_small_ua", g_small * 1e6, "%.1f")
            simlib.emit("pd_gain_ua", g_large * 1e6, "%.1f")
    simlib.emit("deadzone_ok", 1 if dz_ok else 0, "%d")
    simlib.emit("offset_lo_ps", offsets["lo"] * 1e12, "%.1f")
    simlib.emit("offset_ps", offsets["mid"] * 1e12, "%.1f")
    simlib.emit("offset_hi_ps", offsets["hi"] * 1e12, "%.1f")
    simlib.emit("offset_max_ps", max(abs(x) for x in offsets.values()) * 1e12, "%.1f")

    # the trim's step and reach at mid-window
    idn = down_current(run, w, [vmid])[0]
    q_by_code = {j["code"]: code_charge(j, results[j["tag"]]) for j in codes}
    step, s_lo, s_hi, reach, r_dn, r_up = trim_figures(q_by_code, idn)
    print("# trim at vc %.3f, zero error: Idn %.2f uA; Q(fC) %s; steps %d->%d %.3f ps, "
          "%d->%d %.3f ps; reach down %.2f ps, up %.2f ps" % (
              vmid, idn * 1e6, ", ".join("%d: %.3f" % (c, q_by_code[c] * 1e15) for c in STEP_CODES),
              CODE_MID - 1, CODE_MID, s_lo * 1e12, CODE_MID, CODE_MID + 1, s_hi * 1e12,
              r_dn * 1e12, r_up * 1e12), flush=True)
    simlib.emit("idn_ua", idn * 1e6, "%.2f")
    simlib.emit("trim_step_ps", step * 1e12, "%.3f")
    simlib.emit("trim_reach_ps", reach * 1e12, "%.2f")
    simlib.emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    simlib.main(body)
