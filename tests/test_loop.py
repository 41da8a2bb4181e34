import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import loop_report  # noqa: E402
from simlib import SimError  # noqa: E402

T = loop.T
VDD = 1.8


def square(t, rise, high, low=-0.3, top=0.3):
    """A differential tap: rising at rise + k T, high for `high`."""
    phase = (t - rise) % T
    return np.where(phase < high, top, low)


class Waves(unittest.TestCase):
    def waves(self, duty=0.0, skew_a=30e-12, skew_b=20e-12, late=1.0):
        t = np.linspace(0, 40 * T, 400001)
        tap0 = square(t, 0.3e-9, T / 2 + duty)
        # tap 4 rises when tap 0 falls, less 5 ps (feedback early at the detector)
        tap4 = square(t, 0.3e-9 + T / 2 + duty - 5e-12, T / 2)
        refc = square(t, 0.3e-9 + T / 2 + duty + skew_a, T / 2, 0.0, VDD)
        fbc = square(t, 0.3e-9 + T / 2 + duty - 5e-12 + skew_b, T / 2, 0.0, VDD)
        return dict(t=t, tap0=tap0, tap4=tap4, refc=refc, fbc=fbc,
                    late=np.full_like(t, late * VDD))

    def test_parts_add_up(self):
        for duty in (3e-12, -7e-12):
            w = self.waves(duty=duty)
            r0, span = loop.spans(w["t"], w["tap0"], w["tap4"])
            err = np.mean(span[5:30]) - T / 2
            p = loop.parts(w["t"], w, r0[5:30], VDD)
            self.assertAlmostEqual(p["duty"], duty, delta=0.1e-12)
            self.assertAlmostEqual(p["skew"], 10e-12, delta=0.3e-12)
            self.assertAlmostEqual(p["offset"], -5e-12 + 20e-12 - 30e-12, delta=0.3e-12)
            self.assertAlmostEqual(err, p["duty"] + p["offset"] + p["skew"], delta=0.3e-12)
            self.assertAlmostEqual(err, duty - 5e-12, delta=0.1e-12)

    def test_skew_sign(self):
        w = self.waves(skew_a=20e-12, skew_b=30e-12)
        r0, _ = loop.spans(w["t"], w["tap0"], w["tap4"])
        self.assertAlmostEqual(loop.parts(w["t"], w, r0[5:10], VDD)["skew"], -10e-12, delta=0.3e-12)

    def test_late_fraction(self):
        w = self.waves(late=0.0)
        r0, _ = loop.spans(w["t"], w["tap0"], w["tap4"])
        self.assertEqual(loop.parts(w["t"], w, r0[5:10], VDD)["late"], 0.0)

    def test_no_edges_fails(self):
        t = np.linspace(0, 10 * T, 1001)
        with self.assertRaises(SimError):
            loop.spans(t, np.full_like(t, 0.3), np.full_like(t, 0.3))


class Agreement(unittest.TestCase):
    def test_known_difference(self):
        n = np.arange(40)
        tr = np.concatenate(([0.0], 16e-12 * 0.83 ** n[:-1]))
        mo = np.concatenate(([0.0], 12e-12 * 0.83 ** n[:-1]))
        pct, peak = loop.model_agreement(tr, mo)
        self.assertAlmostEqual(pct, 4e-12 / (loop.STEP_PS * 1e-12) * 100, delta=1e-9)
        self.assertAlmostEqual(peak, 25.0, delta=1e-9)
        self.assertAlmostEqual(loop.model_agreement(mo, tr)[0], pct, delta=1e-9)
        self.assertEqual(loop.model_agreement(tr, tr)[0], 0.0)


class Release(unittest.TestCase):
    def test_known_excursion(self):
        t = np.linspace(0, 200 * T, 2000001)
        rise = 0.3e-9 + T * np.arange(200)
        high = np.full(200, T / 2 + 1e-12)
        high[100:110] += np.linspace(6e-12, 0, 10)
        high[50:60] -= 4e-12
        tap0 = np.full_like(t, -0.3)
        for a, h in zip(rise, high):
            tap0[(t >= a) & (t < a + h)] = 0.3
        saved = loop.RELEASE_WATCH
        loop.RELEASE_WATCH = 60 * T
        try:
            r = loop.crossings(t, tap0, 0.0)
            exc, held = loop.release_excursion(t, tap0, rise[99] + T / 2, r[160:192])
            self.assertAlmostEqual(exc, 6e-12, delta=0.3e-12)
            self.assertAlmostEqual(held, -4e-12 * 10 / 99, delta=0.3e-12)
            with self.assertRaises(SimError):
                loop.release_excursion(t, tap0, rise[190], r[160:192])
            with self.assertRaises(SimError):
                loop.release_excursion(t, tap0, rise[99], rise[160:192] + 1e-15)
        finally:
            loop.RELEASE_WATCH = saved


class Acquire(unittest.TestCase):
    def test_slower_loop_waits_longer(self):
        import fit
        import sim
        p, _ = fit.read_svh(os.path.join(ROOT, "model", "fits", "tt.svh"))
        v = sim.lock_vctrl(p, 2, 400e6)
        n = loop.acquire_cycles(p, 2, v, 400e6)
        g = sim.loop_gain(p, 2, v, 400e6, current=fit.down_current(p, v))
        self.assertEqual(n, loop.ACQUIRE_SLEW + int(np.ceil(loop.ACQUIRE_TAUS / g)))
        slow = dict(p, FILTER_C=2 * p["FILTER_C"])
        self.assertGreater(loop.acquire_cycles(slow, 2, v, 400e6) - loop.ACQUIRE_SLEW,
                           1.9 * (n - loop.ACQUIRE_SLEW))

    def test_no_gain_fails(self):
        import fit
        p, _ = fit.read_svh(os.path.join(ROOT, "model", "fits", "tt.svh"))
        with self.assertRaises(SimError):
            loop.acquire_cycles(dict(p, PUMP_K=0.0), 2, 1.0, 400e6)


class Pretrim(unittest.TestCase):
    def test_last_window_before_the_trim(self):
        r0 = 1e-9 + np.arange(300) * T
        err = 30e-12 - 60e-12 * np.exp(-np.arange(300) / 20.0)
        t_trim = r0[200] + 0.3 * T
        pre, drift = loop.pretrim_window(r0, err, r0[10] - 0.1e-9, t_trim)
        self.assertEqual(list(pre), list(range(200 - loop.PRETRIM_CYCLES, 200)))
        want = abs(err[184:200].mean() - err[168:184].mean())
        self.assertAlmostEqual(drift, want, delta=1e-18)
        early, drift_early = loop.pretrim_window(r0, err, r0[10] - 0.1e-9, r0[60] + 0.7 * T)
        self.assertGreater(drift_early, loop.DRIFT_MAX)
        self.assertLess(drift, loop.DRIFT_MAX)

    def test_drift_sign_free(self):
        rising = np.r_[np.zeros(16), np.full(16, 3e-12)]
        self.assertAlmostEqual(loop.half_drift(rising), 3e-12, delta=1e-20)
        self.assertAlmostEqual(loop.half_drift(rising[::-1]), 3e-12, delta=1e-20)

    def test_short_window_fails(self):
        r0 = 1e-9 + np.arange(100) * T
        with self.assertRaises(SimError):
            loop.pretrim_window(r0, np.zeros(100), r0[50], r0[70])


class Reference(unittest.TestCase):
    def levels(self, text):
        body = " ".join(l.lstrip("+ ") for l in text.splitlines()).split("pwl(")[1].rstrip(")")
        vals = body.split()
        t = np.array([float(x.rstrip("n")) * 1e-9 for x in vals[0::2]])
        v = np.array([float(x) for x in vals[1::2]])
        return t, v

    def test_step_lands_in_a_high_phase(self):
        text, rise = loop.reference(VDD, 12 * T, step_pulse=5, step=100e-12)
        t, v = self.levels(text)
        self.assertTrue(np.all(np.diff(t) > 0))
        tt = np.linspace(0, 12 * T, 240001)
        vv = np.interp(tt, t, v)
        r = loop.crossings(tt, vv, VDD / 2)
        f = loop.crossings(tt, vv, VDD / 2, rising=False)
        high = f[:10] - r[:10]
        self.assertAlmostEqual(high[4], 0.45 * T, delta=1e-13)
        self.assertAlmostEqual(high[5], 0.45 * T + 100e-12, delta=1e-13)
        self.assertAlmostEqual(high[6], 0.45 * T, delta=1e-13)
        self.assertAlmostEqual(r[6] - r[5], T + 100e-12, delta=1e-13)
        self.assertAlmostEqual(rise, r[5], delta=1e-13)

    def test_no_step(self):
        text, rise = loop.reference(VDD, 6 * T)
        self.assertIsNone(rise)
        t, v = self.levels(text)
        tt = np.linspace(0, 6 * T, 60001)
        r = loop.crossings(tt, np.interp(tt, t, v), VDD / 2)
        self.assertTrue(np.allclose(np.diff(r), T, atol=1e-13))


class Trim(unittest.TestCase):
    def test_code(self):
        bits = [np.array([VDD, 0.0]), np.array([VDD, 0.0]), np.array([0.0, VDD]),
                np.array([0.0, 0.0]), np.array([VDD, VDD])]
        self.assertEqual(list(loop.code_at(None, bits, VDD)), [19, 20])

    def test_grid(self):
        self.assertAlmostEqual(loop.on_grid(130e-9), 132.5e-9, delta=1e-15)
        self.assertAlmostEqual(loop.on_grid(132.5e-9), 132.5e-9, delta=1e-15)


class Report(unittest.TestCase):
    def folder(self, text):
        import tempfile
        d = tempfile.mkdtemp()
        os.makedirs(os.path.join(d, "spec", "loop", "tt"))
        if text is not None:
            with open(os.path.join(d, "spec", "loop", "tt", "command.log"), "w") as f:
                f.write(text)
        return d

    def test_locked_and_not(self):
        self.assertEqual(loop_report.report(self.folder("# a line\nlocked = 1\nspe_ps = 3.2\n")), 0)
        self.assertEqual(loop_report.report(self.folder("locked = 0\nspe_ps = 3.2\n")), 1)

    def test_no_figures_fails(self):
        self.assertEqual(loop_report.report(self.folder("bench failed: ngspice\n")), 2)
        self.assertEqual(loop_report.report(self.folder(None)), 2)


if __name__ == "__main__":
    unittest.main()
