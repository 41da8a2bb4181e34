"""Doubler bench: dll_refrx, dll_line and dll_doubler at a fixed vctrl."""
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
# the corrector's rest runs (line deck, loop off) and the doubler run's
# settling before its window, ns, set from the corrector's time constant at
# ss (56 to 66 ns at 400 MHz, 110 to 150 ns at 300 MHz)
REST_NS = {400e6: 320, 300e6: 360}
REST_RUNS = {400e6: 2, 300e6: 1}
REST_NEAR = 0.1e-3  # V of x: no second run where the first's fitted rest lies this close
SETTLE_NS = {400e6: 150.0, 300e6: 150.0}
SETTLED_PS = 0.2   # largest move of tap 0's duty over the measured window
# window samplers' offset, as in the line bench
SAMPLER_OFFSET_LO = 0.043
SAMPLER_OFFSET_HI = 0.027
KIT_CELL = "sky130_fd_sc_hd__clkbuf_8"
DCC = simlib.DCC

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


def adjacent(run, fref, vdd, band, vctrl, state):
    """One doubler run from the corrector's state; returns the figure, tap 0's
    move over the window and the corrector's last state."""
    t2 = 0.5 / fref
    settle = SETTLE_NS[fref]
    # whole reference cycles, so that a run from this one's end starts the
    # reference in phase
    tstop = settle + np.ceil((NPER + 3) / 2) * 2 * t2 * 1e9
    tag = "dbl_%dM" % (fref / 1e6)
    run.sim("doubler.cir", dict(fref=fref, duty=DUTY, band=band,
                                vctrl="%.5f" % vctrl, tstop="%.10gn" % tstop,
                                tkeep="%.10gn" % (tstop - settle + 2),
                                stp="%gp" % STEP_PS),
            tag=tag, extra=simlib.ic_lines(state))
    last = simlib.raw_state(run, "dbl_state.raw", tstop * 1e-9)
    cols = run.table("doubler.txt")
    if len(cols) != 10:
        raise simlib.SimError("doubler.txt has %d columns, not 10" % len(cols))
    t, clk, d0, d4, tail1, tail3, xoff, idbl, refc, fbc = cols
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

    # converter A from tap 0 falling, B from tap 4 rising, as the PFD sees them
    delay_a = simlib.edge_delays(t, d0, refc, vdd / 2, False, 1 / fref, settle * 1e-9)
    delay_b = simlib.edge_delays(t, d4, fbc, vdd / 2, True, 1 / fref, settle * 1e-9)
    if min(len(delay_a), len(delay_b)) < 2 * 16:
        raise simlib.SimError("converters A and B have %d and %d edges in the "
                              "measured window" % (len(delay_a), len(delay_b)))
    spe = high.mean() + delay_a.mean() - delay_b.mean()
    m = t > settle * 1e-9
    info("%.0f MHz: band %d, vctrl %.4f V, clk2x periods %.2f to %.2f ps, "
         "adjacent difference %.3f ps; tap 0 high time - T/2 %.2f ps (moved "
         "%.2f ps over the window); x - xr %.2f mV; tail1 %.3f V, tail3 "
         "%.3f V mean; doubler %.3f mA" % (
             fref / 1e6, band, vctrl, per.min() * 1e12, per.max() * 1e12,
             adj * 1e12, high.mean() * 1e12, move, xoff[m].mean() * 1e3,
             tail1[m].mean(), tail3[m].mean(), -idbl[m].mean() * 1e3))
    info("%.0f MHz: converter A %.2f ps, B %.2f ps; tap 0 high time - T/2 + A - B "
         "%.2f ps" % (fref / 1e6, delay_a.mean() * 1e12, delay_b.mean() * 1e12,
                      spe * 1e12))
    return adj, spe, move, last


def settled(run, fref, vdd, band, vctrl, state):
    """adjacent() until tap 0 has settled: a run that has not starts once
    more from its own last state, so a poor start costs a run, not a figure."""
    for attempt in range(2):
        adj, spe, move, last = adjacent(run, fref, vdd, band, vctrl, state)
        if abs(move) <= SETTLED_PS:
            return adj, spe, last
        info("%.0f MHz: tap 0's duty moved %.2f ps over the window; run again "
             "from the corrector's last state" % (fref / 1e6, move))
        state = last
    raise simlib.SimError("the corrector had not settled at %.0f MHz: tap 0's "
                          "duty moved %.2f ps over the window" % (fref / 1e6, move))


def body():
    corner, vdd, _temp = simlib.corner()
    if corner not in BAND:
        raise simlib.SimError("no band table for corner %s" % corner)
    seed = simlib.seed()
    run = simlib.Run("doubler")
    run.kit_cells([KIT_CELL])
    if seed is not None:
        head = open(os.environ["SIGNOFF_HEADER"]).read()
        if not (re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", head, re.M)
                and re.search(r"^\.option\s+seed\s*=\s*%d\b" % seed, head, re.M)):
            raise simlib.SimError("sample %d: the corner header does not switch "
                                  "mismatch on with that seed" % seed)
    t_start = time.time()
    b = run.sim("line_bias.cir", tag="bias")
    for k in ("vlo", "vhi"):
        if k not in b:
            raise simlib.SimError("line_bias.cir printed no %s" % k)
    v_lo = b["vlo"] + SAMPLER_OFFSET_LO
    v_hi = b["vhi"] - SAMPLER_OFFSET_HI
    worst = []
    untrimmed = []
    shift = 0.0
    state = None
    for fref in (400e6, 300e6):
        t0 = time.time()
        band, vctrl, td = solve(run, corner, fref, v_lo, v_hi, shift)
        info("%.0f MHz: cell delay %.2f ps at vctrl %.4f V in band %d (T/8 %.2f ps), "
             "solved in %.0f s" % (fref / 1e6, td * 1e12, vctrl, band,
                                   0.125e12 / fref, time.time() - t0))
        if corner in VC0:
            shift = vctrl - VC0[corner][fref]

        # the corrector's rest: from power-on at 400 MHz; at 300 MHz from
        # the 400 MHz rest, its offset from xr scaled by the period
        t0 = time.time()
        if state is not None:
            xr = state[DCC + ".xr"]
            state = simlib.shifted_state(
                state, DCC, xr + (state[DCC + ".x"] - xr) * 400e6 / fref)
        state, notes = simlib.corrector_rest(run, fref, band, vctrl, state=state,
                                             first_ns=REST_NS[fref],
                                             runs=REST_RUNS[fref], near=REST_NEAR,
                                             duty=DUTY, step=STEP_PS * 1e-12)
        for line in notes:
            info("corrector's free run " + line)
        info("%.0f MHz: rest found in %.0f s" % (fref / 1e6, time.time() - t0))

        t0 = time.time()
        adj, spe, state = settled(run, fref, vdd, band, vctrl, state)
        untrimmed.append(spe)
        worst.append(adj)
        info("%.0f MHz: doubler run %.0f s" % (fref / 1e6, time.time() - t0))
    info("corner %s, seed %s, run time %.0f s" % (corner, seed, time.time() - t_start))
    simlib.emit("adj_period_ps", max(worst) * 1e12, "%.3f")
    # signed, so that the row's statistic sees its mean: the frequency with
    # the larger magnitude
    simlib.emit("spe_untrimmed_ps", max(untrimmed, key=abs) * 1e12, "%.3f")


if __name__ == "__main__":
    simlib.main(body)
