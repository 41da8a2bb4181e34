"""pump bench (signoff bench `pump`): dll_pump alone over the window.

1. DC (benches/pump.cir): for every trim code 0..31, three copies of the
   pump (idle, up on, down on) swept together over vctrl = 0.45 .. 1.15 V in
   50 mV steps, each with an ideal 10 uA ibias. Iup = I(up copy) less
   I(idle copy), Idn = I(down copy) less I(idle copy), so leakage is taken
   out of both.
     trim_monotonic   1 if Iup rises with every code at every vctrl of the
                      trim window (0.50 .. 1.10 V), else 0 (the row)
     idn_ua           Idn at 0.80 V (code 16's run)
     idn_min_ua, idn_max_ua   Idn over 0.45 .. 1.10 V
     match_pct        largest |Iup(16) / Idn - 1| over 0.50 .. 1.10 V, %
     match_wide_pct   the same over 0.45 .. 1.10 V
     span_lo_pct      Iup(0) / Idn - 1 at 0.80 V, % (target -32)
     span_hi_pct      Iup(31) / Idn - 1 at 0.80 V, % (target +30)
     lsb_pct          (Iup(31) - Iup(0)) / 31 / Idn at 0.80 V, % (target 2)
     lsb_min_pct, lsb_max_pct   smallest and largest single step over every
                      code and every vctrl of the trim window, % of Idn
     buf_offset_mv    largest |vbuf - vctrl| at code 16, idle, 0.50 .. 1.10 V
     buf_offset_end_mv   the same at codes 0 and 31 (idle load 32 uA)
2. Transient on the real filter (benches/pump_tr.cir, dll_pump and
   dll_filter):
     clamp_vdd_minus_v   VDD less the highest vctrl reached with up held on
                      at code 31 from VDD - 0.75 V (the clamp level,
                      comparator overshoot included)
     clamp_hold_mv    how far vctrl moves in the last 10 ns of that run
                      (up still on; the clamp must hold it)
     hold_ns          with hold = 1 from 1.0 V, time until vctrl is within
                      5 mV of vhold = 0.5 V
3. Trim steps (benches/pump_step.cir): up and down held on into vctrl =
   0.80 V, the code stepped 15 -> 16 and 16 -> 15 (the largest group in, the
   rest out, and back):
     trim_settle_ns   the longer time for Iup - Idn to come within 0.5 % of
                      Idn (a quarter LSB) of its final value, which must
                      agree with the DC sweep
Also printed: supply_ua, a third of the three DC copies' supply current at
0.80 V, code 16 (one pump's current, buffer included).
Figures are printed as `name = number`; anything that fails to run exits 1.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

VSTART, VSTOP, VSTEP = 0.45, 1.10, 0.05
TRIM_WINDOW = (0.50 - 1e-6, 1.10 + 1e-6)   # vctrl where trim and match are judged
VMID = 0.80


def bits(code):
    return {"c%d" % i: (code >> i) & 1 for i in range(5)}


def dc_code(run, code):
    """Iup, Idn, leakage and vbuf - vctrl against vctrl at one code."""
    extra = ".dc vvc %.3f %.3f %.3f\n" % (VSTART, VSTOP + 1e-6, VSTEP)
    run.sim("pump.cir", bits(code), tag="pump_dc_%02d" % code, extra=extra)
    v, ia, ib, ic, vbuf, over, isup = run.table("pump_dc.dat")
    os.replace(os.path.join(run.dir, "pump_dc.dat"),
               os.path.join(run.dir, "pump_dc_%02d.dat" % code))
    # i(vm*) flows from vc into the pump's vctrl pin
    idn = ic - ia
    iup = idn - (ib - ia)
    return v, iup, idn, ia, vbuf - v, -isup / 3


def trim_step(run, a, b, vc, ts=5e-9, tstop=100e-9):
    """Iup - Idn (both held on into vc) against time as the code steps a -> b."""
    p = dict(vc=vc, ts=ts)
    p.update({"a%d" % i: (a >> i) & 1 for i in range(5)})
    p.update({"b%d" % i: (b >> i) & 1 for i in range(5)})
    tag = "pump_step_%02d_%02d" % (a, b)
    run.sim("pump_step.cir", p, tag=tag, extra=".tran 10p %.4e 0 50p\n" % tstop)
    t, im, pb = run.table("pump_step.dat")
    os.replace(os.path.join(run.dir, "pump_step.dat"), os.path.join(run.dir, tag + ".dat"))
    return t, -im


def transient(run, tag, code, upon, hon, v0, vh, tstop):
    p = dict(bits(code), upon=upon, hon=hon, v0=v0, vh=vh)
    extra = ".tran 5p %.4e 0 20p\n" % tstop
    run.sim("pump_tr.cir", p, tag=tag, extra=extra)
    t, vc, over = run.table("pump_tr.dat")
    os.replace(os.path.join(run.dir, "pump_tr.dat"),
               os.path.join(run.dir, tag + ".dat"))
    return t, vc, over


def body():
    name, vdd, temp = simlib.corner()
    run = simlib.Run("pump")
    t_start = time.time()

    iup = {}
    idn = vbuf_off = None
    for code in range(32):
        v, iu, idd, leak, off, isup = dc_code(run, code)
        iup[code] = iu
        if code == 16:
            idn, vbuf_off16, isup16 = idd, off, isup
        if code in (0, 31):
            vbuf_off = off if vbuf_off is None else np.maximum(np.abs(vbuf_off), np.abs(off))
    win = (v >= TRIM_WINDOW[0]) & (v <= TRIM_WINDOW[1])
    mid = int(np.argmin(np.abs(v - VMID)))
    if abs(v[mid] - VMID) > 1e-3 or win.sum() < 10:
        raise simlib.SimError("sweep points missing (vctrl grid %s)" % v)

    table = np.array([iup[c] for c in range(32)])          # [code, vctrl]
    steps = np.diff(table, axis=0)[:, win]                  # [31, window]
    monotonic = 1 if np.all(steps > 0) else 0
    ratio = iup[16] / idn
    simlib.emit("trim_monotonic", monotonic, "%d")
    simlib.emit("idn_ua", idn[mid] * 1e6, "%.2f")
    simlib.emit("idn_min_ua", idn.min() * 1e6, "%.2f")
    simlib.emit("idn_max_ua", idn.max() * 1e6, "%.2f")
    simlib.emit("iup16_ua", iup[16][mid] * 1e6, "%.2f")
    simlib.emit("match_pct", np.max(np.abs(ratio[win] - 1)) * 100, "%.2f")
    simlib.emit("match_wide_pct", np.max(np.abs(ratio - 1)) * 100, "%.2f")
    simlib.emit("span_lo_pct", (iup[0][mid] / idn[mid] - 1) * 100, "%.2f")
    simlib.emit("span_hi_pct", (iup[31][mid] / idn[mid] - 1) * 100, "%.2f")
    simlib.emit("lsb_pct", (iup[31][mid] - iup[0][mid]) / 31 / idn[mid] * 100, "%.3f")
    rel = steps / idn[win]
    simlib.emit("lsb_min_pct", rel.min() * 100, "%.3f")
    simlib.emit("lsb_max_pct", rel.max() * 100, "%.3f")
    simlib.emit("buf_offset_mv", np.max(np.abs(vbuf_off16[win])) * 1e3, "%.1f")
    simlib.emit("buf_offset_end_mv", np.max(np.abs(vbuf_off[win])) * 1e3, "%.1f")
    simlib.emit("supply_ua", isup16[mid] * 1e6, "%.1f")
    for k in np.where(~np.all(steps > 0, axis=1))[0]:
        bad = v[win][steps[k] <= 0]
        print("# trim step %d->%d not rising at vctrl %s" % (k, k + 1, bad), flush=True)
    print("# vctrl   Idn(uA)  Iup(0)  Iup(16)  Iup(31)  Iup16/Idn", flush=True)
    for j in range(len(v)):
        print("# %.2f  %7.2f  %7.2f  %7.2f  %7.2f  %.4f" % (
            v[j], idn[j] * 1e6, iup[0][j] * 1e6, iup[16][j] * 1e6,
            iup[31][j] * 1e6, ratio[j]), flush=True)

    # clamp: up held on at code 31 from VDD - 0.75 V, on the real filter
    tstop = 40e-9
    t, vc, over = transient(run, "pump_clamp", 31, 1, 0, vdd - 0.75, 0.5, tstop)
    vmax = vc.max()
    if vmax < vdd - 0.70:
        raise simlib.SimError("clamp run: vctrl did not rise (max %.3f V)" % vmax)
    late = t >= tstop - 10e-9
    simlib.emit("clamp_vdd_minus_v", vdd - vmax, "%.3f")
    simlib.emit("clamp_hold_mv", (vc[late].max() - vc[late].min()) * 1e3, "%.2f")

    # hold: from 1.0 V to vhold = 0.5 V
    t, vc, over = transient(run, "pump_hold", 16, 0, 1, 1.0, 0.5, 40e-9)
    away = np.where(np.abs(vc - 0.5) > 5e-3)[0]
    if len(away) == 0 or away[-1] >= len(t) - 1:
        raise simlib.SimError("hold run: vctrl did not settle to vhold")
    simlib.emit("hold_ns", t[away[-1] + 1] * 1e9, "%.2f")

    # trim steps across the largest group: 15 -> 16 and 16 -> 15, at 0.80 V
    tol = 0.005 * idn[mid]
    worst = 0.0
    for a, b in ((15, 16), (16, 15)):
        t, i = trim_step(run, a, b, VMID)
        final = i[t >= t[-1] - 5e-9].mean()
        dc = iup[b][mid] - idn[mid]
        if abs(final - dc) > 2 * tol:
            raise simlib.SimError("trim step %d->%d: settles at %.2f uA, DC gives %.2f uA" % (
                a, b, final * 1e6, dc * 1e6))
        away = np.where(np.abs(i - final) > tol)[0]
        ts = (t[away[-1] + 1] - 5e-9) if len(away) else 0.0
        if len(away) and away[-1] >= len(t) - 2:
            raise simlib.SimError("trim step %d->%d: not settled in the run" % (a, b))
        print("# trim step %d->%d: %.1f ns to within %.2f uA of %.2f uA" % (
            a, b, ts * 1e9, tol * 1e6, final * 1e6), flush=True)
        worst = max(worst, ts)
    simlib.emit("trim_settle_ns", worst * 1e9, "%.1f")

    print("# pump bench at %s (%.2f V, %g C): %.0f s" % (
        name, vdd, temp, time.time() - t_start), flush=True)


if __name__ == "__main__":
    simlib.main(body)
