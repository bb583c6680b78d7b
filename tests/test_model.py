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
                       fit_thresholds, swing_groups)
from model.harvester import (F, Harvester, LimiterParams, MultiplierParams, OperatingPoint, ThresholdParams,  # noqa: E402
                             dbm_to_w, ideal_output, load_params, save_params)

CASES = ROOT / "tests/cases"
FIELDS = ("vd", "vout", "iout", "pin", "g_in", "b_in")


# SYNTHETIC RECORDS

IDEAL_ROUT = 3 / (F * 10e-12)           # N / (f C): ideal switches, 10 pF a stage


def ideal_records(split=True):
    """Lossless multiplier, N = 3: Voc = k Vp, a pump resistance N / (f C) and P = k Vp I."""
    gain = 14 if split else 6
    rows = []
    for vd in (0.4, 0.7, 1.0, 1.4):
        for iout in (1e-9, 20e-6, 100e-6):
            pin = gain * vd / 2 * iout
            rows.append(dict(vd=vd, vout=gain * vd / 2 - IDEAL_ROUT * iout, iout=iout, pin=pin, g_in=2 * pin / vd ** 2,
                             b_in=2.4e-3))
    return rows


LOSSY = MultiplierParams(n_stages=3, f=F, split=True, swings=[0.4, 0.55, 0.75, 1.4],
                         open_voltages=[1.14, 1.87, 2.42, 3.14], resistances=[3.4e6, 5.0e5, 2.4e4, 4.5e3],
                         power_zero=[7e-8, 2.3e-7, 6.4e-6, 3.2e-4], power_slope=[0.82, 1.65, 2.25, 3.03],
                         susceptance=[2.63e-3, 2.61e-3, 2.67e-3, 3.7e-3], susceptance_slope=[200.0, 45.0, 3.4, 2.6])
PER_SWING = ("swings", "open_voltages", "resistances", "power_zero", "power_slope", "susceptance", "susceptance_slope")


def lossy_records(offsets=(0.0,)):
    """LOSSY on a grid of held outputs, vd shifted in turn by offsets; a record held over its
    open-circuit output carries -5 nA."""
    rows = []
    for swing in LOSSY.swings:
        for index, vout in enumerate((0.3, 1.0, 1.7, 2.4)):
            vd = swing + offsets[index % len(offsets)]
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
    """Sections 2 and 3 of "A novel cascading scheme to improve the performance of voltage multiplier
    circuits", with Vp the amplitude on one line (Vd = 2 Vp)."""

    def test_ideal_outputs(self):
        self.assertAlmostEqual(ideal_output(0.5, 3, split=True), 7.0, places=12)
        self.assertAlmostEqual(ideal_output(0.5, 3, split=False), 3.0, places=12)
        split, twin = MultiplierParams.ideal(split=True), MultiplierParams.ideal(split=False)
        self.assertAlmostEqual(split.vout(0.5, 50e-6), 7.0, places=12)
        self.assertAlmostEqual(twin.vout(0.5, 50e-6), 3.0, places=12)
        self.assertAlmostEqual(split.open_circuit(0.5), 7.0, places=12)
        self.assertAlmostEqual(split.open_circuit(0.02), 0.28, places=12)

    def test_drops_subtract_per_stage(self):
        split = MultiplierParams.ideal(split=True, drop=0.25)
        twin = MultiplierParams.ideal(split=False, drop=0.25)
        self.assertAlmostEqual(split.vout(0.5, 50e-6), 7.0 - 3 * 0.25, places=12)
        self.assertAlmostEqual(twin.vout(0.5, 50e-6), 3.0 - 3 * 0.25, places=12)
        self.assertAlmostEqual(split.drop_zero(0.3), 0.25, places=12)

    def test_ideal_records_fit_back(self):
        cases = ((True, 14, read_case("model_ideal_records.csv")), (False, 6, ideal_records(False)))
        for split, gain, records in cases:
            fitted = fit_multiplier(records, split=split)
            self.assertEqual(fitted.records, 12)
            self.assertLess(fitted.residual_vout, 1e-12)
            for vd in (0.4, 0.55, 1.0, 1.4):
                vp = vd / 2
                self.assertLess(abs(fitted.drop_zero(vp)), 1e-12)
                self.assertAlmostEqual(fitted.open_circuit(vp), gain * vp, delta=1e-12)
                self.assertAlmostEqual(fitted.rout(vp) / IDEAL_ROUT, 1.0, delta=1e-9)
                self.assertLess(abs(fitted.input_power(vp, 0.0)), 1e-15)
                self.assertAlmostEqual(fitted.input_power(vp, 50e-6) / (gain * vp * 50e-6), 1.0, delta=1e-9)

    def test_cases_match_their_generators(self):
        for name, generator in GENERATORS.items():
            stored, made = read_case(name), generator()
            self.assertEqual(len(stored), len(made), name)
            for row, expected in zip(stored, made):
                for key in FIELDS:
                    self.assertEqual(row[key], float(expected[key]), f"{name} {key}")


class LossyRecords(unittest.TestCase):
    def test_known_swings_fit_back(self):
        fitted = fit_multiplier(read_case("model_lossy_records.csv"))
        for name in PER_SWING:
            for value, expected in zip(getattr(fitted, name), getattr(LOSSY, name)):
                self.assertAlmostEqual(value / expected, 1.0, delta=1e-9, msg=name)
        self.assertEqual((fitted.records, fitted.reverse_records), (13, 3))
        self.assertLess(fitted.residual_vout, 1e-9)

    def test_nearby_swings_group(self):
        fitted = fit_multiplier(lossy_records(offsets=(-0.004, 0.0, 0.004, 0.002)))
        self.assertEqual(len(fitted.swings), 4)
        for value, expected in zip(fitted.swings, LOSSY.swings):
            self.assertAlmostEqual(value, expected, delta=0.004)
        self.assertEqual(swing_groups(np.array([0.45, 0.40, 0.452, 0.403, 0.44])), [[1, 3], [4, 0, 2]])

    def test_thevenin_per_swing(self):
        vp, iout, q = 0.375, 40e-6, 40e-6 / F
        voc, resistance = 2.42, 2.4e4
        self.assertAlmostEqual(LOSSY.vout(vp, iout), voc - resistance * iout, delta=1e-12)
        self.assertAlmostEqual(LOSSY.drop_zero(vp), (14 * vp - voc) / 3, delta=1e-12)
        self.assertAlmostEqual(LOSSY.drop(q, vp), (14 * vp - voc) / 3 + resistance * iout / 3, delta=1e-12)
        self.assertAlmostEqual(LOSSY.iout(vp, 1.5), (voc - 1.5) / resistance, delta=1e-15)
        step = 1e-9
        slope = -(LOSSY.vout(vp, iout + step) - LOSSY.vout(vp, iout - step)) / (2 * step)
        self.assertAlmostEqual(LOSSY.rout(vp, iout) / slope, 1.0, delta=1e-6)

    def test_between_swings(self):
        vp = (0.4 + 0.55) / 4
        self.assertAlmostEqual(LOSSY.open_circuit(vp), (1.14 + 1.87) / 2, delta=1e-12)
        self.assertAlmostEqual(LOSSY.rout(vp) / math.sqrt(3.4e6 * 5.0e5), 1.0, delta=1e-12)
        self.assertAlmostEqual(LOSSY.input_power(vp, 0.0) / math.sqrt(7e-8 * 2.3e-7), 1.0, delta=1e-12)
        self.assertAlmostEqual(LOSSY.input_power(vp, 2e-6) - LOSSY.input_power(vp, 0.0), (0.82 + 1.65) / 2 * 2e-6,
                               delta=1e-18)

    def test_outside_the_swings(self):
        below, above = 0.1, 0.8
        self.assertAlmostEqual(LOSSY.open_circuit(below), 1.14 * 0.2 / 0.4, delta=1e-12)
        self.assertAlmostEqual(LOSSY.rout(below) / (3.4e6 * (3.4e6 / 5.0e5) ** (0.2 / 0.15)), 1.0, delta=1e-9)
        self.assertAlmostEqual(LOSSY.open_circuit(above), 3.14 + (3.14 - 2.42) / 0.65 * 0.2, delta=1e-12)
        self.assertAlmostEqual(LOSSY.rout(above) / (4.5e3 * (4.5e3 / 2.4e4) ** (0.2 / 0.65)), 1.0, delta=1e-9)
        self.assertAlmostEqual(LOSSY.input_power(below, 0.0) / (7e-8 * (7e-8 / 2.3e-7) ** (0.2 / 0.15)), 1.0,
                               delta=1e-9)
        self.assertAlmostEqual(LOSSY.input_power(below, 1e-6) - LOSSY.input_power(below, 0.0), 0.82 * 0.5 * 1e-6,
                               delta=1e-18)

    def test_admittance(self):
        vp, vout = 0.375, 1.5
        iout = LOSSY.iout(vp, vout)
        y = LOSSY.admittance(vp, vout)
        self.assertAlmostEqual(y.real / (2 * (6.4e-6 + 2.25 * iout) / 0.75 ** 2), 1.0, delta=1e-12)
        self.assertAlmostEqual(y.imag / (2.67e-3 + 3.4 * iout), 1.0, delta=1e-12)
        held = LOSSY.admittance(vp, 3.0)
        self.assertAlmostEqual(held.real / (2 * 6.4e-6 / 0.75 ** 2), 1.0, delta=1e-12)


class RejectedRecords(unittest.TestCase):
    def test_too_few_records(self):
        with self.assertRaisesRegex(ValueError, "5 given, at least 6"):
            fit_multiplier(ideal_records()[:5])

    def test_not_a_list(self):
        with self.assertRaisesRegex(ValueError, "a list of dicts is expected"):
            fit_multiplier("records")
        with self.assertRaisesRegex(ValueError, "record 4: a dict is expected"):
            fit_multiplier(ideal_records()[:4] + [[0.4, 2.8]] + ideal_records()[4:])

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

    def test_two_swings(self):
        rows = [row for row in ideal_records() if row["vd"] < 0.8]
        with self.assertRaisesRegex(ValueError, "2 swings .* at least 3"):
            fit_multiplier(rows)

    def test_output_rising_with_current(self):
        rows = ideal_records()
        rows[3]["vout"], rows[5]["vout"] = rows[5]["vout"], rows[3]["vout"]
        with self.assertRaisesRegex(ValueError, "vd 0.7000 V: output resistance -.* not positive"):
            fit_multiplier(rows)

    def test_open_circuit_below_a_held_output(self):
        rows = ideal_records()
        for row, (vout, iout) in zip(rows[3:6], ((1.0, 100e-6), (2.0, 20e-6), (1.6, 2e-6))):
            row.update(vout=vout, iout=iout, pin=7 * 0.35 * iout, g_in=2 * 7 * 0.35 * iout / 0.49)
        with self.assertRaisesRegex(ValueError, "open-circuit output 1.86.* below the held output 2.0000 V"):
            fit_multiplier(rows)

    def test_output_not_a_multiplier(self):
        rows = ideal_records()
        for index, row in enumerate(rows):
            row["iout"] = (10e-6, 50e-6, 100e-6)[index % 3]
            row["vout"] = 7 * row["vd"] * (1.0, 0.95, 0.25)[index % 3]
            row["pin"] = 7 * row["vd"] / 2 * row["iout"]
            row["g_in"] = 2 * row["pin"] / row["vd"] ** 2
        with self.assertRaisesRegex(ValueError, "output residual"):
            fit_multiplier(rows)


class ChargeCurve(unittest.TestCase):
    def test_known_rc_charge(self):
        t, v, _ = rc_curve()
        rout, c = fit_charge(t, v, 2.0, 100e3)
        self.assertAlmostEqual(rout / 60e3, 1.0, delta=0.01)
        self.assertAlmostEqual(c / 1.02e-9, 1.0, delta=0.01)

    def test_model_charge_of_a_linear_multiplier(self):
        # Constant input admittance and a Thevenin source of 15 kohm
        swings = [0.2, 1.0, 2.0]
        mult = MultiplierParams(n_stages=3, f=F, split=True, swings=swings,
                                open_voltages=[4.2 * vd - 0.6 for vd in swings], resistances=[15e3] * 3,
                                power_zero=[3e-4 * vd ** 2 / 2 for vd in swings], power_slope=[0.0] * 3,
                                susceptance=[2.4e-3] * 3, susceptance_slope=[0.0] * 3)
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

    def test_clamp_off_at_39_kohm(self):
        self.assertFalse(self.harvester.operating_point(-10, 39e3).clamped)
        self.assertTrue(self.harvester.operating_point(-10, 100e3).clamped)

    def test_clamp_is_one_percent_of_the_load(self):
        # 1.5 V into 100 kohm is 15 uA: the shunt must take over 150 nA beyond the floor.
        def point(i_lim, i_floor):
            return OperatingPoint(1e-4, 100e3, 1.5, 0.35, 15e-6, i_lim, 0.0, 0j, i_floor)

        self.assertFalse(point(240e-9, 100e-9).clamped)
        self.assertTrue(point(260e-9, 100e-9).clamped)
        self.assertFalse(point(100e-9, 260e-9).clamped)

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
