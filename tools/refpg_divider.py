#!/usr/bin/env python3
"""Types out the power-good divider of sh_refpg (units, speed-up capacitors, well junctions and
their compensation) between the DIVIDER START and DIVIDER END lines of spice/sh_refpg.spice.

    tools/refpg_divider.py                 prints the lines
    tools/refpg_divider.py --write FILE    rewrites the lines between the markers of FILE in place
    tools/refpg_divider.py --out DIR       writes DIR/spice/sh_refpg.spice, the committed file with
                                           its divider lines made again
"""
import argparse
import os
import sys

UNITS = 17                 # equal units; taps at k/UNITS of VRES
WELL_AREA = 65.0           # um2, one unit's isolated p-well (four 7 um fingers at L = 0.15, 1.5 um margin)
WELL_PERIM = 33.0          # um
# Kit junctions at tt (models_diodes.spice): bottom (fF/um2, grading, built-in V) and sidewall
# (fF/um, grading, built-in V).
PW2DN = ((0.382, 0.344, 0.6), (0.374, 0.25, 0.6))   # the level-1 copies below
PS2DN = ((0.07743, 0.49, 0.5348), (0.81664, 0.2, 0.5348))
PS2DN_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2dn"
V_MATCH = 1.0              # VRES at which the dummy junctions balance the wells' charge
UNIT = "sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58"
SPEEDUP = "sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"
START = "* DIVIDER START: lines typed out by tools/refpg_divider.py"
END = "* DIVIDER END"


def charge_per_volt(junction, v, area, perim):
    """Mean capacitance (fF) of a junction of that area and perimeter charged from 0 to v volts."""
    total = 0.0
    for (cj, m, vj), size in zip(junction, (area, perim)):
        c0 = cj * size
        total += c0 if v < 1e-9 else c0 * vj / (1 - m) * ((1 + v / vj) ** (1 - m) - 1) / v
    return total


def node(k):
    return "VSS" if k == 0 else "VRES" if k == UNITS else f"D{k}"


def lines():
    out = [START]
    for k in range(UNITS, 0, -1):
        for part in "abcd":
            out.append(f"XU{k}{part} {node(k)} {node(k)} {node(k - 1)} {node(k - 1)} {UNIT}")
    out.append("* SPEED-UP CAPACITORS")
    for k in range(UNITS, 0, -1):
        out.append(f"XCU{k} {node(k)} {node(k - 1)} {SPEEDUP}")
    out.append("* ISOLATED P-WELLS TO THE DEEP N-WELL AT VRES, THAT DEEP N-WELL TO THE SUBSTRATE")
    out.append("* Junctions are level-1 copies of the kit's pw2dn at tt (bottom by area in um2, sidewall by")
    out.append("* perimeter in um). The kit's model carries a series resistance that holds the time step near")
    out.append("* 1 ns on these floating nodes, and its resistor-free variant is a .model that the sign-off")
    out.append("* netlister cannot take inside the cell. The dummies use the same model as the wells so that")
    out.append("* the taps keep their ratio at every corner (H7, H8).")
    out.append(".model sh_refpg_pw d (level=1 is=1.47e-17 n=1.08 cjo=0.382e-15 m=0.344 vj=0.6)")
    out.append(".model sh_refpg_pw_sw d (level=1 is=7.4e-18 n=1.08 cjo=0.374e-15 m=0.25 vj=0.6)")
    for k in range(UNITS, 0, -1):
        out.append(f"DW{k} {node(k - 1)} VRES sh_refpg_pw area={WELL_AREA:g}")
        out.append(f"DW{k}s {node(k - 1)} VRES sh_refpg_pw_sw area={WELL_PERIM:g}")
    out.append(f"XDN VSS VRES {PS2DN_MODEL} area={UNITS * WELL_AREA:g} perim={UNITS * WELL_PERIM:g}")
    out.append("* DUMMY P-WELLS AT VSS IN A DEEP N-WELL ON EACH NODE (THAT DEEP N-WELL'S JUNCTION NOT MODELLED)")
    for j in range(1, UNITS):
        v_node = V_MATCH * j / UNITS
        target = charge_per_volt(PW2DN, V_MATCH - v_node, WELL_AREA, WELL_PERIM) * (UNITS - j) / j
        scale = target / charge_per_volt(PW2DN, v_node, WELL_AREA, WELL_PERIM)
        out.append(f"DC{j} VSS D{j} sh_refpg_pw area={WELL_AREA * scale:.4g}")
        out.append(f"DC{j}s VSS D{j} sh_refpg_pw_sw area={WELL_PERIM * scale:.4g}")
    out.append(END)
    return out


def replaced(text):
    head, start, rest = text.partition(START)
    body, end, tail = rest.partition(END)
    if not start or not end:
        sys.exit("refpg_divider: the DIVIDER START and DIVIDER END lines were not both found")
    return head + "\n".join(lines()) + tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", metavar="FILE")
    parser.add_argument("--out", metavar="DIR")
    args = parser.parse_args()
    if args.write:
        with open(args.write) as f:
            text = replaced(f.read())
        with open(args.write, "w") as f:
            f.write(text)
    elif args.out:
        with open("spice/sh_refpg.spice") as f:
            text = replaced(f.read())
        os.makedirs(os.path.join(args.out, "spice"), exist_ok=True)
        with open(os.path.join(args.out, "spice", "sh_refpg.spice"), "w") as f:
            f.write(text)
    else:
        sys.stdout.write("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
