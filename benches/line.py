"""Line bench (signoff bench `line`): cells 0 to 5, duty-cycle corrector,
replica and bias on transistors (levels/dll_line.spice, dll_bias).

1. dll_bias's operating point at the corner gives the window thresholds
   V_lo and V_hi (benches/line_bias.cir).
2. Per band, the mean cell delay of cells 1 to 4 (span tap 0 to tap 4 over
   4, rising differential crossings; benches/line_delay.cir) with vctrl
   forced at V_lo + SAMPLER_OFFSET_LO and at V_hi - SAMPLER_OFFSET_HI: the window
   narrowed by the window samplers' offset (review R4). Bands are measured
   at 200 MHz, where each band's edges settle within a half period at every
   corner, as in a locked line (T/2 = 4 td); at 300 MHz band 7 at V_hi at
   ss (over 700 ps) does not settle and the line lost its crossings by
   tap 4. Band 0 at V_lo is measured again at 400 MHz for the fastest
   figure, the delay the 400 MHz lock needs; band 7 at V_hi at 300 MHz is
   printed as information.
     fastest_ps   band 0 at V_lo, 400 MHz
     slowest_ps   band 7 at V_hi, 200 MHz
     overlap_pct  least over b of (band b at V_hi - band b+1 at V_lo) over
                  the narrower of the two bands' spans (V_hi less V_lo), %
3. The line held at 400 MHz (benches/line_lock.cir): ref_in at 45 %
   duty (CMOS, 100 ps 10-90 % edges) through dll_refrx; vctrl from an ideal
   integrator (benches/behav/line_loop.spice) that holds tap 4's rising
   crossing on tap 0's falling crossing, as the PFD does, so the span is
   tap 0's high time; band: the lowest whose window holds T/8 in
   its lower three quarters (the band search ends in the lowest band where
   vctrl stays below V_hi). After LOCK_NS, over the last
   MEASURE_CYCLES cycles:
     tap_skew_ps  largest |t(tap k) - t(tap 0) - k T/8|, k = 1..4, rising
                  differential crossings, each the mean over the cycles.
                  The span's error e4 (tap 0's duty error and the
                  fixture's residual) is taken out as k e4 / 4, i.e. as if
                  the span were held at T/2; e4 is printed.
     tap0_duty_ps |tap 0 high time - T/2|, differential crossings, mean.
   Tap levels, edge rates and the tails' levels and harmonics are printed as
   information lines (not figures) for the blocks that take them.
Figures are printed as `name = number`; anything that fails to run exits 1.
"""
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
F_LOW = 300e6          # lowest reference: band 7 at V_hi also reported here
F_HIGH = 400e6         # highest reference: fastest figure, locked run
NCYC = 14              # cycles of a delay run (the deck measures four ending three before the end)
DUTY = 0.45            # reference duty of the locked run
LOCK_NS = 1200         # locked run length, ns (corrector settles within about 1 us)
KEEP_NS = 120          # waveforms kept at the end of the locked run, ns
MEASURE_CYCLES = 32    # cycles measured at the end of the locked run
LOCK_FRAC = 0.75       # band of the locked run: T/8 in the lower 3/4 of its window


def info(text):
    """An information line for the notes; not a figure (no `name = `)."""
    print("info: " + text, flush=True)


def delay(run, band, vctrl, fref):
    v = run.sim("line_delay.cir", dict(band=band, vctrl="%.5f" % vctrl,
                                       fref=fref, ncyc=NCYC),
                tag="delay_b%d_%.3f_%dM" % (band, vctrl, fref / 1e6))
    if "td_ps" not in v or "idd_ma" not in v:
        raise simlib.SimError("line_delay.cir printed no td_ps/idd_ma")
    return v["td_ps"], v["idd_ma"]


def cycles_of(t, d, t_from):
    """Rising and falling crossings of d after t_from."""
    r = simlib.crossings(t, d, 0.0, rising=True)
    f = simlib.crossings(t, d, 0.0, rising=False)
    return r[r > t_from], f[f > t_from]


def body():
    t_start = time.time()
    corner, vdd, temp = simlib.corner()
    run = simlib.Run("line")

    # 1. thresholds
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

    # 2. bands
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

    # 3. locked at T/2, 400 MHz, 45 % duty through dll_refrx
    target = 0.125e12 / F_HIGH  # T/8 in ps
    # the lowest band whose window holds T/8 in its lower three quarters:
    # the band search leaves a band when vctrl crosses V_hi, and at 400 MHz
    # the delay near V_hi is shorter than the settled 200 MHz figure
    band = next((k for k in range(8)
                 if lo[k] <= target <= lo[k] + LOCK_FRAC * (hi[k] - lo[k])),
                None)
    if band is None:
        raise simlib.SimError("no band holds T/8 = %.1f ps" % target)
    # start near the lock point: td linear in vctrl between the thresholds
    frac = (target - lo[band]) / (hi[band] - lo[band])
    vc0 = v_lo + frac * (v_hi - v_lo)
    info("locked run: band %d, vctrl starts at %.4f V" % (band, vc0))
    run.sim("line_lock.cir", dict(fref=F_HIGH, duty=DUTY, band=band,
                                  vc0="%.5f" % vc0, tstop="%gn" % LOCK_NS,
                                  tkeep="%gn" % KEEP_NS), tag="lock")
    cols = run.table("line_lock.txt")
    t = cols[0]
    taps = [(cols[1 + 2 * k], cols[2 + 2 * k]) for k in range(5)]
    tail1, tail3, vctrl = cols[11], cols[12], cols[13]
    ofp, ofn, idd, vbp = cols[14], cols[15], cols[16], cols[19]
    per = 1.0 / F_HIGH
    t_from = t[-1] - (MEASURE_CYCLES + 1) * per
    d = [p - n for p, n in taps]
    r0, _ = cycles_of(t, d[0], t_from)
    r0 = r0[:MEASURE_CYCLES]
    if len(r0) < MEASURE_CYCLES - 1:
        raise simlib.SimError("tap 0 has %d rising crossings in the measured "
                              "window" % len(r0))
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
    duty_err = np.mean(simlib.high_times(t, d[0], per, t_from)[:len(r0)]) * 1e12
    info("tap 0 high time less T/2: %.2f ps; tap 1..4 high time less T/2: %s"
         % (duty_err, " ".join(
             "%.1f" % ((np.mean([ff[ff > x][0] - x for x in rr[:-1]])
                        - per / 2) * 1e12)
             for rr, ff in (cycles_of(t, dd, t_from) for dd in d[1:]))))
    m = t > t_from
    info("vctrl %.4f V (drift over the window %.2f mV); vbp - vctrl %.1f mV; "
         "ofp - vbp %.1f mV, ofn - vbp %.1f mV; idd (line, refrx, bias) "
         "%.2f mA" % (vctrl[m].mean(), (vctrl[m][-1] - vctrl[m][0]) * 1e3,
                      (vbp[m] - vctrl[m]).mean() * 1e3,
                      (ofp[m] - vbp[m]).mean() * 1e3,
                      (ofn[m] - vbp[m]).mean() * 1e3, -idd[m].mean() * 1e3))
    # tap levels and edge rates
    for k, (p, n) in enumerate(taps):
        hi_l, lo_l = np.percentile(p[m], 99.5), np.percentile(p[m], 0.5)
        hi_n, lo_n = np.percentile(n[m], 99.5), np.percentile(n[m], 0.5)
        rk = simlib.crossings(t, d[k], 0.0, rising=True)
        rk = rk[rk > t_from]
        slope = np.mean([(np.interp(x + 5e-12, t, d[k])
                          - np.interp(x - 5e-12, t, d[k])) / 10e-12
                         for x in rk]) / 1e9
        # 20-80 % rise of tapKp, single-ended
        lv20 = lo_l + 0.2 * (hi_l - lo_l)
        lv80 = lo_l + 0.8 * (hi_l - lo_l)
        a20 = simlib.crossings(t, p, lv20, True)
        a80 = simlib.crossings(t, p, lv80, True)
        a20 = a20[a20 > t_from]
        rise = np.mean([a80[a80 > x][0] - x for x in a20[:-1]]) * 1e12
        info("tap %d: p %.3f..%.3f V, n %.3f..%.3f V, common mode %.3f V, "
             "swing %.3f V a side; differential slope at the rising "
             "crossing %.2f V/ns; 20-80 %% rise of tap%dp %.0f ps" % (
                 k, lo_l, hi_l, lo_n, hi_n,
                 (hi_l + lo_l + hi_n + lo_n) / 4, (hi_l - lo_l + hi_n - lo_n) / 2,
                 slope, k, rise))
    # tails: DC, first and second harmonic over whole cycles
    tg = np.linspace(t[-1] - MEASURE_CYCLES * per, t[-1], 64 * MEASURE_CYCLES,
                     endpoint=False)
    tails = [("tail1", tail1), ("tail3", tail3)]
    if len(cols) >= 22:  # inner tails of cells 2 and 4 (dummies), for the doubler's choice
        tails += [("tail2 (cell 2, dummy)", cols[20]), ("tail4 (cell 4, dummy)", cols[21])]
    for name, v in tails:
        vg = np.interp(tg, t, v)
        spec = np.fft.rfft(vg) / len(vg) * 2
        info("%s: dc %.3f V, %.0f MHz %.1f mV, %.0f MHz %.1f mV (amplitudes), "
             "min %.3f max %.3f V" % (
                 name, vg.mean(), F_HIGH / 1e6, abs(spec[MEASURE_CYCLES]) * 1e3,
                 2 * F_HIGH / 1e6, abs(spec[2 * MEASURE_CYCLES]) * 1e3,
                 vg.min(), vg.max()))
    info("run time %.0f s at corner %s" % (time.time() - t_start, corner))

    simlib.emit("fastest_ps", fastest, "%.2f")
    simlib.emit("slowest_ps", slowest, "%.2f")
    simlib.emit("overlap_pct", min(overlaps), "%.2f")
    simlib.emit("tap_skew_ps", max(abs(x) for x in skew), "%.3f")
    simlib.emit("tap0_duty_ps", abs(duty_err), "%.3f")


if __name__ == "__main__":
    simlib.main(body)
