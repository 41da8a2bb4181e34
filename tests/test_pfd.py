import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import pfd  # noqa: E402
import simlib  # noqa: E402

SEQ = np.array(pfd.SEQ) * 1e-12


def synthetic_start(err, first="right"):
    """A start whose pulses follow nearest-edge pairing, or (first =
    "wrong") one whose first pulse is of the other kind."""
    j = pfd.start_job(0.25, err, 0.9)
    t = np.linspace(0, j["tstop"], 20001)
    armed = j["trel"] + 1.5 * pfd.T
    up_r, dn_r = [], []
    for tr, tf in zip(j["ref"], j["fb"]):
        if min(tr, tf) > armed and max(tr, tf) + 0.7e-9 < j["tstop"]:
            up_r.append(tf + 0.4e-9)
            dn_r.append(tr + 0.4e-9)
    up_r, dn_r = np.array(up_r), np.array(dn_r)
    if first == "wrong":
        if err > 0:
            up_r = up_r[1:]
        else:
            dn_r = dn_r[1:]
    q = np.zeros_like(t)
    for r in up_r:
        q += 100e-6 * np.clip(t - r, 0, 0.3e-9 + max(err, 0))
    for r in dn_r:
        q -= 100e-6 * np.clip(t - r, 0, 0.3e-9 + max(-err, 0))
    pulses = {"up": (up_r, up_r + 0.3e-9), "dn": (dn_r, dn_r + 0.3e-9)}
    return j, (t, q, pulses)


class StartCheck(unittest.TestCase):
    def test_early_feedback_passes(self):
        j, res = synthetic_start(100e-12)
        ok, _, line = pfd.start_check(j, res)
        self.assertTrue(ok, line)

    def test_late_feedback_passes(self):
        j, res = synthetic_start(-100e-12)
        ok, _, line = pfd.start_check(j, res)
        self.assertTrue(ok, line)

    def test_wrong_first_pulse_fails(self):
        for err in (100e-12, -100e-12):
            j, res = synthetic_start(err, first="wrong")
            ok, _, _ = pfd.start_check(j, res)
            self.assertFalse(ok)

    def test_charge_of_the_wrong_sign_fails(self):
        j, (t, q, pulses) = synthetic_start(100e-12)
        ok, _, _ = pfd.start_check(j, (t, -q, pulses))
        self.assertFalse(ok)

    def test_no_pulses_fail(self):
        j, (t, q, pulses) = synthetic_start(100e-12)
        empty = {"up": (np.array([]), np.array([])), "dn": (np.array([]), np.array([]))}
        ok, _, _ = pfd.start_check(j, (t, q, empty))
        self.assertFalse(ok)


class ChargeFigures(unittest.TestCase):
    def test_known_gain_and_offset(self):
        qc = 130e-6 * SEQ - 0.65e-15
        rising, g_small, g_large, off, _, _ = pfd.charge_figures(SEQ, qc)
        self.assertTrue(rising)
        self.assertAlmostEqual(g_small, 130e-6, delta=1e-9)
        self.assertAlmostEqual(g_large, 130e-6, delta=1e-9)
        self.assertAlmostEqual(off, 5e-12, delta=1e-15)

    def test_offset_sign(self):
        qc = 130e-6 * SEQ + 0.65e-15
        self.assertAlmostEqual(pfd.charge_figures(SEQ, qc)[3], -5e-12, delta=1e-15)

    def test_dead_zone_is_not_rising(self):
        qc = 130e-6 * np.where(np.abs(SEQ) <= 2.5e-12, 0.0, SEQ)
        self.assertFalse(pfd.charge_figures(SEQ, qc)[0])

    def test_falling_charge_fails(self):
        with self.assertRaises(simlib.SimError):
            pfd.charge_figures(SEQ, -130e-6 * SEQ)

    def test_missing_cycle_fails(self):
        keep = SEQ != 50e-12
        with self.assertRaises(simlib.SimError):
            pfd.charge_figures(SEQ[keep], 130e-6 * SEQ[keep])

    def test_nan_fails(self):
        qc = 130e-6 * SEQ
        qc[3] = np.nan
        with self.assertRaises(simlib.SimError):
            pfd.charge_figures(SEQ, qc)


class CycleCharge(unittest.TestCase):
    def test_known_integral(self):
        t = np.linspace(0, 10e-9, 10001)
        q = 1e-15 * (t > 1e-9 + pfd.T) + 3e-15 * (t > 1e-9 + 2 * pfd.T)
        qc = pfd.cycle_charge(t, q, [1e-9 + pfd.T, 1e-9 + 2 * pfd.T])
        np.testing.assert_allclose(qc, [1e-15, 3e-15], atol=1e-18)

    def test_cycle_outside_the_run_is_nan(self):
        t = np.linspace(0, 10e-9, 101)
        self.assertTrue(np.isnan(pfd.cycle_charge(t, np.zeros(101), [9.5e-9])[0]))


class TrimFigures(unittest.TestCase):
    def charges(self, lsb_q=0.27e-15, q16=0.5e-15):
        return {c: q16 + (c - 16) * lsb_q for c in pfd.STEP_CODES}

    def test_known_step_and_reach(self):
        step, s_lo, s_hi, reach, r_dn, r_up = pfd.trim_figures(self.charges(), 100e-6)
        self.assertAlmostEqual(step, 2.7e-12, delta=1e-16)
        self.assertAlmostEqual(s_lo, 2.7e-12, delta=1e-16)
        self.assertAlmostEqual(s_hi, 2.7e-12, delta=1e-16)
        self.assertAlmostEqual(reach, 13 * 2.7e-12, delta=1e-15)

    def test_step_is_the_mean_about_mid_scale_and_reach_the_shorter_side(self):
        q = self.charges()
        q[15] -= 0.05e-15            # a larger carry into code 16
        q[29] -= 0.2e-15             # the upper side reaches less
        step, s_lo, s_hi, reach, r_dn, r_up = pfd.trim_figures(q, 100e-6)
        self.assertAlmostEqual(s_lo, 3.2e-12, delta=1e-16)
        self.assertAlmostEqual(s_hi, 2.7e-12, delta=1e-16)
        self.assertAlmostEqual(step, 2.95e-12, delta=1e-16)
        self.assertAlmostEqual(reach, r_up, delta=1e-18)
        self.assertAlmostEqual(r_up, 13 * 2.7e-12 - 2e-12, delta=1e-15)

    def test_missing_code_fails(self):
        q = self.charges()
        del q[29]
        with self.assertRaises(simlib.SimError):
            pfd.trim_figures(q, 100e-6)
        q = self.charges()
        q[17] = np.nan
        with self.assertRaises(simlib.SimError):
            pfd.trim_figures(q, 100e-6)

    def test_falling_charge_or_no_current_fails(self):
        with self.assertRaises(simlib.SimError):
            pfd.trim_figures(self.charges(lsb_q=-0.27e-15), 100e-6)
        with self.assertRaises(simlib.SimError):
            pfd.trim_figures(self.charges(), 0.0)


class CodeJobs(unittest.TestCase):
    def test_code_levels(self):
        self.assertEqual(pfd.code_levels(16, 1.8), [0, 0, 0, 0, 1.8])
        self.assertEqual(pfd.code_levels(5, 1.8), [1.8, 0, 1.8, 0, 0])

    def test_code_job_is_at_zero_error_after_arming(self):
        j = pfd.code_job(17, 0.9)
        self.assertEqual(j["code"], 17)
        self.assertEqual(j["ref"], j["fb"])
        self.assertEqual(len(j["judged"]), pfd.CODE_CYCLES)
        for k in j["judged"]:
            self.assertGreater(j["ref"][k] - pfd.T / 2, j["trel"] + pfd.SEQ_WARM * pfd.T - pfd.T)
            self.assertLess(j["ref"][k] + pfd.T / 2, j["tstop"])

    def test_code_charge_is_the_mean_of_the_judged_cycles(self):
        j = pfd.code_job(16, 0.9)
        t = np.linspace(0, j["tstop"], 20001)
        q = np.zeros_like(t)
        for n, k in enumerate(j["judged"]):
            q += (1 + n) * 1e-15 * (t > j["ref"][k])
        self.assertAlmostEqual(pfd.code_charge(j, (t, q, None)), 2e-15, delta=1e-19)


class ClockPoints(unittest.TestCase):
    def test_rising_edges_centred(self):
        pts = np.array(pfd.clock_points([1e-9, 3.5e-9], 1.8, 6e-9))
        t, v = pts[:, 0], pts[:, 1]
        rise = simlib.crossings(t, v, 0.9, True)
        fall = simlib.crossings(t, v, 0.9, False)
        np.testing.assert_allclose(rise, [1e-9, 3.5e-9], atol=1e-15)
        np.testing.assert_allclose(fall, [1e-9 + pfd.T / 2, 3.5e-9 + pfd.T / 2], atol=1e-15)


if __name__ == "__main__":
    unittest.main()
