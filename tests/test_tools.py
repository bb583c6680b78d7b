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
    """(name, nodes, model) of each instance line (X...) of a netlist."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        rows.append((words[0], words[1:at], words[at]))
    return rows


class WellDiodes(unittest.TestCase):
    """A second review's case 3: every p-well and n-well of both multipliers carries its junction
    diodes (bottom and sidewall) exactly once, at its estimated area."""

    def wells(self, path):
        mos = [(n, nodes, model) for n, nodes, model in devices(path) if model.startswith("sky130_fd_pr__")
               and ("nfet" in model or "pfet" in model)]
        pwells = {nodes[3] for n, nodes, model in mos if "nfet" in model}
        nwells = {nodes[3] for n, nodes, model in mos if "pfet" in model}
        found = {}
        for line in Path(path).read_text().splitlines():
            m = re.match(r"^(D\S+) (\S+) (\S+) (sh_\w+) area=([0-9.e+-]+)", line)
            if m:
                name, a, c, model, area = m.groups()
                well = a if model.startswith("sh_pw2dn") else c
                found.setdefault((model, well), []).append(float(area))
        return pwells, nwells, found

    def each_once(self, path):
        pwells, nwells, found = self.wells(path)
        for well in pwells:
            for model in ("sh_pw2dn", "sh_pw2dn_sw"):
                self.assertEqual(len(found.get((model, well), [])), 1, f"{path}: {model} on p-well {well}")
        for well in nwells:
            for model in ("sh_nw2sub", "sh_nw2sub_sw"):
                self.assertEqual(len(found.get((model, well), [])), 1, f"{path}: {model} on n-well {well}")
        wells = {(m, w) for (m, w) in found}
        self.assertEqual(len(wells), 2 * (len(pwells) + len(nwells)), f"{path}: a diode on no well")

    def test_split_multiplier(self):
        self.each_once(ROOT / "spice/sh_mult.spice")
        pwells, _, _ = self.wells(ROOT / "spice/sh_mult.spice")
        # Stages 2 and 3: each NMOS in its own p-well (review R8): P1, Q1, P2, Q2, plus VSS for stage 1.
        self.assertEqual(pwells, {"VSS", "P1", "Q1", "P2", "Q2"})

    def test_twin(self):
        self.each_once(ROOT / "spice/sh_mult_conv.spice")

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
