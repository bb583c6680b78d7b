#!/usr/bin/env python3
"""make match: tunes the benches' L-match once, at tt, -6 dBm, 39 kohm, for each multiplier.

The same procedure for the split multiplier (sh_mult) and its conventional twin (sh_mult_conv):
  1. Drive the multiplier alone (with a 20 pF reservoir and 39 kohm) from an ideal differential
     source, preset at the output it reaches, until its input power is the share of -6 dBm that
     the match passes on (first guess 80%).
  2. Take the fundamental of the differential input voltage and current over the last 100 RF
     cycles: the large-signal input admittance G + jB.
  3. Solve the lossy low-pass L-match (series inductor per line with Q = 30, ideal shunt C
     across the lines) for an input of exactly 50 ohm:
        Bt = B + Bsh;  G + Bt/Q = Rs (G^2 + Bt^2);  X = Bt / (G^2 + Bt^2) = 2 w Lser
     and its efficiency Re(Zt) / (Re(Zt) + X/Q); repeat from 1 with that share, three times.
Writes benches/match.inc, whose header names this run (command, date, netlist hashes).
"""

import hashlib
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

F = 433e6
W = 2 * math.pi * F
P_IN = 10 ** (-6 / 10) * 1e-3     # W: -6 dBm delivered into the match
R_LOAD = 39e3
R_S = 50.0
Q_L = 30.0
CYCLES = 100
T_RUN = 2.0e-6
SHARE_TARGET = 0.84             # match efficiency that the PCE row's margin was sized for

DECK = """* tune_match: {cell} driven ideally at {amp} V differential peak
.lib {lib} tt
.temp 27
.include {netlist}
vp RFP 0 sin(0 {half} {f})
vn RFN 0 sin(0 {mhalf} {f})
X1 RFP RFN VRES 0 {cell}
Cres VRES 0 20p
Rl VRES 0 {rload}
.ic v(VRES)={vpre}
.tran 20p {trun} 0 20p
.control
save v(rfp) v(rfn) i(vp) i(vn) v(vres)
run
let vd = v(rfp)-v(rfn)
let id = -(i(vp)-i(vn))/2
linearize vd id v(vres)
wrdata wave.txt vd id v(vres)
.endc
.end
"""


def fail(message):
    sys.exit(f"tune_match: {message}")


def simulate(cell, netlist, amp, vpre, lib, folder):
    deck = folder / f"{cell}.sp"
    deck.write_text(DECK.format(cell=cell, amp=amp, lib=lib, netlist=netlist, half=amp / 2, mhalf=-amp / 2, f=F,
                                rload=R_LOAD, vpre=vpre, trun=T_RUN))
    out = folder / "wave.txt"
    out.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or not out.exists():
        fail(f"ngspice failed on {cell}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return input_admittance(out)


def input_admittance(path):
    """Fundamental admittance G + jB between RFP and RFN, the mean input power and the mean VRES
    over the last CYCLES RF cycles of a wrdata file (vd, id and v(vres), each with its time)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path} does not read as the run's waveform: {error}")
    if data.shape[1] != 6 or not np.isfinite(data).all():
        fail(f"{path} holds {data.shape[1]} columns or a value that is not finite, not three time and value pairs")
    t, v, i, vres = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if t[-1] < T_RUN * (1 - 1e-6) or np.any(np.diff(t) <= 0) or t.size < CYCLES * 20:
        fail(f"{path} stops at {t[-1]:.4g} s with {t.size} points, short of the {T_RUN:g} s run")
    window = t >= t[-1] - CYCLES / F
    t, v, i = t[window], v[window], i[window]
    rotor = np.exp(-2j * math.pi * F * t)
    span = t[-1] - t[0]
    V = 2 * np.trapezoid(v * rotor, t) / span
    I = 2 * np.trapezoid(i * rotor, t) / span
    power = float(np.trapezoid(v * i, t) / span)
    return I / V, power, float(np.mean(vres[window]))


def match(Y):
    G, B = Y.real, Y.imag
    # R_S Bt^2 - Bt/Q + (R_S G^2 - G) = 0, the smaller positive root (lower loaded Q).
    a, b, c = R_S, -1 / Q_L, R_S * G * G - G
    disc = b * b - 4 * a * c
    if disc < 0:
        fail(f"no lossy L-match reaches 50 ohm from G = {G:.3g} S")
    roots = sorted(r for r in ((-b - math.sqrt(disc)) / (2 * a), (-b + math.sqrt(disc)) / (2 * a)) if r > 0)
    if not roots:
        fail("no positive shunt susceptance matches")
    bt = roots[0]
    x = bt / (G * G + bt * bt)
    bsh = bt - B
    if bsh <= 0:
        fail(f"the multiplier's own capacitance exceeds the match's shunt C (Bsh = {bsh:.3g} S): a shunt inductor is needed")
    rt = G / (G * G + bt * bt)
    return x / (2 * W), bsh / W, rt / (rt + x / Q_L), bt / G


def tune(cell, netlist, lib, folder):
    share, vpre, amp = 0.8, 1.3, 0.8
    for _ in range(3):
        target = share * P_IN
        for _ in range(6):  # amplitude for the target power: power goes about as amplitude^k
            Y, power, vres = simulate(cell, netlist, amp, vpre, lib, folder)
            vpre = vres
            if abs(power / target - 1) < 0.03:
                break
            amp *= (target / power) ** 0.25
        lser, csh, share, q = match(Y)
        print(f"  {cell}: {amp:.4f} V peak, {power*1e6:.1f} uW, VRES {vres:.3f} V, Y = {Y.real*1e3:.4f} + j{Y.imag*1e3:.4f} mS"
              f" -> Lser {lser*1e9:.2f} nH a line, Csh {csh*1e12:.3f} pF, match efficiency {share*100:.1f}%, loaded Q {q:.1f}")
    return lser, csh, share, q, vres, amp


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    # The split as drawn: sh_mult's devices with the drawn wells (make gds writes the copy).
    cells = {"split": "sh_mult_sch", "conv": "sh_mult_conv"}
    netlists = {}
    for key, cell in cells.items():
        netlists[key] = Path(f"spice/{cell}.spice").resolve()
        if not netlists[key].is_file():
            fail(f"no {netlists[key]}: run make size and make gds first")

    # Both multipliers at once, each in its own folder: two ngspice runs in parallel
    def run(key):
        with tempfile.TemporaryDirectory(prefix="match") as scratch:
            folder = Path(scratch)
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
            digest = hashlib.sha256(netlists[key].read_bytes()).hexdigest()[:12]
            return tune(cells[key], netlists[key], lib, folder) + (digest,)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(cells, pool.map(run, cells)))
    lines = [
        "* Generated by tools/tune_match.py (make match): do not edit; rerun it after a change of sh_mult or sh_mult_conv.",
        "* The L-match of the benches' front end (frontend.inc), tuned once at tt, 27 C, -6 dBm, 39 kohm for each",
        "* multiplier by the same procedure (see the script), then fixed for every bench, corner, power and load.",
        "* Run: python3 tools/tune_match.py (make match), from the netlists whose hashes follow.",
    ]
    for key, (lser, csh, share, q, vres, amp, digest) in results.items():
        cell = cells[key]
        lines.append(f"* {cell} (spice/{cell}.spice sha256 {digest}): VRES {vres:.3f} V at {amp:.3f} V differential peak,"
                     f" loaded Q {q:.1f}, match efficiency {share*100:.1f}%")
        if key == "split" and share < SHARE_TARGET:
            lines.append(f"* The split match passes {share*100:.1f}%, below the {SHARE_TARGET*100:.0f}% that the PCE row's margin was sized for:"
                         " the loaded Q that this multiplier's input sets is higher than assumed, and the PCE margin carries the difference.")
        lines.append(f".param lser_{key}={lser:.4e} csh_{key}={csh:.4e}")
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/match.inc")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"tune_match: wrote {target}")


if __name__ == "__main__":
    main()
