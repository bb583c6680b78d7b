"""Unit tests of the Python model (no simulation)."""

import csv
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fit import (TruncatedWaveform, check_waveform, fit_charge, fit_limiter, fit_multiplier,  # noqa: E402
                       fit_thresholds)
from model.harvester import (F, Harvester, LimiterParams, MultiplierParams, ThresholdParams, dbm_to_w,  # noqa: E402
                             ideal_output, load_params, save_params)

CASES = ROOT / "tests/cases"
FIELDS = ("vd", "vout", "iout", "pin", "g_in", "b_in")


# SYNTHETIC RECORDS

def ideal_records():
    """Lossless split multiplier, N = 3: Vout = 14 Vp = 7 Vd at any current, P = Vout I."""
    rows = []
    for vd in (0.4, 0.7, 1.0, 1.4):
        for iout in (1e-9, 20e-6, 100e-6):
            vout = 7 * vd
            pin = vout * iout
            rows.append(dict(vd=vd, vout=vout, iout=iout, pin=pin, g_in=2 * pin / vd ** 2, b_in=2.4e-3))
    return rows


LOSSY = MultiplierParams(n_stages=3, f=F, split=True, lift=0.7, drop_zero=0.3, drop_log=0.04, charge_knee=5e-15,
                         drop_resistance=200.0, drop_resistance_vd=300.0, input_gain=8.0, conductance=8e-5,
                         conductance_vout=5e-6, susceptance=2e-3, susceptance_vd=4e-4, susceptance_vout=5e-5)


def lossy_records():
    """LOSSY on a grid of held outputs; a record held over its open-circuit output carries -5 nA."""
    rows = []
    for vd in (0.4, 0.7, 1.0, 1.4):
        for vout in (0.3, 1.0, 1.7, 2.4):
            iout = LOSSY.iout(vd / 2, vout)
            if iout <= 0:
                iout = -5e-9
            y = LOSSY.admittance(vd / 2, vout, iout)
            rows.append(dict(vd=vd, vout=vout, iout=iout, pin=y.real * vd ** 2 / 2, g_in=y.real, b_in=y.imag))
    return rows


GENERATORS = {"model_ideal_records.csv": ideal_records, "model_lossy_records.csv": lossy_records}


def write_cases():
    for name, generator in GENERATORS.items():
        with open(CASES / name, "w", newline="") as handle:
            handle.write(f"# Written by tests/test_model.py ({generator.__name__}, python3 tests/test_model.py "
                         "--write-cases): do not edit\n")
            writer = csv.writer(handle)
            writer.writerow(FIELDS)
            for row in generator():
                writer.writerow([repr(float(row[name])) for name in FIELDS])


def read_case(name):
    lines = (CASES / name).read_text().splitlines()
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines[1:])]


def rc_curve(voc=2.0, r_load=100e3, rout=60e3, c=1.02e-9, span=5.0, samples=501):
    tau = c * rout * r_load / (rout + r_load)
    t = np.linspace(0, span * tau, samples)
    return t, voc * r_load / (rout + r_load) * -np.expm1(-t / tau), tau


def flat_limiter(current=1e-18):
    v = np.linspace(0.9, 2.0, 12)
    return LimiterParams(vres=v.tolist(), current=[current] * v.size)


def steep_limiter():
    v = np.linspace(0.9, 2.0, 45)
    return LimiterParams(vres=v.tolist(), current=(1e-7 * v / 1.5 + 1e-6 * 10 ** ((v - 1.72) / 0.03)).tolist())


THRESHOLDS = ThresholdParams(1.1, 0.02, 0.93, 0.015, 1.16, 30)


# TESTS

class IdealEquations(unittest.TestCase):
    """Chouhan and Halonen, sections 2 and 3, with Vp the amplitude on one line (Vd = 2 Vp)."""

    def test_ideal_outputs(self):
        self.assertAlmostEqual(ideal_output(0.5, 3, split=True), 7.0, places=12)
        self.assertAlmostEqual(ideal_output(0.5, 3, split=False), 3.0, places=12)
        split, twin = MultiplierParams.ideal(split=True), MultiplierParams.ideal(split=False)
        self.assertAlmostEqual(split.vout(0.5, 50e-6), 7.0, places=12)
        self.assertAlmostEqual(twin.vout(0.5, 50e-6), 3.0, places=12)
        self.assertAlmostEqual(split.open_circuit(0.5), 7.0, places=12)

    def test_drops_subtract_per_stage(self):
        split = MultiplierParams.ideal(split=True, drop=0.25)
        twin = MultiplierParams.ideal(split=False, drop=0.25)
        self.assertAlmostEqual(split.vout(0.5, 50e-6), 7.0 - 3 * 0.25, places=12)
        self.assertAlmostEqual(twin.vout(0.5, 50e-6), 3.0 - 3 * 0.25, places=12)

    def test_ideal_records_fit_back(self):
        fitted = fit_multiplier(read_case("model_ideal_records.csv"))
        self.assertAlmostEqual(fitted.lift, 1.0, delta=1e-9)
        self.assertAlmostEqual(fitted.input_gain, 14.0, delta=1e-6)
        for vd in (0.4, 1.0, 1.4):
            for iout in (1e-9, 20e-6, 100e-6):
                self.assertLess(abs(fitted.drop(iout / F, vd / 2)), 1e-9)
                self.assertAlmostEqual(fitted.vout(vd / 2, iout), 7 * vd, delta=1e-9)

    def test_cases_match_their_generators(self):
        for name, generator in GENERATORS.items():
            stored, made = read_case(name), generator()
            self.assertEqual(len(stored), len(made), name)
            for row, expected in zip(stored, made):
                for key in FIELDS:
                    self.assertEqual(row[key], float(expected[key]), f"{name} {key}")


class LossyRecords(unittest.TestCase):
    def test_known_parameters_fit_back(self):
        fitted = fit_multiplier(read_case("model_lossy_records.csv"))
        for name in ("lift", "drop_zero", "drop_log", "charge_knee", "drop_resistance", "drop_resistance_vd",
                     "input_gain", "conductance", "susceptance", "susceptance_vd"):
            self.assertAlmostEqual(getattr(fitted, name) / getattr(LOSSY, name), 1.0, delta=1e-4, msg=name)
        self.assertEqual(fitted.reverse_records, 2)

    def test_output_resistance_is_the_slope(self):
        vp, iout, step = 0.4, 20e-6, 1e-9
        slope = -(LOSSY.vout(vp, iout + step) - LOSSY.vout(vp, iout - step)) / (2 * step)
        self.assertAlmostEqual(LOSSY.rout(vp, iout) / slope, 1.0, delta=1e-5)
        self.assertGreater(LOSSY.rout(vp, iout), 0)
        self.assertAlmostEqual(LOSSY.vout(vp, LOSSY.iout(vp, 1.2)), 1.2, delta=1e-9)


class RejectedRecords(unittest.TestCase):
    def test_too_few_records(self):
        with self.assertRaisesRegex(ValueError, "5 given, at least 8"):
            fit_multiplier(ideal_records()[:5])

    def test_missing_field(self):
        rows = ideal_records()
        del rows[3]["g_in"]
        with self.assertRaisesRegex(ValueError, "record 3: no field g_in"):
            fit_multiplier(rows)

    def test_not_a_number(self):
        rows = ideal_records()
        rows[2]["vout"] = float("nan")
        with self.assertRaisesRegex(ValueError, "record 2: vout is nan"):
            fit_multiplier(rows)
        rows[2]["vout"] = "high"
        with self.assertRaisesRegex(ValueError, "record 2: a field is not a number"):
            fit_multiplier(rows)

    def test_single_line_amplitude(self):
        rows = ideal_records()
        for row in rows:
            row["vd"] /= 2
        with self.assertRaisesRegex(ValueError, "differential peak"):
            fit_multiplier(rows)

    def test_swapped_current_sign(self):
        rows = ideal_records()
        for row in rows:
            row["iout"] = -row["iout"]
        with self.assertRaisesRegex(ValueError, "0 deliver current"):
            fit_multiplier(rows)

    def test_output_not_a_multiplier(self):
        rows = ideal_records()
        for index, row in enumerate(rows):
            row["vout"] *= 1.5 if index % 2 else 0.5
        with self.assertRaisesRegex(ValueError, "output residual"):
            fit_multiplier(rows)


class ChargeCurve(unittest.TestCase):
    def test_known_rc_charge(self):
        t, v, _ = rc_curve()
        rout, c = fit_charge(t, v, 2.0, 100e3)
        self.assertAlmostEqual(rout / 60e3, 1.0, delta=0.01)
        self.assertAlmostEqual(c / 1.02e-9, 1.0, delta=0.01)

    def test_model_charge_of_a_linear_multiplier(self):
        # Constant input admittance and a resistive drop: a Thevenin source of 3 x 5 kohm
        mult = MultiplierParams(n_stages=3, f=F, split=True, lift=0.6, drop_zero=0.2, drop_log=0.0, charge_knee=1e-15,
                                drop_resistance=5e3, drop_resistance_vd=0.0, input_gain=0.0, conductance=3e-4,
                                conductance_vout=0.0, susceptance=2.4e-3, susceptance_vd=0.0, susceptance_vout=0.0)
        harvester = Harvester(mult, flat_limiter(), THRESHOLDS, lser=50.882e-9, csh=0.46285e-12)
        vp = harvester.swing(dbm_to_w(-10), 0.0)
        t, v, t_pg = harvester.charge(-10, 39e3, c=1e-9, t_end=3e-4)
        rout, c = fit_charge(t, v, mult.open_circuit(vp), 39e3)
        self.assertAlmostEqual(rout / 15e3, 1.0, delta=0.01)
        self.assertAlmostEqual(c / 1.02e-9, 1.0, delta=0.01)
        self.assertAlmostEqual(float(np.interp(t_pg, t, v)), 1.16, delta=1e-3)


class TruncatedWaveforms(unittest.TestCase):
    def test_half_curve(self):
        t, v, _ = rc_curve()
        half = t.size // 2
        with self.assertRaisesRegex(TruncatedWaveform, "covers 2.49 time constants.*truncated"):
            fit_charge(t[:half], v[:half], 2.0, 100e3)
        with self.assertRaisesRegex(TruncatedWaveform, "stops at .* before"):
            fit_charge(t[:half], v[:half], 2.0, 100e3, t_end=t[-1])

    def test_empty(self):
        with self.assertRaisesRegex(TruncatedWaveform, "empty record"):
            fit_charge([], [], 2.0, 100e3)

    def test_not_finite_or_backwards(self):
        t, v, _ = rc_curve()
        v[7] = np.nan
        with self.assertRaisesRegex(TruncatedWaveform, "NaN .* sample 7"):
            check_waveform(t, v, t[-1], "charge")
        t, v, _ = rc_curve()
        t[9] = t[8]
        with self.assertRaisesRegex(TruncatedWaveform, "not rising at sample 9"):
            check_waveform(t, v, None, "charge")

    def test_limiter_sweep_short_of_the_clamp(self):
        v = np.linspace(0.9, 1.6, 20)
        with self.assertRaises(TruncatedWaveform):
            fit_limiter(v, 1e-7 * v)


class HarvesterModel(unittest.TestCase):
    def setUp(self):
        self.harvester = Harvester(LOSSY, steep_limiter(), THRESHOLDS, lser=50.882e-9, csh=0.46285e-12)

    def test_power_through_the_match(self):
        # Phasors of the front end: Vd across the multiplier, the line current through both
        # inductors (each 2 pi f L / 30 in series)
        h, vp, vres = self.harvester, 0.35, 1.5
        y = LOSSY.admittance(vp, vres)
        w = 2 * math.pi * F
        vd = 2 * vp
        current = vd * (y + 1j * w * h.csh)
        source = vd + current * 2 * (w * h.lser / 30 + 1j * w * h.lser)
        expected = 0.5 * (source * current.conjugate()).real
        self.assertAlmostEqual(h.delivered(vp, vres)[0] / expected, 1.0, delta=1e-9)
        self.assertAlmostEqual(h.delivered(h.swing(1e-4, vres), vres)[0] / 1e-4, 1.0, delta=1e-9)

    def test_steady_state_balance(self):
        point = self.harvester.operating_point(-10, 100e3)
        drawn = point.vres / 100e3 + self.harvester.limiter(point.vres)
        self.assertAlmostEqual(point.iout / drawn, 1.0, delta=1e-6)
        self.assertAlmostEqual(point.pce, point.vres ** 2 / 100e3 / 1e-4, delta=1e-12)
        vres, pce, vp = self.harvester.vres(-10, 100e3)
        self.assertEqual((vres, pce, vp), (point.vres, point.pce, point.vp))
        self.assertGreater(point.vres, 0.5)

    def test_limiter_holds_the_clamp(self):
        low = self.harvester.vres(-10, 1e6)[0]
        high = self.harvester.vres(0, 1e6)[0]
        self.assertLess(high - low, 0.15)
        self.assertTrue(self.harvester.operating_point(0, 1e6).clamped)
        self.assertGreater(self.harvester.operating_point(0, 1e6).i_lim, 1e-4)

    def test_pg_margin(self):
        vres = self.harvester.vres(-14, 1e6)[0]
        self.assertAlmostEqual(self.harvester.pg_margin_mv(), 1e3 * (vres - 1.16), delta=1e-9)

    def test_params_round_trip(self):
        thresholds = fit_thresholds([1.08, 1.10, 1.12], [0.92, 0.94])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params_tt.json"
            save_params(path, LOSSY, steep_limiter(), thresholds, corner="tt")
            loaded = Harvester.from_file(path)
            self.assertEqual(load_params(path)["info"], {"corner": "tt"})
        self.assertEqual(loaded.vres(-10, 100e3), Harvester(LOSSY, steep_limiter(), thresholds,
                                                           loaded.lser, loaded.csh).vres(-10, 100e3))


class Limiter(unittest.TestCase):
    def test_interpolation(self):
        v = np.linspace(0.9, 2.0, 45)
        i = 1e-7 * v / 1.5 + 1e-6 * 10 ** ((v - 1.72) / 0.03)
        limiter = fit_limiter(v, i)
        for index in (0, 20, 44):
            self.assertAlmostEqual(limiter(v[index]) / i[index], 1.0, delta=1e-9)
        self.assertEqual(limiter(0.0), 0.0)
        self.assertAlmostEqual(limiter(0.45) / i[0], 0.5, delta=1e-9)
        self.assertGreater(limiter(1.78) / limiter(1.72), 50)


class Thresholds(unittest.TestCase):
    def test_mean_sigma_and_highest(self):
        fitted = fit_thresholds([1.0, 1.2], [0.9, 0.92, 0.94])
        self.assertAlmostEqual(fitted.rising_mean, 1.1, places=12)
        self.assertAlmostEqual(fitted.rising_sigma, math.sqrt(0.02), places=12)
        self.assertAlmostEqual(fitted.highest_rising, 1.1 + 3 * math.sqrt(0.02), places=12)
        self.assertAlmostEqual(fitted.falling_mean, 0.92, places=12)
        self.assertAlmostEqual(fitted.falling_sigma, 0.02, places=12)

    def test_one_sample_has_no_sigma(self):
        with self.assertRaisesRegex(ValueError, "at least 2"):
            fit_thresholds([1.1], [0.93, 0.94])


if __name__ == "__main__":
    if sys.argv[1:] == ["--write-cases"]:
        write_cases()
    else:
        unittest.main()
