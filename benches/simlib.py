"""Runs the project's plain ngspice decks inside a signoff command bench."""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

# Lines of ngspice's output that void a run.
_FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|no such vector|"
    r"measure .* failed|meas(ure)? .*: failed|"
    r"cannot open shared library|failed to load", re.I)
_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


class SimError(RuntimeError):
    pass


def corner():
    """The corner's name, supply and temperature, from signoff's environment."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as exc:
        raise SimError("not started by signoff: %s is not set" % exc) from None


def seed():
    """The run's mismatch seed, or None for a nominal run."""
    s = os.environ.get("SIGNOFF_SEED", "")
    return int(s) if s.strip() else None


class Run:
    """One sub-folder of SIGNOFF_DIR in which decks are simulated. A deck
    includes by fixed names what Run lays out there: header.spice (the
    corner, SIGNOFF_HEADER), cells.spice (the leaf blocks, SIGNOFF_NETLIST),
    params.spice (written by Run.sim), and the folders levels/ and benches/.
    A failed simulation raises SimError, so the bench exits non-zero."""

    def __init__(self, name, netlist=None):
        """netlist: a file to use as cells.spice in place of SIGNOFF_NETLIST
        (the bring-up bench writes one with behavioural stand-ins)."""
        for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(var):
                raise SimError("not started by signoff: %s is not set" % var)
        self.dir = os.path.join(os.environ["SIGNOFF_DIR"], name)
        os.makedirs(self.dir, exist_ok=True)
        links = {
            "header.spice": os.environ["SIGNOFF_HEADER"],
            "cells.spice": netlist or os.environ["SIGNOFF_NETLIST"],
            "levels": os.path.join(ROOT, "levels"),
            "benches": os.path.join(ROOT, "benches"),
            "rtl": os.path.join(ROOT, "rtl"),
            "cosim": os.path.join(ROOT, "build", "cosim"),
        }
        for link, target in links.items():
            path = os.path.join(self.dir, link)
            if os.path.islink(path) or os.path.exists(path):
                os.remove(path)
            os.symlink(os.path.abspath(target), path)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    def sim(self, deck, params=None, tag=None, timeout=3600, extra="",
            may_fail=False):
        """Simulates benches/DECK (a file name under benches/) with .param
        lines from `params` (and raw lines `extra`, written after them).
        Returns the `name = number` values it printed.  With may_fail, a
        failed measure is left out of the values instead of voiding the run
        (the caller must then check for it).  Data written by the
        deck's wrdata lines stay in the run folder (see `table`)."""
        tag = tag or os.path.splitext(os.path.basename(deck))[0]
        with open(os.path.join(self.dir, "params.spice"), "w") as f:
            f.write("* written by benches/simlib.py for run %s\n" % tag)
            for k, v in (params or {}).items():
                f.write(".param %s=%s\n" % (k, v))
            f.write(extra)
        src = os.path.join(ROOT, "benches", deck)
        log = os.path.join(self.dir, tag + ".log")
        try:
            p = subprocess.run(["ngspice", "-b", src], cwd=self.dir,
                               capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError("%s: ngspice ran past %d s" % (tag, timeout)) from None
        out = p.stdout + p.stderr
        with open(log, "w") as f:
            f.write(out)
        bad = [l for l in out.splitlines() if _FATAL.search(l)
               and "warning" not in l.lower()
               and not (may_fail and re.search(r"meas|out of interval", l, re.I))]
        if p.returncode != 0 or bad:
            raise SimError("%s: ngspice failed (exit %d): %s; see %s" % (
                tag, p.returncode, "; ".join(bad[:3]) or "no message", log))
        vals = {}
        for line in out.splitlines():
            m = _MEAS.match(line)
            if m:
                try:
                    vals[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    pass
        return vals

    def kit_cells(self, names):
        """Writes kitcells.spice in the run folder with the kit's standard
        cells `names` (bench loads such as the output clock buffers), taken
        from the kit's own netlist."""
        src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                           "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")
        with open(src) as f:
            text = f.read()
        out = []
        for name in names:
            m = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text,
                          re.M | re.S | re.I)
            if not m:
                raise SimError("kit cell %s not found in %s" % (name, src))
            out.append(m.group(0))
        with open(os.path.join(self.dir, "kitcells.spice"), "w") as f:
            f.write("* kit cells for the bench's loads, from %s\n" % src)
            f.write("\n".join(out) + "\n")

    def table(self, name):
        """Columns of a wrdata file as arrays: time, then each vector.
        wrdata writes x, y pairs, so every other column is time again."""
        path = os.path.join(self.dir, name)
        if not os.path.exists(path):
            raise SimError("%s was not written" % path)
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0:
            raise SimError("%s is empty" % path)
        cols = [data[:, 0]] + [data[:, i] for i in range(1, data.shape[1], 2)]
        return cols


def crossings(t, v, level, rising=True):
    """Times where v crosses `level` in the given direction, interpolated."""
    t = np.asarray(t)
    v = np.asarray(v) - level
    if rising:
        idx = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def emit(name, value, fmt="%.6g"):
    """Prints one figure for signoff; a figure that is not a finite number is
    an error, never a zero."""
    if value is None or not np.isfinite(value):
        raise SimError("figure %s has no value (%r)" % (name, value))
    print(("%s = " + fmt) % (name, value), flush=True)


def main(body):
    """Runs a bench's body; any failure prints its reason and exits 1."""
    try:
        body()
    except SimError as exc:
        print("bench failed: %s" % exc, file=sys.stderr, flush=True)
        sys.exit(1)


def replace_subckts(netlist_text, replacement_text, names):
    """The netlist with the .subckt definitions of `names` taken out and the
    same-named ones of replacement_text put in (bring-up only)."""
    names = {n.lower() for n in names}

    def split(text):
        keep, blocks, cur = [], {}, None
        for line in text.splitlines():
            low = line.strip().lower()
            if low.startswith(".subckt"):
                cur = low.split()[1]
                blocks[cur] = [line]
            elif cur is not None:
                blocks[cur].append(line)
                if low.startswith(".ends"):
                    cur = None
            else:
                keep.append(line)
        return keep, blocks

    keep, blocks = split(netlist_text)
    rkeep, rblocks = split(replacement_text)
    missing = names - set(rblocks)
    if missing:
        raise SimError("no behavioural stand-in for %s" % ", ".join(sorted(missing)))
    out = keep + rkeep
    for name, lines in blocks.items():
        if name not in names:
            out += lines
    for name in names:
        out += rblocks[name]
    return "\n".join(out) + "\n"


def cell_delay(run, band, vctrl, fref, ncyc=12, tag=None):
    """Mean cell delay of cells 1 to 4 (s) at band and vctrl from
    benches/line_delay.cir, or None where the line passes no edges at this
    reference (a slow band near V_hi: the deck's measures fail)."""
    v = run.sim("line_delay.cir", {"band": band, "vctrl": "%.5f" % vctrl,
                                    "fref": fref, "ncyc": ncyc},
                tag=tag or "td_b%d_%.4f_%dM" % (band, vctrl, fref / 1e6),
                may_fail=True)
    if "td_ps" not in v or not v["td_ps"] > 0:
        return None
    return v["td_ps"] * 1e-12


def solve_vctrl(delay, target, points=(), tol=0.3e-12, iters=5, start=None,
                window=None, bracket=None):
    """vctrl at which delay(vctrl) = target, by steps on 1/td, which is near
    linear in vctrl for td = d0 + a / (Vx - vctrl). Returns (vctrl, td).

    delay: a function of vctrl giving td in s, or None where no edge passes.
    With start = (vctrl, slope of 1/td in 1/(s V)) the solve steps from that
    one point, then by secant, inside window = (lo, hi) when given. Without
    a start, or where those steps do not reach tol, it needs points that
    bracket the target: `points` ((vctrl, td) pairs already measured), with
    those of bracket() added when it is given. Fails when the points do not
    bracket the target, when a step passes no edges, or when the delay does
    not rise with vctrl between the bracketing points."""
    pts = [p for p in points if p[1] is not None]
    if start is not None:
        v, slope = start
        tried = []
        for _ in range(iters):
            if window is not None and not window[0] < v < window[1]:
                break
            td = delay(v)
            if td is None:
                break
            tried.append((v, td))
            if abs(td - target) < tol:
                return v, td
            if len(tried) > 1:
                (v1, t1), (v2, t2) = tried[-2:]
                if abs(v2 - v1) > 1e-6 and t1 != t2 and (1 / t2 - 1 / t1) / (v2 - v1) < 0:
                    slope = (1 / t2 - 1 / t1) / (v2 - v1)
            v = v + (1 / target - 1 / td) / slope
        pts += tried
    if bracket is not None:
        pts += [p for p in bracket() if p[1] is not None]
    n0 = len(pts)
    for _ in range(iters + 1):
        below = sorted(p for p in pts if p[1] <= target)
        above = sorted(p for p in pts if p[1] > target)
        if not below or not above:
            raise SimError("%.1f ps is not bracketed by %s" % (
                target * 1e12, ", ".join("%.4f V: %.1f ps" % (v, t * 1e12)
                                         for v, t in sorted(pts))))
        (v1, t1), (v2, t2) = below[-1], above[0]
        if not v2 > v1:
            raise SimError("cell delay does not rise with vctrl between "
                           "%.4f and %.4f V" % (v1, v2))
        best = min(pts, key=lambda p: abs(p[1] - target))
        if abs(best[1] - target) < tol or len(pts) > n0 + iters - 1:
            return best
        v = v1 + (v2 - v1) * (1 / t1 - 1 / target) / (1 / t1 - 1 / t2)
        td = delay(v)
        if td is None:
            raise SimError("the line passes no edges at vctrl %.4f V" % v)
        pts.append((v, td))
    return min(pts, key=lambda p: abs(p[1] - target))


def high_times(t, d0, period, after=0.0):
    """Tap 0's high time less T/2 for each rising differential crossing of
    d0 (tap0p - tap0n) after `after`, to the next falling crossing."""
    r = crossings(t, d0, 0.0, rising=True)
    f = crossings(t, d0, 0.0, rising=False)
    out = []
    for a in r[r > after]:
        nxt = f[f > a]
        if len(nxt):
            out.append(nxt[0] - a - period / 2)
    return np.array(out)


def edge_delays(t, d, out, level, rising, period, after=0.0):
    """Delay from each differential crossing of d through zero (rising or
    falling) after `after` to the next rising crossing of out through
    `level`, for crossings whose output edge lies within the run. A delay
    of a period or more means a lost edge and fails."""
    src = crossings(t, d, 0.0, rising=rising)
    dst = crossings(t, out, level, rising=True)
    delays = []
    for a in src[src > after]:
        nxt = dst[dst > a]
        if not len(nxt):
            break
        delays.append(nxt[0] - a)
    delays = np.array(delays)
    if len(delays) and delays.max() >= period:
        raise SimError("an output edge came %.0f ps after its input crossing, "
                       "over a period" % (delays.max() * 1e12))
    return delays


def subckt_nodes(path, name):
    """Internal nodes of subcircuit `name` in the netlist at `path` (ports
    and ground left out), lower case."""
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % re.escape(name), text,
                  re.M | re.S | re.I)
    if not m:
        raise SimError("subcircuit %s not found in %s" % (name, path))
    ports = {p.lower() for p in m.group(1).split() if "=" not in p}
    nodes = set()
    two = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4,
           "e": 4, "g": 4, "s": 4, "q": 3}
    for line in m.group(2).splitlines():
        tok = line.split("$")[0].split()
        if not tok or tok[0][0] in "*.":
            continue
        kind = tok[0][0].lower()
        if kind == "x":
            args = [t for t in tok[1:] if "=" not in t][:-1]
        elif kind in two:
            args = tok[1:1 + two[kind]]
        else:
            raise SimError("%s: device %s of an unknown kind" % (name, tok[0]))
        nodes.update(a.lower() for a in args)
    return sorted(nodes - ports - {"0", "gnd"})


def state_lines(instance, nodes):
    """Control lines for a deck's params: the deck echoes `state NODE VALUE`
    for each node of `instance` (a hierarchical name) at its last point."""
    return ".control\nset keep = ( %s )\n.endc\n" % " ".join(
        "%s.%s" % (instance, n) for n in nodes)


def read_state(run, tag):
    """Node voltages a deck echoed as `state NODE VALUE` into its log."""
    out = {}
    with open(os.path.join(run.dir, tag + ".log")) as f:
        for line in f:
            m = re.match(r"^state\s+(\S+)\s+([-+0-9.eE]+)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    if not out:
        raise SimError("%s echoed no node state" % tag)
    return out



def read_raw(run, raw):
    """Every vector of an ASCII raw file in the run folder, as (kind,
    values) by name."""
    path = os.path.join(run.dir, raw)
    if not os.path.exists(path):
        raise SimError("%s was not written" % path)
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise SimError("%s is not an ASCII raw file" % path) from None
    names = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        parts = l.split()
        if len(parts) < 3:
            raise SimError("%s: a variable line reads %r" % (path, l))
        names.append((parts[1], parts[2]))
    vals = [l.split()[-1] for l in lines[ival + 1:] if l.strip()]
    if npts < 1 or len(vals) != npts * nvar:
        raise SimError("%s: %d values for %d points of %d variables" % (
            path, len(vals), npts, nvar))
    try:
        data = np.array(vals, dtype=float).reshape(npts, nvar)
    except ValueError:
        raise SimError("%s holds a value that is not a number" % path) from None
    return {name: (kind, data[:, i]) for i, (name, kind) in enumerate(names)}


# nets that a deck drives itself or that differ between decks: never
# carried from one run into another
STATE_SKIP = ("xloop.", "en", "vloop", "vctrl", "vdd", "vddd", "vddp", "vddl",
              "b0", "b1", "b2", "ref_in", "refs", "por", "pors")


def raw_state(run, raw, t_end=None):
    """Every node voltage at the last point of an ASCII raw file (node:
    voltage), less STATE_SKIP and the simulator's internal nodes. With
    t_end, that point must lie at t_end."""
    vecs = read_raw(run, raw)
    if t_end is not None:
        # the deck's control section passes times to tran at six digits
        if "time" not in vecs or abs(vecs["time"][1][-1] - t_end) > 1e-11:
            raise SimError("%s does not end at %.4g s" % (raw, t_end))
    out = {}
    for name, (kind, v) in vecs.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        node = node.lower()
        if (kind != "voltage" or "#" in node or node in ("time", "0")
                or node in STATE_SKIP or node.startswith("xloop.")):
            continue
        out[node] = float(v[-1])
    if len(out) < 10:
        raise SimError("%s holds only %d node voltages" % (raw, len(out)))
    return out


def cycle_means(t, v, period, t_from):
    """Means of v over each whole period from t_from to the end of t, by
    the trapezoid rule with v interpolated at the period's ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    n = int(np.floor((t[-1] - t_from) / period + 1e-6))
    out = []
    for k in range(n):
        a = t_from + k * period
        b = a + period
        inside = (t > a) & (t < b)
        if inside.sum() < 1:
            raise SimError("no samples in the cycle from %.3f ns" % (a * 1e9))
        tm = np.r_[a, t[inside], b]
        vm = np.r_[np.interp(a, t, v), v[inside], np.interp(b, t, v)]
        out.append(np.sum((vm[1:] + vm[:-1]) / 2 * np.diff(tm)) / period)
    return np.array(out)


def relaxed(t, x, period, t_from, reach=2.0):
    """The value that x relaxes to, and the slowest time constant of the
    fit (None where none is used), from x's cycle means after t_from. A
    second-order recurrence m(k+1) = a1 m(k) + a2 m(k-1) + b is fitted to
    them (the corrector's integrator behind its detector's lag, which rings
    at some corners), and its fixed point b / (1 - a1 - a2) is the rest.
    Where that fit is not stable a first-order one, m(k+1) = a m(k) + b, is
    used, and where neither is, the last mean. The rest is taken no further
    from the last mean than `reach` times the means' range."""
    m = cycle_means(t, x, period, t_from)
    if len(m) < 8:
        raise SimError("%d cycles to fit the corrector's relaxation, 8 needed"
                       % len(m))
    span = m.max() - m.min()
    rest, root = float(m[-1]), None
    a = np.c_[m[1:-1], m[:-2], np.ones(len(m) - 2)]
    (a1, a2, b), *_ = np.linalg.lstsq(a, m[2:], rcond=None)
    roots = np.abs(np.roots([1.0, -a1, -a2]))
    if roots.max() < 1 and abs(1 - a1 - a2) > 1e-9:
        rest, root = b / (1 - a1 - a2), roots.max()
    else:
        a1, b = np.polyfit(m[:-1], m[1:], 1)
        if 0 < a1 < 1:
            rest, root = b / (1 - a1), a1
    rest = float(np.clip(rest, m[-1] - reach * span, m[-1] + reach * span))
    tau = None if root is None or root <= 0 else -period / np.log(root)
    return rest, tau


def step_windows(t, d0, d4, period, start, cycles, skip):
    """Tap 0's high time less T/2 and the span tap 0 to tap 4 (rising
    differential crossings) in three windows of `cycles` from `start`, the
    first `skip` of each window left out. Each is the median over its
    window's cycles: at a step of T/100 one edge in a few tens lands up to
    6 ps off (at T/300 none does), and the median keeps it out."""
    r0 = crossings(t, d0, 0.0, rising=True)
    f0 = crossings(t, d0, 0.0, rising=False)
    r4 = crossings(t, d4, 0.0, rising=True)
    out = []
    for w in range(3):
        a = start + (w * cycles + skip) * period
        b = start + (w + 1) * cycles * period
        high, span = [], []
        for x in r0[(r0 >= a) & (r0 < b - period / 2)]:
            fall = f0[f0 > x]
            rise4 = r4[r4 > x]
            if len(fall) and len(rise4):
                high.append(fall[0] - x - period / 2)
                span.append(rise4[0] - x)
        if len(high) < cycles - skip - 1:
            raise SimError("window %d from %.1f ns holds %d cycles of tap 0 and "
                           "tap 4, %d expected" % (w + 1, a * 1e9, len(high),
                                                  cycles - skip - 1))
        out.append((np.median(high), np.median(span)))
    return out


def step_slopes(windows, dv):
    """Slopes of tap 0's high time and of the span against vctrl (s/V) from
    the three windows of step_windows at vctrl v1, v1 + dv, v1: the middle
    window less the mean of the outer two, which cancels a linear drift."""
    (h1, s1), (h2, s2), (h3, s3) = windows
    return (h2 - (h1 + h3) / 2) / dv, (s2 - (s1 + s3) / 2) / dv


def shifted_state(state, instance, x_new):
    """A corrector's state (node: voltage) with its integrator x moved to
    x_new, and the amplifier's output o with it (the running integrator's
    switch joins them)."""
    x = "%s.x" % instance
    o = "%s.o" % instance
    if x not in state or o not in state:
        raise SimError("the state holds no %s or %s" % (x, o))
    out = dict(state)
    shift = x_new - state[x]
    out[x] += shift
    out[o] += shift
    return out


def ic_lines(state):
    """.ic lines for a state (node: voltage)."""
    return "".join(".ic v(%s)=%.9g\n" % (n, v) for n, v in sorted(state.items()))


DCC = "xline.xdcc"


def corrector_rest(run, fref, band, vctrl, state=None, first_ns=320,
                   more_ns=160, near=0.2e-3, runs=3, duty=0.45, step=None,
                   tag="rest"):
    """The line's duty corrector run free in benches/line_lock.cir (loop off,
    vctrl fixed), from power-on or from `state` (every node), until the rest
    fitted to the second half of a run (see relaxed) lies within `near` of
    its last cycle's x, at most `runs` runs. Each further run, more_ns long,
    starts where the one before ended, with x moved to the rest fitted
    there. `step` is the largest time step (T/100 without it): the rest
    moves with it, so it should be the step of the deck that the state
    starts. Returns the last state with x at the fitted rest, and a line
    for each run."""
    period = 1 / fref
    notes = []
    for k in range(runs):
        n = int(round((first_ns if k == 0 else more_ns) * 1e-9 / period))
        params = dict(fref=fref, duty=duty, band=band, vc0="%.5f" % vctrl,
                      loop=0, tstop="%.10g" % (n * period),
                      tkeep="%.10g" % ((n - n // 2) * period),
                      steps="%.6g" % (period / step if step else 100))
        if state is None:
            params.update(por=1, tpor="2n")
            extra = ""
        else:
            extra = ic_lines(state)
        name = "%s_%dM_%d" % (tag, fref / 1e6, k + 1)
        run.sim("line_lock.cir", params, tag=name, extra=extra)
        last = raw_state(run, "line_state.raw", n * period)
        cols = run.table("line_lock.txt")
        t, dx = cols[0], cols[17] - cols[18]
        rest, tau = relaxed(t, dx, period, t[0])
        end = cycle_means(t, dx, period, t[-1] - period)[-1]
        notes.append("%s: %d ns from %s, x - xr %.2f mV at the end, rest %.2f "
                     "mV%s" % (name, n * period * 1e9,
                               "power-on" if state is None else "the last state",
                               end * 1e3, rest * 1e3,
                               " (time constant %.0f ns)" % (tau * 1e9) if tau else ""))
        # x at the run's end is a point of its ripple, so it moves by the
        # rest less the last cycle's mean
        state = shifted_state(last, DCC, last[DCC + ".x"] + rest - end)
        if abs(rest - end) <= near:
            return state, notes
    if runs > 1:
        notes.append("the fitted rest still lay more than %.2f mV from the "
                     "last run's end after %d runs" % (near * 1e3, runs))
    return state, notes
