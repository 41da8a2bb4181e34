"""Bench `loop`: the whole DLL on transistors, closed, with the logic
co-simulated through d_cosim (Verilator), at one corner.

1. Measures what the run needs of the blocks at this corner: dll_bias's
   V_lo and V_hi, and the line's cell delay against vctrl per band
   (benches/line_delay.cir).
2. Picks the band whose delay at the window's middle is nearest T/8 (a
   bisection over the bands), the vctrl of lock (td = T/8), and the vctrl
   that starts the loop with a +100 ps phase error (span = T/2 + 100 ps:
   feedback late).
3. Runs the whole transistor deck (benches/loop.cir: levels/dll_core.spice
   and the co-simulated logic in manual mode with that band, trim code 16
   and PI code 0) from vctrl held at that start until the logic releases
   hold, and measures the line's span, rising tap 4 less rising tap 0, each
   reference cycle.

Figures (architecture, "Benches and figures", bench loop):
  locked          1 when the last 32 cycles keep the span within T/64 of
                  T/2, drift (mean of the last 16 less the first 16) under
                  2 ps, and vctrl inside the window V_lo..V_hi
  spe_pretrim_ps  static phase error at trim code 16: mean of span - T/2
                  over the last 32 cycles, magnitude
  power_mw        mean supply power of dll_core over the last 32 cycles
                  (the output loads are on their own supply)
and, printed for the record: band, vctrl_lock_v, settle_ns (last time the
phase error left T/64), vlo_v, vhi_v.

The model, which picks the calibrated trim for spe_ps and gives
model_error_pct, is not built yet: those figures are not printed.

Environment: LOOP_FREF (Hz, default 400e6; `make loop FREF=...`),
LOOP_BEHAV (bring-up only: comma-separated leaf blocks to replace by their
behavioural stand-ins in benches/behav/beh_blocks.spice).
"""
import os
import subprocess
import time

import numpy as np

from simlib import (ROOT, Run, SimError, corner, crossings, emit, main,
                    replace_subckts)

FREF = float(os.environ.get("LOOP_FREF", "400e6"))
T = 1.0 / FREF
STEP_PS = 100.0          # the phase step the run starts with (feedback late)
TRIM = 16                # pump trim code: matched up and down
PI_CODE = 0
T_RELEASE = 140e-9       # fixture releases vctrl here: the logic has dropped hold (about 103 ns) and pfd_rst (about 123 ns) at tt
T_RUN = 0.4e-6           # after release: the loop settles in about 50 ns, the corrector (100 ns) in the rest
N_LAST = 32              # cycles judged at the end
_trapezoid = getattr(np, "trapezoid", None) or np.trapz   # numpy 2 and 1


def bias_levels(run):
    v = run.sim("loop_bias.cir", tag="bias")
    for k in ("vlo", "vhi", "vhold"):
        if k not in v:
            raise SimError("loop_bias.cir printed no %s" % k)
    return v["vhold"], v["vlo"], v["vhi"]


def cell_delay(run, band, vctrl):
    """Mean cell delay at (band, vctrl); None where the line does not pass
    edges at this reference (a slow band near V_hi): its measures fail."""
    v = run.sim("line_delay.cir", {"band": band, "vctrl": "%.5f" % vctrl,
                                    "fref": FREF, "ncyc": 12},
                tag="td_b%d_%.3f" % (band, vctrl), may_fail=True)
    if "td_ps" not in v or v["td_ps"] <= 0:
        return None
    return v["td_ps"] * 1e-12


def solve_vctrl(run, band, target, v1, t1, v2, t2, iters=5):
    """vctrl giving a cell delay of `target`, between (v1, t1) and (v2, t2)
    that bracket it, by secant steps on 1/td, which is near linear in vctrl
    for td = d0 + a/(Vx - vctrl)."""
    pts = sorted([(v1, t1), (v2, t2)])
    for _ in range(iters):
        (va, ta), (vb, tb) = pts[0], pts[-1]
        below = [p for p in pts if p[1] <= target]
        above = [p for p in pts if p[1] > target]
        if not below or not above:
            raise SimError("band %d: %.1f ps is not bracketed" % (band, target * 1e12))
        (va, ta), (vb, tb) = below[-1], above[0]
        v = va + (vb - va) * (1 / ta - 1 / target) / (1 / ta - 1 / tb)
        td = cell_delay(run, band, v)
        if td is None:
            raise SimError("band %d: the line passes no edges at vctrl %.3f V"
                           % (band, v))
        if abs(td - target) < 0.3e-12:
            return v
        pts = sorted(pts + [(v, td)])
    return v


def choose_band(run, vlo, vhi):
    """The band whose delay at the window's middle vctrl is nearest T/8,
    by bisection over the bands (delay rises with the band)."""
    target = T / 8
    vmid = 0.5 * (vlo + vhi)
    cache = {}

    def td_mid(b):
        if b not in cache:
            td = cell_delay(run, b, vmid)
            cache[b] = td if td is not None else float("inf")
            print("band %d at %.3f V: %s" % (b, vmid, "%.1f ps" % (td * 1e12)
                                             if td else "no edges passed"), flush=True)
        return cache[b]

    if td_mid(0) >= target:
        band = 0
    elif td_mid(7) < target:
        band = 7
    else:
        lo, hi = 0, 7                      # td(lo) < target <= td(hi)
        while hi - lo > 1:
            m = (lo + hi) // 2
            if td_mid(m) < target:
                lo = m
            else:
                hi = m
        band = min((lo, hi), key=lambda b: abs(np.log(td_mid(b) / target)))
    return band, vmid, td_mid(band)


def bracket(run, band, target, vlo, vhi, vmid, tmid):
    """A second point on the other side of `target` from (vmid, tmid)."""
    for v in ((vhi, 0.5 * (vmid + vhi)) if tmid < target else (vlo,)):
        td = cell_delay(run, band, v)
        if td is not None and (td - target) * (tmid - target) < 0:
            return v, td
    raise SimError("band %d: no vctrl in the window gives %.1f ps"
                   % (band, target * 1e12))


def cfg_sources(band, vdd):
    """PWL sources for the host's register writes (cfg_clk at 200 MHz in
    the deck, rising at k x 5 ns): trim, band, PI code, then control =
    manual mode with hold 0. Each write holds cfg_we, address and data from
    a falling edge of cfg_clk over the next rising one."""
    writes = [(4, TRIM), (3, band), (0, PI_CODE), (1, 0b010)]
    t_first = 22.5e-9        # after the cfg domain's reset release (10 ns)
    names = ["cfg_we"] + ["cfg_a%d" % i for i in range(3)] + \
            ["cfg_d%d" % i for i in range(8)]
    pts = {n: [(0.0, 0)] for n in names}
    for k, (addr, data) in enumerate(writes):
        t = t_first + k * 5e-9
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
                    body.append("%.4gn %g" % (t * 1e9, last * vdd))
                body.append("%.4gn %g" % (t * 1e9 + 0.1 if t else 0.0, v * vdd))
                last = v
        lines.append("V%s %s 0 pwl(%s)" % (n, n, " ".join(body)))
    return "\n".join(lines) + "\n"


def analyse(run, vlo, vhi):
    t, tap0, tap4, vctrl, ivdd, hold, pfd_rst = run.table("loop.dat")
    at = np.searchsorted(t, T_RELEASE)
    if hold[at] > run.vdd / 2 or pfd_rst[at] > run.vdd / 2:
        raise SimError("the logic had not released hold and the PFD's reset "
                       "by %.0f ns (hold %.2f V, pfd_rst %.2f V): manual "
                       "mode not reached" % (T_RELEASE * 1e9, hold[at],
                                             pfd_rst[at]))
    r0 = crossings(t, tap0, 0.0)
    r4 = crossings(t, tap4, 0.0)
    r0 = r0[r0 > T_RELEASE]
    spans = []
    for a in r0:
        nxt = r4[r4 > a]
        if len(nxt):
            spans.append((a, nxt[0] - a))
    if len(spans) < N_LAST + 8:
        raise SimError("only %d reference cycles with both taps" % len(spans))
    ts = np.array([s[0] for s in spans])
    err = np.array([s[1] for s in spans]) - T / 2
    last = err[-N_LAST:]
    drift = abs(last[N_LAST // 2:].mean() - last[:N_LAST // 2].mean())
    t_end0 = ts[-N_LAST]
    sel = t >= t_end0
    vmean = float(np.mean(vctrl[sel]))
    # power over whole reference cycles at the end (trapezoid on the grid)
    tt = t[sel]
    p = -_trapezoid(ivdd[sel], tt) / (tt[-1] - tt[0]) * run.vdd
    out = np.where(np.abs(err) > T / 64)[0]
    settle = (ts[out[-1]] - T_RELEASE) if len(out) else 0.0
    locked = (np.all(np.abs(last) <= T / 64) and drift < 2e-12
              and vlo <= vmean <= vhi)
    return dict(locked=int(locked), spe=abs(last.mean()), drift=drift,
                vctrl=vmean, power=p, settle=settle,
                first_err=err[0], n=len(err))


def body():
    t0 = time.time()
    name, vdd, temp = corner()
    behav = [b for b in os.environ.get("LOOP_BEHAV", "").split(",") if b]
    netlist = None
    if behav:
        sub = os.path.join(os.environ["SIGNOFF_DIR"], "cells_bringup.spice")
        with open(os.environ["SIGNOFF_NETLIST"]) as f:
            text = f.read()
        with open(os.path.join(ROOT, "benches", "behav", "beh_blocks.spice")) as f:
            beh = f.read()
        with open(sub, "w") as f:
            f.write(replace_subckts(text, beh, behav))
        netlist = sub
        print("bring-up: behavioural %s" % ", ".join(behav), flush=True)
    run = Run("loop", netlist=netlist)
    run.kit_cells(["sky130_fd_sc_hd__clkbuf_8"])
    vhold, vlo, vhi = bias_levels(run)
    band, vmid, tmid = choose_band(run, vlo, vhi)
    t_lock, t_pre = T / 8, (T / 2 + STEP_PS * 1e-12) / 4
    v_lock = solve_vctrl(run, band, t_lock, vmid, tmid,
                         *bracket(run, band, t_lock, vlo, vhi, vmid, tmid))
    v_pre = solve_vctrl(run, band, t_pre, vmid, tmid,
                        *bracket(run, band, t_pre, vlo, vhi, vmid, tmid))
    t_prep = time.time() - t0
    # one build at a time: the corners' runs start together (flock waits)
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    if subprocess.run(["flock", os.path.join(ROOT, "build", "cosim.lock"),
                       "make", "-s", "cosim"], cwd=ROOT).returncode:
        raise SimError("make cosim failed: the logic's library is not built")
    run.sim("loop.cir", {
        "fref": FREF, "b0": vdd * (band & 1), "b1": vdd * (band >> 1 & 1),
        "b2": vdd * (band >> 2 & 1), "vpre": "%.5f" % v_pre,
        "trel": T_RELEASE, "tstop": T_RELEASE + T_RUN,
        "tmax": "%.4g" % (T / 100)}, tag="loop",
        extra=cfg_sources(band, vdd))
    r = analyse(run, vlo, vhi)
    emit("locked", r["locked"], "%d")
    emit("spe_pretrim_ps", r["spe"] * 1e12)
    emit("power_mw", r["power"] * 1e3)
    emit("band", band, "%d")
    emit("vctrl_lock_v", v_lock, "%.4f")
    emit("vctrl_end_v", r["vctrl"], "%.4f")
    emit("vlo_v", vlo, "%.4f")
    emit("vhi_v", vhi, "%.4f")
    emit("step_start_ps", r["first_err"] * 1e12, "%.1f")
    emit("settle_ns", r["settle"] * 1e9, "%.1f")
    emit("drift_ps", r["drift"] * 1e12, "%.2f")
    emit("prep_s", t_prep, "%.0f")
    emit("run_s", time.time() - t0, "%.0f")


if __name__ == "__main__":
    main(body)
