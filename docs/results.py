"""Writes the results table of README.md from a signoff run.

    python3 docs/results.py [RUN_FOLDER] [RUN_NAME]

RUN_FOLDER is signoff's output of `signoff run signoff/dll.toml`
(default build/signoff/dll), whose spec/values.csv holds each row's figure
at each corner; RUN_NAME says which run that was, for the table's caption.
The table lists every row of signoff/dll.limits.toml with its limit, the
figure at tt, ss and ff (or the samples' worst), met or not, and whether the
row is on signoff/pending. It replaces what stands between the markers
<!-- results: begin --> and <!-- results: end --> in README.md.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "dll")
    run_name = sys.argv[2] if len(sys.argv) > 2 else "signoff run signoff/dll.toml"
    with open(os.path.join(ROOT, "signoff", "dll.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    values = {}
    path = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(path):
        with open(path) as f:
            for rec in csv.DictReader(f):
                values.setdefault(rec["row"], []).append(rec)
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        pending = {l.split()[0] for l in f if l.strip() and not l.startswith("#")}

    lines = ["Figures from %s; a blank cell was not measured there (the "
             "row's bench is not built, or failed: see `signoff/pending`)."
             % run_name, "",
             "| Row | Limit | tt | ss | ff | Met | Pending |",
             "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name, unit = spec["name"], spec.get("unit", "")
        if "max" in spec and "min" in spec:
            lim = "%g to %g %s" % (spec["min"], spec["max"], unit)
        elif "max" in spec:
            lim = "<= %g %s" % (spec["max"], unit)
        elif "min" in spec:
            lim = ">= %g %s" % (spec["min"], unit)
        else:
            lim = "printed"
        if spec.get("stretch"):
            lim += " (stretch)"
        cells, met = {}, []
        for rec in values.get(name, []):
            corner = rec["where"].split()[0].split("_")[0]
            v = float(rec["value"])
            ok = (("max" not in spec or v <= spec["max"]) and
                  ("min" not in spec or v >= spec["min"]))
            met.append(ok)
            text = "%g" % v
            prev = cells.get(corner)
            cells[corner] = text if prev is None else prev + ", " + text
        corners = spec.get("corners", ["tt", "ss", "ff"])
        row_met = ("yes" if met and all(met) and len(cells) >= len(corners)
                   else ("no" if met else ""))
        if "max" not in spec and "min" not in spec:
            row_met = "-"
        on_pending = "yes" if ("dll:spec:" + name) in pending else ""
        lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
            name, lim, cells.get("tt", ""), cells.get("ss", ""),
            cells.get("ff", ""), row_met, on_pending))
    table = "\n".join(lines)

    readme = os.path.join(ROOT, "README.md")
    with open(readme) as f:
        text = f.read()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme, "w") as f:
        f.write(head + BEGIN + "\n<!-- written by docs/results.py; do not edit by hand -->\n"
                + table + "\n" + END + tail)


if __name__ == "__main__":
    main()
