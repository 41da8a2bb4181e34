import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import pi  # noqa: E402
import simlib  # noqa: E402


def square(t, period, high, delay):
    """A differential tap: +1 for `high` after each rising edge at
    delay + k period, else -1, with 20 ps ramps."""
    phase = (t - delay) % period
    rise = np.clip(phase / 20e-12, 0, 1)
    fall = np.clip((phase - high) / 20e-12, 0, 1)
    return 2 * (rise - fall) - 1


class LockSpan(unittest.TestCase):
    def vecs(self, period, high0, span, slope):
        t = np.arange(0, 16 * period, 1e-12)
        step = t >= t[-1] - 4 * period
        vctrl = 1.0 + 2e-3 * step
        tap4_delay = 0.3e-9 + span + slope * (vctrl - 1.0)
        d0 = square(t, period, high0, 0.3e-9)
        d4 = square(t - (tap4_delay - 0.3e-9 - span), period, period / 2, 0.3e-9 + span)
        return {"time": ("time", t), "vctrl": ("voltage", vctrl),
                "tap0p": ("voltage", d0 / 2), "tap0n": ("voltage", -d0 / 2),
                "tap4p": ("voltage", d4 / 2), "tap4n": ("voltage", -d4 / 2)}

    def test_known_errors(self):
        period = 2.5e-9
        e1, h1, v1, e2, v2, slope = pi.lock_span(
            self.vecs(period, period / 2 + 3e-12, period / 2 + 5e-12, 2e-9), period)
        self.assertAlmostEqual(e1, 5e-12, delta=0.2e-12)
        self.assertAlmostEqual(h1, 3e-12, delta=0.2e-12)
        self.assertAlmostEqual(v2 - v1, 2e-3, delta=1e-5)
        self.assertAlmostEqual(slope, 2e-9, delta=0.1e-9)

    def test_falling_span_fails(self):
        period = 2.5e-9
        with self.assertRaises(simlib.SimError):
            pi.lock_span(self.vecs(period, period / 2, period / 2, -2e-9), period)


class CodeMap(unittest.TestCase):
    def test_every_code_once(self):
        seen = {pi.code_map(c) for c in range(64)}
        self.assertEqual(len(seen), 64)
        for a, b, w in seen:
            self.assertTrue(0 <= a < 4 and 0 <= b < 4 and 0 <= w <= 8)


if __name__ == "__main__":
    unittest.main()
