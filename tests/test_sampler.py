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
