#!/usr/bin/env python3
"""Runs the logic bench: lint of rtl/, then tb/tb_dll_ctrl.sv under Verilator
with assertions and line coverage. From the project's root:

    python3 tb/run.py

Prints, as `name = number` lines:
    failures              failed checks of the bench, plus 1 if lint fails
    out_of_range_flagged  1 if the out-of-range reference ended flagged as
                          failed (printed by the bench's case for it)
    line_coverage_pct     lines of rtl/*.sv run by the bench, percent
Failed checks are a measured figure: `failures` > 0 fails the row
logic_failures (max 0), and `out_of_range_flagged` = 0 the row
logic_out_of_range, when signoff judges them. So a bench that ran to its end
prints every figure and exits 0 even when checks failed (a non-zero exit
would void the run, and signoff would see no value instead of a failed row);
the last line on standard error then names the count. Exits 1 when anything
could not run (a build error, a crash or the bench's time-out, a missing
figure or coverage): a check that cannot run never passes.
Work files go to $SIGNOFF_DIR/logic/ when signoff starts it, else to
build/tb/ (ignored by git); the folder is emptied first.
"""
import collections
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# signoff's run folder when signoff starts the bench, else build/tb
WORK = os.path.join(os.environ["SIGNOFF_DIR"], "logic") if os.environ.get("SIGNOFF_DIR") \
    else os.path.join(ROOT, "build", "tb")
RTL = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
             if f.endswith(".sv"))
TB = os.path.join(ROOT, "tb", "tb_dll_ctrl.sv")


def fail(msg):
    print("bench failed: %s" % msg, file=sys.stderr, flush=True)
    sys.exit(1)


def run(cmd, cwd, timeout):
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        fail("%s ran past %d s" % (cmd[0], timeout))


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    failures = 0

    # lint: every warning of -Wall on the synthesisable logic counts
    lint = run(["verilator", "--lint-only", "-Wall", "--top-module",
                "dll_ctrl_cosim"] + RTL, WORK, 300)
    if lint.returncode != 0:
        print(lint.stderr, file=sys.stderr)
        print("FAIL: lint of rtl/ (verilator -Wall)")
        failures += 1

    build = run(["verilator", "--binary", "--timing", "--assert",
                 "--coverage-line", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY",
                 "--top-module", "tb_dll_ctrl", "-Mdir", "obj", "-o", "tb",
                 TB] + RTL, WORK, 1200)
    with open(os.path.join(WORK, "build.log"), "w") as f:
        f.write(build.stdout + build.stderr)
    if build.returncode != 0:
        fail("the bench did not build; see %s/build.log" % WORK)

    sim = run([os.path.join(WORK, "obj", "tb")], WORK, 1200)
    with open(os.path.join(WORK, "tb.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    for line in sim.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line)
    vals = {}
    for line in sim.stdout.splitlines():
        m = re.match(r"^([a-z_]+) = (-?[0-9]+)$", line.strip())
        if m:
            vals[m.group(1)] = int(m.group(2))
    if "failures" not in vals:
        fail("the bench printed no failures figure (exit %d); see %s/tb.log"
             % (sim.returncode, WORK))
    failures += vals["failures"]
    # the bench ends by $finish however many checks failed; a non-zero exit
    # is its time-out ($fatal) or a crash: the run did not complete
    if sim.returncode != 0:
        fail("the bench exited %d (time-out or crash) with %d failed checks; see %s/tb.log"
             % (sim.returncode, vals["failures"], WORK))

    if "out_of_range_flagged" not in vals:
        fail("the bench printed no out_of_range_flagged figure; see %s/tb.log" % WORK)
    print("checks = %d" % vals.get("checks", 0))
    print("out_of_range_flagged = %d" % vals["out_of_range_flagged"])

    # line coverage of rtl/ only (the bench writes it when it ends by $finish)
    if not os.path.exists(os.path.join(WORK, "coverage.dat")):
        fail("the bench wrote no coverage (%d failed checks)" % failures)
    cov = run(["verilator_coverage", "--write-info", "coverage.info",
               "coverage.dat"], WORK, 300)
    info = os.path.join(WORK, "coverage.info")
    if cov.returncode != 0 or not os.path.exists(info):
        print("failures = %d" % failures)
        fail("no coverage: %s" % cov.stderr.strip())
    total = collections.Counter()
    hit = collections.Counter()
    src = None
    with open(info) as f:
        for line in f:
            line = line.strip()
            if line.startswith("SF:"):
                src = os.path.realpath(line[3:])
            elif line.startswith("DA:") and src in map(os.path.realpath, RTL):
                count = int(line[3:].split(",")[1])
                total[src] += 1
                hit[src] += count > 0
    if not total:
        fail("the coverage file names no rtl/ line")
    for src in sorted(total):
        print("coverage %-28s %3d of %3d lines" % (
            os.path.relpath(src, ROOT), hit[src], total[src]))

    print("failures = %d" % failures)
    print("line_coverage_pct = %.1f" % (100.0 * sum(hit.values()) / sum(total.values())))
    sys.stdout.flush()
    if failures:
        # measured, not voided: the figure fails row logic_failures
        print("logic bench: %d failed checks (FAIL lines above; row logic_failures "
              "is max 0)" % failures, file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
