"""Writes the results table of README.md from signoff runs.

    python3 doc/results.py NAME=FOLDER [NAME=FOLDER ...]

Each FOLDER is the output of a signoff run (`signoff run` or `signoff sim`
with --out): it holds spec/BENCH/WHERE/command.log, one per run of a bench
at a corner (WHERE is the corner, with a sample or an `at` value after an
underscore). NAME says which run that was. Each row of
signoff/dll.limits.toml takes its figure (BENCH.FIGURE) from the first
folder, in the order given, whose logs print it; the table gives the limit,
the figure at tt, ss and ff (several values where the row runs samples or
`at` values: the worst is judged), met or not, whether the row is on
signoff/pending, and the run. It replaces what stands between the markers
<!-- results: begin --> and <!-- results: end --> in README.md.
"""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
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


def main():
    runs = []
    for arg in sys.argv[1:]:
        name, _, folder = arg.partition("=")
        if not folder:
            sys.exit("usage: doc/results.py NAME=FOLDER [NAME=FOLDER ...]")
        runs.append((name, figures(folder)))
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

    readme = os.path.join(ROOT, "README.md")
    with open(readme) as f:
        text = f.read()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme, "w") as f:
        f.write(head + BEGIN + "\n<!-- written by doc/results.py; do not edit by hand -->\n"
                + table + "\n" + END + tail)


if __name__ == "__main__":
    main()
