import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402

F = bench.FREQ
W = 2 * math.pi * F


def uneven_time(cycles, seed=3):
    """Simulator-like time points: uneven steps of at most 50 ps over whole cycles."""
    steps = np.random.default_rng(seed).uniform(10e-12, 50e-12, size=int(cycles / F / 20e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= cycles / F + 1e-15]


class Fourier(unittest.TestCase):
    def test_amplitude_and_phase(self):
        t = uneven_time(30)
        y = 0.7 + 0.3 * np.cos(W * t + 0.4) + 0.1 * np.cos(3 * W * t)
        c = bench.fundamental(t, y, 5 / F, 20)
        self.assertAlmostEqual(abs(c), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(np.angle(c), 0.4, delta=2e-3)

    def test_sine_is_minus_j(self):
        t = uneven_time(12)
        c = bench.fundamental(t, 2.0 * np.sin(W * t), 1 / F, 10)
        self.assertAlmostEqual(c.real, 0.0, delta=5e-3)
        self.assertAlmostEqual(c.imag, -2.0, delta=5e-3)

    def test_mean_ignores_the_ripple(self):
        t = uneven_time(12)
        self.assertAlmostEqual(bench.window_mean(t, 1e-6 + 5e-6 * np.sin(W * t), 1 / F, 10), 1e-6, delta=5e-9)

    def test_window_outside_the_run_fails(self):
        t = uneven_time(12)
        with self.assertRaises(bench.BenchError):
            bench.fundamental(t, np.sin(W * t), 5 / F, 10)


class Admittance(unittest.TestCase):
    """R parallel C between the lines: G = 1/R, B = +w C."""

    def lines(self, r, c):
        t = uneven_time(20)
        vd = 0.8 * np.sin(W * t)
        current = vd / r + c * 0.8 * W * np.cos(W * t)
        return t, vd / 2, -vd / 2, current, -current

    def test_resistor_and_capacitor(self):
        t, vp, vn, ip, i_n = self.lines(5e3, 2e-12)
        y, amplitude = bench.admittance(t, vp, vn, ip, i_n, 2 / F, 15)
        self.assertAlmostEqual(amplitude, 0.8, delta=1e-3)
        self.assertAlmostEqual(y.real, 2e-4, delta=1e-6)
        self.assertAlmostEqual(y.imag, W * 2e-12, delta=W * 2e-12 * 3e-3)

    def test_inductor_is_negative(self):
        t = uneven_time(20)
        vd = 0.5 * np.sin(W * t)
        current = -0.5 * np.cos(W * t) / (W * 50e-9)
        y, _ = bench.admittance(t, vd / 2, -vd / 2, current, -current, 2 / F, 15)
        self.assertLess(y.imag, 0)
        self.assertAlmostEqual(-1 / (W * y.imag), 50e-9, delta=0.3e-9)

    def test_no_voltage_fails(self):
        t = uneven_time(12)
        zero = np.zeros_like(t)
        with self.assertRaises(bench.BenchError):
            bench.admittance(t, zero, zero, zero + 1e-6, zero, 1 / F, 10)


class Crossing(unittest.TestCase):
    t = np.linspace(0, 100e-6, 1001)
    vres = np.interp(t, [0, 50e-6, 100e-6], [0.8, 1.3, 0.8])

    def test_rising_and_falling(self):
        pg = np.where((self.vres > 1.1) | ((self.t > 50e-6) & (self.vres > 0.95)), self.vres, 0.0)
        self.assertAlmostEqual(bench.crossing(self.t, self.vres, pg, 0.5, True), 1.1, delta=1e-3)
        self.assertAlmostEqual(bench.crossing(self.t, self.vres, pg, 0.5, False, after=50e-6), 0.95, delta=1e-3)

    def test_interpolates_between_points(self):
        self.assertAlmostEqual(bench.crossing(self.t, self.t, self.vres, 1.0, True), 20e-6, delta=1e-12)
        self.assertAlmostEqual(bench.crossing(self.t, self.t, self.vres, 1.0, False), 80e-6, delta=1e-12)

    def test_no_crossing_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.crossing(self.t, self.vres, np.zeros_like(self.t), 0.5, True)
        with self.assertRaises(bench.BenchError):
            bench.crossing(self.t, self.vres, self.vres, 1.0, True, after=60e-6)


class Settling(unittest.TestCase):
    def test_geometric_tail(self):
        self.assertAlmostEqual(bench.remaining([1.0, 1.5, 1.75]), 0.25)
        self.assertAlmostEqual(bench.remaining([3.0, 2.2, 1.84]), 0.294545, places=5)

    def test_steady_drift_counts_many_steps(self):
        self.assertAlmostEqual(bench.remaining([1.0, 1.1, 1.2]), 0.1 * bench.STEADY_STEPS)
        self.assertAlmostEqual(bench.remaining([1.0, 1.1, 1.3]), 0.2 * bench.STEADY_STEPS)
        self.assertAlmostEqual(bench.remaining([1.0, 1.1, 1.199]), 0.099 * bench.STEADY_STEPS)

    def test_ratio_over_the_whole_series(self):
        series = 1 - 0.8 ** np.arange(8)
        self.assertAlmostEqual(bench.remaining(series), 0.8 ** 7, places=9)
        noisy = [0.0, 10.2, 18.4, 25.4, 31.6, 36.2, 40.8]
        self.assertLess(bench.remaining(noisy), 10 * 4.6)
        self.assertAlmostEqual(bench.remaining([-x for x in noisy]), bench.remaining(noisy))

    def test_wandering_takes_the_larger_step(self):
        self.assertAlmostEqual(bench.remaining([1.0, 1.5, 1.2]), 0.5)
        self.assertAlmostEqual(bench.remaining([1.0, 1.3, 0.8]), 0.5)
        self.assertAlmostEqual(bench.remaining([1.0, 1.2, 1.2]), 0.2)
        self.assertAlmostEqual(bench.remaining([1.0, 1.0, 1.2]), 0.2)

    def test_extrapolates_two_modes(self):
        matrix = np.array([[0.9, 0.05], [0.0, 0.5]])
        fixed = np.array([0.4, 1.1])
        states = [np.array([0.0, 0.0])]
        for _ in range(4):
            states.append(fixed + matrix @ (states[-1] - fixed))
        np.testing.assert_allclose(bench.extrapolate(states), fixed, atol=1e-9)
        self.assertGreater(np.abs(states[-1] - fixed).max(), 0.2)

    def test_settled_keeps_the_last(self):
        np.testing.assert_array_equal(bench.extrapolate([[0.3, 0.6]] * 4), [0.3, 0.6])

    def test_missing_level_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.extrapolate([[0.3, 0.6], [0.3, 0.6], [0.3, np.nan]])


class SettleDecision(unittest.TestCase):
    """Window means of one pass: the current in A, ten stage levels a window in V."""

    levels = [[0.5, 0.5, 1.0, 1.0, 0.25, 0.25, 0.75, 0.75, 1.25, 1.25]] * 7

    def test_flat_pass_is_settled(self):
        steady, drift, left, moving = bench.settled([20e-6] * 7, self.levels)
        self.assertTrue(steady)
        self.assertEqual((drift, left, moving), (0.0, 0.0, 0.0))

    def test_limit_is_two_percent_plus_30_na(self):
        # Steps halve, so the change still to come equals the last step.
        for last, steady in ((0.4e-6, True), (0.45e-6, False)):
            current = [20e-6 - last * 2 ** (6 - k) for k in range(7)]
            with self.subTest(last=last):
                self.assertEqual(bench.settled(current, self.levels)[0], steady)
                self.assertAlmostEqual(bench.settled(current, self.levels)[2], last, delta=1e-12)

    def test_reverse_current_uses_its_size(self):
        current = [-1e-6 + 5e-9 * k for k in range(7)]
        self.assertFalse(bench.settled(current, self.levels)[0])
        self.assertTrue(bench.settled([-1e-6] * 6 + [-1.02e-6], self.levels)[0])

    def test_pair_mean_moves(self):
        # P1 rises 1 mV a window while Q1 falls 1 mV: their mean stands still. X3 and Y3 both
        # fall 2 mV a window, a drift that does not slow down.
        levels = np.array(self.levels * 1)
        levels[:, 0] += 1e-3 * np.arange(7)
        levels[:, 1] -= 1e-3 * np.arange(7)
        levels[:, 8] -= 2e-3 * np.arange(7)
        levels[:, 9] -= 2e-3 * np.arange(7)
        moving = bench.settled([20e-6] * 7, levels)[3]
        self.assertAlmostEqual(moving, 2e-3 * bench.STEADY_STEPS, delta=1e-12)

    def test_short_or_ragged_input_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.settled([20e-6] * 2, self.levels[:2])
        with self.assertRaises(bench.BenchError):
            bench.settled([20e-6] * 7, [row[:9] for row in self.levels])


class ModelError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(bench.err_pct(1.1, 1.0), 10.0, places=9)
        self.assertAlmostEqual(bench.err_pct(0.9, 1.0), 10.0, places=9)
        self.assertAlmostEqual(bench.err_pct(2.0, 1.0), 100.0, places=9)

    def test_against_the_transistors(self):
        # The transistors' figure is the reference: swapped arguments give another answer.
        self.assertAlmostEqual(bench.err_pct(1.0, 1.1), 100 * 0.1 / 1.1, places=9)
        self.assertAlmostEqual(bench.err_pct(1.7515, 1.7504), 0.0628428, places=6)

    def test_no_reference_fails(self):
        for model, transistor in ((1.0, 0.0), (1.0, -1.0), (1.0, math.nan), (math.inf, 1.0)):
            with self.subTest(model=model, transistor=transistor), self.assertRaises(bench.BenchError):
                bench.err_pct(model, transistor)


class SettledLevel(unittest.TestCase):
    def means(self, final, offset, ratio):
        return [final - offset * ratio ** k for k in range(3)]

    def test_geometric_tail_rising_and_falling(self):
        self.assertAlmostEqual(bench.settled_level(self.means(1.05, 0.03, 0.7)), 1.05, places=12)
        self.assertAlmostEqual(bench.settled_level(self.means(0.86, -0.02, 0.5)), 0.86, places=12)

    def test_still_level_is_kept(self):
        self.assertEqual(bench.settled_level([1.2, 1.2, 1.2]), 1.2)
        self.assertEqual(bench.settled_level([0.85692, 0.85686, 0.8568]), 0.8568)

    def test_wandering_growing_or_far_fails(self):
        for means in ([1.0, 1.01, 1.005], [1.0, 1.01, 1.03], [1.0, 1.001, 1.002], self.means(1.2, 0.2, 0.9),
                      [1.0, math.nan, 1.0],
                      [1.0, 1.0]):
            with self.subTest(means=means), self.assertRaises(bench.BenchError):
                bench.settled_level(means)


class LimiterDraw(unittest.TestCase):
    """The ramp of decks/limiter.sp: 0.9 V held to 50 us, then up to 2.0 V; ngspice gives the
    source's current into VRES as negative."""

    def trace(self, sign=-1.0, top=2.0):
        t = np.union1d(np.linspace(0, 8850e-6, 4000), [10e-6, 50e-6])
        vres = np.interp(t, [0, 10e-6, 50e-6, 8850e-6], [0, 0.9, 0.9, top])
        draw = 1e-7 * vres / 1.5 + 1e-6 * 10 ** ((vres - 1.72) / 0.03)
        return {"time": t, "v(vres)": vres, "i(vsrc)": sign * draw}

    def test_known_curve(self):
        grid, drawn = bench.limiter_draw(self.trace())
        self.assertAlmostEqual(grid[0], 0.9)
        self.assertAlmostEqual(grid[-1], 2.0)
        self.assertEqual(grid.size, 221)
        at = np.searchsorted(grid, 1.5)
        self.assertAlmostEqual(drawn[at] / (1e-7 + 1e-6 * 10 ** (-0.22 / 0.03)), 1.0, delta=1e-3)
        self.assertTrue(np.all(drawn > 0))

    def test_swapped_sign_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "sign"):
            bench.limiter_draw(self.trace(sign=1.0))

    def test_ramp_short_of_the_clamp_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.limiter_draw(self.trace(top=1.6))


class Samples(unittest.TestCase):
    def test_thirty_distinct_seeds(self):
        self.assertEqual(len(set(bench.PG_SEEDS)), 30)


class MacroDeck(unittest.TestCase):
    def test_load_and_preset(self):
        with tempfile.TemporaryDirectory() as folder:
            spice = bench.Spice(Path(folder), Path(folder) / "header.spice", Path(folder) / "cells.spice", 27.0)
            text = bench.macro_deck(spice, "macro_39k", 39e3, 1.0, 3.1e-6, True).read_text()
            whole = bench.macro_deck(spice, "macro", 100e3, 1.7).read_text()
            load = (Path(folder) / "macro_39k_load.inc").read_text()
        self.assertIn(f'.include "{Path(folder) / "macro_39k_load.inc"}"', text)
        self.assertIn(f'.include "{bench.ROOT / "benches/load.inc"}"', whole)
        self.assertIn("\nVpd PD VRES 0\n", load)
        self.assertNotIn("Vpd PD 0 0", load)
        self.assertIn("rload=39000 ", text)
        self.assertIn("vpre=1\n", text)
        self.assertIn(".param tstop=3.1e-06 ", text)
        self.assertIn(".param tstop=4.6u ", whole)
        self.assertIn("rload=100000 ", whole)
        self.assertNotIn("100k", text)
        self.assertNotIn('"spice/sh_top.spice"', text)
        self.assertIn(f'.include "{bench.ROOT / "spice/sh_top.spice"}"', text)
        for cell in bench.OWN_CELLS:
            self.assertNotIn(f"spice/{cell}.spice", text)
        tails = [line for line in text.splitlines() if line.startswith(".meas tran vres_tail")]
        self.assertEqual(tails, [".meas tran vres_tail0 avg v(VRES) from={tstop-1e-06-100/f} to={tstop-1e-06}",
                                 ".meas tran vres_tail1 avg v(VRES) from={tstop-5e-07-100/f} to={tstop-5e-07}",
                                 ".meas tran vres_tail2 avg v(VRES) from={tstop-0-100/f} to={tstop-0}"])
        self.assertEqual(text.splitlines()[-1], ".end")


class Lanes(unittest.TestCase):
    def test_results_by_name(self):
        spice = bench.Spice(Path(tempfile.gettempdir()), None, None, 27.0)
        done = bench.in_lanes(spice, {"a": lambda: 1, "b": lambda: 2, "c": lambda: 3})
        self.assertEqual(done, {"a": 1, "b": 2, "c": 3})

    def test_first_failure_stops_the_rest(self):
        spice = bench.Spice(Path(tempfile.gettempdir()), None, None, 27.0)

        def broken():
            raise bench.BenchError("broken")

        with self.assertRaisesRegex(bench.BenchError, "broken"):
            bench.in_lanes(spice, {"a": broken, "b": lambda: 2})
        self.assertTrue(spice.stopped)
        with self.assertRaisesRegex(bench.BenchError, "not started"):
            spice.start(Path(tempfile.gettempdir()) / "never.sp")


class Files(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "wave.txt"
        path.write_text(text)
        return path

    def test_reads_columns(self):
        path = self.write(" time v(a) i(vb)\n 0.0e+00 1.0e+00 -2.0e-06\n 1.0e-09 1.5e+00 -3.0e-06\n")
        table = bench.read_table(path, ["v(a)", "i(vb)"])
        self.assertEqual(list(table["v(a)"]), [1.0, 1.5])
        self.assertEqual(list(table["i(vb)"]), [-2e-6, -3e-6])

    def test_garbled_short_or_missing_fails(self):
        for text in (" time v(a)\n 0.0 1.0\n 1.0e-09 1.0#5\n",
                     " time v(a)\n 0.0 1.0\n 1.0e-09\n",
                     " time v(a)\n 0.0 1.0\n 1.0e-09 nan\n",
                     " time v(b)\n 0.0 1.0\n 1.0e-09 1.0\n",
                     " time v(a)\n 1.0e-09 1.0\n 0.0 1.0\n"):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.read_table(self.write(text), ["v(a)"])
        with self.assertRaises(bench.BenchError):
            bench.read_table(Path(tempfile.gettempdir()) / "no_such_model_bench_file.txt", ["v(a)"])

    def test_measures(self):
        log = "vres_v              =  1.712e+00 from=  4.369e-06 to=  4.600e-06\ndrift_pct           =  1.2e-01\n"
        self.assertEqual(bench.measures(log, ["vres_v", "drift_pct"]), {"vres_v": 1.712, "drift_pct": 0.12})
        for text in (log.replace("1.712e+00", "nan"), log + log, log.replace("vres_v", "vres_w")):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.measures(text, ["vres_v", "drift_pct"])

    def test_mismatch_header(self):
        text = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
        out = bench.mismatch_header(text, 4)
        self.assertIn(".param MC_MM_SWITCH=1\n", out)
        self.assertIn(".param MC_PR_SWITCH=0\n", out)
        self.assertIn(".option seed=4", out)
        with self.assertRaises(bench.BenchError):
            bench.mismatch_header(text.replace("MC_MM_SWITCH", "MC_XX"), 4)

    def test_ngspice_faults(self):
        for line in ("Error: no such vector v(xmult.p9)", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                     "Warning : IC on non-existent node xmult.p1", "Error on line 12 :"):
            self.assertTrue(bench.NGSPICE_FAULT.search(line), line)
        for line in ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "vres_v = 1.7 from= 0 to= 1",
                     "Note: Simulation executed from .control section"):
            self.assertFalse(bench.NGSPICE_FAULT.search(line), line)


if __name__ == "__main__":
    unittest.main()
