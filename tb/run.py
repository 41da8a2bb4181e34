#!/usr/bin/env python3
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

# a failed assertion of the rtl, as Verilator and Icarus report it
ASSERT_LINE = re.compile(r"(%Error: .*Assertion failed)|(^ERROR: .*\.sv:\d+:)")


def fail(msg):
    print("bench failed: %s" % msg, file=sys.stderr, flush=True)
    sys.exit(1)


def figures(text):
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^([a-z_]+) = (-?[0-9]+)$", line.strip())
        if m:
            vals[m.group(1)] = int(m.group(2))
    return vals


def assertions(text):
    return [line.strip() for line in text.splitlines() if ASSERT_LINE.search(line)]


def run_result(name, text, rc, need_flag):
    """failures (checks and assertions) and out_of_range_flagged of one run;
    exits when the run did not complete"""
    vals = figures(text)
    if "failures" not in vals or (need_flag and "out_of_range_flagged" not in vals):
        fail("%s printed no figures (exit %d)" % (name, rc))
    if rc != 0:
        fail("%s exited %d (time-out or crash) with %d failed checks" % (name, rc, vals["failures"]))
    return {"failures": vals["failures"] + len(assertions(text)), "checks": vals.get("checks", 0),
            "flag": vals.get("out_of_range_flagged")}


def combine(results):
    """failures add up; out_of_range_flagged is 1 only when every run that
    has out-of-range cases flagged them all"""
    flags = [r["flag"] for r in results if r["flag"] is not None]
    if not flags:
        fail("no run printed out_of_range_flagged")
    return sum(r["failures"] for r in results), min(flags)


def line_coverage(info, rtl):
    """lines of the rtl files that ran, and all their lines, from an lcov file"""
    rtl = set(map(os.path.realpath, rtl))
    total = collections.Counter()
    hit = collections.Counter()
    src = None
    with open(info) as f:
        for line in f:
            line = line.strip()
            if line.startswith("SF:"):
                src = os.path.realpath(line[3:])
            elif line.startswith("DA:") and src in rtl:
                fields = line[3:].split(",")
                if len(fields) < 2 or not fields[1].isdigit():
                    fail("unread coverage line: %s" % line)
                total[src] += 1
                hit[src] += int(fields[1]) > 0
    if not total:
        fail("the coverage file names no rtl/ line")
    return hit, total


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


def simulate(name, log, cmd, need_flag, timeout):
    t = time.time()
    rc = finish(start(cmd, log), timeout, name)
    with open(os.path.join(WORK, log)) as f:
        text = f.read()
    for line in text.splitlines():
        if line.startswith("FAIL") or line.startswith("info"):
            print(line)
    found = assertions(text)
    if found:
        print("FAIL %s: %d assertions, the first: %s" % (name, len(found), found[0]))
    result = run_result("%s (%s/%s)" % (name, WORK, log), text, rc, need_flag)
    print("info: %s: %d checks, %d failures, %.0f s" % (name, result["checks"], result["failures"],
                                                         time.time() - t))
    return result


def define(corner):
    return 'DLL_FIT="fits/%s.svh"' % corner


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
    results = []

    # lint: every warning of -Wall on the synthesisable logic counts
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dll_ctrl_cosim"] + RTL,
                          cwd=WORK, capture_output=True, text=True, timeout=300)
    if lint.returncode != 0:
        print(lint.stderr, file=sys.stderr)
        print("FAIL: lint of rtl/ (verilator -Wall)")
    results.append({"failures": int(lint.returncode != 0), "checks": 1, "flag": None})

    # the whole bench at tt under Verilator, for its line coverage; the
    # corners and the reset test under Icarus while it builds
    build = start(["verilator", "--binary", "--timing", "--assert", "--coverage-line",
                   "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY",
                   "-Wno-MULTIDRIVEN", "--build-jobs", "2", "-I" + MODEL_DIR, "-D" + define("tt"),
                   "--top-module", "tb_dll_ctrl", "-Mdir", "obj", "-o", "tb"] + MODEL + [TB] + RTL,
                  "build.log")
    icarus = [("corner %s (Icarus)" % c, "tb_dll_ctrl", TB, c, ["+group=corner", "+corner=%s" % c], True)
              for c in CORNERS] + [("reset test (Icarus)", "tb_reset", TB_RESET, "tt", [], False)]
    for name, top, tb, corner, args, need_flag in icarus:
        vvp = "%s_%s.vvp" % (top, corner)
        comp = subprocess.run(["iverilog", "-g2012", "-I", MODEL_DIR, "-D", define(corner), "-s", top,
                               "-o", vvp] + MODEL + [tb] + RTL,
                              cwd=WORK, capture_output=True, text=True, timeout=300)
        if comp.returncode != 0:
            print(comp.stdout + comp.stderr, file=sys.stderr)
            fail("%s did not compile" % name)
        results.append(simulate(name, "%s_%s.log" % (top, corner), ["vvp", "-n", vvp] + args,
                                need_flag, 600))

    if finish(build, 1200, "the Verilator build") != 0:
        fail("the bench did not build under Verilator; see %s/build.log" % WORK)
    results.append(simulate("whole bench tt (Verilator)", "verilator_tt.log",
                            [os.path.join(WORK, "obj", "tb"), "+group=all", "+corner=tt",
                             "+verilator+error+limit+1000000"], True, 1200))

    if not os.path.exists(os.path.join(WORK, "coverage.dat")):
        fail("the bench wrote no coverage")
    cov = subprocess.run(["verilator_coverage", "--write-info", "coverage.info", "coverage.dat"],
                         cwd=WORK, capture_output=True, text=True, timeout=300)
    if cov.returncode != 0 or not os.path.exists(os.path.join(WORK, "coverage.info")):
        fail("no coverage: %s" % cov.stderr.strip())
    hit, total = line_coverage(os.path.join(WORK, "coverage.info"), RTL)
    for src in sorted(total):
        print("coverage %-28s %3d of %3d lines" % (os.path.relpath(src, ROOT), hit[src], total[src]))

    failures, flag = combine(results)
    print("checks = %d" % sum(r["checks"] for r in results))
    print("out_of_range_flagged = %d" % flag)
    print("failures = %d" % failures)
    print("line_coverage_pct = %.1f" % (100.0 * sum(hit.values()) / sum(total.values())))
    print("run_s = %.0f" % (time.time() - t0))
    sys.stdout.flush()

    # failed checks are the figure of row logic_failures, so the script exits
    # 0 once every run completed; what could not run exited 1 above
    if failures:
        print("logic bench: %d failed checks (FAIL lines above; row logic_failures is max 0)"
              % failures, file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
