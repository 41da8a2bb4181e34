"""Bench `dcc`: the duty-cycle corrector through a reference outage."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simlib  # noqa: E402
from loop import fitted_model  # noqa: E402
import sim  # noqa: E402

FREF = 400e6
T_POR = 20e-9            # the power-on pulse of benches/dcc.cir
T = 1.0 / FREF
T_OFF = 900e-9           # the corrector settles within 0.5 ps from mid-range in about 6 time constants (ss)
OUTAGE = 100e-9
WATCH = 300e-9
BEFORE_CYCLES = 16


def excursion(starts, highs, t_event, t_from):
    """Largest |high time - its mean over the BEFORE_CYCLES cycles that
    start before t_event| over the cycles that start within WATCH of t_from,
    with its sign, and that mean."""
    starts, highs = np.asarray(starts), np.asarray(highs)
    before = highs[starts < t_event][-BEFORE_CYCLES:]
    after = highs[(starts >= t_from) & (starts < t_from + WATCH)]
    if len(before) < BEFORE_CYCLES or len(after) < 0.8 * WATCH / T:
        raise simlib.SimError("%d cycles before and %d after the event at %.1f ns"
                              % (len(before), len(after), t_event * 1e9))
    dev = after - before.mean()
    return dev[np.argmax(np.abs(dev))], before.mean()


def high_times(t, d0):
    """Rising crossings of tap 0 and its high time less T/2 from each."""
    h = simlib.high_times(t, d0, T)
    if not len(h):
        raise simlib.SimError("tap 0 has no edges")
    return simlib.crossings(t, d0, 0.0)[:len(h)], h


def settle_time(starts, highs, t_from, t_to, tol=1e-12):
    """Time from t_from after which tap 0's high time stays within tol of
    its mean over the 16 cycles before t_to."""
    final = highs[starts < t_to][-16:].mean()
    sel = (starts > t_from) & (starts < t_to)
    out = np.where(sel & (np.abs(highs - final) > tol))[0]
    return (starts[out[-1] + 1] - t_from) if len(out) else 0.0


def body():
    t_start = time.time()
    name, vdd, temp = simlib.corner()
    run = simlib.Run("dcc")
    params, origin, model = fitted_model(name, run)
    band = sim.calibrate(params, FREF, model=model, **sim.CALIBRATION)["band"]
    vlock = sim.lock_vctrl(params, band, FREF)
    if vlock is None:
        raise simlib.SimError("the model's line has no lock point in band %d" % band)
    tstop = T_OFF + OUTAGE + WATCH + 4 * T
    run.sim("dcc.cir", {"fref": FREF, "band": band, "vlock": "%.5f" % vlock,
                        "toff": "%.6g" % T_OFF, "tstop": "%.6g" % tstop})
    cols = run.table("dcc.txt")
    if len(cols) != 4:
        raise simlib.SimError("dcc.txt holds %d columns, 4 expected" % len(cols))
    t, d0, x, go = cols
    starts, highs = high_times(t, d0)
    frozen = simlib.crossings(t, go, vdd / 2, rising=False)
    frozen = frozen[frozen > T_OFF]
    resumed = simlib.crossings(t, go, vdd / 2)
    resumed = resumed[resumed > T_OFF + OUTAGE]
    if not len(frozen) or not len(resumed):
        raise simlib.SimError("the corrector did not freeze and resume around the outage")
    # the line's first pulses after the reference returns carry its own
    # memory of the long level, while the corrector is still frozen; the
    # corrector's part is judged from its resumption on
    out, base = excursion(starts, highs, T_OFF, resumed[0])
    line_out, _ = excursion(starts, highs, T_OFF, T_OFF + OUTAGE)
    for k in range(0, len(starts), 16):
        i = np.searchsorted(t, starts[k])
        print("# %7.1f ns  tap 0 high %+8.2f ps  x - xr %+.4f V" % (starts[k] * 1e9, highs[k] * 1e12, x[i]),
              flush=True)
    simlib.emit("outage_ps", abs(out) * 1e12, "%.2f")
    simlib.emit("outage_signed_ps", out * 1e12, "%.2f")
    simlib.emit("tap0_before_outage_ps", base * 1e12, "%.2f")
    simlib.emit("outage_from_restore_ps", line_out * 1e12, "%.2f")
    simlib.emit("power_on_settle_ns", settle_time(starts, highs, T_POR, T_OFF) * 1e9, "%.1f")
    simlib.emit("freeze_ns", (frozen[0] - T_OFF) * 1e9, "%.2f")
    simlib.emit("resume_ns", (resumed[0] - T_OFF - OUTAGE) * 1e9, "%.2f")
    simlib.emit("band", band, "%d")
    simlib.emit("vctrl_v", vlock, "%.4f")
    simlib.emit("run_s", time.time() - t_start, "%.0f")


if __name__ == "__main__":
    simlib.main(body)
