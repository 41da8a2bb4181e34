import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import sampler  # noqa: E402
import simlib  # noqa: E402


def decisions(values, up_at, down_at, rising=True):
    """A comparator that switches above up_at on the way up and below down_at
    on the way down."""
    q, state = [], 0
    top = int(np.argmax(values))
    for k, v in enumerate(values):
        if k <= top and v > up_at:
            state = 1
        if k > top and v < down_at:
            state = 0
        q.append(state if rising else 1 - state)
    return np.array(q)


class Trips(unittest.TestCase):
    values = sampler.staircase()[sampler.WARM:]

    def test_known_thresholds(self):
        q = decisions(self.values, 0.0111, 0.0071)
        up, down = sampler.trips(self.values, q, True)
        self.assertAlmostEqual(up, 0.011, delta=1e-9)
        self.assertAlmostEqual(down, 0.007, delta=1e-9)

    def test_falling_output(self):
        q = decisions(self.values, -0.0209, -0.0249, rising=False)
        up, down = sampler.trips(self.values, q, False)
        self.assertAlmostEqual(up, -0.021, delta=1e-9)
        self.assertAlmostEqual(down, -0.025, delta=1e-9)

    def test_wrong_sense_fails(self):
        q = decisions(self.values, 0.0111, 0.0071)
        with self.assertRaises(simlib.SimError):
            sampler.trips(self.values, q, False)

    def test_no_change_fails(self):
        with self.assertRaises(simlib.SimError):
            sampler.trips(self.values, np.zeros(len(self.values), int), True)

    def test_chatter_fails(self):
        q = decisions(self.values, 0.0111, 0.0071)
        q[5] = 1
        with self.assertRaises(simlib.SimError):
            sampler.trips(self.values, q, True)

    def test_length_mismatch_fails(self):
        with self.assertRaises(simlib.SimError):
            sampler.trips(self.values, np.zeros(3, int), True)


class ReadDecisions(unittest.TestCase):
    def wave(self, levels, resolve_late=()):
        T, TCK = sampler.T, sampler.TCK
        t = np.linspace(0, TCK + (len(levels) + 1) * T, 20001)
        q = np.zeros_like(t)
        for k, lv in enumerate(levels):
            a = TCK + (k + 0.3) * T
            b = TCK + (k + 1.3) * T
            q[(t >= a) & (t < b)] = lv * 1.8
            if k in resolve_late:
                q[(t >= a) & (t < TCK + (k + 0.95) * T)] = 0.9
        return t, q

    def test_levels(self):
        t, q = self.wave([0, 1, 1, 0])
        d, late = sampler.read_decisions(t, q, 1.8, 4)
        self.assertEqual(list(d), [0, 1, 1, 0])
        self.assertEqual(late, 0)

    def test_late_resolution(self):
        t, q = self.wave([0, 1, 0, 1], resolve_late=(1,))
        d, late = sampler.read_decisions(t, q, 1.8, 4)
        self.assertEqual(list(d), [0, 1, 0, 1])
        self.assertEqual(late, 1)

    def test_unresolved_fails(self):
        t, q = self.wave([0, 1, 0, 1])
        q[:] = 0.9
        with self.assertRaises(simlib.SimError):
            sampler.read_decisions(t, q, 1.8, 4)

    def test_short_run_fails(self):
        t, q = self.wave([0, 1])
        with self.assertRaises(simlib.SimError):
            sampler.read_decisions(t, q, 1.8, 5)


class Staircase(unittest.TestCase):
    def test_values_held_at_the_decisions(self):
        values = sampler.staircase()
        pts = np.array(sampler.step_points(values))
        at = np.interp(sampler.TCK + np.arange(len(values)) * sampler.T, pts[:, 0], pts[:, 1])
        np.testing.assert_allclose(at, values, atol=1e-12)
        self.assertAlmostEqual(values.max(), sampler.SPAN, delta=1e-9)
        self.assertAlmostEqual(values.min(), -sampler.SPAN, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
