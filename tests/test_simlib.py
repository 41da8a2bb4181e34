import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import simlib  # noqa: E402


def delay(v):
    return 50e-12 + 40e-12 / (1.6 - v)


class Crossings(unittest.TestCase):
    def test_known_edges(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.sin(2 * np.pi * 400e6 * t)
        rise = simlib.crossings(t, v, 0.0, rising=True)
        fall = simlib.crossings(t, v, 0.0, rising=False)
        self.assertAlmostEqual(rise[0], 2.5e-9, delta=1e-14)
        self.assertAlmostEqual(fall[0], 1.25e-9, delta=1e-14)
        self.assertEqual(len(rise), 3)

    def test_level(self):
        t = np.array([0.0, 1.0, 2.0])
        v = np.array([0.0, 1.0, 2.0])
        self.assertAlmostEqual(simlib.crossings(t, v, 1.5)[0], 1.5)
        self.assertEqual(len(simlib.crossings(t, v, 1.5, rising=False)), 0)


class SolveVctrl(unittest.TestCase):
    def test_known_answer(self):
        target = 125e-12
        pts = [(0.8, delay(0.8)), (1.2, delay(1.2))]
        v, td = simlib.solve_vctrl(delay, target, pts)
        self.assertAlmostEqual(v, 1.6 - 40.0 / 75.0, delta=1e-3)
        self.assertAlmostEqual(td, target, delta=0.3e-12)

    def test_points_in_either_order(self):
        target = 125e-12
        a = simlib.solve_vctrl(delay, target, [(0.8, delay(0.8)), (1.2, delay(1.2))])
        b = simlib.solve_vctrl(delay, target, [(1.2, delay(1.2)), (0.8, delay(0.8))])
        self.assertAlmostEqual(a[0], b[0], delta=1e-6)

    def test_not_bracketed_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(delay, 300e-12, [(0.8, delay(0.8)), (1.2, delay(1.2))])

    def test_falling_delay_fails(self):
        def falling(v):
            return delay(2.0 - v)
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(falling, 125e-12, [(0.5, falling(0.5)), (0.9, falling(0.9))])

    def test_no_edges_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(lambda v: None, 125e-12, [(0.8, delay(0.8)), (1.2, delay(1.2))])


class SolveFromStart(unittest.TestCase):
    def slope(self, v):
        return (1 / delay(v + 1e-4) - 1 / delay(v - 1e-4)) / 2e-4

    def test_known_answer(self):
        target = 125e-12
        calls = []

        def counted(v):
            calls.append(v)
            return delay(v)
        v, td = simlib.solve_vctrl(counted, target, start=(1.05, self.slope(1.05)),
                                   window=(0.8, 1.3))
        self.assertAlmostEqual(td, target, delta=0.3e-12)
        self.assertLessEqual(len(calls), 3)

    def test_poor_start_brackets(self):
        target = 125e-12
        v, td = simlib.solve_vctrl(delay, target, start=(1.29, -1e6), window=(0.8, 1.3),
                                   bracket=lambda: [(0.8, delay(0.8)), (1.2, delay(1.2))])
        self.assertAlmostEqual(td, target, delta=0.3e-12)

    def test_poor_start_without_bracket_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(delay, 125e-12, start=(1.29, -1e6), window=(0.8, 1.3))


class HighTimes(unittest.TestCase):
    def test_duty(self):
        t = np.linspace(0, 10e-9, 100001)
        period = 2.5e-9
        d = np.where((t % period) < 0.55 * period, 1.0, -1.0)
        d = d * (t > 0.1e-9)
        h = simlib.high_times(t, d, period)
        self.assertEqual(len(h), 3)
        self.assertTrue(np.allclose(h, 0.05 * period, atol=2e-13))


class SubcktNodes(unittest.TestCase):
    def test_internal_nodes(self):
        import tempfile
        text = """* test
.subckt blk a b VDD VSS
XM1 n1 a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ comment
XC1 n1 VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ mf=1
R1 n1 n2 1k
Cw n2 0 2f
.ends blk
"""
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
            f.write(text)
        try:
            self.assertEqual(simlib.subckt_nodes(f.name, "blk"), ["n1", "n2"])
            with self.assertRaises(simlib.SimError):
                simlib.subckt_nodes(f.name, "other")
        finally:
            os.remove(f.name)


class Emit(unittest.TestCase):
    def test_nan_fails(self):
        for bad in (None, float("nan"), float("inf")):
            with self.assertRaises(simlib.SimError):
                simlib.emit("x", bad)


if __name__ == "__main__":
    unittest.main()
