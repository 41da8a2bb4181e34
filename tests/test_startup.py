import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import startup  # noqa: E402
from simlib import SimError  # noqa: E402

T = startup.T


class EdgeShare(unittest.TestCase):
    def test_clean_clock_counts_exactly(self):
        for phase in (0.0, 0.01 * T, 0.49 * T, 0.99 * T):
            edges = phase + np.arange(200) * T
            share, end = startup.edge_share(edges, T, 140e-9, 100e-9)
            self.assertEqual(share, 1.0)
            self.assertLess(end, edges[-1])

    def test_half_rate_and_missing(self):
        edges = np.arange(200) * 2 * T
        self.assertEqual(startup.edge_share(edges, T, 140e-9, 100e-9)[0], 0.5)
        late = np.arange(200) * T
        late = late[late > 200e-9]
        self.assertAlmostEqual(startup.edge_share(late, T, 140e-9, 100e-9)[0], 15 / 40)
        self.assertEqual(startup.edge_share(np.array([]), T, 140e-9, 100e-9)[0], 0.0)

    def test_extra_edges_count_over_one(self):
        edges = np.sort(np.concatenate([np.arange(200) * T, [150e-9 + 0.3 * T]]))
        self.assertAlmostEqual(startup.edge_share(edges, T, 140e-9, 100e-9)[0], 41 / 40)

    def test_other_periods(self):
        edges = 0.3e-9 + np.arange(100) * 4 * T
        self.assertEqual(startup.edge_share(edges, 4 * T, 140e-9, 100e-9)[0], 1.0)
        edges = np.arange(400) * T / 2
        self.assertEqual(startup.edge_share(edges, T / 2, 140e-9, 100e-9)[0], 1.0)

    def test_window_shorter_than_period_fails(self):
        with self.assertRaises(SimError):
            startup.edge_share(np.arange(10) * T, T, 0.0, 0.3 * T)


class SupplyUp(unittest.TestCase):
    def test_ramps(self):
        self.assertAlmostEqual(startup.supply_up([(0, 0), (10e-9, 1)], 1.8), 9.5e-9, delta=1e-15)
        self.assertAlmostEqual(startup.supply_up([(0, 0), (1e-6, 1)], 1.71), 1e-6, delta=1e-15)

    def test_drop_takes_the_last_rise(self):
        pts = [(0, 1), (20e-9, 1), (30e-9, 0), (130e-9, 0), (140e-9, 1)]
        self.assertAlmostEqual(startup.supply_up(pts, 1.8), 139.5e-9, delta=1e-15)

    def test_supply_that_never_rises_fails(self):
        with self.assertRaises(SimError):
            startup.supply_up([(0, 0), (10e-9, 0.9)], 1.8)
        with self.assertRaises(SimError):
            startup.supply_up([(0, 1), (10e-9, 0)], 1.8)


if __name__ == "__main__":
    unittest.main()
