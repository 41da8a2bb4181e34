import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sim  # noqa: E402


def read_svh(path):
    p = {}
    for line in open(path):
        m = re.match(r"\s*localparam real (\w+) = (\S+);", line)
        if m:
            p[m.group(1)] = float(m.group(2))
    return p


def main(corner="tt", fref=300e6, out=None):
    """Lock transient of the logic and the model from reset at fref, with the
    parameters of model/fits/CORNER.svh, as doc/notes/model_lock_CORNER.png."""
    p = read_svh(os.path.join(HERE, "fits", corner + ".svh"))
    out = out or os.path.join(os.path.dirname(HERE), "doc", "notes", "model_lock_%s.png" % corner)
    model = sim.Model(p, origin="model/fits/%s.svh" % corner)
    trace = os.path.join(model.dir, "trace.txt")
    r = model.case(fref=fref, tmax_us=8.0, hold_us=2.0, seed=1, bb_sigma=1.0, win_sigma=1e-3,
                   trace=trace)
    rows = [l.split() for l in open(trace) if "x" not in l.split()[2:7]]
    d = np.array(rows, dtype=float)
    t = d[:, 0] * 1e-6
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(t, d[:, 1], lw=0.8)
    for name, key in (("V_lo", "BIAS_V_LO"), ("V_hi", "BIAS_V_HI")):
        ax[0].axhline(p[key], color="grey", lw=0.6, ls="--")
        ax[0].text(t[-1], p[key], " " + name, va="center", fontsize=7)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].step(t, d[:, 2], where="post", lw=0.8)
    ax[1].set_ylabel("band")
    ax[2].step(t, d[:, 3], where="post", lw=0.8, label="trim")
    ax[2].step(t, 16 + 8 * d[:, 5], where="post", lw=0.8, label="lock (24 when set)")
    ax[2].set_ylabel("code")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(fontsize=7, loc="lower right")
    fig.suptitle("model, %s, %.0f MHz from reset: lock at %.2f us (band %d, trim %d)" % (
        corner, fref / 1e6, r["lock_us"], r["band"], r["trim"]), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:2])
