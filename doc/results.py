"""Usage: python3 doc/results.py NAME=FOLDER [NAME=FOLDER ...]

FOLDER is the output folder of a signoff run; each row takes its figure from
the first folder whose logs print it, and the run-time table comes from the
first folder.
"""
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
TBEGIN, TEND = "<!-- run times: begin -->", "<!-- run times: end -->"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


def figures(folder):
    """{(bench, figure): {corner: [values]}} from a run folder's logs."""
    out = {}
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        return out
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for where in sorted(os.listdir(bdir)):
            log = os.path.join(bdir, where, "command.log")
            if not os.path.exists(log):
                continue
            corner = where.split("_")[0]
            with open(log, errors="replace") as f:
                for line in f:
                    m = FIG.match(line.strip())
                    if m:
                        out.setdefault((bench, m.group(1)), {}).setdefault(
                            corner, []).append(float(m.group(2)))
    return out


def run_minutes(folder):
    """{bench or fault: (runs, minutes)}: each run's wall time, from its
    command script's time to the newest file in its folder."""
    out = {}
    pattern = [os.path.join(folder, "spec", "*", "*", "command.log.cmd"),
               os.path.join(folder, "faults", "*", "run", "spec", "*", "*", "command.log.cmd")]
    for cmd in sorted(p for pat in pattern for p in glob.glob(pat)):
        run = os.path.dirname(cmd)
        newest = os.path.getmtime(cmd)
        for root, _, files in os.walk(run):
            for f in files:
                path = os.path.join(root, f)
                if not os.path.islink(path) and os.path.exists(path):
                    newest = max(newest, os.path.getmtime(path))
        rel = os.path.relpath(run, folder).split(os.sep)
        key = ("fault: " + rel[1].replace("_", " ")) if rel[0] == "faults" else rel[1]
        n, m = out.get(key, (0, 0.0))
        out[key] = (n + 1, m + (newest - os.path.getmtime(cmd)) / 60)
    return out


def replace(text, begin, end, body):
    if begin not in text or end not in text:
        sys.exit("README.md has no %s markers" % begin)
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n<!-- written by doc/results.py; do not edit by hand -->\n" + body + "\n" + end + tail


def main():
    runs, folders = [], []
    for arg in sys.argv[1:]:
        name, _, folder = arg.partition("=")
        if not folder:
            sys.exit("usage: doc/results.py NAME=FOLDER [NAME=FOLDER ...]")
        runs.append((name, figures(folder)))
        folders.append((name, folder))
    with open(os.path.join(ROOT, "signoff", "dll.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        pending = {l.split()[0] for l in f if l.strip() and not l.startswith("#")}

    lines = ["| Row | Limit | tt | ss | ff | Met | Pending | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name, unit = spec["name"], spec.get("unit", "")
        bench, fig = spec["figure"].split(".", 1)
        if "max" in spec:
            lim = "<= %g %s" % (spec["max"], unit)
        elif "min" in spec:
            lim = ">= %g %s" % (spec["min"], unit)
        else:
            lim = "printed"
        if spec.get("stretch"):
            lim += " (stretch)"
        corners = spec.get("corners", ["tt", "ss", "ff"])
        got, run_name = {}, ""
        for rname, figs in runs:
            vals = {c: v for c, v in figs.get((bench, fig), {}).items() if c in corners}
            if vals:
                got, run_name = vals, rname
                break
        oks = []
        cells = {}
        for c, vs in got.items():
            for v in vs:
                oks.append(("max" not in spec or v <= spec["max"]) and
                           ("min" not in spec or v >= spec["min"]))
            cells[c] = ", ".join("%g" % v for v in vs) if len(vs) <= 4 else \
                "%d values, worst %g" % (len(vs), (max(vs) if "max" in spec else min(vs)))
        if "max" not in spec and "min" not in spec:
            met = "-"
        elif not oks:
            met = ""
        elif all(oks) and all(c in cells for c in corners):
            met = "yes"
        elif not all(oks):
            met = "no"
        else:
            met = "yes, where run"
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
            name, lim, cells.get("tt", "-" if "tt" not in corners else ""),
            cells.get("ss", "-" if "ss" not in corners else ""),
            cells.get("ff", "-" if "ff" not in corners else ""), met,
            "yes" if ("dll:spec:" + name) in pending else "", run_name))
    table = "\n".join(lines)

    name, folder = folders[0]
    times = run_minutes(folder)
    tlines = ["| Bench or fault | Runs | Minutes |", "|---|---|---|"]
    for key in sorted(times, key=lambda k: (k.startswith("fault"), k)):
        n, m = times[key]
        tlines.append("| %s | %d | %.1f |" % (key, n, m))
    tlines.append("| all (%s) | %d | %.1f |" % (name, sum(n for n, _ in times.values()),
                                              sum(m for _, m in times.values())))

    readme = os.path.join(ROOT, "README.md")
    with open(readme) as f:
        text = f.read()
    text = replace(text, BEGIN, END, table)
    text = replace(text, TBEGIN, TEND, "\n".join(tlines))
    with open(readme, "w") as f:
        f.write(text)

if __name__ == "__main__":
    main()
