"""Doubler bench (signoff bench `doubler`).

dll_refrx, the line (levels/dll_line.spice) and dll_doubler on transistors,
dll_bias's currents, ref_in at 45 % duty. There is no loop: vctrl is solved
with the line delay deck so that the mean cell delay of cells 1 to 4 is
T/8, in the band that the band search takes at the corner, and held there
by a source. The solve steps from the corner's nominal solution (VC0), at
300 MHz moved by the sample's offset found at 400 MHz.
The corrector's integrator is held for HOLD_NS while the line starts,
then runs free to the sample's own rest: at 400 MHz from its rest at the
corner (simlib.DCC_REST), at 300 MHz with every node of the corrector where
the sample's 400 MHz run left it. A run whose tap 0 still moves over the
window is run once more from its own last state. The doubler drives one
sky130_fd_sc_hd__clkbuf_8 and 50 fF.

    adj_period_ps  largest |P(k+1) - P(k)| over 64 periods P of clk2x after
                   SETTLE_NS, the worse of 300 and 400 MHz

Under mismatch (SIGNOFF_SEED set) the corner header switches the kit's
mismatch on with that seed; the bench checks that it does.
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402

DUTY = 0.45
NPER = 64
# largest time step, ps: T2x/100 at 400 MHz costs 1.7 times as much for the
# same figures within 0.25 ps; 33 ps (T2x/50 at 300 MHz) moved one by 0.6 ps
STEP_PS = 25.0
# hold and settling, ns: at 400 MHz the integrator is held at its rest at
# the corner (simlib.DCC_REST); at 300 MHz every node of the corrector starts
# where the sample's 400 MHz run ended, the integrator moved by DCC_REST's
# difference
HOLD_NS = {400e6: 50.0, 300e6: 100.0}
SETTLE_NS = {400e6: 400.0, 300e6: 200.0}
SETTLED_PS = 2.0   # largest move of tap 0's duty over the measured window
# window samplers' offset, as in the line bench
SAMPLER_OFFSET_LO = 0.043
SAMPLER_OFFSET_HI = 0.027
KIT_CELL = "sky130_fd_sc_hd__clkbuf_8"

# band that the band search ends in (lowest band holding T/8 in the lower
# three quarters of its window; line bench band table at the corner)
BAND = {"tt": {400e6: 1, 300e6: 3},
        "ss": {400e6: 0, 300e6: 2},
        "ff": {400e6: 4, 300e6: 7}}

# nominal solution and slope d(1/td)/dvctrl, 1/(s V), at the corner (line
# delay deck without mismatch, doubler bench at ss, commit 760d7d5); they
# only start the solve, which brackets the target from the window's ends
# when these steps do not reach it
VC0 = {"ss": {400e6: 0.9890, 300e6: 0.9747}}
SLOPE = {"ss": {400e6: -6.91e9, 300e6: -5.06e9}}


def info(text):
    print("info: " + text, flush=True)


def kit_cells(run):
    root = os.environ.get("PDK_ROOT", "")
    lib = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice")
    if not os.path.exists(lib):
        raise simlib.SimError("kit cell library not found: %s" % lib)
    text = open(lib).read()
    m = re.search(r"^\.subckt %s .*?^\.ends" % KIT_CELL, text, re.M | re.S)
    if not m:
        raise simlib.SimError("%s not in %s" % (KIT_CELL, lib))
    with open(os.path.join(run.dir, "kitcells.spice"), "w") as f:
        f.write("* %s, from %s\n%s\n" % (KIT_CELL, lib, m.group(0)))


def solve(run, corner, fref, v_lo, v_hi, shift=0.0):
    """Band and vctrl at which the mean cell delay is T/8. shift moves the
    start from the corner's nominal solution (a sample's offset found at
    the other frequency)."""
    band = BAND[corner][fref]
    target = 0.125 / fref
    delay = lambda v: simlib.cell_delay(run, band, v, fref)  # noqa: E731

    def bracket():
        points = [(v_lo, delay(v_lo))]
        v = v_hi
        for _ in range(4):
            td = delay(v)
            points.append((v, td))
            if td is not None and td > target:
                break
            v = v + 0.03 if td is not None else v - 0.5 * (v - v_lo)
        return points

    start = None
    if corner in VC0:
        start = (VC0[corner][fref] + shift, SLOPE[corner][fref])
    vctrl, td = simlib.solve_vctrl(delay, target, start=start, window=(v_lo, v_hi),
                                   bracket=bracket, iters=4)
    return band, vctrl, td


def adjacent(run, fref, vdd, band, vctrl, dx0, preset, nodes):
    """One doubler run; returns the figure, the integrator's mean offset over
    the window, tap 0's move over the window and the corrector's last state."""
    t2 = 0.5 / fref
    settle = SETTLE_NS[fref]
    tstop = settle + (NPER + 3) * t2 * 1e9
    tag = "dbl_%dM" % (fref / 1e6)
    extra = simlib.state_lines("xline.xdcc", nodes)
    extra += "".join(".ic v(%s)=%.9g\n" % (n, v) for n, v in sorted(preset.items()))
    run.sim("doubler.cir", dict(fref=fref, duty=DUTY, band=band,
                                vctrl="%.5f" % vctrl, dx0="%.6f" % dx0,
                                thold="%gn" % HOLD_NS[fref], tstop="%gn" % tstop,
                                tkeep="%gn" % (tstop - settle + 2),
                                stp="%gp" % STEP_PS),
            tag=tag, extra=extra)
    state = simlib.read_state(run, tag)
    cols = run.table("doubler.txt")
    if len(cols) != 8:
        raise simlib.SimError("doubler.txt has %d columns, not 8" % len(cols))
    t, clk, d0, d4, tail1, tail3, xoff, idbl = cols
    r = simlib.crossings(t, clk, vdd / 2, rising=True)
    r = r[r > settle * 1e-9]
    if len(r) < NPER + 1:
        raise simlib.SimError("clk2x: %d rising edges after %.0f ns at %.0f MHz, "
                              "need %d" % (len(r), settle, fref / 1e6, NPER + 1))
    per = np.diff(r[:NPER + 1])
    if np.any(abs(per - t2) > 0.25 * t2):
        raise simlib.SimError("clk2x periods %.1f to %.1f ps at %.0f MHz: not a "
                              "2x clock" % (per.min() * 1e12, per.max() * 1e12,
                                            fref / 1e6))
    adj = np.max(abs(np.diff(per)))
    high = simlib.high_times(t, d0, 1 / fref, settle * 1e-9)
    if len(high) < 2 * 16:
        raise simlib.SimError("tap 0 has %d cycles in the measured window"
                              % len(high))
    move = (high[-16:].mean() - high[:16].mean()) * 1e12
    m = t > settle * 1e-9
    info("%.0f MHz: band %d, vctrl %.4f V, clk2x periods %.2f to %.2f ps, "
         "adjacent difference %.3f ps; tap 0 high time - T/2 %.2f ps (moved "
         "%.2f ps over the window); x_settled %.4f V; tail1 %.3f V, tail3 "
         "%.3f V mean; doubler %.3f mA" % (
             fref / 1e6, band, vctrl, per.min() * 1e12, per.max() * 1e12,
             adj * 1e12, high.mean() * 1e12, move, xoff[m].mean(),
             tail1[m].mean(), tail3[m].mean(), -idbl[m].mean() * 1e3))
    return adj, xoff[m].mean(), move, state


def settled(run, fref, vdd, band, vctrl, dx0, preset, nodes):
    """adjacent() until tap 0 has settled: a run that has not starts once
    more from its own last state, so a poor start costs a run, not a figure."""
    for attempt in range(2):
        adj, x_settled, move, state = adjacent(run, fref, vdd, band, vctrl, dx0,
                                               preset, nodes)
        if abs(move) <= SETTLED_PS:
            return adj, state
        info("%.0f MHz: tap 0's duty moved %.2f ps over the window; run again "
             "from the corrector's last state" % (fref / 1e6, move))
        preset = state
        dx0 = state["xline.xdcc.x"] - state["xline.xdcc.xr"]
    raise simlib.SimError("the corrector had not settled at %.0f MHz: tap 0's "
                          "duty moved %.2f ps over the window" % (fref / 1e6, move))


def body():
    corner, vdd, _temp = simlib.corner()
    if corner not in BAND:
        raise simlib.SimError("no band table for corner %s" % corner)
    seed = simlib.seed()
    run = simlib.Run("doubler")
    kit_cells(run)
    if seed is not None:
        head = open(os.environ["SIGNOFF_HEADER"]).read()
        if not (re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", head, re.M)
                and re.search(r"^\.option\s+seed\s*=\s*%d\b" % seed, head, re.M)):
            raise simlib.SimError("sample %d: the corner header does not switch "
                                  "mismatch on with that seed" % seed)
    nodes = simlib.subckt_nodes(os.environ["SIGNOFF_NETLIST"], "dll_dcc")
    for n in ("x", "xr"):
        if n not in nodes:
            raise simlib.SimError("dll_dcc has no node %s" % n)
    t_start = time.time()
    b = run.sim("line_bias.cir", tag="bias")
    for k in ("vlo", "vhi"):
        if k not in b:
            raise simlib.SimError("line_bias.cir printed no %s" % k)
    v_lo = b["vlo"] + SAMPLER_OFFSET_LO
    v_hi = b["vhi"] - SAMPLER_OFFSET_HI
    worst = []
    shift = 0.0
    dx0 = simlib.DCC_REST[400e6]
    preset = {}
    for fref in (400e6, 300e6):
        t_solve = time.time()
        band, vctrl, td = solve(run, corner, fref, v_lo, v_hi, shift)
        info("%.0f MHz: cell delay %.2f ps at vctrl %.4f V in band %d (T/8 %.2f ps), "
             "solved in %.0f s" % (fref / 1e6, td * 1e12, vctrl, band,
                                   0.125e12 / fref, time.time() - t_solve))
        t_run = time.time()
        adj, state = settled(run, fref, vdd, band, vctrl, dx0, preset, nodes)
        worst.append(adj)
        if corner in VC0:
            shift = vctrl - VC0[corner][fref]
        move = simlib.DCC_REST[300e6] - simlib.DCC_REST[400e6]
        preset = dict(state)
        preset["xline.xdcc.x"] += move
        dx0 = preset["xline.xdcc.x"] - preset["xline.xdcc.xr"]
        info("%.0f MHz: doubler run %.0f s" % (fref / 1e6, time.time() - t_run))
    info("corner %s, seed %s, run time %.0f s" % (corner, seed, time.time() - t_start))
    simlib.emit("adj_period_ps", max(worst) * 1e12, "%.3f")


if __name__ == "__main__":
    simlib.main(body)
