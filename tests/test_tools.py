"""Unit tests of the sizing tools and the generated multiplier netlists (no simulation)."""

import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import size  # noqa: E402


class SizeRefuses(unittest.TestCase):
    """size.py refuses sizes that break the specification (equal Cp, steps, Cs near Cp/30)."""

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
