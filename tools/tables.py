#!/usr/bin/env python3
"""make tables: device tables of the rectifier's transistors, from ngspice sweeps.

For nfet_01v8_lvt and pfet_01v8 at the multiplier's length (0.15 um), at each sign-off corner
(tt 27 C, ss 0 C, ff 70 C), one ngspice run sweeps the gate and writes:

  build/tables/DEVICE_CORNER.csv   vgs, id_lin (A/um at |vds| = 50 mV), ron (ohm*um at 50 mV),
                                   id_sat (A/um at |vds| = 0.6 V), gm_id (1/V at 0.6 V),
                                   cgg (F/um), cdd (F/um), both at |vds| = 50 mV
  build/tables/thresholds.csv      the model's threshold (V) of each device at each corner,
                                   at |vds| = 50 mV, |vgs| = 0.6 V, body at source

Magnitudes are given for the PMOS (|vgs|, |id|), so both devices read alike.
A device 10 um wide is simulated and every figure is divided by 10, so that narrow-width
effects do not enter tables meant for wide rectifier devices.
"""

import csv
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
CORNER_NAMES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
DEVICES = {"nfet_01v8_lvt": "n", "pfet_01v8": "p"}
LENGTH = 0.15   # um: the multiplier's devices, minimum length for the least gate charge
WIDTH = 10.0    # um: wide enough that the table is per unit width of a wide device
VLIN = 0.05     # V: drain-source voltage for on-resistance and threshold
VSAT = 0.6      # V: drain-source voltage for gm/ID
VSTEP = 0.02    # V: gate step of the sweep, 0 to 1.8 V
POINTS = 91
VTH_GATE = 0.6  # V: |vgs| at which the model's threshold is read


def fail(message):
    sys.exit(f"tables: {message}")


def deck(device, kind, process, temp, model_lib, vds):
    sign = 1 if kind == "n" else -1
    name = f"sky130_fd_pr__{device}"
    inst = f"m.xm1.m{name}"
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    return f"""* tables: {device} at {process}, {temp} C, |vds| = {vds}
.lib {model_lib} {process}
.temp {temp}
.option numdgt=8
XM1 d g 0 0 {name} w={WIDTH} l={LENGTH} nf=1 ad={ad} as={ad} pd={pd} ps={pd}
vd d 0 {sign * vds}
vg g 0 0
.control
save v(g) i(vd) @{inst}[gm] @{inst}[cgg] @{inst}[cdd] @{inst}[vth]
dc vg 0 {sign * 1.8} {sign * VSTEP}
let vgs = abs(v(g))
let id = abs(i(vd)) / {WIDTH}
let gm = abs(@{inst}[gm]) / {WIDTH}
let cgg = abs(@{inst}[cgg]) / {WIDTH}
let cdd = abs(@{inst}[cdd]) / {WIDTH}
let vth = abs(@{inst}[vth])
wrdata out.txt vgs id gm cgg cdd vth
.endc
.end
"""


def parse_sweep(text, name):
    """(vgs, id, gm, cgg, cdd, vth) rows of one wrdata file of the deck: every gate step from 0 to
    1.8 V (POINTS of them), each line six scale and value pairs."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(f"unparsed line in the sweep of {name}: {line!r}")
        if len(values) != 12:
            fail(f"unparsed line in the sweep of {name}: {line!r}")
        rows.append([values[i] for i in (1, 3, 5, 7, 9, 11)])
    if len(rows) != POINTS:
        fail(f"the sweep of {name} has {len(rows)} points, not {POINTS}")
    for index, row in enumerate(rows):
        if abs(row[0] - index * VSTEP) > 1e-6:
            fail(f"the sweep of {name} has |vgs| = {row[0]:g} V at point {index}, not {index * VSTEP:g} V")
    return rows


def sweep(device, kind, process, temp, model_lib, vds, scratch):
    """One ngspice run in a folder of its own under scratch, so that the runs can go side by side."""
    folder = scratch / f"{device}_{process}_{vds}"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / f"{device}_{process}_{vds}.sp"
    path.write_text(deck(device, kind, process, temp, model_lib, vds))
    out = folder / "out.txt"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not out.exists() or "rror" in done.stdout:
        fail(f"ngspice failed on {path.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse_sweep(out.read_text(), f"{device} at {process}, |vds| = {vds} V")


def table_rows(lin, sat):
    """vgs, id_lin, ron, id_sat, gm_id, cgg and cdd at each gate step, from the sweeps at VLIN and
    VSAT taken at the same steps."""
    if len(lin) != len(sat) or any(abs(a[0] - b[0]) > 1e-9 for a, b in zip(lin, sat)):
        fail(f"the sweeps at |vds| = {VLIN} and {VSAT} V are not at the same gate steps")
    rows = []
    for a, b in zip(lin, sat):
        ron = VLIN / a[1] if a[1] > 0 else float("inf")
        gm_id = b[2] / b[1] if b[1] > 0 else 0.0
        rows.append([a[0], a[1], ron, b[1], gm_id, a[3], a[4]])
    return rows


def threshold(lin):
    """The model's threshold at |vgs| = VTH_GATE, from the sweep at VLIN."""
    row = min(lin, key=lambda row: abs(row[0] - VTH_GATE))
    if abs(row[0] - VTH_GATE) > VSTEP / 2:
        fail(f"no gate step near {VTH_GATE} V for the threshold")
    return row[5]


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set: it must name the folder that holds sky130A")
    model_lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not model_lib.is_file():
        fail(f"no SKY130 model library at {model_lib}")
    if not shutil.which("ngspice"):
        fail("ngspice is not on PATH")
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    out.mkdir(parents=True, exist_ok=True)
    thresholds = []
    cases = [(device, kind, process, temp) for device, kind in DEVICES.items() for process, temp in CORNERS.items()]
    with tempfile.TemporaryDirectory(prefix="tables") as scratch:
        # The twelve sweeps are independent: one single-threaded ngspice each, as many at once
        # as the machine has cores.
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            runs = {(device, process, vds): pool.submit(sweep, device, kind, process, temp, model_lib, vds, Path(scratch))
                    for device, kind, process, temp in cases for vds in (VLIN, VSAT)}
            sweeps = {key: run.result() for key, run in runs.items()}
        for device, kind, process, temp in cases:
            lin, sat = sweeps[(device, process, VLIN)], sweeps[(device, process, VSAT)]
            name = f"{device}_{CORNER_NAMES[process]}.csv"
            with open(out / name, "w", newline="") as handle:
                table = csv.writer(handle)
                table.writerow(["vgs", "id_lin", "ron", "id_sat", "gm_id", "cgg", "cdd"])
                for vgs, id_lin, ron, id_sat, gm_id, cgg, cdd in table_rows(lin, sat):
                    table.writerow([f"{vgs:.3f}", f"{id_lin:.6g}", f"{ron:.6g}", f"{id_sat:.6g}", f"{gm_id:.5g}",
                                    f"{cgg:.6g}", f"{cdd:.6g}"])
            vth = threshold(lin)
            thresholds.append([device, CORNER_NAMES[process], f"{temp:g}", f"{vth:.4f}"])
    with open(out / "thresholds.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["device", "corner", "temp_c", "vth_v"])
        table.writerows(thresholds)
    for row in thresholds:
        print(f"vth {row[0]:14s} {row[1]:8s} {row[3]} V")
    print(f"tables written to {out}/")


if __name__ == "__main__":
    main()
