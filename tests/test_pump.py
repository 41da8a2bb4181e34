import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import pump  # noqa: E402
import simlib  # noqa: E402


class UpCurrents(unittest.TestCase):
    def test_known_currents(self):
        leak = np.array([1e-9, 2e-9, 3e-9])
        idn = np.array([100e-6, 101e-6, 102e-6])
        iup = np.array([[68e-6, 67e-6, 66e-6], [70e-6, 69e-6, 68e-6]])
        # current into the pump's vctrl pin: dn sinks, up sources
        got_up, got_dn = pump.up_currents(leak + idn - iup, leak, leak + idn)
        np.testing.assert_allclose(got_up, iup, atol=1e-15)
        np.testing.assert_allclose(got_dn, idn, atol=1e-15)

    def test_swapped_states_change_the_answer(self):
        leak = np.zeros(2)
        idn = np.array([100e-6, 100e-6])
        iup = np.array([[60e-6, 60e-6]])
        got_up, _ = pump.up_currents(leak + idn, leak, leak + idn - iup)
        self.assertFalse(np.allclose(got_up, iup))


class Monotonic(unittest.TestCase):
    def test_rising(self):
        iup = np.outer(np.arange(32) + 34, np.ones(5)) * 2e-6
        self.assertEqual(pump.monotonic(iup), 1)

    def test_one_flat_step_fails(self):
        iup = np.outer(np.arange(32) + 34, np.ones(5)) * 2e-6
        iup[17, 3] = iup[16, 3]
        self.assertEqual(pump.monotonic(iup), 0)

    def test_reversed_codes_fail(self):
        iup = np.outer(np.arange(32)[::-1] + 34, np.ones(5)) * 2e-6
        self.assertEqual(pump.monotonic(iup), 0)


class CodeBlocks(unittest.TestCase):
    def test_shape(self):
        data = np.arange(32 * 4 * 2, dtype=float).reshape(32 * 4, 2)
        self.assertEqual(pump.code_blocks(data, 4).shape, (32, 4, 2))

    def test_missing_rows_fail(self):
        with self.assertRaises(simlib.SimError):
            pump.code_blocks(np.zeros((32 * 4 - 1, 2)), 4)


class ClampLevel(unittest.TestCase):
    def test_known_level(self):
        v = np.linspace(1.0, 1.2, 201)
        iup = np.clip((1.15 - v) / 0.02, 0, 1) * 100e-6
        self.assertAlmostEqual(pump.clamp_level(v, iup), 1.14, delta=1e-6)

    def test_no_fall_fails(self):
        v = np.linspace(1.0, 1.2, 21)
        with self.assertRaises(simlib.SimError):
            pump.clamp_level(v, np.full(21, 100e-6))

    def test_no_current_fails(self):
        v = np.linspace(1.0, 1.2, 21)
        with self.assertRaises(simlib.SimError):
            pump.clamp_level(v, np.zeros(21))

    def test_empty_fails(self):
        with self.assertRaises(simlib.SimError):
            pump.clamp_level([], [])


class SettleTime(unittest.TestCase):
    def test_exponential(self):
        t = np.linspace(0, 100e-9, 100001)
        x = 0.6 + 0.5 * np.exp(-t / 5e-9)
        ts, final = pump.settle_time(t, x, 0.0, 5e-3)
        self.assertAlmostEqual(final, 0.6, delta=1e-6)
        self.assertAlmostEqual(ts, 5e-9 * np.log(0.5 / 5e-3), delta=0.05e-9)

    def test_from_a_later_start(self):
        t = np.linspace(0, 100e-9, 100001)
        x = np.where(t < 10e-9, 1.0, 0.6 + 0.4 * np.exp(-(t - 10e-9) / 5e-9))
        ts, _ = pump.settle_time(t, x, 10e-9, 5e-3)
        self.assertAlmostEqual(ts, 5e-9 * np.log(0.4 / 5e-3), delta=0.05e-9)

    def test_not_settled_fails(self):
        t = np.linspace(0, 10e-9, 1001)
        with self.assertRaises(simlib.SimError):
            pump.settle_time(t, np.sin(t * 2e9), 0.0, 1e-3)


if __name__ == "__main__":
    unittest.main()
