import glob
import hashlib
import math
import os
import re
import subprocess
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares

import fit

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL_FILES = (["dll_model_pkg.sv", "dll_fit.sv"]
               + sorted(os.path.basename(f) for f in glob.glob(os.path.join(HERE, "dll_*_model.sv")))
               + ["dll_afe.sv"])
T300 = 1 / 300e6
T400 = 1 / 400e6
TRIM_KEPT = (2, 29)
# the calibration that picks the loop bench's band and trim and the
# corrector's operating point
CALIBRATION = dict(tmax_us=20.0, seed=11, bb_sigma=1.0, win_sigma=1e-3)


class ModelError(RuntimeError):
    pass


# the line and the pump as the model computes them

def cell_delay(p, band, v, period, temp_c=0.0):
    """td (s) of dll_line_model at band, vctrl and reference period."""
    t300 = fit.line_delay(p, band, v, "300")
    t400 = fit.line_delay(p, band, v, "400")
    w = min(max((period - T400) / (T300 - T400), 0.0), 1.0)
    return (t400 + w * (t300 - t400)) * (1 + p["LINE_TC_PER_C"] * temp_c)


def vx(p, band):
    return min(p["LINE_VX_300"] + p["LINE_VXB_300"] * band, p["LINE_VX_400"] + p["LINE_VXB_400"] * band) - 0.02


def lock_vctrl(p, band, fref, target=None):
    """vctrl at which the span 4 td equals target (default T/2), or None
    when no vctrl below the line's limit gives it."""
    period = 1 / fref
    target = period / 2 if target is None else target
    hi = vx(p, band) - 1e-4

    def f(v):
        return 4 * cell_delay(p, band, v, period) - target

    if f(0.0) > 0 or f(hi) < 0:
        return None
    return brentq(f, 0.0, hi, xtol=1e-7)


def lock_points(p, fref):
    """(band, vctrl) of every band whose lock point at fref lies inside the
    window V_lo to V_hi."""
    out = []
    for band in range(8):
        v = lock_vctrl(p, band, fref)
        if v is not None and p["BIAS_V_LO"] <= v <= p["BIAS_V_HI"]:
            out.append((band, v))
    return out


def loop_gain(p, band, v, fref, current=None):
    """Correction per period of a span error, g = K I S / C, with S the
    span's slope at v and I the larger of the down current and the up
    current at the highest trim code the logic keeps (or `current`)."""
    period = 1 / fref
    dv = 1e-4
    slope = 4 * (cell_delay(p, band, v + dv, period) - cell_delay(p, band, v - dv, period)) / (2 * dv)
    if current is None:
        current = max(fit.up_current(p, TRIM_KEPT[1], v), fit.down_current(p, v))
    return p["PUMP_K"] * current * slope / p["FILTER_C"]


def bandwidth(g, fref):
    """Loop bandwidth (Hz) of a loop that takes out g of the error a period."""
    return g * fref / (2 * math.pi)


def bandwidth_sweep(p, frefs):
    """Largest bandwidth over every band's lock points at frefs, and where."""
    best = (0.0, None, None, None)
    for fref in frefs:
        for band, v in lock_points(p, fref):
            bw = bandwidth(loop_gain(p, band, v, fref), fref)
            if bw > best[0]:
                best = (bw, fref, band, v)
    if best[1] is None:
        raise ModelError("no band has a lock point inside the window at any reference")
    return best


# simulation

class Model:
    """A compiled model: the package written from p, the bench and step tops."""

    def __init__(self, p, workdir=None, origin="model/loop.py"):
        self.p = p
        self.dir = os.path.abspath(workdir or tempfile.mkdtemp(prefix="dll_model_"))
        os.makedirs(self.dir, exist_ok=True)
        svh = os.path.join(self.dir, "fit.svh")
        fit.write_svh(p, svh, origin)
        self.key = hashlib.sha1(open(svh, "rb").read()).hexdigest()[:8]
        self.vvp = {}

    def compile(self, top):
        if top in self.vvp:
            return self.vvp[top]
        out = os.path.join(self.dir, "%s_%s.vvp" % (top, self.key))
        files = [os.path.join(HERE, f) for f in MODEL_FILES] + [os.path.join(HERE, top + ".sv")]
        if top == "dll_bench":
            files += sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
        cmd = ["iverilog", "-g2012", "-I", self.dir, '-DDLL_FIT="fit.svh"', "-o", out] + files
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(out):
            raise ModelError("iverilog failed: %s" % (r.stdout + r.stderr)[-2000:])
        self.vvp[top] = out
        return out

    def simulate(self, top, args, timeout=600):
        vvp = self.compile(top)
        cmd = ["vvp", "-n", vvp] + ["+%s=%s" % (k, v) for k, v in args.items()]
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=self.dir)
        text = r.stdout + r.stderr
        errors = [l for l in text.splitlines() if l.startswith("ERROR") or "error" in l.lower()
                  and not l.startswith(("model:", "step:"))]
        if r.returncode != 0 or errors:
            raise ModelError("vvp %s failed: %s" % (top, "; ".join(errors[:5]) or text[-2000:]))
        return text

    def case(self, **args):
        """One run of the logic around the model (plusargs of
        model/dll_bench.sv). Returns the end line's values, with the lines
        of lock losses and failures."""
        text = self.simulate("dll_bench", args)
        end = [l for l in text.splitlines() if l.startswith("model: end ")]
        if len(end) != 1:
            raise ModelError("model bench printed no end line: %s" % text[-2000:])
        out = parse_values(end[0][len("model: end "):])
        if out.get("asserts", 1) != 0:
            lines = [l for l in text.splitlines() if "assertion" in l]
            raise ModelError("model bench assertions failed: %s" % "; ".join(lines[:5]))
        out["lol_lines"] = [l for l in text.splitlines() if l.startswith("model: lol ")]
        return out


def parse_values(text):
    out = {}
    for key, val in re.findall(r"(\w+)=(\S+)", text):
        try:
            out[key] = float(val) if re.search(r"[.eE]", val) else int(val)
        except ValueError:
            raise ModelError("unreadable value %s=%s" % (key, val)) from None
    return out


def parse_step(text):
    """Arrays from the "step:" lines: time (s), span error (s) and detector
    error (s), each from the step on."""
    rows = []
    base = None
    for line in text.splitlines():
        if line.startswith("step: base"):
            base = float(line.split()[2]) * 1e-12
        elif line.startswith("step:"):
            rows.append([float(x) for x in line.split()[1:4]])
    if base is None or len(rows) < 4:
        raise ModelError("step run printed no base or too few periods")
    rows = np.array(rows) * 1e-12
    return rows[:, 0], rows[:, 1], rows[:, 2]


def parse_spans(text):
    """Span errors (s) from the "span:" lines, indexed from the span that
    starts on the stepped reference pulse."""
    rows = [line.split()[1:3] for line in text.splitlines() if line.startswith("span:")]
    if len(rows) < 4:
        raise ModelError("step run printed too few spans")
    index = [int(r[0]) for r in rows]
    if index != list(range(len(rows))):
        raise ModelError("step run's spans are not consecutive")
    return np.array([float(r[1]) for r in rows]) * 1e-12


def calibrate(params, fref, model=None, **case):
    """The model from reset at fref: the band and trim code its calibration
    ends on and the locked vctrl."""
    model = model or Model(params)
    r = model.case(fref=fref, **case)
    if r["locked"] != 1:
        raise ModelError("the model did not lock at %.0f MHz: %s" % (fref / 1e6, r))
    return {"band": r["band"], "trim": r["trim"], "vctrl": r["vctrl"], "lock_us": r["lock_us"]}


def phase_step(params, band, trim, fref, step_ps, duration_s, model=None, settle_s=2e-6):
    """The model's response to a step of the reference's phase, started in
    lock at band and trim: time after the step (s), the span tap 0 to tap 4
    less its value before the step (s), and the detector's input error (s),
    one value a period."""
    model = model or Model(params)
    v = lock_vctrl(params, band, fref)
    if v is None:
        raise ModelError("band %d has no lock point at %.0f MHz" % (band, fref / 1e6))
    text = model.simulate("dll_step", {"fref": fref, "band": band, "trim": trim, "vstart": "%.5f" % v,
                                       "step": step_ps, "duration_us": duration_s * 1e6,
                                       "settle_us": settle_s * 1e6})
    return parse_step(text)


def step_spans(params, band, trim, fref, step_ps, periods, model=None, settle_s=2e-6):
    """The model's span errors (span less its mean before the step, s), one
    a reference pulse from the stepped pulse on, started in lock at band
    and trim."""
    model = model or Model(params)
    v = lock_vctrl(params, band, fref)
    if v is None:
        raise ModelError("band %d has no lock point at %.0f MHz" % (band, fref / 1e6))
    text = model.simulate("dll_step", {"fref": fref, "band": band, "trim": trim, "vstart": "%.5f" % v,
                                       "step": step_ps, "duration_us": (periods + 2) / fref * 1e6,
                                       "settle_us": settle_s * 1e6})
    spans = parse_spans(text)
    if len(spans) < periods:
        raise ModelError("step run printed %d spans, %d asked" % (len(spans), periods))
    return spans[:periods]


def decay_per_period(err, periods=16):
    """Fraction g of the span error taken out each period, from a fit of
    err = A (1 - g)^n + B over `periods` periods from the largest error.
    B takes the corrector's slow move of the lock point after the step."""
    err = np.asarray(err, dtype=float)
    first = int(np.argmax(np.abs(err)))
    if err[first] == 0:
        raise ModelError("no error after the step")
    y = err[first:first + periods] / abs(err[first])
    if len(y) < periods:
        raise ModelError("too few periods after the step to fit a decay")
    n = np.arange(len(y), dtype=float)

    def resid(x):
        return x[0] * (1 - x[1]) ** n + x[2] - y

    sol = least_squares(resid, [1.0, 0.1, 0.0], bounds=([-np.inf, 1e-4, -np.inf], [np.inf, 0.999, np.inf]))
    if not sol.success:
        raise ModelError("decay fit did not converge")
    return float(sol.x[1])
