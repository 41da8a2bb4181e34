#!/usr/bin/env python3
"""Logic bench: lint of rtl/, the testbench closed around the loop model at
each corner, and the reset test.

Prints failures, out_of_range_flagged and line_coverage_pct as the rows
logic_failures, logic_out_of_range and logic_coverage read them. Failed
checks are a measured figure, so a bench that ran to its end exits 0 and
prints them; anything that could not run (a missing tool or fit, a build
error, a crash, a time-out, a missing figure) exits 1.
"""
import collections
import glob
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(os.environ["SIGNOFF_DIR"], "logic") if os.environ.get("SIGNOFF_DIR") \
    else os.path.join(ROOT, "build", "tb")
RTL = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
MODEL_DIR = os.path.join(ROOT, "model")
MODEL = [os.path.join(MODEL_DIR, "dll_model_pkg.sv"), os.path.join(MODEL_DIR, "dll_fit.sv")] + \
    sorted(glob.glob(os.path.join(MODEL_DIR, "dll_*_model.sv"))) + \
    [os.path.join(MODEL_DIR, "dll_afe.sv")]
TB = os.path.join(ROOT, "tb", "tb_dll_ctrl.sv")
TB_RESET = os.path.join(ROOT, "tb", "tb_reset.sv")
CORNERS = ["tt", "ss", "ff"]

# assertion failures of the rtl, as each simulator reports them
ASSERT_LINE = re.compile(r"(%Error: .*Assertion failed)|(^ERROR: .*\.sv:\d+:)")


def fail(msg):
    print("bench failed: %s" % msg, file=sys.stderr, flush=True)
    sys.exit(1)


def start(cmd, log):
    out = open(os.path.join(WORK, log), "w")
    return subprocess.Popen(cmd, cwd=WORK, stdout=out, stderr=subprocess.STDOUT, text=True), out


def finish(proc, timeout, what):
    p, out = proc
    try:
        p.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        p.kill()
        fail("%s ran past %d s" % (what, timeout))
    finally:
        out.close()
    return p.returncode


def read_log(log):
    with open(os.path.join(WORK, log)) as f:
        return f.read()


def figures(text):
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^([a-z_]+) = (-?[0-9]+)$", line.strip())
        if m:
            vals[m.group(1)] = int(m.group(2))
    return vals


def define(corner):
    return 'DLL_FIT="fits/%s.svh"' % corner


def simulation(name, log, rc, need_flag):
    """Figures of one simulation's log; exits when the run did not complete."""
    text = read_log(log)
    for line in text.splitlines():
        if line.startswith("FAIL") or line.startswith("info"):
            print(line)
    vals = figures(text)
    if "failures" not in vals or (need_flag and "out_of_range_flagged" not in vals):
        fail("%s printed no figures (exit %d); see %s/%s" % (name, rc, WORK, log))
    if rc != 0:
        fail("%s exited %d (time-out or crash) with %d failed checks; see %s/%s"
             % (name, rc, vals["failures"], WORK, log))
    asserts = sum(1 for line in text.splitlines() if ASSERT_LINE.search(line))
    for line in text.splitlines():
        if ASSERT_LINE.search(line):
            print("FAIL %s: %s" % (name, line.strip()))
            break
    return vals, asserts


def coverage():
    if not os.path.exists(os.path.join(WORK, "coverage.dat")):
        fail("the bench wrote no coverage")
    cov = subprocess.run(["verilator_coverage", "--write-info", "coverage.info", "coverage.dat"],
                         cwd=WORK, capture_output=True, text=True, timeout=300)
    info = os.path.join(WORK, "coverage.info")
    if cov.returncode != 0 or not os.path.exists(info):
        fail("no coverage: %s" % cov.stderr.strip())
    rtl = set(map(os.path.realpath, RTL))
    total = collections.Counter()
    hit = collections.Counter()
    src = None
    with open(info) as f:
        for line in f:
            line = line.strip()
            if line.startswith("SF:"):
                src = os.path.realpath(line[3:])
            elif line.startswith("DA:") and src in rtl:
                total[src] += 1
                hit[src] += int(line[3:].split(",")[1]) > 0
    if not total:
        fail("the coverage file names no rtl/ line")
    for src in sorted(total):
        print("coverage %-28s %3d of %3d lines" % (os.path.relpath(src, ROOT), hit[src], total[src]))
    return 100.0 * sum(hit.values()) / sum(total.values())


def main():
    t0 = time.time()
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    for tool in ("verilator", "verilator_coverage", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail("%s is not installed" % tool)
    for corner in CORNERS:
        if not os.path.exists(os.path.join(MODEL_DIR, "fits", "%s.svh" % corner)):
            fail("the model has no fitted parameters for %s (model/fits/%s.svh)" % (corner, corner))
    failures = 0

    # lint: every warning of -Wall on the synthesisable logic counts
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dll_ctrl_cosim"] + RTL,
                          cwd=WORK, capture_output=True, text=True, timeout=300)
    if lint.returncode != 0:
        print(lint.stderr, file=sys.stderr)
        print("FAIL: lint of rtl/ (verilator -Wall)")
        failures += 1

    # the whole bench at tt under Verilator, for its line coverage; the
    # corners and the reset test under Icarus meanwhile
    vl = start(["verilator", "--binary", "--timing", "--assert", "--coverage-line",
                "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY",
                "-Wno-MULTIDRIVEN", "--build-jobs", "1", "-I" + MODEL_DIR, "-D" + define("tt"),
                "--top-module", "tb_dll_ctrl", "-Mdir", "obj", "-o", "tb"] + MODEL + [TB] + RTL,
               "build.log")
    runs = []
    for corner in CORNERS:
        name = "tb_%s.vvp" % corner
        rc = subprocess.run(["iverilog", "-g2012", "-I", MODEL_DIR, "-D", define(corner), "-s",
                             "tb_dll_ctrl", "-o", name] + MODEL + [TB] + RTL,
                            cwd=WORK, capture_output=True, text=True, timeout=300)
        if rc.returncode != 0:
            print(rc.stdout + rc.stderr, file=sys.stderr)
            fail("the bench did not compile in Icarus at %s" % corner)
        runs.append(("corner %s (Icarus)" % corner, "icarus_%s.log" % corner,
                     ["vvp", "-n", name, "+group=corner", "+corner=%s" % corner], True))
    rc = subprocess.run(["iverilog", "-g2012", "-I", MODEL_DIR, "-D", define("tt"), "-s", "tb_reset",
                         "-o", "reset.vvp"] + MODEL + [TB_RESET] + RTL,
                        cwd=WORK, capture_output=True, text=True, timeout=300)
    if rc.returncode != 0:
        print(rc.stdout + rc.stderr, file=sys.stderr)
        fail("the reset test did not compile in Icarus")
    runs.append(("reset test (Icarus)", "reset.log", ["vvp", "-n", "reset.vvp"], False))

    flags = []
    checks = 0
    for name, log, cmd, need_flag in runs:
        t = time.time()
        rc = finish(start(cmd, log), 600, name)
        vals, asserts = simulation(name, log, rc, need_flag)
        failures += vals["failures"] + asserts
        checks += vals.get("checks", 0)
        if need_flag:
            flags.append(vals["out_of_range_flagged"])
        print("info: %s: %d checks, %d failed, %d assertions, %.0f s"
              % (name, vals.get("checks", 0), vals["failures"], asserts, time.time() - t))

    if finish(vl, 1200, "the Verilator build") != 0:
        fail("the bench did not build under Verilator; see %s/build.log" % WORK)
    t = time.time()
    rc = finish(start([os.path.join(WORK, "obj", "tb"), "+group=all", "+corner=tt",
                       "+verilator+error+limit+1000000"], "verilator_tt.log"), 1200, "the bench")
    vals, asserts = simulation("whole bench tt (Verilator)", "verilator_tt.log", rc, True)
    failures += vals["failures"] + asserts
    checks += vals.get("checks", 0)
    flags.append(vals["out_of_range_flagged"])
    print("info: whole bench tt (Verilator): %d checks, %d failed, %d assertions, %.0f s"
          % (vals.get("checks", 0), vals["failures"], asserts, time.time() - t))

    pct = coverage()
    print("checks = %d" % checks)
    print("out_of_range_flagged = %d" % min(flags))
    print("failures = %d" % failures)
    print("line_coverage_pct = %.1f" % pct)
    print("run_s = %.0f" % (time.time() - t0))
    sys.stdout.flush()
    if failures:
        print("logic bench: %d failed checks (FAIL lines above; row logic_failures is max 0)"
              % failures, file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
