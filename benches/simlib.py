"""Runs the project's plain ngspice decks inside a signoff command bench.

A bench script is started by `signoff` with SIGNOFF_HEADER (the corner's
models, temperature and `vdd` parameter), SIGNOFF_NETLIST (the leaf blocks
listed in the bench's `cell`) and SIGNOFF_DIR (the run's folder) set.  Each
deck under benches/ is a plain ngspice deck that includes, by these fixed
names, files that `Run` lays out in its own sub-folder of SIGNOFF_DIR:

    .include header.spice      the corner (a link to SIGNOFF_HEADER)
    .include cells.spice       the leaf blocks (a link to SIGNOFF_NETLIST)
    .include params.spice      the run's .param lines, written by Run.sim
    .include levels/dll_line.spice   the levels above the leaves
    .include benches/behav/X.spice   bench-only behavioural models

Figures are printed as `name = number` lines on standard output, which is
what signoff reads.  Anything that goes wrong raises SimError, and the
script exits non-zero: a check that cannot run never passes.
"""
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


# the corrector's integrating node less its reference xr when settled, V,
# by reference frequency: doubler bench at ss without mismatch (x_settled,
# commit 760d7d5). It only starts the corrector in the doubler and pi decks,
# so a stale value costs settling time, not a figure.
DCC_REST = {400e6: -0.028, 300e6: -0.030}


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
    """One sub-folder of SIGNOFF_DIR in which decks are simulated."""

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
