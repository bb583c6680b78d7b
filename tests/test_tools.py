"""Unit tests of the sizing tools and the generated multiplier netlists (no simulation)."""

import os
import re
import subprocess
import sys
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
    """A second review's case 3: every p-well and n-well of both multipliers carries its junction
    diodes (bottom and sidewall) exactly once, and each diode's area or perimeter is the sum of
    size.diode_area over the devices that share its well."""

    def wells(self, path):
        mos = [(n, nodes, model, values) for n, nodes, model, values in devices(path) if "fet" in model]
        expected = {}
        for n, nodes, model, values in mos:
            area, perimeter = size.diode_area(float(values["w"]))
            kinds = ("sh_pw2dn", "sh_pw2dn_sw") if "nfet" in model else ("sh_nw2sub", "sh_nw2sub_sw")
            for kind, value in zip(kinds, (area, perimeter)):
                expected[(kind, nodes[3])] = expected.get((kind, nodes[3]), 0.0) + value
        found = {}
        for line in Path(path).read_text().splitlines():
            m = re.match(r"^(D\S+) (\S+) (\S+) (sh_\w+) area=([0-9.e+-]+)", line)
            if m:
                name, a, c, model, area = m.groups()
                well = a if model.startswith("sh_pw2dn") else c
                found.setdefault((model, well), []).append(float(area))
        return expected, found

    def each_once(self, path):
        expected, found = self.wells(path)
        for key, value in expected.items():
            self.assertEqual(len(found.get(key, [])), 1, f"{path}: {key[0]} on well {key[1]}")
            self.assertAlmostEqual(found[key][0] / value, 1.0, delta=0.002, msg=f"{path}: {key[0]} on well {key[1]}")
        self.assertEqual(set(found), set(expected), f"{path}: a diode on no well")

    def test_split_multiplier(self):
        self.each_once(ROOT / "spice/sh_mult.spice")
        expected, _ = self.wells(ROOT / "spice/sh_mult.spice")
        # Stages 2 and 3: each NMOS in its own p-well (review R8): P1, Q1, P2, Q2, plus VSS for stage 1.
        self.assertEqual({well for kind, well in expected if kind == "sh_pw2dn"}, {"VSS", "P1", "Q1", "P2", "Q2"})

    def test_schematic_copy(self):
        self.each_once(ROOT / "spice/sh_mult_sch.spice")
        body = [l for l in (ROOT / "spice/sh_mult.spice").read_text().splitlines() if not l.startswith("*")]
        copy = [l for l in (ROOT / "spice/sh_mult_sch.spice").read_text().splitlines() if not l.startswith("*")]
        self.assertEqual([l.replace("sh_mult_sch", "sh_mult") for l in copy], body)

    def test_twin(self):
        self.each_once(ROOT / "spice/sh_mult_conv.spice")

    def test_area_off_by_two_is_caught(self):
        import tempfile
        text = (ROOT / "spice/sh_mult.spice").read_text()
        line = next(l for l in text.splitlines() if l.startswith("DDnw2a "))
        area = float(re.search(r"area=([0-9.e+-]+)", line).group(1))
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "sh_mult.spice"
            copy.write_text(text.replace(line, line.replace(f"area={area:.4g}", f"area={2 * area:.4g}")))
            with self.assertRaises(AssertionError):
                self.each_once(copy)

    def test_planted_missing_diode_is_caught(self):
        import tempfile
        planted = (ROOT / "tests/planted/drop_pwell_diode.txt").read_text().splitlines()
        prefix = next(l.split(": ", 1)[1] for l in planted if l.startswith("delete-line-starting: "))
        lines = (ROOT / "spice/sh_mult.spice").read_text().splitlines()
        kept = [l for l in lines if not l.startswith(prefix)]
        self.assertEqual(len(kept), len(lines) - 1, "the planted patch no longer applies")
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "sh_mult.spice"
            copy.write_text("\n".join(kept) + "\n")
            with self.assertRaises(AssertionError):
                self.each_once(copy)


if __name__ == "__main__":
    unittest.main()
