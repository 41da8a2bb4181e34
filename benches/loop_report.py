"""`make loop`'s verdict: the loop bench's figures from a run folder as a table; exit 0 only on lock."""
import glob
import os
import re
import sys

SHOWN = [("locked", "locked (1 when the last 32 cycles keep the span within T/64 of T/2)"),
         ("spe_ps", "static phase error at the calibrated trim, ps"),
         ("spe_pretrim_ps", "static phase error at trim 16, ps"),
         ("pretrim_drift_ps", "drift over the 32 cycles at trim 16, ps"),
         ("drift_ps", "drift over the 32 cycles before the step, ps"),
         ("span_pp_ps", "span's peak-to-peak over the 64 cycles before the step, ps"),
         ("acquire_ns", "acquisition from V_hold after release, ns"),
         ("model_error_pct", "model against transistors on the phase step, %"),
         ("power_mw", "dll_core's power, mW"),
         ("band", "band"),
         ("trim", "trim code written"),
         ("run_s", "run time, s")]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    logs = glob.glob(os.path.join(folder, "spec", "loop", "*", "command.log"))
    if len(logs) != 1:
        raise ValueError("%d loop bench logs under %s, one expected" % (len(logs), folder))
    out = {}
    with open(logs[0]) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out, logs[0]


def report(folder):
    try:
        vals, log = figures(folder)
    except (OSError, ValueError) as exc:
        print("make loop: %s" % exc, file=sys.stderr)
        return 2
    if "locked" not in vals:
        print("make loop: the loop bench printed no figures (see %s)" % log, file=sys.stderr)
        return 2
    width = max(len(text) for _, text in SHOWN)
    for key, text in SHOWN:
        if key in vals:
            print("%-*s  %g" % (width, text, vals[key]))
    if vals["locked"] != 1:
        print("make loop: the loop did not lock (see %s)" % log, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(report(sys.argv[1]))
