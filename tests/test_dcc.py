import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import dcc  # noqa: E402
from simlib import SimError  # noqa: E402

T = dcc.T


class Excursion(unittest.TestCase):
    def cycles(self):
        starts = np.arange(400) * T
        highs = np.full(400, -1e-12)
        highs[200:] += 3e-12 * np.exp(-(starts[200:] - starts[200]) / 50e-9)
        highs[260] -= 7e-12
        return starts, highs

    def test_known_values(self):
        starts, highs = self.cycles()
        exc, before = dcc.excursion(starts, highs, 150 * T, 200 * T)
        self.assertAlmostEqual(before, -1e-12, delta=1e-16)
        self.assertAlmostEqual(exc, 3e-12 * np.exp(-60 * T / 50e-9) - 7e-12, delta=1e-15)
        exc2, _ = dcc.excursion(starts, highs, 150 * T, 270 * T)
        self.assertGreater(exc2, 0)
        self.assertLess(exc2, 3e-12 * np.exp(-70 * T / 50e-9) + 1e-16)

    def test_short_run_fails(self):
        starts, highs = self.cycles()
        with self.assertRaises(SimError):
            dcc.excursion(starts, highs, 10 * T, 300 * T)
        with self.assertRaises(SimError):
            dcc.excursion(starts[:250], highs[:250], 150 * T, 200 * T)

    def test_settle(self):
        starts = np.arange(200) * T
        highs = np.where(starts < 100e-9, 50e-12 * np.exp(-starts / 30e-9), 0.2e-12)
        self.assertAlmostEqual(dcc.settle_time(starts, highs, 0.0, 190 * T), 100e-9, delta=T)
        flat = np.full(200, 0.3e-12)
        self.assertEqual(dcc.settle_time(starts, flat, 0.0, 190 * T), 0.0)


if __name__ == "__main__":
    unittest.main()
