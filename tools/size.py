#!/usr/bin/env python3
"""make size: sizes the three-stage multiplier from the device tables and writes its netlists.

Reads build/tables/ (make tables) and writes, each saying in its first line that this script
made it:
  spice/sh_mult.spice       the split-storage-capacitor multiplier of "A novel cascading scheme
                            to improve the performance of voltage multiplier circuits" (section 3),
                            devices only: it is the schematic of the drawn core, whose wells and
                            wiring come from the layout (make gds writes the schematic copy
                            sh_mult_sch with its wells at drawn area, for the twin bench)
  spice/sh_mult_conv.spice  the conventional twin: same devices, same Cp, the same total Cs per
                            stage, from one stage node to VSS
  docs/sizing.md            the record of the choices: Cp (split-node droop against start-up
                            charge, review finding R7) and the widths (sized at ss_cold, R9)

It refuses sizes that break the specification's rules: unequal pump capacitors, a width step over 25%,
a storage capacitor far from Cp/30, a pump capacitor outside 5 to 15 pF. The options --drive-n,
--drive-p, --storage and --cp reproduce the sizing attempts of the multiplier's failure notes.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

# The operating point that sizes the devices: the specification's PCE row at its limit.
F_RF = 433e6            # Hz
V_RES_PCE = 1.33        # V: 18% of -6 dBm (251 uW) into 39 kohm is 45 uW, 1.33 V
R_LOAD_PCE = 39e3       # ohm
I_LOAD = V_RES_PCE / R_LOAD_PCE   # A: the DC current that flows through every stage in series
PEAK_FACTOR = 4.0       # each device conducts about a quarter of the cycle: peak about 4 x DC
V_DRIVE_N = 0.78        # V: gate drive that sizes the NMOS at ss_cold, the differential peak
                        #    that -10 dBm gives (0.78 to 0.82 V), not the 1 V first assumed
V_DRIVE_P = 0.9         # V: gate drive that sizes the PMOS, its threshold at ss_cold. The rule
                        #    at the real drive asks for 1.3 mm; wider than this, the n-wells on
                        #    the split nodes cost more than the drop saves (0.88 V: -5.8% at ss_cold)
STORAGE = [0.8, 0.8]    # storage of stages 1 and 2 as fractions of Cp/30, at the low end: a
                        #    larger half moves its node further against the conducting device
V_COND = 0.05           # V: conduction drop allowed at the peak current, 5% of the drive
STEP = 1.20             # width ratio from stage to stage (at most 1.25, the specification's rule)
W_MIN_N = 4.0           # um: an NMOS narrower than this gains nothing (its junctions dominate)
L_DEV = 0.15            # um: minimum length, least gate charge per unit of conductance
CS_RATIO = 30.0         # Cp / Cs, after section 4 of "A novel cascading scheme to improve the
                        #    performance of voltage multiplier circuits"
C_MIM = 2.0e-15         # F/um2 of cap_mim_m3_1 (area term; the kit's value at nominal)
CP_CHOICES = [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12]
C_RES = 20e-12          # F: the reservoir in sh_top
V_PG = 1.22             # V: the highest power-good threshold the wake row may need to reach
I_WAKE_NET = 50e-6      # A: net charging current into the multiplier's output at -6 dBm, less the 39 kohm
                        #    load, averaged over the wake ramp (estimate; the wake bench measures it)
T_CHARGE = 1.2e-6       # s: the wake row's 2 us less the match's and the reference's settling
C_WIRE = 10e-15         # F: estimated wire load on each pump and split node before drawing
WELL_MARGIN = 1.5       # um: p-well and n-well enclosure around a device's diffusion, each side
FINGER_MAX = 5.0        # um: widest finger; a device is folded into an even number of fingers so
                        # that its well is near square (a single 121 um finger would put 0.2 pF of
                        # n-well sidewall on a split node, more than its storage half)
S_INNER = 0.5           # um: a shared (inner) source or drain strip, contacted, along the length
S_OUTER = 0.29          # um: an end strip
STAGES = 3
# Once sh_mult is drawn, signoff hands its extracted netlist to every deck that includes
# spice/sh_mult.spice. The twin row compares schematics, so its bench takes this copy.


def fail(message):
    sys.exit(f"size: {message}")


def table(folder, device, corner):
    path = folder / f"{device}_{corner}.csv"
    if not path.is_file():
        fail(f"no table {path}: run make tables first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at(rows, key, vgs):
    """Linear interpolation in a table column at a gate voltage."""
    for a, b in zip(rows, rows[1:]):
        if a["vgs"] <= vgs <= b["vgs"]:
            t = (vgs - a["vgs"]) / (b["vgs"] - a["vgs"])
            return a[key] + t * (b[key] - a[key])
    fail(f"vgs {vgs} outside the table")


def round_up(value, grain=0.5):
    return math.ceil(value / grain - 1e-9) * grain


def mim_side(c):
    """Side of a square cap_mim_m3_1 of capacitance c, on a 0.01 um grid."""
    return round(math.sqrt(c / C_MIM), 2)


def check(widths_n, widths_p, cp, cs):
    if len(set(cp)) != 1:
        fail(f"pump capacitors differ: {cp}")
    if not 5e-12 <= cp[0] <= 15e-12:
        fail(f"Cp = {cp[0] * 1e12:g} pF is outside 5 to 15 pF")
    for name, widths in (("NMOS", widths_n), ("PMOS", widths_p)):
        for a, b in zip(widths, widths[1:]):
            if b < a or b > 1.25 * a + 1e-9:
                fail(f"{name} width steps from {a} to {b} um: the specification allows a rise of at most 25% a stage")
    for value in cs:
        if not 0.8 - 1e-9 <= value * CS_RATIO / cp[0] <= 1.25 + 1e-9:
            fail(f"Cs = {value * 1e15:.0f} fF is far from Cp/30 = {cp[0] / CS_RATIO * 1e15:.0f} fF")


def choose_cp():
    """The largest Cp whose start-up charge fits the wake budget: droop falls as Cp grows."""
    budget = I_WAKE_NET * T_CHARGE - C_RES * V_PG
    rows = []
    for cp in CP_CHOICES:
        c_node = cp / CS_RATIO / 2 + C_WIRE
        droop = I_LOAD / (2 * F_RF * c_node)
        # Each of the 2N pump capacitors charges to the DC level of its pump node, about the
        # middle of its stage: (k - 1/2) Vres / N for stage k.
        charge = sum(2 * cp * (k - 0.5) * V_PG / STAGES for k in range(1, STAGES + 1))
        rows.append((cp, droop, charge, charge <= budget))
    fitting = [row for row in rows if row[3]]
    if not fitting:
        fail("no pump capacitor from 5 to 15 pF fits the wake budget")
    return max(fitting, key=lambda row: row[0]), rows, budget


# Well junctions, per um2 of area and um of perimeter. The kit's parasitic diode models
# (sky130_fd_pr__model__parasitic__diode_pw2dn, _ps2dn; level 3) stop ngspice's transient with
# "timestep too small" as soon as a well is forward biased, which the split nodes do in the first
# RF cycles from 0 V (docs/failures.md). These level-1 models carry the kit's junction capacitance
# at tt, 27 C (C-V of the kit models from 0 to 1.5 V, fitted: within 1%) and its saturation current
# densities. They carry no series resistance: with one, the internal node stops the transient the
# same way (docs/failures.md), so the wells' spreading resistance is left out of the estimate. The
# sidewall is a second diode scaled by the perimeter: ngspice's sidewall capacitance (cjp, php)
# stops the transient the same way once the junction is forward biased.
# The p-well to deep n-well diode is pw2dn's; the n-well to substrate one is ps2dn's, the kit's
# nearest model for that junction.
WELL_MODELS = [
    "* Well junction models (see tools/size.py): bottom diodes by area (um2), sidewall diodes by perimeter (um).",
    ".model sh_pw2dn d (level=1 is=1.47e-17 n=1.08 cjo=0.382e-15 m=0.344 vj=0.6)",
    ".model sh_pw2dn_sw d (level=1 is=7.4e-18 n=1.08 cjo=0.374e-15 m=0.25 vj=0.6)",
    ".model sh_nw2sub d (level=1 is=6.1e-17 n=1.08 cjo=0.0774e-15 m=0.487 vj=0.53)",
    ".model sh_nw2sub_sw d (level=1 is=8.1e-16 n=1.08 cjo=0.817e-15 m=0.2 vj=0.53)",
]


def fingers(w):
    """Even number of fingers of at most FINGER_MAX each (2 at least: sources at both ends)."""
    nf = max(2, math.ceil(w / FINGER_MAX))
    return nf + (nf % 2)


def diode_area(w):
    """Estimated area and perimeter (um2, um) of one device's isolated well, before drawing:
    the folded device's diffusion (nf fingers side by side) plus the well margin each side."""
    nf = fingers(w)
    x = nf * (L_DEV + S_INNER) - S_INNER + 2 * S_OUTER + 2 * WELL_MARGIN
    y = w / nf + 2 * WELL_MARGIN
    return x * y, 2 * (x + y)


def mos(name, d, g, s, b, model, w, why):
    """A folded device: nf even, drains on the nf/2 inner strips, sources on the rest and both ends."""
    nf = fingers(w)
    wf = w / nf
    ad = nf / 2 * S_INNER * wf
    as_ = ((nf / 2 - 1) * S_INNER + 2 * S_OUTER) * wf
    pd = nf / 2 * 2 * (S_INNER + wf)      # whole strip perimeters, gate edges included
    ps = (nf / 2 - 1) * 2 * (S_INNER + wf) + 2 * 2 * (S_OUTER + wf)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={L_DEV:g} nf={nf} ad={ad:.4g} as={as_:.4g}"
            f" pd={pd:.4g} ps={ps:.4g}   $ {why}")


def netlist(split, wn, wp, cp, cs, name, drives, drawn=False):
    """drawn: the schematic of the drawn core, devices only (LVS matches it; the extraction
    brings the wells and the wiring)."""
    side_p = mim_side(cp)
    lines = []
    kind = "split-storage-capacitor" if split else "conventional (twin of equal capacitor area)"
    loads = ([f"* Devices only: the wells and the wiring come from the drawn core (make gds, make extract).",
              f"* Each MIM's top plate is its first terminal, its bottom plate (metal3) on the RF line."]
             if drawn else
             [f"* Estimated wire loads (C_WIRE each) on Xk, Yk, Pk, Qk, and the well junctions as diodes at",
              f"* estimated area: this twin is never drawn."])
    lines += [
        f"* Generated by tools/size.py (make size): do not edit; change the script and rerun it.",
        f"* {name}: three-stage cross-coupled differential-drive rectifier, {kind}.",
        f"* Ports: RFP RFN (RF lines, no DC path inside but junctions), VRES (output), VSS.",
        f"* Sized at ss_cold for gate drives of {drives[0]:g} V (NMOS) and {drives[1]:g} V (PMOS); the record of every choice is docs/sizing.md.",
        f"* Deep n-well of the NMOS tied to VRES; every NMOS body to its source, each NMOS of stages 2",
        f"* and 3 in its own isolated p-well (R8); every PMOS body to its source, each in its own n-well.",
        *loads,
        f".subckt {name} RFP RFN VRES VSS",
    ]
    if not drawn:
        lines += WELL_MODELS
    for k in range(1, STAGES + 1):
        n, p = wn[k - 1], wp[k - 1]
        x, y = f"X{k}", f"Y{k}"
        a, b = ("VSS", "VSS") if k == 1 else ((f"P{k-1}", f"Q{k-1}") if split else (f"V{k-1}", f"V{k-1}"))
        pk, qk = ("VRES", "VRES") if k == STAGES else ((f"P{k}", f"Q{k}") if split else (f"V{k}", f"V{k}"))
        lines.append(f"* stage {k}: from {a}/{b} to {pk}/{qk}")
        lines.append(f"XCp{k}a {x} RFP sky130_fd_pr__cap_mim_m3_1 w={side_p:g} l={side_p:g}   $ Cp = {cp*1e12:g} pF, equal in all stages (docs/sizing.md)")
        lines.append(f"XCp{k}b {y} RFN sky130_fd_pr__cap_mim_m3_1 w={side_p:g} l={side_p:g}   $ Cp, the complementary line")
        why_n = f"Ron at {drives[0]:g} V drive, ss_cold, for {V_COND*1e3:.0f} mV at {PEAK_FACTOR:g}x the load current" + ("" if k == 1 else f", x{STEP:g} on stage {k-1}")
        why_p = f"the same rule at {drives[1]:g} V, the PMOS threshold at ss_cold" + ("" if k == 1 else f", x{STEP:g}")
        lines.append(mos(f"Mn1{k}", x, y, a, a, "nfet_01v8_lvt", n, why_n))
        lines.append(mos(f"Mn2{k}", y, x, b, b, "nfet_01v8_lvt", n, "the pair's other half, same size"))
        lines.append(mos(f"Mp1{k}", x, y, pk, pk, "pfet_01v8", p, why_p))
        lines.append(mos(f"Mp2{k}", y, x, qk, qk, "pfet_01v8", p, "the pair's other half, same size"))
        if drawn:
            if k < STAGES:
                side_s = mim_side(cs[k - 1] / 2)
                lines.append(f"XCs{k}p P{k} RFN sky130_fd_pr__cap_mim_m3_1 w={side_s:g} l={side_s:g}   $ Cs/2 = {cs[k-1]/2*1e15:.0f} fF ({cs[k-1]*CS_RATIO/cp:.2g} Cp/60), to the line that lifts P{k} while stage {k+1} draws")
                lines.append(f"XCs{k}q Q{k} RFP sky130_fd_pr__cap_mim_m3_1 w={side_s:g} l={side_s:g}   $ Cs/2 to the complementary line")
            continue
        area_n, perim_n = diode_area(n)
        area_p, perim_p = diode_area(p)
        wells_n = [a] if (k == 1 or a == b) else [a, b]
        for i, well in enumerate(wells_n):
            share = 2 if len(wells_n) == 1 else 1
            lines.append(f"DDpw{k}{'ab'[i]} {well} VRES sh_pw2dn area={area_n*share:.4g}   $ p-well to deep n-well, estimated area ({share} NMOS)")
            lines.append(f"DDpw{k}{'ab'[i]}s {well} VRES sh_pw2dn_sw area={perim_n*share:.4g}   $ its sidewall, estimated perimeter")
        wells_p = [pk] if pk == qk else [pk, qk]
        for i, well in enumerate(wells_p):
            share = 2 if len(wells_p) == 1 else 1
            lines.append(f"DDnw{k}{'ab'[i]} VSS {well} sh_nw2sub area={area_p*share:.4g}   $ n-well to substrate, estimated area ({share} PMOS)")
            lines.append(f"DDnw{k}{'ab'[i]}s VSS {well} sh_nw2sub_sw area={perim_p*share:.4g}   $ its sidewall, estimated perimeter")
        for node in (x, y):
            lines.append(f"Cw{node} {node} VSS {C_WIRE*1e15:g}f   $ estimated wire load until drawn")
        if k < STAGES:
            side_s = mim_side(cs[k - 1] / 2) if split else mim_side(cs[k - 1])
            if split:
                lines.append(f"XCs{k}p P{k} RFN sky130_fd_pr__cap_mim_m3_1 w={side_s:g} l={side_s:g}   $ Cs/2 = {cs[k-1]/2*1e15:.0f} fF ({cs[k-1]*CS_RATIO/cp:.2g} Cp/60), to the line that lifts P{k} while stage {k+1} draws")
                lines.append(f"XCs{k}q Q{k} RFP sky130_fd_pr__cap_mim_m3_1 w={side_s:g} l={side_s:g}   $ Cs/2 to the complementary line")
                lines.append(f"CwP{k} P{k} VSS {C_WIRE*1e15:g}f   $ estimated wire load until drawn")
                lines.append(f"CwQ{k} Q{k} VSS {C_WIRE*1e15:g}f   $ estimated wire load until drawn")
            else:
                lines.append(f"XCs{k} V{k} VSS sky130_fd_pr__cap_mim_m3_1 w={side_s:g} l={side_s:g}   $ Cs = {cs[k-1]*1e15:.0f} fF: the split stage's two halves in one, to VSS")
                lines.append(f"CwV{k} V{k} VSS {2*C_WIRE*1e15:g}f   $ estimated wire load until drawn (two nodes' worth)")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="make size")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default=".", help="folder that receives spice/ and docs/ (build/rebuilt for the rebuilt check)")
    parser.add_argument("--drive-n", type=float, default=V_DRIVE_N, help="NMOS sizing drive at ss_cold (V)")
    parser.add_argument("--drive-p", type=float, default=V_DRIVE_P, help="PMOS sizing drive at ss_cold (V)")
    parser.add_argument("--storage", default=",".join(f"{x:g}" for x in STORAGE),
                        help="storage of stages 1 and 2 as fractions of Cp/30")
    parser.add_argument("--cp", type=float, help="pump capacitor (pF) in place of the largest that fits the wake estimate")
    options = parser.parse_args()
    storage = [float(x) for x in options.storage.split(",")]
    if len(storage) != STAGES - 1:
        fail(f"--storage needs {STAGES - 1} values")
    folder = Path(options.tables)
    nfet = table(folder, "nfet_01v8_lvt", "ss_cold")
    pfet = table(folder, "pfet_01v8", "ss_cold")
    i_peak = PEAK_FACTOR * I_LOAD
    r_target = V_COND / i_peak
    ron_n = at(nfet, "ron", options.drive_n)
    ron_p = at(pfet, "ron", options.drive_p)
    wn1 = max(W_MIN_N, round_up(ron_n / r_target))
    wp1 = round_up(ron_p / r_target)
    wn = [wn1]
    wp = [wp1]
    for _ in range(STAGES - 1):
        wn.append(round(wn[-1] * STEP * 2) / 2)
        wp.append(round(wp[-1] * STEP * 2) / 2)
    (cp, droop, charge, _), rows, budget = choose_cp()
    if options.cp:
        cp, droop, charge, _ = next(row for row in rows if abs(row[0] - options.cp * 1e-12) < 1e-15)
    cs = [cp / CS_RATIO * x for x in storage]
    check(wn, wp, [cp] * STAGES, cs)
    out = Path(options.out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "docs").mkdir(parents=True, exist_ok=True)
    (out / "spice/sh_mult.spice").write_text(netlist(True, wn, wp, cp, cs, "sh_mult", (options.drive_n, options.drive_p), drawn=True))
    (out / "spice/sh_mult_conv.spice").write_text(netlist(False, wn, wp, cp, cs, "sh_mult_conv", (options.drive_n, options.drive_p)))
    record = [
        "<!-- Generated by tools/size.py (make size): do not edit; change the script and rerun it. -->",
        "# Multiplier sizing record",
        "",
        "Made by `make size` from the tables of `make tables` (ss_cold, 0 C, sized there first: review",
        "finding R9).",
        "",
        "## Widths",
        "",
        f"- Design point: {V_RES_PCE} V into {R_LOAD_PCE/1e3:g} kohm, {I_LOAD*1e6:.1f} uA through every stage in series;",
        f"  peak device current about {PEAK_FACTOR:g} x that, {i_peak*1e6:.0f} uA.",
        f"- Gate drive at ss_cold: {options.drive_n:g} V for the NMOS, {options.drive_p:g} V for the PMOS;",
        f"  table on-resistance there: nfet_01v8_lvt {ron_n:.0f} ohm um, pfet_01v8 {ron_p:.0f} ohm um.",
        f"- Target on-resistance {r_target:.0f} ohm ({V_COND*1e3:.0f} mV at the peak current).",
        f"- The drive that -10 dBm gives is 0.78 to 0.82 V differential peak (twin bench). The NMOS is",
        f"  sized there. The PMOS rule at that drive asks for {at(pfet, 'ron', options.drive_n) / r_target / 1e3:.1f} mm, whose n-wells would bury",
        f"  the split nodes, so the PMOS is sized at its threshold; the attempts that set both drives",
        f"  and the storage are in the multiplier's failure notes.",
        f"- NMOS widths {', '.join(f'{w:g}' for w in wn)} um; PMOS widths {', '.join(f'{w:g}' for w in wp)} um;",
        f"  each stage x{STEP:g} on the one before (at most 1.25 allowed); length {L_DEV} um.",
        "",
        "## Pump capacitor (review finding R7)",
        "",
        f"Wake budget for the pump capacitors: {I_WAKE_NET*1e6:g} uA net for {T_CHARGE*1e6:g} us, less the reservoir's",
        f"{C_RES*1e12:g} pF x {V_PG} V: {budget*1e12:.1f} pC.",
        "",
        "| Cp (pF) | split-node droop (V) | start-up charge (pC) | fits |",
        "|---|---|---|---|",
    ]
    record += [f"| {c*1e12:g} | {d:.3f} | {q*1e12:.1f} | {'yes' if ok else 'no'} |" for c, d, q, ok in rows]
    record += [
        "",
        f"Droop of a split node: I_load / (2 f C_node), C_node = Cp/60 + {C_WIRE*1e15:g} fF wire. Start-up charge: the",
        "2N pump capacitors charged to their stage's middle level. "
        + ("Chosen by --cp, in place of the largest Cp that fits," if options.cp else "Chosen: the largest Cp that fits,"),
        f"Cp = {cp*1e12:g} pF (droop {droop:.3f} V at Cp/30). Storage of stages 1 and 2:"
        f" {', '.join(f'{c*1e15:.0f}' for c in cs)} fF ({', '.join(f'{x:g}' for x in storage)} of Cp/30), each split into two halves.",
        f"Capacitor area: 6 Cp + storage = {(6*cp + sum(cs))/C_MIM/1e3:.1f} thousand um2 of cap_mim_m3_1.",
        "",
    ]
    (out / "docs/sizing.md").write_text("\n".join(record))
    print(f"size: Cp {cp*1e12:g} pF, Cs {[round(c * 1e15) for c in cs]} fF, NMOS {wn} um, PMOS {wp} um")


if __name__ == "__main__":
    main()
