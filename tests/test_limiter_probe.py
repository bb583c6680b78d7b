"""The loop bench's copy of sh_limiter equals the cell apart from its loop-gain probe."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "sh_limiter.spice"
COPY = ROOT / "benches" / "sh_limiter_probe.spice"

PROBE_HEADER = "* ---- LOOP-GAIN PROBE"
SUBCKT_CELL = ".subckt sh_limiter VRES VREF NB VSS"
SUBCKT_COPY = ".subckt sh_limiter_probe VRES VREF NB VSS params: lgv=0 lgi=0"


def strip_probe(text):
    """The copy with its probe taken out, named as the cell; fails on any other difference."""
    lines = text.splitlines()
    if lines.count(SUBCKT_COPY) != 1:
        raise ValueError("copy: subcircuit line missing or repeated")
    starts = [k for k, line in enumerate(lines) if line.startswith(PROBE_HEADER)]
    if len(starts) != 1:
        raise ValueError("copy: probe block missing or repeated")
    start = starts[0]
    end = start
    while end < len(lines) and lines[end].strip():
        end += 1
    block = lines[start + 1:end]
    if sorted(line.split()[0] for line in block) != ["ILG", "VLG"]:
        raise ValueError("copy: probe block holds more than VLG and ILG")
    kept = lines[:start] + lines[end + 1:]
    shunts = [k for k, line in enumerate(kept) if line.startswith("XMS ")]
    if len(shunts) != 1 or kept[shunts[0]].split()[2] != "GS":
        raise ValueError("copy: shunt gate not on the probe node GS")
    fields = kept[shunts[0]].split(" ")
    fields[2] = "G"
    kept[shunts[0]] = " ".join(fields)
    kept = [SUBCKT_CELL if line == SUBCKT_COPY else line for line in kept]
    kept = [".ends sh_limiter" if line == ".ends sh_limiter_probe" else line for line in kept]
    return "\n".join(kept) + "\n"


class ProbeCopy(unittest.TestCase):
    def test_copy_equals_cell(self):
        self.assertEqual(strip_probe(COPY.read_text()), CELL.read_text())

    def test_cell_has_no_probe(self):
        cell = CELL.read_text()
        self.assertIsNone(re.search(r"^\s*[VIvi]\w*\s", cell, re.M))
        self.assertNotIn("GS", cell.split())

    def test_changed_device_fails(self):
        changed = COPY.read_text().replace("w=16 l=0.15 nf=4", "w=8 l=0.15 nf=4")
        self.assertNotEqual(strip_probe(changed), CELL.read_text())

    def test_extra_probe_line_fails(self):
        text = COPY.read_text().replace("VLG G GS", "RX G VSS 1g\nVLG G GS")
        with self.assertRaises(ValueError):
            strip_probe(text)

    def test_missing_probe_fails(self):
        text = "\n".join(line for line in COPY.read_text().splitlines() if not line.startswith("VLG"))
        with self.assertRaises(ValueError):
            strip_probe(text)


if __name__ == "__main__":
    unittest.main()
