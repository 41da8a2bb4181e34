import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "benches"))
import simlib  # noqa: E402


def delay(v):
    return 50e-12 + 40e-12 / (1.6 - v)


class Crossings(unittest.TestCase):
    def test_known_edges(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.sin(2 * np.pi * 400e6 * t)
        rise = simlib.crossings(t, v, 0.0, rising=True)
        fall = simlib.crossings(t, v, 0.0, rising=False)
        self.assertAlmostEqual(rise[0], 2.5e-9, delta=1e-14)
        self.assertAlmostEqual(fall[0], 1.25e-9, delta=1e-14)
        self.assertEqual(len(rise), 3)

    def test_level(self):
        t = np.array([0.0, 1.0, 2.0])
        v = np.array([0.0, 1.0, 2.0])
        self.assertAlmostEqual(simlib.crossings(t, v, 1.5)[0], 1.5)
        self.assertEqual(len(simlib.crossings(t, v, 1.5, rising=False)), 0)


class SolveVctrl(unittest.TestCase):
    def test_known_answer(self):
        target = 125e-12
        pts = [(0.8, delay(0.8)), (1.2, delay(1.2))]
        v, td = simlib.solve_vctrl(delay, target, pts)
        self.assertAlmostEqual(v, 1.6 - 40.0 / 75.0, delta=1e-3)
        self.assertAlmostEqual(td, target, delta=0.3e-12)

    def test_points_in_either_order(self):
        target = 125e-12
        a = simlib.solve_vctrl(delay, target, [(0.8, delay(0.8)), (1.2, delay(1.2))])
        b = simlib.solve_vctrl(delay, target, [(1.2, delay(1.2)), (0.8, delay(0.8))])
        self.assertAlmostEqual(a[0], b[0], delta=1e-6)

    def test_not_bracketed_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(delay, 300e-12, [(0.8, delay(0.8)), (1.2, delay(1.2))])

    def test_falling_delay_fails(self):
        def falling(v):
            return delay(2.0 - v)
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(falling, 125e-12, [(0.5, falling(0.5)), (0.9, falling(0.9))])

    def test_no_edges_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(lambda v: None, 125e-12, [(0.8, delay(0.8)), (1.2, delay(1.2))])


class SolveFromStart(unittest.TestCase):
    def slope(self, v):
        return (1 / delay(v + 1e-4) - 1 / delay(v - 1e-4)) / 2e-4

    def test_known_answer(self):
        target = 125e-12
        calls = []

        def counted(v):
            calls.append(v)
            return delay(v)
        v, td = simlib.solve_vctrl(counted, target, start=(1.05, self.slope(1.05)),
                                   window=(0.8, 1.3))
        self.assertAlmostEqual(td, target, delta=0.3e-12)
        self.assertLessEqual(len(calls), 3)

    def test_poor_start_brackets(self):
        target = 125e-12
        v, td = simlib.solve_vctrl(delay, target, start=(1.29, -1e6), window=(0.8, 1.3),
                                   bracket=lambda: [(0.8, delay(0.8)), (1.2, delay(1.2))])
        self.assertAlmostEqual(td, target, delta=0.3e-12)

    def test_poor_start_without_bracket_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.solve_vctrl(delay, 125e-12, start=(1.29, -1e6), window=(0.8, 1.3))


class HighTimes(unittest.TestCase):
    def test_duty(self):
        t = np.linspace(0, 10e-9, 100001)
        period = 2.5e-9
        d = np.where((t % period) < 0.55 * period, 1.0, -1.0)
        d = d * (t > 0.1e-9)
        h = simlib.high_times(t, d, period)
        self.assertEqual(len(h), 3)
        self.assertTrue(np.allclose(h, 0.05 * period, atol=2e-13))


class SubcktNodes(unittest.TestCase):
    def test_internal_nodes(self):
        import tempfile
        text = """* test
.subckt blk a b VDD VSS
XM1 n1 a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ comment
XC1 n1 VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ mf=1
R1 n1 n2 1k
Cw n2 0 2f
.ends blk
"""
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
            f.write(text)
        try:
            self.assertEqual(simlib.subckt_nodes(f.name, "blk"), ["n1", "n2"])
            with self.assertRaises(simlib.SimError):
                simlib.subckt_nodes(f.name, "other")
        finally:
            os.remove(f.name)


class Emit(unittest.TestCase):
    def test_nan_fails(self):
        for bad in (None, float("nan"), float("inf")):
            with self.assertRaises(simlib.SimError):
                simlib.emit("x", bad)


def edges_wave(t, rises, falls, ramp=20e-12):
    """A differential signal of +-1 with linear ramps centred on the given
    rising and falling crossings (alternating, a rise first)."""
    pts_t, pts_v = [t[0]], [-1.0]
    for r, f in zip(rises, falls):
        pts_t += [r - ramp / 2, r + ramp / 2, f - ramp / 2, f + ramp / 2]
        pts_v += [-1.0, 1.0, 1.0, -1.0]
    pts_t.append(t[-1])
    pts_v.append(-1.0)
    return np.interp(t, pts_t, pts_v)


class CycleMeans(unittest.TestCase):
    def test_sine_on_offset(self):
        period = 2.5e-9
        t = np.linspace(0, 10 * period, 10001)
        m = simlib.cycle_means(t, 0.3 + np.sin(2 * np.pi * t / period), period, 2 * period)
        self.assertEqual(len(m), 8)
        self.assertTrue(np.allclose(m, 0.3, atol=1e-6))


class Relaxed(unittest.TestCase):
    period = 2.5e-9

    def wave(self, x, ns=400):
        t = np.linspace(0, ns * 1e-9, ns * 40 + 1)
        return t, x(t) + 2e-3 * np.sin(2 * np.pi * t / self.period)

    def test_first_order(self):
        t, x = self.wave(lambda t: -0.04 + 0.03 * np.exp(-t / 150e-9))
        rest, tau = simlib.relaxed(t, x, self.period, 200e-9)
        self.assertAlmostEqual(rest, -0.04, delta=2e-5)
        self.assertAlmostEqual(tau, 150e-9, delta=3e-9)

    def test_ringing(self):
        t, x = self.wave(lambda t: -0.04 + 2e-3 * np.exp(-t / 100e-9) * np.cos(t / 40e-9))
        rest, tau = simlib.relaxed(t, x, self.period, 200e-9)
        self.assertAlmostEqual(rest, -0.04, delta=2e-6)
        self.assertAlmostEqual(tau, 100e-9, delta=3e-9)

    def test_two_poles(self):
        t, x = self.wave(lambda t: -0.07 + 0.02 * np.exp(-t / 200e-9) - 0.01 * np.exp(-t / 40e-9))
        rest, tau = simlib.relaxed(t, x, self.period, 150e-9)
        self.assertAlmostEqual(rest, -0.07, delta=2e-5)

    def test_diverging_stops_at_reach(self):
        t, x = self.wave(lambda t: -0.04 + 1e-3 * np.exp(t / 150e-9))
        m = simlib.cycle_means(t, x, self.period, 200e-9)
        rest, tau = simlib.relaxed(t, x, self.period, 200e-9)
        self.assertLessEqual(abs(rest - m[-1]), 2 * (m.max() - m.min()) + 1e-12)

    def test_far_rest_stops_at_reach(self):
        t, x = self.wave(lambda t: -0.04 + 0.03 * np.exp(-t / 5e-6))
        m = simlib.cycle_means(t, x, self.period, 200e-9)
        rest, tau = simlib.relaxed(t, x, self.period, 200e-9)
        self.assertAlmostEqual(rest, m[-1] - 2 * (m.max() - m.min()), delta=1e-9)

    def test_short_window_fails(self):
        t, x = self.wave(lambda t: -0.04 + 0.03 * np.exp(-t / 150e-9))
        with self.assertRaises(simlib.SimError):
            simlib.relaxed(t, x, self.period, 385e-9)


class StepSlopes(unittest.TestCase):
    period = 2.5e-9
    dv = 0.02

    def taps(self, high_slope, span_slope, drift=0.0, drop_tap4=False):
        """Tap 0 and tap 4 over 30 cycles, vctrl raised by dv in cycles 10
        to 19. Tap 0's high time and the span follow vctrl by the given
        slopes (s/V), and tap 0's high time drifts by `drift` (s/s)."""
        n = 30
        t = np.linspace(0, (n + 1) * self.period, (n + 1) * 2000 + 1)
        rise0 = 0.3e-9 + self.period * np.arange(n)
        step = np.where((np.arange(n) >= 10) & (np.arange(n) < 20), self.dv, 0.0)
        high = self.period / 2 + 3e-12 + high_slope * step + drift * rise0
        span = self.period / 2 + 7e-12 + span_slope * step
        d0 = edges_wave(t, rise0, rise0 + high)
        rise4 = rise0 + span
        if drop_tap4:
            rise4 = rise4[:12]
        d4 = edges_wave(t, rise4, rise4 + self.period / 2)
        return t, d0, d4

    def test_known_slopes(self):
        t, d0, d4 = self.taps(0.02e-9, 2.85e-9, drift=2e-4)
        w = simlib.step_windows(t, d0, d4, self.period, 0.0, 10, 2)
        dh, ds = simlib.step_slopes(w, self.dv)
        self.assertAlmostEqual(dh * 1e9, 0.02, delta=1e-3)
        self.assertAlmostEqual(ds * 1e9, 2.85, delta=1e-3)
        self.assertAlmostEqual(w[0][0], 3e-12 + 2e-4 * (0.3e-9 + 5.5 * self.period),
                               delta=0.2e-12)

    def test_missing_tap4_fails(self):
        t, d0, d4 = self.taps(0.0, 2.85e-9, drop_tap4=True)
        with self.assertRaises(simlib.SimError):
            simlib.step_windows(t, d0, d4, self.period, 0.0, 10, 2)


class ShiftedState(unittest.TestCase):
    def test_x_and_o_move(self):
        state = {"a.x": 1.0, "a.o": 1.01, "a.xr": 1.1}
        out = simlib.shifted_state(state, "a", 1.05)
        self.assertAlmostEqual(out["a.x"], 1.05)
        self.assertAlmostEqual(out["a.o"], 1.06)
        self.assertEqual(out["a.xr"], 1.1)
        self.assertEqual(state["a.x"], 1.0)

    def test_missing_node_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.shifted_state({"a.x": 1.0}, "a", 1.05)

    def test_ic_lines(self):
        self.assertEqual(simlib.ic_lines({"a.x": 1.25, "a.o": 0.5}),
                         ".ic v(a.o)=0.5\n.ic v(a.x)=1.25\n")


class EdgeDelays(unittest.TestCase):
    period = 2.5e-9

    def waves(self, delay):
        t = np.linspace(0, 10 * self.period, 20001)
        d = np.sin(2 * np.pi * t / self.period)
        # output high while the input was falling, delay later
        out = np.where(np.sin(2 * np.pi * (t - delay) / self.period) < 0, 1.8, 0.0)
        return t, d, out

    def test_known_delay_from_falling_crossings(self):
        t, d, out = self.waves(300e-12)
        delays = simlib.edge_delays(t, d, out, 0.9, False, self.period, 1e-9)
        self.assertEqual(len(delays), 10)
        self.assertTrue(np.allclose(delays, 300e-12, atol=2e-12))

    def test_rising_crossings_give_the_other_half(self):
        t, d, out = self.waves(300e-12)
        delays = simlib.edge_delays(t, d, out, 0.9, True, self.period, 1e-9)
        self.assertTrue(np.allclose(delays, 300e-12 + self.period / 2, atol=2e-12))

    def test_lost_edges_fail(self):
        t, d, out = self.waves(300e-12)
        out[(t > 4e-9) & (t < 9e-9)] = 0.0
        with self.assertRaises(simlib.SimError):
            simlib.edge_delays(t, d, out, 0.9, False, self.period)


class RawState(unittest.TestCase):
    RAW = """Title: * test
Date: today
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xline.xdcc.x)\tvoltage
\t2\tv(en)\tvoltage
\t3\tv(xline.xc0.n#body)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.0
\t1.0
\t1.0
\t0.5
\t-1e-3

 1\t1e-9
\t1.25
\t0.0
\t0.5
\t-2e-3
"""

    def run_dir(self, text):
        import tempfile
        d = tempfile.mkdtemp()
        with open(os.path.join(d, "state.raw"), "w") as f:
            f.write(text)
        return type("R", (), {"dir": d})()

    def test_vectors(self):
        v = simlib.read_raw(self.run_dir(self.RAW), "state.raw")
        self.assertEqual(v["v(xline.xdcc.x)"][0], "voltage")
        self.assertTrue(np.allclose(v["v(xline.xdcc.x)"][1], [1.0, 1.25]))
        self.assertTrue(np.allclose(v["i(vdd)"][1], [-1e-3, -2e-3]))

    def test_state_keeps_node_voltages(self):
        text = self.RAW.replace("No. Variables: 5", "No. Variables: 14")
        extra_names = "".join("\t%d\tv(n%d)\tvoltage\n" % (5 + k, k) for k in range(9))
        text = text.replace("Values:\n", extra_names + "Values:\n")
        text = text.replace("\t-1e-3\n", "\t-1e-3\n" + "\t0.1\n" * 9)
        text = text.replace("\t-2e-3\n", "\t-2e-3\n" + "\t0.2\n" * 9)
        state = simlib.raw_state(self.run_dir(text), "state.raw")
        self.assertEqual(state["xline.xdcc.x"], 1.25)
        self.assertEqual(state["n3"], 0.2)
        self.assertNotIn("en", state)
        self.assertNotIn("xline.xc0.n#body", state)
        self.assertEqual(len(state), 10)

    def test_missing_file_fails(self):
        with self.assertRaises(simlib.SimError):
            simlib.read_raw(self.run_dir(self.RAW), "other.raw")

    def test_garbled_fails(self):
        for bad in (self.RAW.replace("No. Points: 2", "No. Points: 3"),
                    self.RAW.replace("\t1.25\n", "\tnan-ish\n"),
                    self.RAW.replace("Values:", "Data:")):
            with self.assertRaises(simlib.SimError):
                simlib.read_raw(self.run_dir(bad), "state.raw")

    def test_few_nodes_fail(self):
        with self.assertRaises(simlib.SimError):
            simlib.raw_state(self.run_dir(self.RAW), "state.raw")


if __name__ == "__main__":
    unittest.main()
