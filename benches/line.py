"""Line bench: dll_line with dll_refrx and dll_bias on transistors."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

# Window samplers' input offset, V: three sigma of dll_sampler's offset from
# its 20-sample mismatch runs at tt (doc/notes/conv.md: sigma 14.3 mV at a
# 0.5 V input, 9.1 mV at 1.1 V), at the V_lo and the V_hi end. Not yet run
# at ss or ff (signoff/pending lists it).
SAMPLER_OFFSET_LO = 0.043
SAMPLER_OFFSET_HI = 0.027
F_BAND = 200e6         # band delays: every band's edges settle here at every corner
F_LOW = 300e6
F_HIGH = 400e6
NCYC = 14              # cycles of a delay run
DUTY = 0.45
LOCK_FRAC = 0.75       # lock band: T/8 in the lower 3/4 of its window
REST_NS = 320          # the corrector's free run from power-on at 400 MHz
LOCK_NS = {F_HIGH: 200, F_LOW: 250}
MEASURE_CYCLES = 32    # locked cycles measured, before the loop stops
STEP_V = 0.02          # vctrl step of the slope windows
STEP_CYCLES = 10
STEP_SKIP = 2
DCC = simlib.DCC


def info(text):
    print("info: " + text, flush=True)


def delay(run, band, vctrl, fref):
    v = run.sim("line_delay.cir", dict(band=band, vctrl="%.5f" % vctrl,
                                       fref=fref, ncyc=NCYC),
                tag="delay_b%d_%.3f_%dM" % (band, vctrl, fref / 1e6))
    if "td_ps" not in v or "idd_ma" not in v:
        raise simlib.SimError("line_delay.cir printed no td_ps/idd_ma")
    return v["td_ps"], v["idd_ma"]


def cycles_of(t, d, t_from):
    r = simlib.crossings(t, d, 0.0, rising=True)
    f = simlib.crossings(t, d, 0.0, rising=False)
    return r[r > t_from], f[f > t_from]


def lock_band(fref, lo, hi, v_lo, v_hi):
    """Band, and vctrl where td is T/8 on a straight line between the
    thresholds. The band is the lowest whose window holds T/8 in its lower
    LOCK_FRAC: the band search leaves a band when vctrl crosses V_hi, and
    near V_hi the delay at 300 or 400 MHz is shorter than the settled
    200 MHz figure. Where none does, the lowest band that holds T/8 in its
    whole window: there the loop locks near V_hi or the search fails."""
    target = 0.125e12 / fref
    band = next((k for k in range(8)
                 if lo[k] <= target <= lo[k] + LOCK_FRAC * (hi[k] - lo[k])), None)
    if band is None:
        band = next((k for k in range(8) if lo[k] <= target <= hi[k]), None)
        if band is None:
            raise simlib.SimError("no band holds T/8 = %.1f ps" % target)
        info("%.0f MHz: no band holds T/8 = %.1f ps in the lower %.0f %% of its "
             "window; band %d holds it in its upper part" % (
                 fref / 1e6, target, 100 * LOCK_FRAC, band))
    frac = (target - lo[band]) / (hi[band] - lo[band])
    return band, v_lo + frac * (v_hi - v_lo)


def lock_point(run, fref, lo, hi, v_lo, v_hi):
    """Band and vctrl at which the mean cell delay is T/8, solved on the
    delay deck from lock_band's start."""
    band, start = lock_band(fref, lo, hi, v_lo, v_hi)
    slope = (1 / hi[band] - 1 / lo[band]) * 1e12 / (v_hi - v_lo)

    def td(v):
        return simlib.cell_delay(run, band, v, fref, ncyc=NCYC)

    t0 = time.time()
    vctrl, tdv = simlib.solve_vctrl(
        td, 0.125 / fref, start=(start, slope), window=(v_lo, v_hi), iters=4,
        bracket=lambda: [(v_lo, td(v_lo)), (v_hi, td(v_hi))])
    info("%.0f MHz lock point: band %d, cell delay %.2f ps at vctrl %.4f V "
         "(%.0f s)" % (fref / 1e6, band, tdv * 1e12, vctrl, time.time() - t0))
    return band, vctrl


def locked(run, fref, band, vc0, state):
    """The line locked by the behavioural loop from `state` for LOCK_NS; then
    the loop stops, and vctrl stays, rises by STEP_V and returns, for
    STEP_CYCLES cycles each. Returns the waveform columns, the time the loop
    stopped, the slopes of tap 0's high time and of the span against vctrl,
    and the corrector's last state."""
    per = 1 / fref
    t_off = int(round(LOCK_NS[fref] * 1e-9 / per)) * per
    tstop = t_off + 3 * STEP_CYCLES * per
    tag = "lock_%dM" % (fref / 1e6)
    t0 = time.time()
    v = run.sim("line_lock.cir",
                dict(fref=fref, duty=DUTY, band=band, vc0="%.5f" % vc0,
                     ton="%.6g" % (1.1 * per), toff="%.10g" % t_off, dv=STEP_V,
                     tstep="%.10g" % (t_off + STEP_CYCLES * per),
                     tback="%.10g" % (t_off + 2 * STEP_CYCLES * per),
                     tstop="%.10g" % tstop,
                     tkeep="%.10g" % (tstop - t_off + (MEASURE_CYCLES + 2) * per)),
                tag=tag, extra=simlib.ic_lines(state))
    last = simlib.raw_state(run, "line_state.raw", tstop)
    cols = run.table("line_lock.txt")
    t, d0, d4, vc = cols[0], cols[1] - cols[2], cols[9] - cols[10], cols[13]
    windows = simlib.step_windows(t, d0, d4, per, t_off, STEP_CYCLES, STEP_SKIP)
    dh, ds = simlib.step_slopes(windows, STEP_V)
    if not ds > 0:
        raise simlib.SimError("%.0f MHz: the span does not rise with vctrl "
                              "(%.3f ps/mV)" % (fref / 1e6, ds * 1e9))
    v1 = np.interp(t_off, t, vc)
    info("%.0f MHz locked run (%.0f ns, %.0f s): vctrl %.4f V at lock; tap 0 "
         "high time less T/2 %.2f, %.2f, %.2f ps and span less T/2 %.2f, "
         "%.2f, %.2f ps at vctrl %.4f, %.4f, %.4f V; slopes %.4f ps/mV (tap 0), "
         "%.3f ps/mV (span)" % (
             fref / 1e6, tstop * 1e9, time.time() - t0, v1,
             windows[0][0] * 1e12, windows[1][0] * 1e12, windows[2][0] * 1e12,
             (windows[0][1] - per / 2) * 1e12, (windows[1][1] - per / 2) * 1e12,
             (windows[2][1] - per / 2) * 1e12, v1, v1 + STEP_V, v1,
             dh * 1e9, ds * 1e9))
    if "vctrl_end" not in v:
        raise simlib.SimError("line_lock.cir printed no vctrl_end")
    return cols, t_off, dh, ds, last


def lock_figures(cols, t_off):
    """tap_skew_ps and tap0_duty_ps over the MEASURE_CYCLES locked cycles
    before t_off, at 400 MHz, with information lines on the taps and tails."""
    t = cols[0]
    taps = [(cols[1 + 2 * k], cols[2 + 2 * k]) for k in range(5)]
    tail1, tail3, vc = cols[11], cols[12], cols[13]
    ofp, ofn, idd, dx = cols[14], cols[15], cols[16], cols[17] - cols[18]
    per = 1.0 / F_HIGH
    t_from = t_off - (MEASURE_CYCLES + 1) * per
    d = [p - n for p, n in taps]
    r0, _ = cycles_of(t, d[0], t_from)
    r0 = r0[:MEASURE_CYCLES]
    if len(r0) < MEASURE_CYCLES - 1:
        raise simlib.SimError("tap 0 has %d rising crossings in the measured "
                              "window" % len(r0))

    # tap errors from k T/8, the span's error e4 taken out as k e4 / 4
    err = []
    for k in range(1, 5):
        rk = simlib.crossings(t, d[k], 0.0, rising=True)
        e = []
        for x in r0:
            nxt = rk[rk > x]
            if len(nxt) == 0:
                break
            e.append(nxt[0] - x - k * per / 8)
        if len(e) < len(r0) - 2:
            raise simlib.SimError("tap %d lost its crossings" % k)
        err.append(np.mean(e) * 1e12)
    e4 = err[3]
    skew = [err[k - 1] - k * e4 / 4 for k in range(1, 5)]
    info("tap errors from k T/8, ps (k = 1..4): %s; fixture span residual "
         "e4 %.2f ps; with k e4/4 taken out: %s" % (
             " ".join("%.2f" % x for x in err), e4,
             " ".join("%.2f" % x for x in skew)))

    high = simlib.high_times(t, d[0], per, t_from)[:len(r0)]
    duty_err = np.mean(high) * 1e12
    half = len(high) // 2
    info("tap 0 high time less T/2: %.2f ps (moved %.2f ps over the window); "
         "tap 1..4 high time less T/2: %s" % (
             duty_err, (high[half:].mean() - high[:half].mean()) * 1e12,
             " ".join("%.1f" % ((np.mean([ff[ff > x][0] - x for x in rr[:MEASURE_CYCLES - 1]])
                                 - per / 2) * 1e12)
                      for rr, ff in (cycles_of(t, dd, t_from) for dd in d[1:]))))
    m = (t > t_from) & (t <= t_off)
    info("vctrl %.4f V (drift over the window %.2f mV); vbp - vctrl %.1f mV; "
         "ofp - ofn %.1f mV; x - xr %.2f mV; idd (line, refrx, bias) %.2f mA" % (
             vc[m].mean(), (vc[m][-1] - vc[m][0]) * 1e3,
             (cols[19][m] - vc[m]).mean() * 1e3, (ofp[m] - ofn[m]).mean() * 1e3,
             dx[m].mean() * 1e3, -idd[m].mean() * 1e3))

    # tap levels and edge rates
    for k, (p, n) in enumerate(taps):
        hi_l, lo_l = np.percentile(p[m], 99.5), np.percentile(p[m], 0.5)
        hi_n, lo_n = np.percentile(n[m], 99.5), np.percentile(n[m], 0.5)
        rk = simlib.crossings(t, d[k], 0.0, rising=True)
        rk = rk[(rk > t_from) & (rk < t_off)]
        slope = np.mean([(np.interp(x + 5e-12, t, d[k])
                          - np.interp(x - 5e-12, t, d[k])) / 10e-12
                         for x in rk]) / 1e9
        lv20 = lo_l + 0.2 * (hi_l - lo_l)
        lv80 = lo_l + 0.8 * (hi_l - lo_l)
        a20 = simlib.crossings(t, p, lv20, True)
        a80 = simlib.crossings(t, p, lv80, True)
        a20 = a20[(a20 > t_from) & (a20 < t_off)]
        rise = np.mean([a80[a80 > x][0] - x for x in a20[:-1]]) * 1e12
        info("tap %d: p %.3f..%.3f V, n %.3f..%.3f V, common mode %.3f V, "
             "swing %.3f V a side; differential slope at the rising "
             "crossing %.2f V/ns; 20-80 %% rise of tap%dp %.0f ps" % (
                 k, lo_l, hi_l, lo_n, hi_n,
                 (hi_l + lo_l + hi_n + lo_n) / 4, (hi_l - lo_l + hi_n - lo_n) / 2,
                 slope, k, rise))

    # tails: DC, first and second harmonic over whole cycles
    tg = np.linspace(t_off - MEASURE_CYCLES * per, t_off, 64 * MEASURE_CYCLES,
                     endpoint=False)
    for name, v in (("tail1", tail1), ("tail3", tail3),
                    ("tail2 (cell 2, dummy)", cols[20]),
                    ("tail4 (cell 4, dummy)", cols[21])):
        vg = np.interp(tg, t, v)
        spec = np.fft.rfft(vg) / len(vg) * 2
        info("%s: dc %.3f V, %.0f MHz %.1f mV, %.0f MHz %.1f mV (amplitudes), "
             "min %.3f max %.3f V" % (
                 name, vg.mean(), F_HIGH / 1e6, abs(spec[MEASURE_CYCLES]) * 1e3,
                 2 * F_HIGH / 1e6, abs(spec[2 * MEASURE_CYCLES]) * 1e3,
                 vg.min(), vg.max()))
    return max(abs(x) for x in skew), abs(duty_err)


def rest(run, fref, band, vc0):
    t0 = time.time()
    state, notes = simlib.corrector_rest(run, fref, band, vc0, first_ns=REST_NS,
                                         runs=3, duty=DUTY)
    for line in notes:
        info("corrector's free run " + line)
    info("%.0f MHz rest: %.0f s" % (fref / 1e6, time.time() - t0))
    return state


def body():
    t_start = time.time()
    corner = simlib.corner()[0]
    run = simlib.Run("line")

    # thresholds
    b = run.sim("line_bias.cir", tag="bias")
    for k in ("vlo", "vhi", "vhold", "ibias_ua"):
        if k not in b:
            raise simlib.SimError("line_bias.cir printed no %s" % k)
    v_lo = b["vlo"] + SAMPLER_OFFSET_LO
    v_hi = b["vhi"] - SAMPLER_OFFSET_HI
    info("corner %s: vlo %.4f V, vhi %.4f V, vhold %.4f V (dll_bias); one "
         "ib output %.2f uA; sampler offset %.3f V at V_lo, %.3f V at V_hi" % (
             corner, b["vlo"], b["vhi"], b["vhold"], b["ibias_ua"],
             SAMPLER_OFFSET_LO, SAMPLER_OFFSET_HI))
    if not b["vhold"] < b["vlo"] < b["vhi"]:
        raise simlib.SimError("thresholds out of order: vhold %.3f vlo %.3f "
                              "vhi %.3f" % (b["vhold"], b["vlo"], b["vhi"]))

    # bands, at V_lo and V_hi less the samplers' offset
    t0 = time.time()
    lo, hi = [], []
    for band in range(8):
        tl, il = delay(run, band, v_lo, F_BAND)
        th, ih = delay(run, band, v_hi, F_BAND)
        lo.append(tl)
        hi.append(th)
        info("band %d: td %.1f ps at V_lo (idd %.2f mA), %.1f ps at V_hi "
             "(idd %.2f mA), %.0f MHz" % (band, tl, il, th, ih, F_BAND / 1e6))
    try:
        t300, _ = delay(run, 7, v_hi, F_LOW)
        info("band 7 at V_hi, 300 MHz: td %.1f ps (edges not settled: shorter "
             "than the settled figure)" % t300)
    except simlib.SimError:
        info("band 7 at V_hi, 300 MHz: the line loses its crossings by tap 4 "
             "(not a figure: the settled delay is far beyond the 300 MHz lock "
             "point)")
    fastest, i_fast = delay(run, 0, v_lo, F_HIGH)
    info("band 0 at V_lo, 400 MHz: td %.1f ps, idd %.2f mA" % (fastest, i_fast))
    slowest = hi[7]
    overlaps = []
    for band in range(7):
        narrow = min(hi[band] - lo[band], hi[band + 1] - lo[band + 1])
        if narrow <= 0:
            raise simlib.SimError("band %d or %d has no span" % (band, band + 1))
        overlaps.append(100.0 * (hi[band] - lo[band + 1]) / narrow)
    info("overlaps %% (bands 0/1 .. 6/7): %s" % " ".join(
        "%.1f" % x for x in overlaps))
    info("band delays: %.0f s" % (time.time() - t0))

    # 400 MHz: the corrector's rest from power-on at the solved lock point,
    # then locked
    band_h, vc_h = lock_point(run, F_HIGH, lo, hi, v_lo, v_hi)
    state = rest(run, F_HIGH, band_h, vc_h)
    cols, t_off, dh_h, ds_h, state = locked(run, F_HIGH, band_h, vc_h, state)
    skew, duty = lock_figures(cols, t_off)

    # 300 MHz: locked from the 400 MHz rest, the corrector's offset from xr
    # scaled by the period (the reference's duty error is a share of it)
    band_l, vc_l = lock_point(run, F_LOW, lo, hi, v_lo, v_hi)
    xr = state[DCC + ".xr"]
    state = simlib.shifted_state(state, DCC, xr + (state[DCC + ".x"] - xr) * F_HIGH / F_LOW)
    _, _, dh_l, ds_l, _ = locked(run, F_LOW, band_l, vc_l, state)

    ratio_h, ratio_l = dh_h / ds_h, dh_l / ds_l
    info("run time %.0f s at corner %s" % (time.time() - t_start, corner))
    simlib.emit("fastest_ps", fastest, "%.2f")
    simlib.emit("slowest_ps", slowest, "%.2f")
    simlib.emit("overlap_pct", min(overlaps), "%.2f")
    simlib.emit("tap_skew_ps", skew, "%.3f")
    simlib.emit("tap0_duty_ps", duty, "%.3f")
    simlib.emit("tap0_vctrl_slope_ratio_400", ratio_h, "%.4f")
    simlib.emit("tap0_vctrl_slope_ratio_300", ratio_l, "%.4f")
    simlib.emit("tap0_vctrl_slope_ratio", max(abs(ratio_h), abs(ratio_l)), "%.4f")


if __name__ == "__main__":
    simlib.main(body)
