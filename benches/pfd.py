"""pfd bench (signoff bench `pfd`): dll_pfd and dll_pump on an ideal
integrator (benches/pfd.cir), 400 MHz, trim code 16.

The integrator holds vctrl at vc with an ideal source; the charge the pump
puts into it, divided by 3 pF (the filter), is the change of vctrl. Inputs
are ideal CMOS clocks (50 ps 10-90 % edges, 50 % duty); the feedback is the
reference shifted by err (err > 0: feedback EARLY, its rising edge err
before the reference's; err < 0: feedback late).

1. Starts (the row): rst high, then released at eight phases of the
   reference (0, 1/8, .. 7/8 of T after half a period of running clocks)
   and once halfway between a feedback edge and its reference edge, with
   the feedback 100 ps early and 100 ps late, at vc = 0.80 V; five
   periods after release, steps of 19.7 ps at most. The phases put either
   input's rising edge first after release (both flop states: the up
   flop's clock first or the dn flop's clock first; the script counts both
   kinds). A start passes when:
     - the first pulse after release is up for early feedback and starts at
       a feedback edge, and dn for late feedback and starts at a reference
       edge; the other pulse follows it by |err| (within 40 ps): the first
       pair compared is the feedback edge and the reference edge it belongs
       to (nearest-edge pairing; for early feedback, the first edge compared
       is the feedback edge);
     - every later cycle keeps that pairing (up - dn rising times -err
       within 40 ps);
     - every cycle's net charge has the sign of err and at least a third of
       Icp x |err|, and so has the total: early feedback raises vctrl, late
       lowers it.
   start_ok = 1 when all 18 starts pass. (Without arming, a scratch variant
   of dll_pfd with its core reset released with rst, the start released
   between the pair is compared the wrong way round.)
2. Sequences (steps of 9.7 ps at most): once armed, the feedback error
   changes cycle by cycle through 0, 0, +-2, +-5, +-10, +-20, +-50 ps, at
   vc = 0.80 V and at the window's ends 0.50 and 1.10 V. Per cycle, the net
   charge Q(err).
     reset_pulse_ps   up and dn width at err = 0 (50 % crossings), mean, at
                      0.80 V: the overlap t_reset that sets the trim's reach
     pd_gain_small_ua (Q(+5) - Q(-5)) / 10 ps, 0.80 V: a dead zone would
                      make it small against pd_gain_ua
     pd_gain_ua       (Q(+50) - Q(-50)) / 100 ps, 0.80 V
     deadzone_ok      1 when Q rises with err through every step of the
                      sequence at all three vc and the small-error gain is
                      within 50 % of the large-error gain at 0.80 V
     offset_ps, offset_lo_ps, offset_hi_ps   -Q(0) / pd_gain at 0.80, 0.50
                      and 1.10 V: the feedback lead that the pump and PFD
                      lock to at trim code 16 (their part of the pre-trim
                      offset; positive: the loop settles with feedback early)
Figures are printed as `name = number`; anything that fails to run exits 1.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

FREF = 400e6
T = 1.0 / FREF
T0 = 0.3e-9             # first reference rising edge
EDGE = 50e-12           # 10-90 % edge of the CMOS inputs
RAMP = EDGE / 0.8       # the linear ramp with that 10-90 % time
C_INT = 3e-12           # the filter: charge to vctrl
CODE = 16
ERR = 100e-12
PHASES = [k / 8.0 for k in range(8)]
N_AFTER = 5             # periods simulated after release
VC_MID = 0.80
VC_ENDS = (0.50, 1.10)
SEQ = [0, 0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50]   # ps
SEQ_WARM = 3            # periods after release before the sequence
PAIR_TOL = 40e-12
# Largest time steps. Neither equals a spacing of the sources' breakpoints
# (|err| and the 62.5 ps ramps): with a step exactly equal to the gap
# between two breakpoints, ngspice cut its step to 6e-24 s at the second one
# and stopped ("timestep too small", seq at 0.80 V, tt, 5 ps steps).
MAXSTEP_START = "19.7p"
MAXSTEP_SEQ = "9.7p"       # 258 points a period: charges within 0.05 fC
                           # and widths within 0.2 ps of 4.3 ps steps (tt)


def bits(code):
    return {"c%d" % i: (code >> i) & 1 for i in range(5)}


def pwl_clock(name, node, rises, vdd, tstop):
    """CMOS clock with the given rising-edge (50 %) times, 50 % duty."""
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
    body = ["%.6e %.4f" % p for p in pts]
    lines = ["%s %s 0 pwl(" % (name, node)]
    for i in range(0, len(body), 6):
        lines.append("+ " + " ".join(body[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def simulate(run, tag, vc, ref_rises, fb_rises, trel, tstop, maxstep, vdd):
    extra = pwl_clock("vref", "ref", ref_rises, vdd, tstop)
    extra += pwl_clock("vfb", "fb", fb_rises, vdd, tstop)
    extra += "vrst rst 0 pwl(0 %.4f %.6e %.4f %.6e 0)\n" % (vdd, trel, vdd, trel + 20e-12)
    extra += ".tran 1p %.6e 0 %s\n" % (tstop, maxstep)
    p = dict(bits(CODE), vc=vc)
    run.sim("pfd.cir", p, tag=tag, extra=extra)
    t, ref, fb, rst, up, dn, im = run.table("pfd_out.dat")
    os.replace(os.path.join(run.dir, "pfd_out.dat"), os.path.join(run.dir, tag + ".dat"))
    q = np.concatenate([[0.0], np.cumsum(-0.5 * (im[1:] + im[:-1]) * np.diff(t))])
    h = vdd / 2
    pulses = {}
    for name, w in (("up", up), ("dn", dn)):
        r = simlib.crossings(t, w, h, True)
        f = simlib.crossings(t, w, h, False)
        r = r[r > trel]
        f = np.array([f[f > x][0] if np.any(f > x) else np.nan for x in r])
        pulses[name] = (r, f)
    return t, q, pulses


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


def start(run, phase, err, vc, vdd, log):
    n = int(np.ceil(N_AFTER + 2))
    ref_rises = [T0 + k * T for k in range(n + 1)]
    fb_rises = [T0 + k * T - err for k in range(n + 1)]
    trel = T0 + (0.5 + phase) * T
    tstop = trel + N_AFTER * T
    tag = "start_%s_%+04.0f_%03d" % (("%.2f" % vc).replace(".", "p"), err * 1e12, phase * 1000)
    t, q, pulses = simulate(run, tag, vc, ref_rises, fb_rises, trel, tstop, MAXSTEP_START, vdd)
    ur, uf = pulses["up"]
    dr, df = pulses["dn"]
    why = []
    if len(ur) < 3 or len(dr) < 3:
        why.append("fewer than 3 up/dn pulses (%d, %d)" % (len(ur), len(dr)))
    first_in = "fb" if min(x for x in fb_rises if x > trel) < min(x for x in ref_rises if x > trel) else "ref"
    ok = not why
    if ok:
        first = "up" if ur[0] < dr[0] else "dn"
        want = "up" if err > 0 else "dn"
        if first != want:
            why.append("first pulse %s, not %s" % (first, want))
        # the first pulse starts at an edge of its own input, within 0.6 ns
        src = fb_rises if first == "up" else ref_rises
        t1 = ur[0] if first == "up" else dr[0]
        lead = [t1 - x for x in src if 0 < t1 - x < 0.6e-9]
        if not lead:
            why.append("first pulse not started by a %s edge" % ("fb" if first == "up" else "ref"))
        m = min(len(ur), len(dr))
        dlt = ur[:m] - dr[:m]
        bad = np.where(np.abs(dlt + err) > PAIR_TOL)[0]
        if len(bad):
            why.append("pairing: up-dn rise %s ps at pairs %s" % (
                np.round(dlt[bad] * 1e12, 1).tolist(), bad.tolist()))
        # reference edges from the first compare on (a pulse starts at most
        # 0.6 ns after its edge, and the pair is |err| apart)
        t_first = min(ur[0], dr[0])
        qc = cycle_charge(t, q, [x for x in ref_rises if x > t_first - 0.6e-9 - abs(err)])
        qc = qc[np.isfinite(qc)]
        need = 100e-6 * abs(err) / 3
        if len(qc) < 3 or np.any(np.sign(qc) != np.sign(err)) or np.any(np.abs(qc) < need):
            why.append("cycle charges %s fC" % np.round(qc * 1e15, 2).tolist())
        dv = q[-1] / C_INT
        if np.sign(dv) != np.sign(err):
            why.append("vctrl moved %+.2f mV" % (dv * 1e3))
        arm = (min(ur[0], dr[0]) - trel) / T
    ok = not why
    log.append("# start vc %.2f err %+4.0f ps phase %.3f T: first input edge %s, %s%s" % (
        vc, err * 1e12, phase, first_in, "pass" if ok else "FAIL: " + "; ".join(why),
        "" if not ok else ", first pulse %.2f T after release, dV %+.2f mV, Q/cycle %s fC" % (
            arm, q[-1] / C_INT * 1e3, np.round(qc * 1e15, 2).tolist())))
    print(log[-1], flush=True)
    return ok, first_in


def sequence(run, vc, vdd, maxstep):
    errs = np.array(SEQ) * 1e-12
    n = SEQ_WARM + len(errs) + 1
    ref_rises = [T0 + k * T for k in range(n + 2)]
    fb_err = np.concatenate([np.full(SEQ_WARM + 1, 0.0), errs, [0.0, 0.0]])
    fb_rises = [T0 + k * T - fb_err[k] for k in range(n + 2)]
    trel = T0 + 0.6 * T
    tstop = T0 + (n + 0.6) * T
    tag = "seq_%s" % ("%.2f" % vc).replace(".", "p")
    t, q, pulses = simulate(run, tag, vc, ref_rises, fb_rises, trel, tstop, maxstep, vdd)
    idx = list(range(SEQ_WARM + 1, SEQ_WARM + 1 + len(errs)))
    qc = cycle_charge(t, q, [ref_rises[k] for k in idx])
    if np.any(~np.isfinite(qc)):
        raise simlib.SimError("%s: cycle charges missing" % tag)
    # pulse widths at err = 0 (the first two judged cycles)
    ur, uf = pulses["up"]
    dr, df = pulses["dn"]
    widths = []
    for k in idx[:2]:
        tr = ref_rises[k]
        for r, f in ((ur, uf), (dr, df)):
            j = np.where(np.abs(r - tr) < 0.6e-9)[0]
            if len(j) != 1 or not np.isfinite(f[j[0]]):
                raise simlib.SimError("%s: no single up/dn pulse at cycle %d" % (tag, k))
            widths.append(f[j[0]] - r[j[0]])
    return errs, qc, float(np.mean(widths))


def body():
    name, vdd, temp = simlib.corner()
    run = simlib.Run("pfd")
    t_start = time.time()
    log = []

    oks, firsts = [], []
    for err in (ERR, -ERR):
        # the eight phases, and a release between the feedback edge and its
        # reference edge (the pair's midpoint), where a detector without
        # arming would compare the wrong pair
        for ph in PHASES + [0.5 - err / (2 * T)]:
            ok, fi = start(run, ph, err, VC_MID, vdd, log)
            oks.append(ok)
            firsts.append(fi)
    n_fb = firsts.count("fb")
    n_ref = firsts.count("ref")
    if n_fb == 0 or n_ref == 0:
        raise simlib.SimError("the phases did not exercise both flop states")
    simlib.emit("start_ok", 1 if all(oks) else 0, "%d")
    simlib.emit("starts_failed", len(oks) - sum(oks), "%d")
    simlib.emit("starts_fb_edge_first", n_fb, "%d")
    simlib.emit("starts_ref_edge_first", n_ref, "%d")
    t_starts = time.time() - t_start

    dz_ok = True
    res = {}
    for vc in (VC_MID,) + VC_ENDS:
        errs, qc, wreset = sequence(run, vc, vdd, MAXSTEP_SEQ)
        order = np.argsort(errs, kind="stable")
        e_s, q_s = errs[order], qc[order]
        # rising through every distinct step (repeated errors averaged)
        ue = np.unique(e_s)
        qm = np.array([q_s[e_s == e].mean() for e in ue])
        rising = bool(np.all(np.diff(qm) > 0))
        def at(e):
            return qm[np.argmin(np.abs(ue - e))]
        g_small = (at(5e-12) - at(-5e-12)) / 10e-12
        g_large = (at(50e-12) - at(-50e-12)) / 100e-12
        q0 = at(0.0)
        res[vc] = (g_small, g_large, -q0 / g_large, wreset)
        dz_ok &= rising
        print("# sequence vc %.2f: err(ps) %s -> Q(fC) %s; reset pulse %.1f ps" % (
            vc, np.round(ue * 1e12, 1).tolist(), np.round(qm * 1e15, 2).tolist(),
            wreset * 1e12), flush=True)
    g_small, g_large, off, wreset = res[VC_MID]
    dz_ok &= 0.5 < g_small / g_large < 1.5
    simlib.emit("reset_pulse_ps", wreset * 1e12, "%.1f")
    simlib.emit("pd_gain_small_ua", g_small * 1e6, "%.1f")
    simlib.emit("pd_gain_ua", g_large * 1e6, "%.1f")
    simlib.emit("deadzone_ok", 1 if dz_ok else 0, "%d")
    simlib.emit("offset_ps", off * 1e12, "%.1f")
    simlib.emit("offset_lo_ps", res[VC_ENDS[0]][2] * 1e12, "%.1f")
    simlib.emit("offset_hi_ps", res[VC_ENDS[1]][2] * 1e12, "%.1f")
    print("# pfd bench at %s (%.2f V, %g C): starts %.0f s, all %.0f s" % (
        name, vdd, temp, t_starts, time.time() - t_start), flush=True)


if __name__ == "__main__":
    simlib.main(body)
