import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))

import plots  # noqa: E402
import runtimes  # noqa: E402
import sh_mult  # noqa: E402
import size  # noqa: E402
import tables  # noqa: E402
import tune_match  # noqa: E402
from model import sweep  # noqa: E402


def scratch(test):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    return Path(folder.name)


class SizeRefuses(unittest.TestCase):
    """Unequal Cp, a width step over 25% and Cs far from Cp/30 are refused."""

    good = dict(widths_n=[5.5, 6.5, 8.0], widths_p=[84, 101, 121], cp=[7.5e-12] * 3, cs=[250e-15] * 2)

    def check(self, **change):
        args = dict(self.good, **change)
        size.check(args["widths_n"], args["widths_p"], args["cp"], args["cs"])

    def test_good_sizes_pass(self):
        self.check()

    def test_unequal_pump_capacitors(self):
        with self.assertRaises(SystemExit):
            self.check(cp=[7.5e-12, 7.5e-12, 8e-12])

    def test_width_step_over_25_percent(self):
        with self.assertRaises(SystemExit):
            self.check(widths_n=[5.5, 7.0, 8.0])

    def test_storage_far_from_cp_over_30(self):
        with self.assertRaises(SystemExit):
            self.check(cs=[500e-15, 500e-15])


class TablesNeedKit(unittest.TestCase):
    def test_without_pdk_root_fails_clearly(self):
        env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
        done = subprocess.run([sys.executable, str(ROOT / "tools/tables.py")], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("PDK_ROOT", done.stdout + done.stderr)


# ---- DEVICE TABLES ---------------------------------------------------------------------------
def sweep_text(points=tables.POINTS, vth=lambda vgs: 0.4 + 0.1 * vgs):
    """wrdata of the tables deck: vgs, id = 1e-5 vgs^2, gm = 2e-5 vgs, cgg, cdd and vth."""
    lines = []
    for index in range(points):
        vgs = index * tables.VSTEP
        values = (vgs, 1e-5 * vgs * vgs, 2e-5 * vgs, 1e-15, 2e-16, vth(vgs))
        lines.append(" ".join(f"{vgs:.6e} {value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


class Tables(unittest.TestCase):
    def test_parses_a_whole_sweep(self):
        rows = tables.parse_sweep(sweep_text(), "test")
        self.assertEqual(len(rows), 91)
        self.assertAlmostEqual(rows[30][0], 0.6)
        self.assertAlmostEqual(rows[30][1], 3.6e-6)
        self.assertAlmostEqual(rows[30][2], 1.2e-5)

    def test_short_sweep_is_refused(self):
        with self.assertRaisesRegex(SystemExit, "80 points, not 91"):
            tables.parse_sweep(sweep_text(points=80), "test")

    def test_garbled_or_shifted_sweep_is_refused(self):
        text = sweep_text().splitlines()
        for lines in ([*text[:10], text[10].replace("e", "x", 1), *text[11:]],
                      [*text[:10], " ".join(text[10].split()[:10]), *text[11:]],
                      [text[1], text[0], *text[2:]]):
            with self.subTest(line=lines[10][:40]), self.assertRaises(SystemExit):
                tables.parse_sweep("\n".join(lines), "test")

    def test_ron_from_the_linear_sweep_and_gm_id_from_saturation(self):
        lin = [[0.6, 1e-5, 4e-5, 1e-15, 2e-16, 0.45]]
        sat = [[0.6, 4e-5, 3e-4, 2e-15, 3e-16, 0.40]]
        vgs, id_lin, ron, id_sat, gm_id, cgg, cdd = tables.table_rows(lin, sat)[0]
        self.assertAlmostEqual(ron, 0.05 / 1e-5)
        self.assertAlmostEqual(gm_id, 7.5)
        self.assertEqual((id_lin, id_sat, cgg, cdd), (1e-5, 4e-5, 1e-15, 2e-16))

    def test_no_current_is_infinite_resistance(self):
        _, _, ron, _, gm_id, _, _ = tables.table_rows([[0.0, 0.0, 0.0, 1e-15, 2e-16, 0.45]],
                                                      [[0.0, 0.0, 0.0, 1e-15, 2e-16, 0.45]])[0]
        self.assertEqual((ron, gm_id), (math.inf, 0.0))

    def test_sweeps_at_other_steps_are_refused(self):
        with self.assertRaises(SystemExit):
            tables.table_rows([[0.6, 1e-5, 4e-5, 1e-15, 2e-16, 0.45]], [[0.62, 4e-5, 3e-4, 2e-15, 3e-16, 0.40]])

    def test_threshold_at_0p6_volt_in_either_order(self):
        rows = tables.parse_sweep(sweep_text(), "test")
        self.assertAlmostEqual(tables.threshold(rows), 0.46)
        self.assertAlmostEqual(tables.threshold(rows[::-1]), 0.46)
        with self.assertRaises(SystemExit):
            tables.threshold(rows[:25])


# ---- L-MATCH ------------------------------------------------------------------------------------
class MatchAdmittance(unittest.TestCase):
    """A resistor and a capacitor between the lines, written as the tuning run writes them."""

    def wave(self, folder, g=0.5e-3, c=1.0e-12, t_run=None, columns=6):
        t_run = t_run or tune_match.T_RUN
        t = np.arange(0, t_run + 1e-15, 20e-12)
        w = 2 * math.pi * tune_match.F
        vd = 0.8 * np.sin(w * t)
        current = g * vd + c * 0.8 * w * np.cos(w * t)
        vres = 1.3 + 0.01 * np.sin(2 * w * t)
        path = folder / "wave.txt"
        np.savetxt(path, np.column_stack([t, vd, t, current, t, vres])[:, :columns], fmt="%.9e")
        return path

    def test_known_admittance(self):
        with mock.patch.object(tune_match, "T_RUN", 0.3e-6):
            y, power, vres = tune_match.input_admittance(self.wave(scratch(self)))
        self.assertAlmostEqual(y.real / 0.5e-3, 1.0, delta=2e-3)
        self.assertAlmostEqual(y.imag / (2 * math.pi * tune_match.F * 1e-12), 1.0, delta=2e-3)
        self.assertAlmostEqual(power / (0.5e-3 * 0.8 ** 2 / 2), 1.0, delta=2e-3)
        self.assertAlmostEqual(vres, 1.3, delta=1e-4)

    def test_short_or_garbled_wave_fails(self):
        folder = scratch(self)
        with mock.patch.object(tune_match, "T_RUN", 0.3e-6):
            for path in (self.wave(folder, t_run=0.2e-6), self.wave(folder, columns=4), folder / "none.txt"):
                with self.subTest(path=path.name), self.assertRaises(SystemExit):
                    tune_match.input_admittance(path)
            path = self.wave(folder)
            path.write_text(path.read_text().replace("e-", "x-", 1))
            with self.assertRaises(SystemExit):
                tune_match.input_admittance(path)


class Match(unittest.TestCase):
    w = 2 * math.pi * tune_match.F

    def input_impedance(self, y, lser, csh):
        """RFP-RFN seen from the balun: both lines' inductors with Q = 30, then Csh across the lines."""
        series = 2 * (self.w * lser / tune_match.Q_L + 1j * self.w * lser)
        return series + 1 / (y + 1j * self.w * csh)

    def test_fifty_ohm(self):
        for y in (0.54e-3 + 2.89e-3j, 1.0e-3 + 2.0e-3j, 0.2e-3 + 1.5e-3j):
            with self.subTest(y=y):
                lser, csh, share, q = tune_match.match(y)
                z = self.input_impedance(y, lser, csh)
                self.assertAlmostEqual(z.real, 50.0, delta=1e-6)
                self.assertAlmostEqual(z.imag, 0.0, delta=1e-6)
                load = 1 / (y + 1j * self.w * csh)
                self.assertAlmostEqual(share, load.real / z.real, delta=1e-9)
                self.assertAlmostEqual(q, -load.imag / load.real, delta=1e-9)

    def test_susceptance_counts_once(self):
        y = 0.54e-3 + 1.2e-3j
        _, csh, _, _ = tune_match.match(y)
        lser_off, csh_off, _, _ = tune_match.match(complex(y.real, 2 * y.imag))
        self.assertAlmostEqual((csh - csh_off) * self.w, y.imag, delta=1e-9)
        self.assertGreater(abs(self.input_impedance(y, lser_off, csh_off) - 50), 5)

    def test_unmatchable_fails(self):
        for y in (0.03 + 1e-3j, 0.5e-3 + 0.1j):
            with self.subTest(y=y), self.assertRaises(SystemExit):
                tune_match.match(y)


# ---- RUN TIMES -----------------------------------------------------------------------------------
class RunTimes(unittest.TestCase):
    def spec(self, logs):
        folder = scratch(self)
        for (bench, run), times in logs.items():
            path = folder / bench / run / "run.log"
            path.parent.mkdir(parents=True)
            path.write_text("".join(f"Total elapsed time (seconds) = {time}\n" for time in times) or "no time\n")
        return folder

    def test_longest_in_either_order(self):
        for first, second in ((10.0, 30.0), (30.0, 10.0)):
            with self.subTest(first=first):
                longest, missing, count = runtimes.longest_runs(self.spec({
                    ("startup", "tt_vpre_0.0"): [first], ("startup", "tt_vpre_1.0"): [second],
                    ("startup", "ss_cold_vpre_0.0"): [7.0]}))
                self.assertEqual(longest[("startup", "tt")], 30.0)
                self.assertEqual(longest[("startup", "ss_cold")], 7.0)
                self.assertEqual(count[("startup", "tt")], 2)
                self.assertFalse(missing)

    def test_a_log_adds_its_analyses(self):
        longest, _, _ = runtimes.longest_runs(self.spec({("clamp", "ff_hot"): [2.5, 4.0]}))
        self.assertEqual(longest[("clamp", "ff_hot")], 6.5)

    def test_no_time_is_not_printed(self):
        longest, missing, count = runtimes.longest_runs(self.spec({("twin", "tt"): []}))
        self.assertEqual(missing, {("twin", "tt")})
        self.assertNotIn(("twin", "tt"), longest)

    def test_whole_run_in_minutes(self):
        self.assertAlmostEqual(runtimes.whole_minutes("44m16.807s"), 44.280, places=3)
        self.assertAlmostEqual(runtimes.whole_minutes("0m30s"), 0.5)

    def test_garbled_whole_run_fails(self):
        for text in ("44:16", "16.8s", "", "m12s"):
            with self.subTest(text=text), self.assertRaisesRegex(SystemExit, "not a time"):
                runtimes.whole_minutes(text)

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(SystemExit, "no corner"):
            runtimes.longest_runs(self.spec({("twin", "typical"): [1.0]}))

    def test_spans_from_file_times(self):
        folder = scratch(self)
        for bench, run, log, start, end in (("pg", "tt_sample_1", "run.log", 100, 130), ("pg", "tt_sample_2", "run.log", 100, 150),
                                            ("model", "tt", "command.log", 200, 1200)):
            path = folder / bench / run / log
            path.parent.mkdir(parents=True)
            path.write_text("done\n")
            cmd = path.with_name(log + ".cmd")
            cmd.write_text("ngspice\n")
            os.utime(cmd, (start, start))
            os.utime(path, (end, end))
        total, runs, longest = runtimes.spans(folder)
        self.assertEqual((total["pg"], runs["pg"]), (80.0, 2))
        self.assertEqual((total["model"], runs["model"]), (1000.0, 1))
        self.assertEqual(longest[("pg", "tt")], 50.0)

    def test_span_without_its_start_fails(self):
        folder = scratch(self)
        path = folder / "pg" / "tt_sample_1" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text("done\n")
        with self.assertRaisesRegex(SystemExit, "start is unknown"):
            runtimes.spans(folder)


# ---- PLOTS ---------------------------------------------------------------------------------------
class PlotSweep(unittest.TestCase):
    def write(self, skip=lambda row: False, change=lambda line: line):
        lines = ["# test sweep", "corner,p_in_dbm,r_load_ohm,vres_v,pce_pct,vd_peak_v,clamped"]
        for corner in plots.CORNERS:
            for load in (39000, 100000):
                for power in range(-20, 1):
                    row = (corner, power, load)
                    if not skip(row):
                        lines.append(change(f"{corner},{power},{load},1.0,20.0,0.7,0"))
        path = scratch(self) / "sweep.csv"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_whole_sweep(self):
        table = plots.read_sweep(self.write())
        self.assertEqual(len(table), 3 * 2 * 21)
        self.assertEqual(table[0], ("tt", -20.0, 39000.0, 1.0, 20.0))

    def test_short_sweep_fails(self):
        for skip in (lambda row: row[0] == "ff_hot", lambda row: row == ("ss_cold", -6, 39000),
                     lambda row: row[2] == 100000 and row[0] == "tt", lambda row: row[1] == -14):
            with self.assertRaises(SystemExit):
                plots.read_sweep(self.write(skip=skip))

    def test_garbled_or_missing_fails(self):
        with self.assertRaisesRegex(SystemExit, "does not parse"):
            plots.read_sweep(self.write(change=lambda line: line.replace(",1.0,", ",1.O,")))
        with self.assertRaisesRegex(SystemExit, "not one of"):
            plots.read_sweep(self.write(change=lambda line: line.replace("ss_cold", "ss")))
        with self.assertRaisesRegex(SystemExit, "missing"):
            plots.read_sweep(scratch(self) / "none.csv")


# ---- MODEL SWEEP ---------------------------------------------------------------------------------
class ModelSweep(unittest.TestCase):
    def test_missing_parameter_file_fails(self):
        folder = scratch(self)
        with self.assertRaisesRegex(SystemExit, "params_tt.json.*make model"):
            sweep.main(["--params-dir", str(folder), "--out", str(folder / "sweep.csv")])
        self.assertFalse((folder / "sweep.csv").exists())

    def test_garbled_parameter_file_fails(self):
        folder = scratch(self)
        for corner in sweep.CORNERS:
            (folder / f"params_{corner}.json").write_text('{"multiplier": {"n_stages": 3}}\n')
        with self.assertRaisesRegex(SystemExit, "not a model parameter file|missing"):
            sweep.main(["--params-dir", str(folder), "--out", str(folder / "sweep.csv")])
        self.assertFalse((folder / "sweep.csv").exists())


# ---- WELL RECORD ---------------------------------------------------------------------------------
class WellRecord(unittest.TestCase):
    def test_area_less_holes_and_outline(self):
        wells = sh_mult.Wells()
        wells.add("dnwell", "VRES", -5.0, 0.0, 5.0, 4.0, holes=[(-4.0, 1.0, -2.0, 2.0), (1.0, 1.0, 4.0, 3.0)])
        wells.add("nwell", "X1", 0.0, 0.0, 2.5, 1.5)
        self.assertEqual(wells.record, [
            {"kind": "dnwell", "net": "VRES", "area_um2": 32.0, "perimeter_um": 28.0},
            {"kind": "nwell", "net": "X1", "area_um2": 3.75, "perimeter_um": 8.0}])

    def test_swapped_corners_or_stray_hole_fail(self):
        for corners, holes in (((5.0, 0.0, -5.0, 4.0), ()), ((-5.0, 4.0, 5.0, 0.0), ()),
                               ((0.0, 0.0, 2.0, 2.0), ((1.0, 1.0, 3.0, 1.5),)),
                               ((0.0, 0.0, 2.0, 2.0), ((1.5, 1.0, 1.0, 1.5),))):
            with self.subTest(corners=corners, holes=holes), self.assertRaises(ValueError):
                sh_mult.Wells().add("pwell", "P1", *corners, holes=holes)


def devices(path):
    """(name, nodes, model, parameters) of each instance line (X...) of a netlist."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        values = dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)
        rows.append((words[0], words[1:at], words[at], values))
    return rows


class EqualArea(unittest.TestCase):
    def mim_area(self, path):
        return sum(float(v["w"]) * float(v["l"]) for n, nodes, model, v in devices(path) if "cap_mim" in model)

    def test_twin_has_the_split_capacitor_area(self):
        split = self.mim_area(ROOT / "spice/sh_mult.spice")
        twin = self.mim_area(ROOT / "spice/sh_mult_conv.spice")
        self.assertAlmostEqual(twin / split, 1.0, delta=0.005)

    def test_core_capacitors_fit(self):
        self.assertLess(self.mim_area(ROOT / "spice/sh_mult.spice"), 40000)


class WellDiodes(unittest.TestCase):
    """A second review's case 3. The drawn core's schematic (sh_mult) holds devices only, so that
    the extraction brings each well's junction once; the schematic copy for the twin bench
    (sh_mult_sch) carries each drawn well's junction once, at the area and perimeter that the
    layout drew; the conventional twin, never drawn, carries estimated ones."""

    RECORD = ROOT / "build/gds/sh_mult.wells.json"

    def diodes(self, path):
        found = []
        for line in Path(path).read_text().splitlines():
            m = re.match(r"^(D\S+) (\S+) (\S+) (sh_\w+) area=([0-9.e+-]+)", line)
            if m:
                name, anode, cathode, model, area = m.groups()
                found.append((anode, cathode, model, float(area)))
        return found

    def expected_drawn(self):
        if not self.RECORD.exists():
            self.fail(f"{self.RECORD} is missing: run make gds first")
        record = json.loads(self.RECORD.read_text())
        ring = [w for w in record["wells"] if w["kind"] == "nwell_ring"]
        self.assertEqual(len(ring), 1, "the deep n-well has one n-well ring")
        expected = []
        for well in record["wells"]:
            net, area, perimeter = well["net"], well["area_um2"], well["perimeter_um"]
            if well["kind"] == "pwell":
                pair, model = (net, "VRES"), "sh_pw2dn"
            elif well["kind"] == "nwell":
                pair, model = ("VSS", net), "sh_nw2sub"
            elif well["kind"] == "dnwell":
                pair, model, perimeter = ("VSS", "VRES"), "sh_nw2sub", ring[0]["perimeter_um"]
            else:
                continue
            expected += [(*pair, model, area), (*pair, model + "_sw", perimeter)]
        return record, expected

    def drawn_once(self, path):
        _, expected = self.expected_drawn()
        found = self.diodes(path)
        self.assertEqual(len(found), len(expected), f"{path}: diode count")
        for anode, cathode, model, value in expected:
            hits = [d for d in found if d[:3] == (anode, cathode, model) and abs(d[3] / value - 1) < 0.001]
            self.assertTrue(hits, f"{path}: no {model} {anode}-{cathode} at {value}")
            found.remove(hits[0])

    def test_drawn_core_holds_devices_only(self):
        text = (ROOT / "spice/sh_mult.spice").read_text()
        for line in text.splitlines():
            self.assertFalse(re.match(r"^[DCR]\S* ", line), f"sh_mult.spice: {line}")
            self.assertFalse(line.lower().startswith(".model"), f"sh_mult.spice: {line}")

    def test_schematic_copy_has_the_drawn_devices(self):
        body = [l for l in (ROOT / "spice/sh_mult.spice").read_text().splitlines() if l.startswith("X")]
        copy = [l for l in (ROOT / "spice/sh_mult_sch.spice").read_text().splitlines() if l.startswith("X")]
        self.assertEqual(copy, body)

    def test_schematic_copy_wells_at_drawn_area(self):
        self.drawn_once(ROOT / "spice/sh_mult_sch.spice")

    def test_drawn_islands(self):
        # Stages 2 and 3: each NMOS in its own p-well (review R8), plus one for stage 1 at VSS.
        record, _ = self.expected_drawn()
        islands = sorted(w["net"] for w in record["wells"] if w["kind"] == "pwell")
        self.assertEqual(islands, ["P1", "P2", "Q1", "Q2", "VSS"])

    def test_area_off_by_two_is_caught(self):
        text = (ROOT / "spice/sh_mult_sch.spice").read_text()
        line = next(l for l in text.splitlines() if re.match(r"^D\S+ VSS P2 sh_nw2sub area=", l))
        area = re.search(r"area=([0-9.e+-]+)", line).group(1)
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "sh_mult_sch.spice"
            copy.write_text(text.replace(line, line.replace(f"area={area}", f"area={2 * float(area):g}")))
            with self.assertRaises(AssertionError):
                self.drawn_once(copy)

    def test_planted_missing_diode_is_caught(self):
        planted = (ROOT / "tests/cases/drop_pwell_diode.txt").read_text().splitlines()
        marker = next(l.split(": ", 1)[1] for l in planted if l.startswith("delete-line-containing: "))
        lines = (ROOT / "spice/sh_mult_sch.spice").read_text().splitlines()
        kept = [l for l in lines if marker not in l]
        self.assertEqual(len(kept), len(lines) - 1, "the planted case no longer applies")
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "sh_mult_sch.spice"
            copy.write_text("\n".join(kept) + "\n")
            with self.assertRaises(AssertionError):
                self.drawn_once(copy)

    def test_twin_estimates_once(self):
        path = ROOT / "spice/sh_mult_conv.spice"
        mos = [(n, nodes, model, values) for n, nodes, model, values in devices(path) if "fet" in model]
        expected = {}
        for n, nodes, model, values in mos:
            area, perimeter = size.diode_area(float(values["w"]))
            kinds = ("sh_pw2dn", "sh_pw2dn_sw") if "nfet" in model else ("sh_nw2sub", "sh_nw2sub_sw")
            for kind, value in zip(kinds, (area, perimeter)):
                expected[(kind, nodes[3])] = expected.get((kind, nodes[3]), 0.0) + value
        found = {}
        for anode, cathode, model, area in self.diodes(path):
            well = anode if model.startswith("sh_pw2dn") else cathode
            found.setdefault((model, well), []).append(area)
        self.assertEqual(set(found), set(expected))
        for key, value in expected.items():
            self.assertEqual(len(found[key]), 1, f"{key[0]} on well {key[1]}")
            self.assertAlmostEqual(found[key][0] / value, 1.0, delta=0.002)


if __name__ == "__main__":
    unittest.main()
