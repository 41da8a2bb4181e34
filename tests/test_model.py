import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
os.environ.setdefault("SIGNOFF_CORNER", "tt")
import fit  # noqa: E402
import sim  # noqa: E402
import model as bench  # noqa: E402

LINE = {"D0": -40.0, "D0B": -5.0, "A": 130.0, "AB": 25.0, "VX": 1.46, "VXB": 0.012}


def line_td(band, v, c=LINE):
    return ((c["D0"] + c["D0B"] * band) + (c["A"] + c["AB"] * band) / (c["VX"] + c["VXB"] * band - v)) * 1e-12


class LineFit(unittest.TestCase):
    def points(self):
        pts = [(0, 0.79), (0, 0.95), (0, 1.11), (7, 0.79), (7, 0.86), (7, 0.93), (3, 0.85), (3, 0.95)]
        return [(b, v, line_td(b, v)) for b, v in pts]

    def test_hyperbola_through(self):
        d0, a, vx = fit.hyperbola_through([(v, line_td(0, v)) for v in (1.11, 0.79, 0.95)])
        self.assertAlmostEqual(d0, LINE["D0"] * 1e-12, delta=1e-15)
        self.assertAlmostEqual(a, LINE["A"] * 1e-12, delta=1e-15)
        self.assertAlmostEqual(vx, LINE["VX"], delta=1e-5)

    def test_band_top(self):
        shape = (LINE["D0"] * 1e-12, LINE["A"] * 1e-12, LINE["VX"])
        v = fit.band_top(shape, 2.0, 500e-12, (0.79, 1.11))
        self.assertAlmostEqual(2 * (shape[0] + shape[1] / (shape[2] - v)), 500e-12, delta=1e-15)
        self.assertEqual(fit.band_top(shape, 2.0, 5e-9, (0.79, 1.11)), 1.11)
        self.assertEqual(fit.band_top(shape, 2.0, 100e-12, (0.79, 1.11)), 0.79)

    def test_known_line(self):
        coef, res = fit.fit_line(self.points())
        self.assertLess(np.max(np.abs(res)), 0.01)
        for b in (0, 5, 7):
            for v in (0.8, 0.95, 1.1):
                got = fit.line_delay({"LINE_%s_400" % k: x for k, x in coef.items()}, b, v, "400")
                self.assertAlmostEqual(got / line_td(b, v), 1.0, delta=0.002)

    def test_factor_two_shows_in_residuals(self):
        pts = self.points()
        pts[4] = (pts[4][0], pts[4][1], 2 * pts[4][2])
        _, res = fit.fit_line(pts)
        self.assertGreater(np.max(np.abs(res)), 20.0)

    def test_too_few_points_or_one_band(self):
        with self.assertRaises(fit.FitError):
            fit.fit_line(self.points()[:5])
        with self.assertRaises(fit.FitError):
            fit.fit_line([(0, 0.8 + 0.03 * k, line_td(0, 0.8 + 0.03 * k)) for k in range(9)])

    def test_valid_delay(self):
        self.assertTrue(fit.valid_delay(400e-12, 300e6))
        self.assertFalse(fit.valid_delay(None, 300e6))
        self.assertFalse(fit.valid_delay(600e-12, 300e6))
        self.assertFalse(fit.valid_delay(400e-12, 300e6, below=450e-12))


class PumpFit(unittest.TestCase):
    def sweep(self):
        v = np.arange(0.45, 1.301, 0.05)
        x = v - 0.95
        i_dn = 100e-6 * (1 + 0.04 * x)
        i_up0 = 68e-6 * (1 - 0.03 * x)
        i_up31 = 130e-6 * (1 - 0.03 * x)
        over = np.where(v > 1.17, 1.8, 0.0)
        i_net0 = i_dn - i_up0
        i_net31 = i_dn - i_up31
        i_net0[over > 0] = i_dn[over > 0]
        i_net31[over > 0] = i_dn[over > 0]
        i_hold = 1.4e-3 * (v - 0.69)
        return v, i_dn, i_net0, i_net31, i_hold, over

    def test_known_pump(self):
        v, i_dn, i0, i31, ih, over = self.sweep()
        p = fit.fit_pump(v, i_dn, i0, i31, ih, over, 0.69, 0.95, 1.8)
        self.assertAlmostEqual(p["PUMP_IDN"], 100e-6, delta=0.1e-6)
        self.assertAlmostEqual(p["PUMP_IUP0"], 68e-6, delta=0.1e-6)
        self.assertAlmostEqual(p["PUMP_IUP_LSB"], 2e-6, delta=0.01e-6)
        self.assertAlmostEqual(p["PUMP_IDN_SLOPE"], 0.04, delta=0.002)
        self.assertAlmostEqual(p["PUMP_IUP_SLOPE"], -0.03, delta=0.002)
        self.assertAlmostEqual(p["PUMP_V_CLAMP"], 1.175, delta=0.026)
        self.assertAlmostEqual(p["PUMP_G_HOLD"], 1.4e-3, delta=1e-6)
        self.assertAlmostEqual(fit.up_current(p, 16, 0.95), 100e-6, delta=0.2e-6)

    def test_swapped_sign_fails(self):
        v, i_dn, i0, i31, ih, over = self.sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_pump(v, -i_dn, i0, i31, ih, over, 0.69, 0.95, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_pump(v, i_dn, i31, i0, ih, over, 0.69, 0.95, 1.8)

    def test_clamp_missing_or_short_sweep(self):
        v, i_dn, i0, i31, ih, over = self.sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_pump(v, i_dn, i0, i31, ih, np.zeros_like(v), 0.69, 0.95, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_pump(v[:-3], i_dn, i0, i31, ih, over, 0.69, 0.95, 1.8)


class TrimCharge(unittest.TestCase):
    def test_known_lsb(self):
        k, t_reset, lsb = 1.15, 259e-12, 0.95e-6
        q16 = -0.3e-15
        q_lo, q_hi = q16 - 8 * k * lsb * t_reset, q16 + 8 * k * lsb * t_reset
        self.assertAlmostEqual(fit.trim_charge_lsb(q_lo, q_hi, 8, k, t_reset), lsb, delta=1e-12)

    def test_falling_charge_or_bad_arguments_fail(self):
        with self.assertRaises(fit.FitError):
            fit.trim_charge_lsb(1e-15, -1e-15, 8, 1.15, 259e-12)
        with self.assertRaises(fit.FitError):
            fit.trim_charge_lsb(-1e-15, 1e-15, 8, 0.0, 259e-12)

    def test_recentre_keeps_code_16(self):
        pump = {"PUMP_IUP0": 80.8e-6, "PUMP_IUP_LSB": 1.30e-6, "PUMP_IUP_SLOPE": 0.0, "PUMP_V_REF": 0.95}
        new = fit.recentre_trim(pump, 0.95e-6)
        self.assertAlmostEqual(new["PUMP_IUP_LSB"], 0.95e-6, delta=1e-15)
        p = dict(pump, **new)
        self.assertAlmostEqual(fit.up_current(p, 16, 0.95), fit.up_current(pump, 16, 0.95), delta=1e-15)
        self.assertAlmostEqual(fit.up_current(p, 17, 0.95) - fit.up_current(p, 16, 0.95), 0.95e-6, delta=1e-15)


class Detector(unittest.TestCase):
    def test_cycle_charges(self):
        t = np.linspace(0, 10e-9, 10001)
        i = np.where((t > 1e-9) & (t < 1.3e-9), 100e-6, 0.0) - np.where((t > 3.5e-9) & (t < 3.6e-9), 50e-6, 0.0)
        q = fit.cycle_charges(t, i, [0.5e-9, 3.0e-9, 5.5e-9], 2.5e-9)
        np.testing.assert_allclose(q, [30e-15, -5e-15, 0.0], atol=0.2e-15)
        with self.assertRaises(fit.FitError):
            fit.cycle_charges(t, i, [9e-9], 2.5e-9)

    def test_pulse_width(self):
        t = np.linspace(0, 5e-9, 5001)
        v = np.where((t > 1e-9) & (t < 1.26e-9), 1.8, 0.0)
        self.assertAlmostEqual(fit.pulse_width(t, v, 0.9, 0.5e-9), 0.26e-9, delta=2e-12)
        with self.assertRaises(fit.FitError):
            fit.pulse_width(t, v, 0.9, 2e-9)

    def test_fit_pfd(self):
        k, qs, t_reset, e = 1.2, -1.5e-15, 260e-12, 20e-12
        i_up, i_dn = 98e-6, 101e-6
        q0 = k * (i_up - i_dn) * t_reset + qs
        q = [q0, q0 + k * i_up * e, q0 - k * i_dn * e]
        got_k, got_qs = fit.fit_pfd(q, [0.0, e, -e], i_up, i_dn, t_reset)
        self.assertAlmostEqual(got_k, k, delta=1e-6)
        self.assertAlmostEqual(got_qs, qs, delta=1e-20)
        with self.assertRaises(fit.FitError):
            fit.fit_pfd(q, [0.0, -e, e], i_up, i_dn, t_reset)
        with self.assertRaises(fit.FitError):
            fit.fit_pfd(q[:2], [0.0, e], i_up, i_dn, t_reset)

    def test_charge_pulses_lead_with_up_when_fb_early(self):
        text, starts, tstop = fit.charge_sources(1.8, 260e-12, 40e-12)
        up = [float(x) for x in text.split("vup up 0 PWL(")[1].split(")")[0].split()]
        dn = [float(x) for x in text.split("vdn dn 0 PWL(")[1].split(")")[0].split()]
        up_rise = [up[i] for i in range(2, len(up), 2) if up[i + 1] > 0.9 and up[i - 1] < 0.9]
        dn_rise = [dn[i] for i in range(2, len(dn), 2) if dn[i + 1] > 0.9 and dn[i - 1] < 0.9]
        lead = np.array(dn_rise) - np.array(up_rise)
        np.testing.assert_allclose(lead, [0.0, fit.PFD_ERR, -fit.PFD_ERR], atol=1e-15)

    def test_bbpd_null(self):
        s = [-4e-12, -1e-12, 0.0, 1e-12, 4e-12]
        self.assertAlmostEqual(fit.bbpd_null(s, [0, 0, 0, 1, 1]), 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(fit.bbpd_null(s, [0, 1, 1, 1, 1]), -2.5e-12, delta=1e-18)
        for late in ([1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [0, 1, 0, 1, 1], [1, 1, 0, 0, 0]):
            with self.assertRaises(fit.FitError):
                fit.bbpd_null(s, late)
        with self.assertRaises(fit.FitError):
            fit.bbpd_null(s[::-1], [0, 0, 0, 1, 1])


class Loop(unittest.TestCase):
    def test_bandwidth(self):
        self.assertAlmostEqual(sim.bandwidth(0.2, 400e6), 12.732e6, delta=1e3)

    def test_decay_per_period(self):
        n = np.arange(40)
        err = np.concatenate(([0.0, 0.0], 15e-12 * 0.84 ** n - 1.2e-12))
        self.assertAlmostEqual(sim.decay_per_period(err), 0.16, delta=1e-3)
        self.assertAlmostEqual(sim.decay_per_period(-err), 0.16, delta=1e-3)
        self.assertAlmostEqual(sim.decay_per_period(15e-12 * 0.6 ** n), 0.4, delta=1e-3)
        with self.assertRaises(sim.ModelError):
            sim.decay_per_period(np.zeros(40))
        with self.assertRaises(sim.ModelError):
            sim.decay_per_period(err[:10])

    def test_parse(self):
        v = sim.parse_values("t_us=3.4 locked=1 band=2 vctrl=1.09062")
        self.assertEqual(v["locked"], 1)
        self.assertAlmostEqual(v["vctrl"], 1.09062)
        with self.assertRaises(sim.ModelError):
            sim.parse_values("band=x")
        t, e, d = sim.parse_step("step: base 1250.0 vctrl 1.0\nstep: 10 0 2480\nstep: 2510 15 2495\n"
                                 "step: 5010 12 2492\nstep: 7510 10 2490\n")
        self.assertAlmostEqual(e[1], 15e-12)
        with self.assertRaises(sim.ModelError):
            sim.parse_step("step: 10 0 2480\n")


    def test_parse_spans(self):
        e = sim.parse_spans("step: base 1250.0 vctrl 1.0\nspan: 0 0.0\nspan: 1 16.1\nspan: 2 13.3\n"
                            "span: 3 11.0\n")
        self.assertAlmostEqual(e[1], 16.1e-12)
        self.assertEqual(len(e), 4)
        with self.assertRaises(sim.ModelError):
            sim.parse_spans("span: 0 0.0\nspan: 2 16.1\nspan: 3 13.3\nspan: 4 11.0\n")
        with self.assertRaises(sim.ModelError):
            sim.parse_spans("span: 0 0.0\n")


class Corrector(unittest.TestCase):
    def test_relaxation(self):
        h = fit.relaxation(4e-12, -30e-12, 0.08, 0.06, 120)
        lag, gain, rest, rms = fit.fit_relaxation(np.concatenate(([99e-12], h)))
        self.assertAlmostEqual(lag, 0.08, delta=1e-4)
        self.assertAlmostEqual(gain, 0.06, delta=1e-4)
        self.assertAlmostEqual(rest, 4e-12, delta=1e-14)
        self.assertLess(rms, 1e-15)
        lag, gain, rest, _ = fit.fit_relaxation(np.concatenate(([0.0], -h)))
        self.assertAlmostEqual(gain, 0.06, delta=1e-4)
        self.assertAlmostEqual(rest, -4e-12, delta=1e-14)
        h = fit.relaxation(0.0, 30e-12, 0.5, 0.12, 60)
        lag, gain, _, _ = fit.fit_relaxation(np.concatenate(([0.0], h)))
        self.assertAlmostEqual(lag, 0.5, delta=1e-3)
        self.assertAlmostEqual(gain, 0.12, delta=1e-4)
        with self.assertRaises(fit.FitError):
            fit.fit_relaxation(h[:6])

    def test_relaxation_from_a_detector_at_rest(self):
        # a kick by .ic of x: the detector starts at the rest, not at the kick
        h = fit.relaxation(-1e-12, 20e-12, 0.1, 0.05, 100, detected=-1e-12)
        self.assertAlmostEqual(h[1] - h[0], -0.05 * 0.1 * 21e-12, delta=1e-18)
        lag, gain, rest, rms = fit.fit_relaxation(h, 0)
        self.assertAlmostEqual(lag, 0.1, delta=1e-4)
        self.assertAlmostEqual(gain, 0.05, delta=1e-4)
        self.assertAlmostEqual(rest, -1e-12, delta=1e-15)
        # the same in volts of the integrator, 4 ps a mV
        lag, gain, rest, _ = fit.fit_relaxation(-0.037 + (h + 1e-12) / 4e-9, 0)
        self.assertAlmostEqual(gain, 0.05, delta=1e-4)
        self.assertAlmostEqual(rest, -0.037, delta=1e-6)

    def test_relaxation_rings(self):
        h = fit.relaxation(0.0, -80.0, 0.08, 0.06, 100)
        self.assertGreater(h.max(), 5.0)
        self.assertAlmostEqual(h[0], -80.0)

    def test_relaxation_at_a_bound_fails(self):
        # a ramp with no curvature: the gain runs to its lower bound
        with self.assertRaises(fit.FitError):
            fit.fit_relaxation(np.linspace(-60e-12, -50e-12, 41))
        with self.assertRaises(fit.FitError):
            fit.fit_relaxation(np.full(40, 3e-12))

    def test_relaxation_window_too_short(self):
        h = fit.relaxation(0.0, -30e-12, 0.3, 0.01, 60)
        with self.assertRaises(fit.FitError):
            fit.fit_relaxation(np.concatenate(([0.0], h)))

    def waves(self, highs, locks, period=2.5e-9, step=5e-12):
        """Differential tap 0 and tap 4 with given high times less T/2 and
        lock errors, 100 ps ramps, and x - xr falling 1 mV a period."""
        t = np.arange(0.0, (len(highs) + 1.2) * period, step)
        d0 = np.full_like(t, -0.5)
        d4 = np.full_like(t, -0.5)
        for k, (h, e) in enumerate(zip(highs, locks)):
            r = 0.3e-9 + k * period
            f = r + period / 2 + h
            d0 += np.clip((t - r) / 100e-12 + 0.5, 0, 1) - np.clip((t - f) / 100e-12 + 0.5, 0, 1)
            d4 += np.clip((t - f - e) / 100e-12 + 0.5, 0, 1) - np.clip((t - f - e - period / 2) / 100e-12 + 0.5, 0, 1)
        return t, d0, d4, -0.03 - t / period * 1e-3

    def test_dcc_cycles(self):
        highs = [3e-12, -2e-12, 7.5e-12, 0.0, 1e-12]
        locks = [10e-12, -4e-12, 0.0, 2e-12, 5e-12]
        h, lock, xs = fit.dcc_cycles(*self.waves(highs, locks), 2.5e-9)
        np.testing.assert_allclose(h, highs, atol=0.05e-12)
        np.testing.assert_allclose(lock, locks, atol=0.05e-12)
        np.testing.assert_allclose(np.diff(xs), -1e-3, atol=1e-6)

    def test_dcc_cycles_missing_edge_fails(self):
        t, d0, d4, x = self.waves([0.0] * 6, [0.0] * 6)
        d4[(t > 3 * 2.5e-9) & (t < 4 * 2.5e-9)] = -0.5
        with self.assertRaises(fit.FitError):
            fit.dcc_cycles(t, d0, d4, x, 2.5e-9)
        with self.assertRaises(fit.FitError):
            fit.dcc_cycles(t, np.full_like(t, -0.5), d4, x, 2.5e-9)

    def test_held_start(self):
        state = {"xline.xdcc.x": 1.10, "xline.xdcc.xr": 1.14, "xline.xdcc.r": 1.8,
                 "xline.xdcc.go": 1.8, "xline.xdcc.gob": 0.0, "xline.xdcc.fp": 1.41}
        ic = fit.held_start(state, -0.002)
        self.assertEqual(ic["xline.xdcc.r"], 0.0)
        self.assertNotIn("xline.xdcc.go", ic)
        self.assertNotIn("xline.xdcc.gob", ic)
        self.assertAlmostEqual(ic["xline.xdcc.x"], 1.098)
        self.assertEqual(ic["xline.xdcc.fp"], 1.41)
        self.assertEqual(state["xline.xdcc.r"], 1.8)

    def test_settled(self):
        ripple = 1e-12 * np.tile([0.9, -0.9], 20)
        self.assertTrue(fit.settled(ripple, 1e-12))
        self.assertFalse(fit.settled(ripple + np.linspace(0, 3e-12, 40), 1e-12))
        self.assertFalse(fit.settled(ripple[:20], 1e-12))
        np.testing.assert_allclose(fit.block_means(np.arange(20.0), 8), [7.5, 15.5])


class FakeCorrector:
    """loop_dcc.cir's corrector as the relaxation it is fitted with: tap 0's
    high time is `residual` + k (x - x_rest), x frozen until the release."""

    def __init__(self, x_rest=-0.0372, residual=-0.8e-12, k=-4e-9, lag=0.1, gain=0.045, wobble=0.0):
        self.x_rest, self.residual, self.k, self.lag, self.gain = x_rest, residual, k, lag, gain
        self.wobble = wobble
        self.runs = []

    def __call__(self, run, band, vctrl, fref, ic, periods, core_loads, tag):
        xr = 1.14
        if not periods:
            return {"xline.xdcc.xr": xr, "xline.xdcc.x": 0.9, "xline.xdcc.r": 0.0}, None
        self.runs.append((tag, periods, core_loads))
        held = fit.release_periods(fref) - 4
        e0 = self.k * (ic["xline.xdcc.x"] - xr - self.x_rest)
        free = fit.relaxation(self.residual, self.residual + e0, self.lag, self.gain, periods - held,
                              detected=self.residual)
        h = np.concatenate((np.full(held, self.residual + e0), free))
        xs = self.x_rest + (h - self.residual) / self.k + self.wobble * np.sin(np.arange(periods) / 5.0)
        h = self.residual + self.k * (xs - self.x_rest)
        state = {"xline.xdcc.xr": xr, "xline.xdcc.x": xr + xs[-1], "xline.xdcc.r": 1.8,
                 "xline.xdcc.go": 1.8, "xline.xdcc.gob": 0.0}
        return state, (h, np.full(periods, 5e-12), xs)


class LossyCorrector(FakeCorrector):
    """FakeCorrector whose held starts lose `loss` of x by the release."""

    def __init__(self, loss):
        super().__init__()
        self.loss = loss

    def __call__(self, run, band, vctrl, fref, ic, periods, core_loads, tag):
        if periods and "xline.xdcc.xr" in ic:
            ic = dict(ic, **{"xline.xdcc.x": ic["xline.xdcc.x"] + self.loss})
        return super().__call__(run, band, vctrl, fref, ic, periods, core_loads, tag)


class CorrectorRuns(unittest.TestCase):
    def setUp(self):
        self.real = fit.dcc_run
        self.addCleanup(setattr, fit, "dcc_run", self.real)

    def test_measure_dcc(self):
        fake = fit.dcc_run = FakeCorrector()
        p, x_rest = fit.measure_dcc(None, 2, 1.0, 400e6, log=lambda s: None)
        self.assertAlmostEqual(p["DCC_TAU_NS"], 2.5 / 0.045, delta=0.05)
        self.assertAlmostEqual(p["DCC_LAG_NS"], 2.5 / 0.1, delta=0.05)
        self.assertAlmostEqual(p["DCC_RESIDUAL_PS"], -0.8, delta=0.01)
        self.assertAlmostEqual(x_rest, -0.0372, delta=1e-5)
        self.assertEqual([r[0] for r in fake.runs], ["dcc_a", "dcc_kick"])

    def test_corrector_rest(self):
        fake = fit.dcc_run = FakeCorrector()
        r = fit.corrector_rest(None, 2, 1.0, 400e6, core_loads=True, log=lambda s: None)
        self.assertAlmostEqual(r["dx"], -0.0372, delta=2e-4)
        self.assertAlmostEqual(r["residual"], -0.8e-12, delta=0.5e-12)
        self.assertAlmostEqual(r["lock_err"], 5e-12)
        self.assertEqual(r["start"]["xline.xdcc.r"], 0.0)
        self.assertEqual(r["periods"], sum(n for _, n, _ in fake.runs))
        self.assertTrue(all(loads for _, _, loads in fake.runs))
        self.assertAlmostEqual(r["loss"], 0.0, delta=1e-5)
        again = fit.corrector_rest(None, 2, 1.01, 400e6, core_loads=True, near=r, log=lambda s: None)
        self.assertEqual(again["periods"], fit.DCC_CHECK)

    def test_corrector_rest_makes_up_a_held_start_loss(self):
        # every held start loses 0.8 mV of x by its release
        fake = fit.dcc_run = LossyCorrector(-0.8e-3)
        r = fit.corrector_rest(None, 2, 1.0, 400e6, log=lambda s: None)
        self.assertAlmostEqual(r["loss"], -0.8e-3, delta=0.1e-3)
        self.assertAlmostEqual(r["start"]["xline.xdcc.x"] - r["state"]["xline.xdcc.x"], 0.8e-3, delta=0.1e-3)
        self.assertAlmostEqual(r["dx"], -0.0372, delta=0.2e-3)
        again = fit.corrector_rest(None, 2, 1.01, 400e6, near=r, log=lambda s: None)
        self.assertEqual(again["periods"], fit.DCC_CHECK)
        self.assertGreater(len(fake.runs), 2)

    def test_corrector_never_at_rest_fails(self):
        # a limit cycle of 1 mV never settles
        fake = fit.dcc_run = FakeCorrector(wobble=1e-3)
        with self.assertRaises(fit.FitError):
            fit.corrector_rest(None, 2, 1.0, 400e6, log=lambda s: None)
        self.assertEqual(len(fake.runs), 1 + fit.DCC_TRIES)

    def test_rest_of(self):
        xs = fit.relaxation(-0.0372, -0.05, 0.1, 0.045, 60)
        self.assertAlmostEqual(fit.rest_of(xs), -0.0372, delta=1e-6)
        # a slewing run: no fit, its last value
        self.assertEqual(fit.rest_of(np.linspace(-0.05, -0.06, 30)), -0.06)


class Worst(unittest.TestCase):
    def test_least_margin(self):
        a = [(19, "a"), (26, "b"), (3, "c")]
        self.assertEqual(bench.least_margin(a), (3, "c"))
        self.assertEqual(bench.least_margin(a[::-1]), (3, "c"))
        a = [(19, "a"), (29, "b"), (3, "c")]
        self.assertEqual(bench.least_margin(a), (29, "b"))
        self.assertEqual(bench.least_margin(a[::-1]), (29, "b"))
        self.assertEqual(bench.margin(1), 1)
        self.assertEqual(bench.margin(30), 1)

    def test_settled_time(self):
        r = {"t_us": 6.0, "lock_us": 3.9, "duty_out_us": 0.1, "span_out_us": 2.6}
        self.assertAlmostEqual(bench.settled_time(r), 3.9)
        r["duty_out_us"] = 4.2
        self.assertAlmostEqual(bench.settled_time(r), 4.2)
        r["span_out_us"] = 5.5
        self.assertIsNone(bench.settled_time(r))


class Package(unittest.TestCase):
    def test_write_svh(self):
        p = {k: 1.0 for k in fit.ORDER}
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "fit.svh")
            fit.write_svh(p, path, "a test")
            with open(path) as f:
                text = f.read()
            self.assertTrue(text.startswith("// written by model/fit.py from a test"))
            self.assertIn("localparam real FILTER_C = 1.000000e+00;", text)
            del p["FILTER_C"]
            with self.assertRaises(fit.FitError):
                fit.write_svh(p, path, "a test")
            p["FILTER_C"] = float("nan")
            with self.assertRaises(fit.FitError):
                fit.write_svh(p, path, "a test")

    def test_digest(self):
        with tempfile.TemporaryDirectory() as d:
            for folder in ("blocks", "levels"):
                os.makedirs(os.path.join(d, folder))
            with open(os.path.join(d, "blocks", "dll_a.spice"), "w") as f:
                f.write(".subckt dll_a a b\n.ends\n")
            with open(os.path.join(d, "levels", "dll_b.spice"), "w") as f:
                f.write(".subckt dll_b a b\n.ends\n")
            first = fit.netlist_digest(d)
            p = {k: 1.0 for k in fit.ORDER}
            path = os.path.join(d, "fit.svh")
            fit.write_svh(p, path, "a test", digest=first)
            self.assertEqual(fit.svh_digest(path), first)
            self.assertEqual(set(fit.read_current_svh(path, d)[0]), set(p))
            with open(os.path.join(d, "levels", "dll_b.spice"), "a") as f:
                f.write("* one more line\n")
            self.assertNotEqual(fit.netlist_digest(d), first)
            with self.assertRaises(fit.FitError):
                fit.read_current_svh(path, d)
            fit.write_svh(p, path, "a test")
            with self.assertRaises(fit.FitError):
                fit.read_current_svh(path, d)
            with self.assertRaises(fit.FitError):
                fit.netlist_digest(os.path.join(d, "blocks"))

    def test_read_svh(self):
        p = {k: float(i) + 0.5 for i, k in enumerate(fit.ORDER)}
        p["PUMP_IDN"] = -1.25e-4
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "fit.svh")
            fit.write_svh(p, path, "a test")
            q, origin = fit.read_svh(path)
            self.assertEqual(set(q), set(p))
            self.assertAlmostEqual(q["PUMP_IDN"], -1.25e-4)
            self.assertIn("a test", origin)
            with open(path, "w") as f:
                f.write("package dll_fit;\n  localparam real SUPPLY_V = 1.8;\nendpackage\n")
            with self.assertRaises(fit.FitError):
                fit.read_svh(path)
            with self.assertRaises(fit.FitError):
                fit.read_svh(os.path.join(d, "none.svh"))


if __name__ == "__main__":
    unittest.main()
