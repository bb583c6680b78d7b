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
        self.assertAlmostEqual(bench.remaining([1.0, 1.2, 1.2]), 0.2)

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
