import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "tb", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

BENCH_LOG = """info tt: 400 MHz lock in 2.19 us, band 0 trim 19 vctrl 1.0960 V
FAIL tt at 3.000 us: 400 MHz: status reads 00000001
checks = 1200
out_of_range_flagged = 1
failures = 3
"""


class Figures(unittest.TestCase):
    def test_known_log(self):
        vals = run.figures(BENCH_LOG)
        self.assertEqual(vals, {"checks": 1200, "out_of_range_flagged": 1, "failures": 3})

    def test_garbled_lines_ignored(self):
        self.assertEqual(run.figures("failures = three\nfailures=3\n checks = 2.5\n"), {})


class Assertions(unittest.TestCase):
    def test_both_simulators(self):
        text = ("[25000] %Error: dll_seq.sv:301: Assertion failed in tb.dut.u_seq: dll_seq: fail without hold\n"
                "ERROR: /x/rtl/dll_pi_step.sv:66: dll_pi_step: select not one-hot\n"
                "       Time: 35  Scope: tb.dut.u_pi\n"
                "info: ERROR: in a message, not a report\n")
        self.assertEqual(len(run.assertions(text)), 2)

    def test_none(self):
        self.assertEqual(run.assertions(BENCH_LOG), [])


class RunResult(unittest.TestCase):
    def test_assertions_add_to_failures(self):
        text = BENCH_LOG + "ERROR: rtl/dll_seq.sv:300: dll_seq: lock with hold or fail\n"
        r = run.run_result("bench", text, 0, True)
        self.assertEqual(r["failures"], 4)
        self.assertEqual(r["flag"], 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(SystemExit):
            run.run_result("bench", "checks = 3\n", 0, False)
        with self.assertRaises(SystemExit):
            run.run_result("bench", "failures = 0\n", 0, True)

    def test_crash_fails(self):
        with self.assertRaises(SystemExit):
            run.run_result("bench", BENCH_LOG, 1, True)


class Combine(unittest.TestCase):
    def test_sum_and_worst_flag_both_orders(self):
        a = {"failures": 2, "checks": 5, "flag": 1}
        b = {"failures": 5, "checks": 9, "flag": 0}
        reset = {"failures": 1, "checks": 3, "flag": None}
        self.assertEqual(run.combine([a, b, reset]), (8, 0))
        self.assertEqual(run.combine([reset, b, a]), (8, 0))
        self.assertEqual(run.combine([a, reset]), (3, 1))

    def test_no_flag_fails(self):
        with self.assertRaises(SystemExit):
            run.combine([{"failures": 0, "checks": 1, "flag": None}])


class LineCoverage(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".info")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known_counts(self):
        rtl = os.path.join(ROOT, "rtl", "dll_seq.sv")
        other = os.path.join(ROOT, "tb", "tb_dll_ctrl.sv")
        info = self.write("SF:%s\nDA:10,5\nDA:11,0\nDA:12,1\nend_of_record\n"
                          "SF:%s\nDA:3,0\nDA:4,0\nend_of_record\n" % (rtl, other))
        hit, total = run.line_coverage(info, [rtl])
        self.assertEqual(total[os.path.realpath(rtl)], 3)
        self.assertEqual(hit[os.path.realpath(rtl)], 2)
        self.assertEqual(sum(total.values()), 3)

    def test_no_rtl_line_fails(self):
        info = self.write("SF:/elsewhere/a.sv\nDA:1,1\nend_of_record\n")
        with self.assertRaises(SystemExit):
            run.line_coverage(info, [os.path.join(ROOT, "rtl", "dll_seq.sv")])

    def test_garbled_line_fails(self):
        rtl = os.path.join(ROOT, "rtl", "dll_seq.sv")
        info = self.write("SF:%s\nDA:10,many\nend_of_record\n" % rtl)
        with self.assertRaises(SystemExit):
            run.line_coverage(info, [rtl])


if __name__ == "__main__":
    unittest.main()
