"""dll_bias's window, clamp and pump bias at the corner, for the block benches."""
import simlib

# three sigma of the window samplers' offset, V, the worst over the corners
# and crossings (sampler bench, 20 samples): the samplers can let vctrl pass
# V_lo and V_hi by this much
SAMPLER_OFFSET_LO = 0.045
SAMPLER_OFFSET_HI = 0.032

NAMES = ("vlo", "vhi", "vhold", "vclamp", "vhm", "ib_ua")


def window(run):
    """dll_bias's outputs at the corner: V_lo, V_hi, V_hold, the clamp level,
    V_hm (V) and the pump's bias current (uA)."""
    vals = run.sim("pump_bias.cir", tag="pump_bias")
    missing = [n for n in NAMES if n not in vals]
    if missing:
        raise simlib.SimError("pump_bias.cir printed no %s" % ", ".join(missing))
    w = {n: vals[n] for n in NAMES}
    if not w["vhold"] < w["vlo"] < w["vhm"] < w["vhi"] < w["vclamp"]:
        raise simlib.SimError("thresholds out of order: %s" % ", ".join(
            "%s %.4f" % (n, w[n]) for n in NAMES[:5]))
    return w


def points(w):
    """V_lo, mid-window and V_hi."""
    return (w["vlo"], 0.5 * (w["vlo"] + w["vhi"]), w["vhi"])
