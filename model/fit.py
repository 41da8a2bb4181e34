import glob
import hashlib
import os
import re
import sys
import time

import numpy as np
from scipy.optimize import brentq, least_squares

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import simlib  # noqa: E402

LINE_FREFS = (300e6, 400e6)
LINE_CYCLES = 9
LINE_SPAN_MAX = 0.65
LINE_SPAN_TOP = 0.6
PUMP_SWEEP = (0.45, 1.55, 0.05)
PFD_FREF = 400e6
PFD_ERR = 20e-12
PFD_EDGE = 50e-12
PFD_T0 = 0.3e-9
PFD_RELEASE = 1.2e-9
PFD_FIRST = 2
FILTER_I = 1e-6
TEMP_STEP = 20.0

# parameters that no bench here measures: sampler and divider delays, the
# corrector's range, its missing-edge timer and release, and the receiver's
# delay
FIXED = {
    "SAMPLER_CQ_PS": 150.0,
    "DIV4_DELAY_PS": 150.0,
    "DCC_DELAY_PS": 250.0,
    "DCC_RANGE_PS": 250.0,
    "DCC_TIMER_NS": 3.5,
    "DCC_RELEASE_NS": 30.0,
}
DCC_FREF = 400e6
PROVISIONAL_DCC = {"DCC_TAU_NS": 50.0, "DCC_LAG_NS": 25.0, "DCC_RESIDUAL_PS": 0.0}
DCC_START_V = -0.025
DCC_APPROACH = 56
DCC_REST_APPROACH = 112
DCC_CHECK = 64
DCC_TRIES = 3
DCC_RELEASE_MARGIN_NS = 20.0
DCC_FLAT_V = 0.2e-3
DCC_RELEASE = "r"
DCC_GATES = ("go", "gob")
DCC_KICK_V = 0.0025
DCC_FREE = 144
DCC_SPAN_TAUS = 2.0
NETLISTS = ("blocks/*.spice", "levels/*.spice")

# dll_core's tap loads that benches/loop_dcc.cir leaves out: the doubler on
# tails 1 and 3, the interpolator on the multiplexer's outputs
CORE_LOADS = """.param core_loads=1
Xdbl tail1 tail3 ib_dbl clk2x VDD 0 dll_doubler
Cl2 clk2x 0 60f
Xpi ap an bp bn 0 0 0 0 0 0 0 0 vbn vbp clk1x VDD 0 dll_pi
Cl1 clk1x 0 60f
"""


class FitError(simlib.SimError):
    pass


# line

def line_delay(p, band, v, tag):
    """td (s) of the fit `tag` (300 or 400) at band and vctrl."""
    d0 = p["LINE_D0_%s" % tag] + p["LINE_D0B_%s" % tag] * band
    a = p["LINE_A_%s" % tag] + p["LINE_AB_%s" % tag] * band
    vx = p["LINE_VX_%s" % tag] + p["LINE_VXB_%s" % tag] * band
    return (d0 + a / (vx - v)) * 1e-12


def fit_line(points):
    """Fits td = d0 + a / (vx - v), each of d0, a, vx linear in the band,
    to (band, vctrl, td) points; td in s. Returns the six coefficients
    (ps, ps V, V) and the residuals in ps."""
    pts = np.array([(b, v, t * 1e12) for b, v, t in points], dtype=float)
    if len(pts) < 8:
        raise FitError("line fit needs 8 points or more, got %d" % len(pts))
    if len(set(pts[:, 0])) < 2:
        raise FitError("line fit needs two bands or more")
    b, v, td = pts[:, 0], pts[:, 1], pts[:, 2]

    def resid(x):
        return (x[0] + x[1] * b) + (x[2] + x[3] * b) / (x[4] + x[5] * b - v) - td

    guess = [-50.0, -5.0, 140.0, 25.0, v.max() + 0.35, 0.01]
    lo = [-np.inf, -np.inf, 0.0, -np.inf, v.max() + 0.02, -0.2]
    hi = [np.inf, np.inf, np.inf, np.inf, v.max() + 3.0, 0.2]
    sol = least_squares(resid, guess, bounds=(lo, hi), x_scale="jac")
    if not sol.success:
        raise FitError("line fit did not converge: %s" % sol.message)
    x = sol.x
    if np.any(x[4] + x[5] * b - v <= 0):
        raise FitError("line fit puts vx below a measured point")
    return dict(zip(("D0", "D0B", "A", "AB", "VX", "VXB"), x)), sol.fun


def hyperbola_through(points):
    """d0, a, vx of td = d0 + a / (vx - v) through three (v, td) points."""
    (v1, t1), (v2, t2), (v3, t3) = sorted(points)

    def gap(vx):
        a = (t2 - t1) / (1 / (vx - v2) - 1 / (vx - v1))
        return t1 + a * (1 / (vx - v3) - 1 / (vx - v1)) - t3

    lo, hi = v3 + 1e-3, v3 + 10.0
    if gap(lo) * gap(hi) > 0:
        raise FitError("no hyperbola through the band-0 delays")
    vx = brentq(gap, lo, hi)
    a = (t2 - t1) / (1 / (vx - v2) - 1 / (vx - v1))
    return t1 - a / (vx - v1), a, vx


def band_top(shape, ratio, td_max, window):
    """Highest vctrl of the window where ratio x shape(v) stays below td_max."""
    lo, hi = window
    d0, a, vx = shape
    v = vx - a / (td_max / ratio - d0) if td_max / ratio > d0 else lo
    return min(max(v, lo), hi)


def measure_line(run, window, frefs, log, start=""):
    """Measures and fits the line at each reference of frefs. Band 0 is
    measured at V_lo, mid-window and V_hi; bands 7 and 3 from V_lo up to
    where their span reaches LINE_SPAN_TOP of the period, judged from
    band 0's shape and band 7's delay at V_lo. A delay that is not valid is
    measured again halfway to the band's last valid point, twice at most.
    `start`: lines for each run's params.spice (line_start)."""
    lo, hi = window
    out = {}
    for fref in frefs:
        pts = []

        def point(band, v, below):
            td = _cell_delay(run, band, v, fref, start)
            for _ in range(2):
                if valid_delay(td, fref, below[1]):
                    break
                v = (v + below[0]) / 2
                td = _cell_delay(run, band, v, fref, start)
            if not valid_delay(td, fref, below[1]):
                raise FitError("band %d: no valid delay near %.3f V at %.0f MHz" % (band, v, fref / 1e6))
            pts.append((band, v, td))
            return v, td

        below = (lo - 0.1, None)
        for v in (lo, (lo + hi) / 2, hi):
            below = point(0, v, below)
        shape = hyperbola_through([(v, t) for b, v, t in pts])
        v7, td7 = point(7, lo, (lo - 0.1, None))
        ratio7 = td7 / pts[0][2]
        td_top = LINE_SPAN_TOP / fref / 4
        top7 = band_top(shape, ratio7, td_top, window)
        below = (v7, td7)
        for v in (lo + (top7 - lo) / 2, top7):
            below = point(7, max(v, below[0] + 0.01), below)
        top3 = band_top(shape, 1 + 3 / 7 * (ratio7 - 1), td_top, window)
        below = (lo - 0.1, None)
        for v in (lo + (top3 - lo) / 3, lo + 2 * (top3 - lo) / 3):
            below = point(3, v, below)

        coef, res = fit_line(pts)
        out[fref] = (coef, pts, res)
        log("line fit at %.0f MHz: rms %.2f ps, largest %.2f ps over %d points (%s)" % (
            fref / 1e6, np.sqrt(np.mean(res ** 2)), np.max(np.abs(res)), len(pts),
            ", ".join("%d %.3f V %.1f ps" % (b, v, t * 1e12) for b, v, t in pts)))

    return out


def valid_delay(td, fref, below=None):
    """A measured td is kept when the span 4 td is at most LINE_SPAN_MAX of
    the period (the edges settle, as they do near lock) and it exceeds the
    delay measured at a lower vctrl in the same band."""
    return td is not None and 4 * td <= LINE_SPAN_MAX / fref and (below is None or td > below)


def _cell_delay(run, band, v, fref, start=""):
    """Mean cell delay of cells 1 to 4 (s) from line_delay.cir, or None
    where no edge passes."""
    try:
        vals = run.sim("line_delay.cir", {"band": band, "vctrl": "%.5f" % v, "fref": fref, "ncyc": LINE_CYCLES},
                       tag="td_b%d_%.4f_%dM" % (band, v, fref / 1e6), may_fail=True, extra=start)
    except simlib.SimError as exc:
        # where no edge passes, the deck's sum of failed measures is an error
        if "RHS" in str(exc):
            return None
        raise
    return vals["td_ps"] * 1e-12 if vals.get("td_ps", 0) > 0 else None


def line_start(run, extra=""):
    """An .ic line for line_delay.cir that starts the corrector's integrator
    at its reference xr (from loop_dcc.cir's operating point with `extra`),
    the middle of its range. Left where that deck's own start puts it, x
    sat at an end of the range at ss with the corrector of commit 4be888f,
    and band 7 passed no edge to tap 3 at V_lo and 400 MHz."""
    op, _ = dcc_run(run, 0, 0.9, LINE_FREFS[0], {}, 0, False, "xr_op", extra=extra)
    return ".ic v(xline.xdcc.x)=%.6f\n" % op["xline.xdcc.xr"]


# instances written from the blocks' port lists, so that a port added at
# the end of a block (as dll_bias's and dll_pump's may gain) joins a node of
# its own name

def subckt_ports(run, cell):
    text = open(os.path.join(run.dir, "cells.spice")).read()
    m = re.search(r"^\.subckt\s+%s\s+(.*?)\n(?!\+)" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise FitError("%s not found in the netlist" % cell)
    return m.group(1).replace("\n+", " ").split()


def instance(run, name, cell, nodes):
    """An instance line of cell; each port joins nodes[port] or a node of
    its own name, VSS joins 0. Fails when a node names no port."""
    ports = subckt_ports(run, cell)
    unknown = set(nodes) - set(ports)
    if unknown:
        raise FitError("%s has no port %s" % (cell, ", ".join(sorted(unknown))))
    return "%s %s %s\n" % (name, " ".join(nodes.get(q, "0" if q == "VSS" else q) for q in ports), cell)


def complement(node):
    return {"lo": "hi", "hi": "lo"}.get(node, node + "b")


def pump_instance(run, name, up, dn, code, hold, vhold, ibias, vctrl):
    """dll_pump with up and dn on nodes (or "lo", "hi") and their
    complements, the trim at code and hold on or off."""
    nodes = {"up": up, "upb": complement(up), "dn": dn, "dnb": complement(dn),
             "hold": "hi" if hold else "lo", "vhold": vhold, "ibias": ibias, "vctrl": vctrl}
    nodes.update({"t%d" % k: "hi" if (code >> k) & 1 else "lo" for k in range(5)})
    return instance(run, name, "dll_pump", nodes)


def bias_instance(run):
    """dll_bias with its outputs on nodes of their own names; a window
    output that the block lacks (V_hm, the clamp level) is tied so that the
    deck can still read it: V_hm to V_hi, as the logic's wrapper ties its
    sampler, and the clamp level to 0."""
    text = instance(run, "Xb", "dll_bias", {})
    ports = subckt_ports(run, "dll_bias")
    if "vhm" not in ports:
        text += "vtie_hm vhm vhi 0\n"
    if "vclamp" not in ports:
        text += "vtie_cl vclamp 0 0\n"
    return text, "vhm" in ports, "vclamp" in ports


# pump

def fit_pump(v, i_dn, i_net0, i_net31, i_hold, over, v_hold, v_ref, vdd):
    """Pump currents from the DC sweep. i_dn: current out of vctrl with dn
    on; i_net0, i_net31: current out of vctrl with up and dn on at codes 0
    and 31; i_hold: current out of vctrl with hold on; over: the clamp
    comparator's output. The trim window is the sweep below the clamp."""
    v = np.asarray(v, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (i_dn, i_net0, i_net31, i_hold, over)]
    if any(len(a) != len(v) for a in arrays) or len(v) < 5:
        raise FitError("pump sweep: columns of unequal length or too short")
    i_dn, i_net0, i_net31, i_hold, over = arrays
    on = over > vdd / 2
    if not on.any() or on[0]:
        raise FitError("pump sweep: the clamp does not switch inside the sweep")
    k = int(np.argmax(on))
    v_clamp = (v[k - 1] + v[k]) / 2
    win = v < v[k - 1] + 1e-9
    if win.sum() < 4:
        raise FitError("pump sweep: fewer than 4 points below the clamp")
    i_up0 = i_dn - i_net0
    i_up31 = i_dn - i_net31
    if not np.all(i_dn[win] > 0) or not np.all(i_up31[win] > i_up0[win]):
        raise FitError("pump sweep: down or up currents of the wrong sign")
    x = v[win] - v_ref
    dn_fit = np.polyfit(x, i_dn[win], 1)
    up0_fit = np.polyfit(x, i_up0[win], 1)
    up31_fit = np.polyfit(x, i_up31[win], 1)
    idn, iu0, iu31 = dn_fit[1], up0_fit[1], up31_fit[1]
    slope_up = (up0_fit[0] + up31_fit[0]) / (iu0 + iu31)
    hold_pts = np.abs(v - v_hold) > 0.05
    g_hold = np.median(i_hold[hold_pts] / (v[hold_pts] - v_hold))
    if not g_hold > 0:
        raise FitError("pump sweep: hold switch conductance %g" % g_hold)
    return {
        "PUMP_V_REF": v_ref,
        "PUMP_IDN": idn,
        "PUMP_IDN_SLOPE": dn_fit[0] / idn,
        "PUMP_IUP0": iu0,
        "PUMP_IUP_LSB": (iu31 - iu0) / 31,
        "PUMP_IUP_SLOPE": slope_up,
        "PUMP_V_CLAMP": v_clamp,
        "PUMP_G_HOLD": g_hold,
    }


def up_current(p, code, v):
    return (p["PUMP_IUP0"] + code * p["PUMP_IUP_LSB"]) * (1 + p["PUMP_IUP_SLOPE"] * (v - p["PUMP_V_REF"]))


def down_current(p, v):
    return p["PUMP_IDN"] * (1 + p["PUMP_IDN_SLOPE"] * (v - p["PUMP_V_REF"]))


def measure_pump(run):
    lo, hi, step = PUMP_SWEEP
    bias, has_vhm, has_vclamp = bias_instance(run)
    text = bias
    text += pump_instance(run, "X0", "lo", "lo", 0, False, "vhold", "ibq", "vc0")
    text += pump_instance(run, "XD", "lo", "hi", 0, False, "vhh", "ibD", "vcD")
    text += pump_instance(run, "XH", "lo", "lo", 0, True, "vhh", "ibH", "vcH")
    text += pump_instance(run, "XU0", "hi", "hi", 0, False, "vhh", "ibU0", "vcU0")
    text += pump_instance(run, "XU31", "hi", "hi", 31, False, "vhh", "ibU31", "vcU31")
    text += ".csparam vstart=%g\n.csparam vstop=%g\n.csparam vstep=%g\n" % (lo, hi + step / 100, step)
    vals = run.sim("model_pump.cir", {}, tag="model_pump", extra=text)
    for key in ("ib_pump", "vlo", "vhi", "vhold", "vhm", "vclamp"):
        if key not in vals:
            raise FitError("model_pump.cir printed no %s" % key)
    v, i_dn, i_hold, i_net0, i_net31, over = run.table("model_pump.dat")
    bias = {"BIAS_V_LO": vals["vlo"], "BIAS_V_HI": vals["vhi"], "BIAS_V_HOLD": vals["vhold"],
            "BIAS_V_HM": vals["vhm"]}
    v_ref = (vals["vlo"] + vals["vhi"]) / 2
    pump = fit_pump(v, i_dn, i_net0, i_net31, i_hold, over, vals["vhold"], v_ref, run.vdd)
    return bias, pump, vals["ib_pump"], {"vhm": has_vhm, "vclamp": vals["vclamp"] if has_vclamp else None}


# phase detector and filter

def _pwl(name, node, pts):
    body = " ".join("%.6e %.5f" % p for p in pts)
    return "%s %s 0 PWL(%s)\n" % (name, node, body)


def _clock(rises, period, vdd, edge, start_high=False):
    ramp = edge / 0.8
    pts = [(0.0, vdd if start_high else 0.0)]
    for t in rises:
        pts += [(t - ramp / 2, 0.0), (t + ramp / 2, vdd),
                (t + period / 2 - ramp / 2, vdd), (t + period / 2 + ramp / 2, 0.0)]
    return pts


def pfd_sources(vdd, leads):
    """ref, fb and rst for the detector decks: rst released between edges,
    the detector arms on the second falling fb edge, then one compared
    period for each of leads (s, > 0: fb early) from period PFD_FIRST on.
    Returns the sources, the stop time and the ref edges."""
    T = 1 / PFD_FREF
    n = PFD_FIRST + len(leads) + 1
    ref = [PFD_T0 + k * T for k in range(n)]
    lead = [0.0] * PFD_FIRST + list(leads) + [0.0]
    fb = [r - e for r, e in zip(ref, lead)]
    ramp = PFD_EDGE / 0.8
    rst = [(0.0, vdd), (PFD_RELEASE - ramp / 2, vdd), (PFD_RELEASE + ramp / 2, 0.0)]
    text = _pwl("vref", "ref", _clock(ref, T, vdd, PFD_EDGE))
    text += _pwl("vfb", "fb", _clock(fb, T, vdd, PFD_EDGE))
    text += _pwl("vrst", "rst", rst)
    return text, PFD_T0 + (n - 0.5) * T, ref


def edges(t, v, level):
    return simlib.crossings(t, v, level, True), simlib.crossings(t, v, level, False)


def cycle_charges(t, i, starts, period):
    """Charge of current i over each period that starts at starts[k]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    out = []
    for s in starts:
        if s < t[0] or s + period > t[-1]:
            raise FitError("charge window %.3g s outside the run" % s)
        m = (t > s) & (t < s + period)
        tt = np.concatenate(([s], t[m], [s + period]))
        out.append(np.trapezoid(np.interp(tt, t, i), tt))
    return np.array(out)


def pulse_width(t, v, level, after):
    """Width of the first pulse of v above level that starts after `after`."""
    r, f = edges(t, v, level)
    r = r[r > after]
    if len(r) == 0:
        raise FitError("no pulse after %.3g s" % after)
    f = f[f > r[0]]
    if len(f) == 0:
        raise FitError("pulse after %.3g s does not end" % after)
    return f[0] - r[0]


def fit_pfd(q, err, i_up, i_dn, t_reset):
    """Pulse gain K and shared charge from the charges per period q (C, into
    vctrl) at errors err (s, > 0: fb early, up first), against the DC
    currents i_up and i_dn at that vctrl:
      Q(+e) - Q(0) = K Iup e,  Q(0) - Q(-e) = K Idn e,
      Q(0) = K (Iup - Idn) t_reset + Qs.
    Returns (K, Qs)."""
    q = np.asarray(q, dtype=float)
    err = np.asarray(err, dtype=float)
    if len(q) != len(err):
        raise FitError("one charge per error is needed")
    zero = np.abs(err) < 1e-15
    pos = err > 1e-15
    neg = err < -1e-15
    if not zero.any() or not pos.any() or not neg.any():
        raise FitError("detector charges need errors of zero and both signs")
    e = np.mean(err[pos])
    if abs(np.mean(-err[neg]) - e) > 1e-15:
        raise FitError("detector errors must be symmetric")
    q0 = np.mean(q[zero])
    k_up = (np.mean(q[pos]) - q0) / (i_up * e)
    k_dn = (q0 - np.mean(q[neg])) / (i_dn * e)
    if not (0.5 < k_up < 3 and 0.5 < k_dn < 3):
        raise FitError("pulse gains %.3f (up), %.3f (down) out of range" % (k_up, k_dn))
    k = (k_up + k_dn) / 2
    return k, q0 - k * (i_up - i_dn) * t_reset


def measure_pfd(run):
    """Reset pulse, up-to-dn skew and arming delay of dll_pfd at zero error."""
    vdd = run.vdd
    T = 1 / PFD_FREF
    src, tstop, ref = pfd_sources(vdd, (0.0, 0.0))
    run.sim("model_pfd.cir", {}, tag="model_pfd", extra=src + ".tran 1p %.6e 0 10p\n" % tstop)
    t, vref, vfb, up, dn, rb = run.table("model_pfd.dat")
    up_r, up_f = edges(t, up, vdd / 2)
    dn_r, dn_f = edges(t, dn, vdd / 2)
    first = ref[PFD_FIRST] - T / 4
    ur, dr = up_r[up_r > first], dn_r[dn_r > first]
    if len(ur) == 0 or len(dr) == 0 or abs(ur[0] - dr[0]) > T / 4:
        raise FitError("detector: no up and dn pair in the first compared period")
    t_reset = pulse_width(t, up, vdd / 2, first)
    skew = dr[0] - ur[0]
    if len(up_r[(up_r > PFD_RELEASE) & (up_r < first)]) or len(dn_r[(dn_r > PFD_RELEASE) & (dn_r < first)]):
        raise FitError("detector: a pulse before the arming edge")
    falls = [r + T / 2 for r in ref if r + T / 2 > PFD_RELEASE]
    rb_up = simlib.crossings(t, rb, vdd / 2, True)
    rb_up = rb_up[rb_up > falls[1]]
    if len(rb_up) == 0:
        raise FitError("the detector never arms")
    lo, hi = simlib.crossings(t, up, 0.1 * vdd, True), simlib.crossings(t, up, 0.9 * vdd, True)
    lo, hi = lo[lo > first], hi[hi > first]
    if len(lo) == 0 or len(hi) == 0:
        raise FitError("detector: up's rising edge not found")
    return {"PFD_RESET_PS": t_reset * 1e12, "PFD_SKEW_PS": skew * 1e12,
            "PFD_ARM_PS": (rb_up[0] - falls[1]) * 1e12, "PFD_EDGE_PS": (hi[0] - lo[0]) * 1e12}


CHARGE_SEQ = (0.0, PFD_ERR, -PFD_ERR)
CHARGE_T0 = 1.0e-9


def charge_sources(vdd, t_reset, edge):
    """up, upb, dn, dnb as the detector makes them, one period per error of
    CHARGE_SEQ (err > 0: fb early, up first), each pulse pair cleared
    t_reset after the later rise, with edges of edge (10 to 90 %)."""
    T = 1 / PFD_FREF
    ramp = edge / 0.8
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    starts = []
    for k, e in enumerate(CHARGE_SEQ):
        tk = CHARGE_T0 + k * T
        t_up, t_dn = tk - e, tk
        t_end = max(t_up, t_dn) + t_reset
        for pts, tr in ((up, t_up), (dn, t_dn)):
            pts += [(tr - ramp / 2, 0.0), (tr + ramp / 2, vdd),
                    (t_end - ramp / 2, vdd), (t_end + ramp / 2, 0.0)]
        starts.append(tk - T / 4)
    text = _pwl("vup", "up", up) + _pwl("vdn", "dn", dn)
    text += _pwl("vupb", "upb", [(t, vdd - v) for t, v in up])
    text += _pwl("vdnb", "dnb", [(t, vdd - v) for t, v in dn])
    return text, starts, CHARGE_T0 + (len(CHARGE_SEQ) - 0.25) * T


def measure_charge(run, bias, pump, ib, t_reset, edge, vclamp):
    """Pulse gain and shared charge of dll_pump at V_lo, mid-window and
    V_hi, and the filter's capacitance."""
    levels = (bias["BIAS_V_LO"], (bias["BIAS_V_LO"] + bias["BIAS_V_HI"]) / 2, bias["BIAS_V_HI"])
    src, starts, tstop = charge_sources(run.vdd, t_reset, edge)
    params = {"vc1": "%.5f" % levels[0], "vc2": "%.5f" % levels[1], "vc3": "%.5f" % levels[2],
              "ib": "%.6e" % ib, "ifilt": "%.3e" % FILTER_I,
              "vclamp": "%.5f" % (vclamp if vclamp is not None else run.vdd)}
    pumps = "".join(pump_instance(run, "XQ%d" % k, "up", "dn", 16, False, "vhh", "ib%d" % k, "vx%d" % k)
                    for k in (1, 2, 3))
    run.sim("model_charge.cir", params, tag="model_charge",
            extra=pumps + src + ".tran 1p %.6e 0 10p\n" % tstop)
    t, i1, i2, i3, vf = run.table("model_charge.dat")
    T = 1 / PFD_FREF
    ks, qs = [], []
    for v, i in zip(levels, (i1, i2, i3)):
        q = -cycle_charges(t, i, starts, T)
        k, q_share = fit_pfd(q, CHARGE_SEQ, up_current(pump, 16, v), down_current(pump, v), t_reset)
        ks.append(k)
        qs.append(q_share)
    x = np.array(levels) - pump["PUMP_V_REF"]
    qfit = np.polyfit(x, qs, 2)

    m = (t > 0.2 * tstop) & (t < 0.95 * tstop)
    slope = np.polyfit(t[m], vf[m], 1)[0]
    if not slope > 0:
        raise FitError("filter voltage does not rise under a charging current")
    return {"PUMP_K": float(np.mean(ks)), "PUMP_QS0": qfit[2], "PUMP_QS1": qfit[1],
            "PUMP_QS2": qfit[0], "FILTER_C": FILTER_I / slope}


# the detector's charge against its error at the lock point

DETECTOR_ERRS = (2e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12)
DETECTOR_WARM = 4
DETECTOR_HOLD = 3
DETECTOR_MAXSTEP = "9.7p"


def detector_errors():
    """The error of each compared period (s, > 0: fb early): DETECTOR_WARM
    at zero, then for each of DETECTOR_ERRS DETECTOR_HOLD periods with fb
    that much early and as many with it late, then DETECTOR_HOLD at zero.
    The loop's tail holds one small error for many periods, so each error
    is held, and only the last DETECTOR_HOLD - 1 periods of a hold count."""
    errs = [0.0] * DETECTOR_WARM
    for e in DETECTOR_ERRS:
        errs += [e] * DETECTOR_HOLD + [-e] * DETECTOR_HOLD
    return errs + [0.0] * DETECTOR_HOLD


def detector_sources(vdd, errs):
    """pfd_sources with one compared period for each of errs, and the start
    of each compared period (a quarter period before its ref edge)."""
    text, tstop, ref = pfd_sources(vdd, errs)
    starts = [ref[PFD_FIRST + k] - 0.25 / PFD_FREF for k in range(len(errs))]
    return text, starts, tstop


def held_charges(errs, q):
    """Mean charge of each distinct error over the periods that count:
    every period of a hold but its first. Returns the errors in ascending
    order and their charges."""
    errs = np.asarray(errs, dtype=float)
    q = np.asarray(q, dtype=float)
    if len(errs) != len(q):
        raise FitError("one charge per period is needed")
    first = np.concatenate(([True], np.abs(np.diff(errs)) > 1e-15))
    keep = ~first
    levels = np.unique(np.round(errs[keep] * 1e15)) * 1e-15
    qm = np.array([q[keep & (np.abs(errs - e) < 1e-16)].mean() for e in levels])
    return levels, qm


def fit_detector(errs, q, i_up, i_dn, k):
    """The detector's loss (s) at each error of DETECTOR_ERRS, up side and
    down side, from the charges q (C) of its compared periods at errors
    errs: a lead of e gives the charge of e less the loss,
      Q(+e) - Q(0) = K Iup (e - L_up(e)),  Q(0) - Q(-e) = K Idn (e - L_dn(e)),
    with Iup and Idn the DC currents at the trim code and vctrl of the run.
    Fails when the charge does not rise with the error."""
    levels, qm = held_charges(errs, q)
    want = np.concatenate((-np.array(DETECTOR_ERRS[::-1]), [0.0], DETECTOR_ERRS))
    if len(levels) != len(want) or np.any(np.abs(levels - want) > 1e-16):
        raise FitError("detector run: errors %s ps, %s ps expected"
                       % (np.round(levels * 1e12, 1).tolist(), np.round(want * 1e12, 1).tolist()))
    if np.any(np.diff(qm) <= 0):
        raise FitError("detector run: the charge does not rise with the error: %s fC"
                       % np.round(qm * 1e15, 3).tolist())
    q0 = qm[len(DETECTOR_ERRS)]
    up = [e - (qm[len(DETECTOR_ERRS) + 1 + j] - q0) / (k * i_up) for j, e in enumerate(DETECTOR_ERRS)]
    dn = [e - (q0 - qm[len(DETECTOR_ERRS) - 1 - j]) / (k * i_dn) for j, e in enumerate(DETECTOR_ERRS)]
    return np.array(up), np.array(dn), levels, qm


def measure_detector(run, p, ib, vclamp, trim, vctrl, log=print):
    """The charge a period of dll_pfd driving dll_pump, the trim at `trim`
    and vctrl held at `vctrl` (the lock point),
    at the errors of detector_errors(); returns PFD_LOSS_UP and PFD_LOSS_DN
    (fit_detector) in ps."""
    errs = detector_errors()
    src, starts, tstop = detector_sources(run.vdd, errs)
    text = instance(run, "XP", "dll_pfd", {"rst": "rst"})
    nodes = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": "lo", "vhold": "vhh",
             "ibias": "ibias", "vctrl": "vctrl"}
    nodes.update({"t%d" % b: "hi" if (trim >> b) & 1 else "lo" for b in range(5)})
    text += instance(run, "XQ", "dll_pump", nodes)
    text += src + ".tran 1p %.6e 0 %s\n" % (tstop, DETECTOR_MAXSTEP)
    params = {"ib": "%.6e" % ib, "vhold": "%.5f" % p["BIAS_V_HOLD"], "vstart": "%.5f" % vctrl,
              "vclamp": "%.5f" % (vclamp if vclamp is not None else run.vdd)}
    run.sim("model_detector.cir", params, tag="model_detector", extra=text)
    t, i, v, up, dn = run.table("model_detector.dat")
    q = cycle_charges(t, i, starts, 1 / PFD_FREF)
    loss_up, loss_dn, levels, qm = fit_detector(errs, q, up_current(p, trim, vctrl), down_current(p, vctrl),
                                                p["PUMP_K"])
    log("detector at trim %d, %.4f V: error %s ps, charge %s fC; loss up %s ps, down %s ps" % (
        trim, vctrl, " ".join("%+.0f" % x for x in levels * 1e12), " ".join("%+.3f" % x for x in qm * 1e15),
        " ".join("%+.2f" % x for x in loss_up * 1e12), " ".join("%+.2f" % x for x in loss_dn * 1e12)))
    return detector_curve(loss_up, loss_dn)


def detector_curve(loss_up, loss_dn):
    """The package's keys of the detector's curve: the errors of
    DETECTOR_ERRS and the losses (s) at each, in ps."""
    out = {}
    for j, e in enumerate(DETECTOR_ERRS):
        out["PFD_CURVE_E%d_PS" % (j + 1)] = e * 1e12
        out["PFD_LOSS_UP%d_PS" % (j + 1)] = loss_up[j] * 1e12
        out["PFD_LOSS_DN%d_PS" % (j + 1)] = loss_dn[j] * 1e12
    return out


def detector_loss(p, e, up_side):
    """The loss (s) of a lead e (s, >= 0) on one side, as dll_pfd_model
    takes it: linear between zero at no lead and the measured points, and
    held at the last point beyond it."""
    side = "UP" if up_side else "DN"
    n = len(DETECTOR_ERRS)
    x = [0.0] + [p["PFD_CURVE_E%d_PS" % (j + 1)] for j in range(n)]
    y = [0.0] + [p["PFD_LOSS_%s%d_PS" % (side, j + 1)] for j in range(n)]
    return float(np.interp(e * 1e12, x, y)) * 1e-12


BBPD_FREF = 400e6
BBPD_WARM = 3
BBPD_SKEWS = (-4e-12, -1e-12, 0.0, 1e-12, 4e-12)
BBPD_EDGE = 250e-12


def _tap(name_p, name_n, rises, period, vdd, low):
    """A differential tap: each side between VDD and low, linear edges of
    BBPD_EDGE, p high for half a period from each rise. Both sides start at
    the crossing level, so the converters' operating point is the balanced
    one, nearer their mean under switching."""
    hi_p = [(0.0, (vdd + low) / 2), (0.2e-9, low)]
    for t in rises:
        hi_p += [(t - BBPD_EDGE / 2, low), (t + BBPD_EDGE / 2, vdd),
                 (t + period / 2 - BBPD_EDGE / 2, vdd), (t + period / 2 + BBPD_EDGE / 2, low)]
    lo_n = [(tt, vdd + low - vv) for tt, vv in hi_p]
    return _pwl("v" + name_p, name_p, hi_p) + _pwl("v" + name_n, name_n, lo_n)


def bbpd_sources(vdd, low):
    """Tap 0 with a 50 % duty and tap 4 rising skew after tap 0 falls (skew
    > 0: feedback late): BBPD_WARM periods at zero skew, then BBPD_SKEWS."""
    T = 1 / BBPD_FREF
    skews = [0.0] * BBPD_WARM + list(BBPD_SKEWS) + [0.0]
    t0 = 0.5e-9
    tap0 = [t0 + k * T for k in range(len(skews))]
    tap4 = [t + T / 2 + s for t, s in zip(tap0, skews)]
    text = _tap("tap0p", "tap0n", tap0, T, vdd, low)
    text += _tap("tap4p", "tap4n", tap4, T, vdd, low)
    return text, tap0, skews, t0 + (len(skews) - 0.5) * T


def bbpd_null(skews, late):
    """The arbiter's null from its decisions at ascending skews: the middle
    of the step from 0 to 1, which must be single."""
    skews = np.asarray(skews, dtype=float)
    late = np.asarray(late, dtype=int)
    if len(skews) != len(late) or len(skews) < 3 or np.any(np.diff(skews) <= 0):
        raise FitError("arbiter skews must ascend, one decision each")
    if late[0] != 0 or late[-1] != 1:
        raise FitError("the arbiter's null is outside the skews swept")
    k = int(np.argmax(late == 1))
    if np.any(late[k:] != 1):
        raise FitError("the arbiter's decisions change more than once")
    return (skews[k - 1] + skews[k]) / 2


def measure_bbpd(run, bias, ib):
    vdd = run.vdd
    low = (bias["BIAS_V_LO"] + bias["BIAS_V_HI"]) / 2
    src, tap0, skews, tstop = bbpd_sources(vdd, low)
    params = {"ib": "%.6e" % ib, "vmid": "%.5f" % low, "vhi": "%.5f" % bias["BIAS_V_HI"],
              "vlo": "%.5f" % bias["BIAS_V_LO"]}
    run.sim("model_bbpd.cir", params, tag="model_bbpd",
            extra=src + ".tran 1p %.6e 0 20p\n" % tstop)
    t, d0, d4, refc, fbc, clkc, late = run.table("model_bbpd.dat")
    T = 1 / BBPD_FREF
    x_fall = simlib.crossings(t, d0, 0.0, False)
    x_rise = simlib.crossings(t, d0, 0.0, True)
    r_ref = simlib.crossings(t, refc, vdd / 2, True)
    r_clk = simlib.crossings(t, clkc, vdd / 2, True)
    decisions, delay_a, delay_c = [], [], []
    for k in range(BBPD_WARM, BBPD_WARM + len(BBPD_SKEWS)):
        fall = x_fall[np.abs(x_fall - (tap0[k] + T / 2)) < T / 4]
        rise = x_rise[np.abs(x_rise - tap0[k]) < T / 4]
        if len(fall) != 1 or len(rise) != 1:
            raise FitError("arbiter run: tap 0 crossings of period %d not found" % k)
        a = r_ref[(r_ref > fall[0]) & (r_ref < fall[0] + T / 2)]
        c = r_clk[(r_clk > rise[0]) & (r_clk < rise[0] + T / 2)]
        if len(a) == 0 or len(c) == 0:
            raise FitError("arbiter run: no converter edge in period %d" % k)
        delay_a.append(a[0] - fall[0])
        delay_c.append(c[0] - rise[0])
        i = np.searchsorted(t, tap0[k] + 1.4 * T)
        if i >= len(t) or 0.2 * vdd < late[i] < 0.8 * vdd:
            raise FitError("arbiter run: late not at a logic level in period %d" % k)
        decisions.append(1 if late[i] > vdd / 2 else 0)
    null = bbpd_null(BBPD_SKEWS, decisions)
    flip = BBPD_WARM + int(np.argmax(np.array(decisions) == 1))
    later = max(tap0[flip] + T / 2, tap0[flip] + T / 2 + skews[flip]) + np.mean(delay_a)
    x_late = simlib.crossings(t, late, vdd / 2, True)
    x_late = x_late[x_late > later]
    if len(x_late) == 0:
        raise FitError("arbiter run: late never rises")
    return {
        "D2S_DELAY_PS": float(np.mean(delay_a)) * 1e12,
        "D2S_C_DELAY_PS": float(np.mean(delay_c)) * 1e12,
        "BBPD_NULL_PS": null * 1e12,
        "BBPD_CAPTURE_PS": (x_late[0] - later) * 1e12,
    }


# whole measurement

def measure(run, fref=None, log=print):
    """Measures the blocks at the run's corner and returns the fitted
    parameters (the keys of the package dll_fit). With fref, the line is
    measured at that reference only and its fit serves every period."""
    name, vdd, temp = simlib.corner()
    p = {"SUPPLY_V": vdd}
    t0 = time.time()
    bias, pump, ib, ports = measure_pump(run)
    log("pump %.1f s" % (time.time() - t0))
    if not ports["vhm"]:
        log("dll_bias has no V_hm output: V_hm is V_hi, as the logic's wrapper ties win_hm to win_hi")
    p.update(bias)
    p.update(pump)
    p.update(measure_pfd(run))
    p.update(measure_charge(run, bias, pump, ib, p["PFD_RESET_PS"] * 1e-12, p["PFD_EDGE_PS"] * 1e-12,
                            ports["vclamp"]))
    p.update(measure_bbpd(run, bias, ib))

    window = (bias["BIAS_V_LO"], bias["BIAS_V_HI"])
    frefs = (fref,) if fref else LINE_FREFS
    lines = measure_line(run, window, frefs, log, line_start(run))
    for f, tag in zip(LINE_FREFS, ("300", "400")):
        coef = lines[f][0] if f in lines else lines[frefs[0]][0]
        for key, val in coef.items():
            p["LINE_%s_%s" % (key, tag)] = val

    p["LINE_TC_PER_C"] = measure_tempco(run, p, temp, lines[frefs[-1]][1][-1], frefs[-1])

    # the corrector where the model's calibration at 400 MHz ends; the search
    # runs on provisional corrector values, which it does not depend on
    import sim
    f_dcc = fref or DCC_FREF
    provisional = dict(p, **PROVISIONAL_DCC)
    provisional.update(FIXED)
    provisional.update(detector_curve(np.zeros(len(DETECTOR_ERRS)), np.zeros(len(DETECTOR_ERRS))))
    cal = sim.calibrate(provisional, f_dcc, model=sim.Model(provisional, workdir=os.path.join(run.dir, "sv_dcc"),
                                                             origin="the corrector's operating point"),
                        **sim.CALIBRATION)
    v = sim.lock_vctrl(p, cal["band"], f_dcc)
    if v is None:
        raise FitError("band %d has no lock point at %.0f MHz" % (cal["band"], f_dcc / 1e6))
    p.update(measure_detector(run, p, ib, ports["vclamp"], cal["trim"], v, log))
    p.update(measure_dcc(run, cal["band"], v, f_dcc, log)[0])
    p.update(FIXED)
    return p


def measure_tempco(run, p, temp, point, fref):
    """Relative change of td per C at a fixed distance below V_hi (the
    window's replica moves with temperature too), from a measured point
    (band, vctrl, td) of the line fit and the same point TEMP_STEP hotter."""
    band, v, td = point
    hot = run.sim("model_bias.cir", {}, tag="model_bias_hot",
                  extra=bias_instance(run)[0] + ".temp %g\n" % (temp + TEMP_STEP))
    if "vhi" not in hot:
        raise FitError("model_bias.cir printed no vhi")
    hotter = ".temp %g\n" % (temp + TEMP_STEP)
    vals = run.sim("line_delay.cir", {"band": band, "vctrl": "%.5f" % (v + hot["vhi"] - p["BIAS_V_HI"]),
                                      "fref": fref, "ncyc": LINE_CYCLES},
                   tag="td_hot", extra=hotter + line_start(run, hotter), may_fail=True)
    if "td_ps" not in vals or not valid_delay(vals["td_ps"] * 1e-12, fref):
        raise FitError("line delay for the temperature coefficient not measured")
    return (vals["td_ps"] * 1e-12 / td - 1) / TEMP_STEP


# duty-cycle corrector

def relaxation(rest, start, lag, gain, periods, detected=None):
    """Tap 0's high time less T/2 over `periods` periods of the corrector's
    free run from `start`: the detector's output d follows the error with
    `lag` a period and the integrator takes `gain` of d out each period,
      d(n+1) = d(n) + lag (e(n) - d(n)),  e(n+1) = e(n) - gain d(n+1),
    with e the high time less its rest, and d(0) = detected less the rest
    (by default the start, a detector settled there)."""
    e = start - rest
    d = e if detected is None else detected - rest
    out = np.empty(periods)
    for n in range(periods):
        out[n] = rest + e
        d += lag * (e - d)
        e -= gain * d
    return out


def fit_relaxation(h, periods_skip=1, spans=DCC_SPAN_TAUS):
    """Detector lag and integrator gain a period (relaxation), the rest
    value and the detector's start, fitted to a free run h of the corrector
    (any quantity linear in its error: tap 0's high time in s, or its
    integrator's voltage). Returns lag, gain, rest and the rms residual, in
    h's unit. Fails when the lag or the gain ends at a bound of the fit or
    the run covers fewer than `spans` of the slower time constant."""
    h = np.asarray(h, dtype=float)[periods_skip:]
    if len(h) < 8:
        raise FitError("the corrector's free run holds %d periods" % len(h))
    scale = np.max(np.abs(h - h[-1]))
    if not scale > 0:
        raise FitError("the corrector's free run does not move")
    y = (h - h[-1]) / scale

    def resid(x):
        return relaxation(x[0], x[1], x[3], x[4], len(y), detected=x[2]) - y

    lo, hi = [-np.inf, -np.inf, -np.inf, 1e-3, 1e-4], [np.inf, np.inf, np.inf, 1.0, 0.9]
    sol = least_squares(resid, [0.0, y[0], y[0], 0.2, 0.05], bounds=(lo, hi))
    if not sol.success:
        raise FitError("the corrector's relaxation fit did not converge")
    rest, _, _, lag, gain = sol.x
    rest = h[-1] + rest * scale
    for k, name in ((3, "lag"), (4, "gain")):
        if sol.active_mask[k] != 0 or not lo[k] * 1.01 < sol.x[k] < hi[k] * 0.99:
            raise FitError("the corrector's relaxation fit ended at a bound: %s %.4g a period "
                           "(lag %.4g, gain %.4g), from %.4g to %.4g over %d periods"
                           % (name, sol.x[k], lag, gain, h[0], h[-1], len(h)))
    if len(h) * min(lag, gain) < spans:
        raise FitError("the corrector's free run covers %.2f time constants (lag %.4f, gain %.4f a "
                       "period over %d periods), %.1f needed"
                       % (len(h) * min(lag, gain), lag, gain, len(h), spans))
    return float(lag), float(gain), float(rest), float(np.sqrt(np.mean(sol.fun ** 2))) * scale


def dcc_cycles(t, d0, d4, x, period):
    """One row a period from tap 0's rising crossings: tap 0's high time
    less T/2, the lock error (tap 4's rising crossing less tap 0's falling
    one) and x - xr at the rising crossing. The first and the last cycle
    may be incomplete and are then left out; any other such cycle fails."""
    rise = simlib.crossings(t, d0, 0.0, True)
    fall = simlib.crossings(t, d0, 0.0, False)
    rise4 = simlib.crossings(t, d4, 0.0, True)
    rows = []
    for k, r in enumerate(rise):
        f = fall[(fall > r) & (fall < r + period)]
        r4 = rise4[np.abs(rise4 - f[0]) < period / 4] if len(f) else []
        if len(f) and len(r4) == 1:
            rows.append((f[0] - r - period / 2, r4[0] - f[0], np.interp(r, t, x)))
        elif 0 < k < len(rise) - 1:
            raise FitError("the cycle from %.4g s has no tap 0 fall or no single tap 4 rise" % r)
    if len(rows) < 2:
        raise FitError("tap 0 and tap 4 have %d whole cycles" % len(rows))
    h, lock, xs = np.array(rows).T
    return h, lock, xs


def dcc_nodes(run):
    """The internal nodes of dll_dcc."""
    nodes = simlib.subckt_nodes(os.path.join(run.dir, "cells.spice"), "dll_dcc")
    for n in ("x", "xr"):
        if n not in nodes:
            raise FitError("dll_dcc has no node %s" % n)
    return nodes


def dcc_run(run, band, vctrl, fref, ic, periods, core_loads, tag, extra=""):
    """loop_dcc.cir for `periods` periods, started by .ic of `ic` (node:
    volts) with ref_in low, as at the end of a run, or its operating point
    when periods is 0; `extra`, more lines for params.spice. Returns the
    state of the corrector's nodes at the end and, for a run, its cycles
    (dcc_cycles)."""
    prefix = "xline.xdcc."
    extra += simlib.state_lines(prefix[:-1], dcc_nodes(run))
    extra += "".join(".ic v(%s)=%.9g\n" % kv for kv in sorted(ic.items()))
    if core_loads:
        extra += CORE_LOADS
    run.sim("loop_dcc.cir", {"band": band, "vctrl": "%.5f" % vctrl, "fref": fref, "ncyc": periods},
            tag=tag, extra=extra)
    state = simlib.read_state(run, tag)
    missing = [n for n in dcc_nodes(run) if prefix + n not in state]
    if missing:
        raise FitError("%s echoed no state of %s" % (tag, ", ".join(missing)))
    if not periods:
        return state, None
    os.replace(os.path.join(run.dir, "dcc.txt"), os.path.join(run.dir, tag + ".txt"))
    t, d0, d4, x = run.table(tag + ".txt")
    return state, dcc_cycles(t, d0, d4, x, 1 / fref)


def held_start(state, shift=0.0):
    """.ic values that start the corrector from `state` (node: volts, as
    echoed) with its release restarted: the release node at 0 and the
    switches' gates left to the operating point, so the integrator waits
    about 30 ns while the line starts up from its operating point, as after
    a reference outage. x is moved by `shift` (V)."""
    prefix = "xline.xdcc."
    ic = {k: v for k, v in state.items() if k[len(prefix):] not in DCC_GATES}
    ic[prefix + DCC_RELEASE] = 0.0
    ic[prefix + "x"] = state[prefix + "x"] + shift
    return ic


def release_periods(fref):
    """Periods from a held start to the corrector's release, with margin."""
    return int(np.ceil((FIXED["DCC_RELEASE_NS"] + DCC_RELEASE_MARGIN_NS) * 1e-9 * fref))


def block_means(h, block=8):
    """Means of h over whole blocks of `block` periods, the last block
    ending at h's end."""
    h = np.asarray(h, dtype=float)
    n = len(h) // block
    return h[len(h) - n * block:].reshape(n, block).mean(axis=1)


def settled(h, tol, block=8, blocks=3):
    """True when the means of h over its last `blocks` blocks of `block`
    periods lie within tol of each other, so the ripple of single periods
    does not count."""
    m = block_means(h, block)
    return len(m) >= blocks and m[-blocks:].max() - m[-blocks:].min() <= tol


def rest_of(xs):
    """The value a free run xs of the corrector tends to: the rest of its
    relaxation fit, over any span of time constants, or its last value
    where the fit ends at a bound (a run that slews or barely moves)."""
    try:
        return fit_relaxation(xs, 0, spans=0.0)[2]
    except FitError:
        return float(xs[-1])


def approach(run, band, vctrl, fref, core_loads, tag, periods):
    """A free run of `periods` periods with the integrator started
    DCC_START_V from xr (xr from the operating point). Returns its end
    state, its cycles and the rest x - xr that it tends to (rest_of)."""
    op, _ = dcc_run(run, band, vctrl, fref, {}, 0, core_loads, tag + "_op")
    ic = {"xline.xdcc.x": op["xline.xdcc.xr"] + DCC_START_V, "xline.xdcc." + DCC_RELEASE: 0.0}
    state, cycles = dcc_run(run, band, vctrl, fref, ic, periods, core_loads, tag + "_a")
    return state, cycles, rest_of(cycles[2][release_periods(fref):])


def corrector_rest(run, band, vctrl, fref, core_loads=False, near=None, log=print):
    """The corrector at rest on the line (benches/loop_dcc.cir) in `band` at
    `vctrl` and fref, with the converters, dummies and multiplexer on the
    taps, and with core_loads the doubler and the interpolator as well
    (CORE_LOADS), dll_line's por low. Returns a dict:
      state     volts of every internal node of dll_dcc at rest, named
                xline.xdcc.NODE
      start     .ic values for the start of a deck: the state with the
                release restarted (held_start), so that the line's start-up
                from its operating point does not move the integrator, and x
                moved by the less the restart loses (`loss`), so that it is
                at rest once released
      dx        x - xr at rest (V), at tap 0's rising crossings
      loss      what a held start loses of x - xr by its release (V): x is
                frozen at the phase where the state was echoed, not at its
                mean, and the release switches inject charge
      residual  tap 0's high time less T/2 at rest (s)
      lock_err  tap 4's rising crossing less tap 0's falling one (s)
      periods   reference periods simulated
    The rest is approached from approach() over DCC_REST_APPROACH periods,
    or from `near`, a result of this function at a nearby point, which
    saves that run. Runs of DCC_CHECK periods then follow, each from the
    last one's end (held_start) with x moved to the rest the last one tends
    to and by the loss the last one showed, until x - xr is settled()
    within DCC_FLAT_V, DCC_TRIES at most. The residual and the lock error
    are means over the last 16 periods."""
    tag = "dcc_b%d_%.4f_%s" % (band, vctrl, "core" if core_loads else "line")
    if near is None:
        state, (_, _, xs), x_rest = approach(run, band, vctrl, fref, core_loads, tag, DCC_REST_APPROACH)
        periods, loss = DCC_REST_APPROACH, 0.0
    else:
        state, xs, x_rest, periods, loss = near["state"], [near["dx"]], near["dx"], 0, near["loss"]
    skip = release_periods(fref) + 2
    trail = []
    for attempt in range(DCC_TRIES):
        state, (h, lock, xs_new) = dcc_run(run, band, vctrl, fref,
                                           held_start(state, x_rest - xs[-1] - loss), DCC_CHECK,
                                           core_loads, tag + "_b%d" % attempt)
        periods += DCC_CHECK
        loss = xs_new[skip] - x_rest + loss
        h, lock, xs = h[skip:], lock[skip:], xs_new[skip:]
        trail.append("from x - xr %.4f V: %s mV, tap 0 %s ps over blocks of 8 periods" % (
            x_rest, " ".join("%.3f" % v for v in block_means(xs) * 1e3),
            " ".join("%+.2f" % v for v in block_means(h) * 1e12)))
        log("corrector at band %d, %.4f V: %s" % (band, vctrl, trail[-1]))
        if settled(xs, DCC_FLAT_V):
            return {"state": state, "start": held_start(state, -loss), "dx": float(np.mean(xs[-16:])),
                    "loss": float(loss), "residual": float(np.mean(h[-16:])),
                    "lock_err": float(np.mean(lock[-16:])), "periods": periods}
        # a short run that barely curves gives no rest to trust far from it
        x_rest = rest_of(xs)
        if abs(x_rest - xs[-1]) > 3 * abs(xs[-1] - xs[0]):
            x_rest = xs[-1]
    raise FitError("the corrector did not come to rest at band %d, %.4f V, %.0f MHz: %s"
                   % (band, vctrl, fref / 1e6, "; ".join(trail)))


def measure_dcc(run, band, vctrl, fref, log=print):
    """The corrector's loop at (band, vctrl): its rest, the residual it
    leaves on tap 0's high time there, and its detector's lag and
    integrator's time constant, from a free run started DCC_KICK_V off the
    rest that approach() finds."""
    state, (_, _, xs), x_rest = approach(run, band, vctrl, fref, False, "dcc", DCC_APPROACH)
    skip = release_periods(fref)
    _, (h, lock, xs) = dcc_run(run, band, vctrl, fref, held_start(state, x_rest + DCC_KICK_V - xs[-1]),
                               DCC_FREE + skip, False, "dcc_kick")
    lag, gain, rest, rms = fit_relaxation(h, skip)
    x_fit = rest_of(xs[skip:])
    period = 1 / fref
    log("corrector at band %d, %.4f V: rest x - xr %.4f V (approach %.4f V), tap 0 high %+.2f ps; "
        "free run from %+.1f ps: detector lag %.4f and integrator %.4f a period, rms %.2f ps; "
        "lock error %+.2f ps at the end"
        % (band, vctrl, x_fit, x_rest, rest * 1e12, h[skip] * 1e12, lag, gain, rms * 1e12,
           np.mean(lock[-16:]) * 1e12))
    return {"DCC_TAU_NS": period / gain * 1e9, "DCC_LAG_NS": period / lag * 1e9,
            "DCC_RESIDUAL_PS": rest * 1e12}, x_fit


# the package

ORDER = ["SUPPLY_V", "BIAS_V_LO", "BIAS_V_HI", "BIAS_V_HM", "BIAS_V_HOLD",
         "LINE_D0_300", "LINE_D0B_300", "LINE_A_300", "LINE_AB_300", "LINE_VX_300", "LINE_VXB_300",
         "LINE_D0_400", "LINE_D0B_400", "LINE_A_400", "LINE_AB_400", "LINE_VX_400", "LINE_VXB_400",
         "LINE_TC_PER_C",
         "PUMP_V_REF", "PUMP_IDN", "PUMP_IDN_SLOPE", "PUMP_IUP0", "PUMP_IUP_LSB",
         "PUMP_IUP_SLOPE", "PUMP_K", "PUMP_QS0", "PUMP_QS1", "PUMP_QS2", "PUMP_V_CLAMP",
         "PUMP_G_HOLD", "FILTER_C", "PFD_RESET_PS", "PFD_SKEW_PS", "PFD_ARM_PS", "PFD_EDGE_PS",
         "D2S_DELAY_PS", "D2S_C_DELAY_PS", "BBPD_NULL_PS", "BBPD_CAPTURE_PS",
         "DCC_TAU_NS", "DCC_LAG_NS", "DCC_RESIDUAL_PS"] + \
        ["PFD_%s%d_PS" % (kind, j + 1) for kind in ("CURVE_E", "LOSS_UP", "LOSS_DN")
         for j in range(len(DETECTOR_ERRS))] + list(FIXED)


def netlist_digest(root=ROOT):
    """sha256 over the names and contents of the netlists a fit is made
    on (NETLISTS under root)."""
    files = sorted(f for pattern in NETLISTS for f in glob.glob(os.path.join(root, pattern)))
    if not files:
        raise FitError("no netlists under %s" % root)
    h = hashlib.sha256()
    for path in files:
        h.update(os.path.relpath(path, root).encode() + b"\0")
        with open(path, "rb") as f:
            h.update(f.read())
        h.update(b"\0")
    return h.hexdigest()


def write_svh(p, path, origin, digest=None):
    missing = [k for k in ORDER if k not in p]
    if missing:
        raise FitError("parameters missing: %s" % ", ".join(missing))
    bad = [k for k in ORDER if not np.isfinite(p[k])]
    if bad:
        raise FitError("parameters not finite: %s" % ", ".join(bad))
    lines = ["// written by model/fit.py from %s" % origin]
    if digest:
        lines.append("// netlists %s: sha256 %s" % (" ".join(NETLISTS), digest))
    lines.append("package dll_fit;")
    for k in ORDER:
        lines.append("  localparam real %s = %.6e;" % (k, p[k]))
    lines.append("endpackage")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_svh(path):
    """The parameters of a package written by write_svh, and its first
    line (the run that wrote it)."""
    if not os.path.exists(path):
        raise FitError("no fitted parameters: %s" % path)
    with open(path) as f:
        text = f.read()
    p = {k: float(v) for k, v in re.findall(r"localparam real (\w+) = ([-+0-9.eE]+);", text)}
    missing = [k for k in ORDER if k not in p]
    if missing:
        raise FitError("%s lacks %s" % (path, ", ".join(missing)))
    return p, text.splitlines()[0]


def svh_digest(path):
    """The netlists' digest that a package records, or None."""
    with open(path) as f:
        m = re.search(r"^// netlists .*: sha256 ([0-9a-f]{64})$", f.read(), re.M)
    return m.group(1) if m else None


def read_current_svh(path, root=ROOT):
    """The parameters of a package whose recorded digest matches the
    netlists under root now, and its first line. A package without a
    digest, or made on other netlists, is an error."""
    p, origin = read_svh(path)
    recorded = svh_digest(path)
    if recorded is None:
        raise FitError("%s records no netlist digest: regenerate it with `make model`" % path)
    if recorded != netlist_digest(root):
        raise FitError("%s was fitted on other netlists than %s now (%s): regenerate it with "
                       "`make model`" % (path, " and ".join(NETLISTS), origin.lstrip("/ ")))
    return p, origin


# the interface for other benches: measure (above), calibrate and phase_step
# (model/sim.py runs them in Icarus)

def calibrate(params, fref):
    """Band, trim code and locked vctrl of the model from reset at fref."""
    import sim
    return sim.calibrate(params, fref)


def phase_step(params, band, trim, fref, step_ps, duration_s):
    """The model's span error (span less its lock value) after a step of the
    reference's phase, started in lock: arrays of time (s), span error (s)
    and the detector's input error (s), one a period."""
    import sim
    return sim.phase_step(params, band, trim, fref, step_ps, duration_s)
