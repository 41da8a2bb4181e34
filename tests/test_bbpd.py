import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import bbpd  # noqa: E402
import simlib  # noqa: E402


def rows_for(null, skews):
    return [(s, 1 if s > null else 0, 0.0, 0.0) for s in skews]


class StepPoint(unittest.TestCase):
    skews = list(bbpd.FINE)

    def test_clean_step(self):
        null, mixed = bbpd.step_point(rows_for(0.3e-12, self.skews), "t")
        self.assertAlmostEqual(null, 0.5e-12, delta=1e-15)
        self.assertEqual(mixed, 0.0)

    def test_negative_null(self):
        null, _ = bbpd.step_point(rows_for(-6.7e-12, self.skews), "t")
        self.assertAlmostEqual(null, -6.5e-12, delta=1e-15)

    def test_order_does_not_matter(self):
        rows = rows_for(2.2e-12, self.skews)
        self.assertEqual(bbpd.step_point(rows, "t"), bbpd.step_point(rows[::-1], "t"))

    def test_mixed_decisions(self):
        rows = rows_for(0.3e-12, self.skews)
        i = self.skews.index(2e-12)
        rows[i] = (rows[i][0], 0, 0.0, 0.0)
        null, mixed = bbpd.step_point(rows, "t")
        self.assertAlmostEqual(null, 1.5e-12, delta=1e-15)
        self.assertAlmostEqual(mixed, 1e-12, delta=1e-15)

    def test_no_step_fails(self):
        with self.assertRaises(simlib.SimError):
            bbpd.step_point(rows_for(20e-12, self.skews), "t")
        with self.assertRaises(simlib.SimError):
            bbpd.step_point(rows_for(-20e-12, self.skews), "t")


class Decisions(unittest.TestCase):
    def test_synthetic_cycles(self):
        vdd, T, T0 = 1.8, bbpd.T, bbpd.T0
        skews = [-3e-12, 4e-12, -1e-12]
        t = np.linspace(0, T0 + 4 * T, 400001)
        va = np.zeros_like(t) - 1
        vb = np.zeros_like(t) - 1
        ref = np.zeros_like(t)
        fb = np.zeros_like(t)
        late = np.zeros_like(t)
        for k, s in enumerate(skews):
            ta = T0 + k * T + T / 2
            va[(t >= ta) & (t < ta + T / 4)] = 1
            vb[(t >= ta + s) & (t < ta + s + T / 4)] = 1
            ref[(t >= ta + 240e-12) & (t < ta + T / 2)] = vdd
            fb[(t >= ta + s + 250e-12) & (t < ta + s + T / 2)] = vdd
            late[(t >= ta + 0.6e-9) & (t < ta + T + 0.6e-9)] = vdd if s > 0 else 0.0
        rows = bbpd.decisions(t, va, vb, ref, fb, late, vdd, 0, 3, "t")
        np.testing.assert_allclose([r[0] for r in rows], skews, atol=0.05e-12)
        self.assertEqual([r[1] for r in rows], [0, 1, 0])
        np.testing.assert_allclose([r[2] for r in rows], [240e-12] * 3, atol=0.05e-12)
        np.testing.assert_allclose([r[3] for r in rows], [250e-12] * 3, atol=0.05e-12)

    def test_undecided_late_fails(self):
        vdd, T, T0 = 1.8, bbpd.T, bbpd.T0
        t = np.linspace(0, T0 + 2 * T, 100001)
        ta = T0 + T / 2
        on = ((t >= ta) & (t < ta + T / 4)).astype(float) * 2 - 1
        out = ((t >= ta + 240e-12) & (t < ta + T / 2)) * vdd
        with self.assertRaises(simlib.SimError):
            bbpd.decisions(t, on, on, out, out, np.full_like(t, vdd / 2), vdd, 0, 1, "t")


if __name__ == "__main__":
    unittest.main()
