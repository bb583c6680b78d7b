#!/usr/bin/env python3
"""Types out the power-good divider of sh_refpg (units, speed-up capacitors, well junctions and
their compensation); its output is pasted into spice/sh_refpg.spice between the DIVIDER markers."""
import math
import sys

UNITS = 17                 # equal units; taps at k/UNITS of VRES
WELL_AREA = 65.0           # um2, one unit's isolated p-well (four 7 um fingers at L = 0.15, 1.5 um margin)
WELL_PERIM = 33.0          # um
CJ_AREA = (0.382, 0.344)   # fF/um2 and grading of the p-well to deep n-well junction (sh_refpg_pw)
CJ_SIDE = (0.374, 0.25)    # fF/um and grading of its sidewall (sh_refpg_pw_sw)
VJ = 0.6
V_MATCH = 1.0              # VRES at which the dummy junctions balance the wells' charge
UNIT = ("sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58")
SPEEDUP = "sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"


def charge_per_volt(v, scale=1.0):
    """Mean capacitance (fF) of one well's junctions charged from 0 to v volts of reverse bias."""
    total = 0.0
    for per_unit, size in ((CJ_AREA, WELL_AREA), (CJ_SIDE, WELL_PERIM)):
        cj, m = per_unit
        c0 = cj * size * scale
        total += c0 if v < 1e-9 else c0 * VJ / (1 - m) * ((1 + v / VJ) ** (1 - m) - 1) / v
    return total


def node(k):
    return "VSS" if k == 0 else "VRES" if k == UNITS else f"D{k}"


def lines():
    out = []
    for k in range(UNITS, 0, -1):
        for part in "abcd":
            out.append(f"XU{k}{part} {node(k)} {node(k)} {node(k - 1)} {node(k - 1)} {UNIT}")
    out.append("* SPEED-UP CAPACITORS")
    for k in range(UNITS, 0, -1):
        out.append(f"XCU{k} {node(k)} {node(k - 1)} {SPEEDUP}")
    out.append("* ISOLATED P-WELLS TO THE DEEP N-WELL AT VRES")
    for k in range(UNITS, 0, -1):
        out.append(f"DW{k} {node(k - 1)} VRES sh_refpg_pw area={WELL_AREA:g}")
        out.append(f"DW{k}s {node(k - 1)} VRES sh_refpg_pw_sw area={WELL_PERIM:g}")
    out.append("* DUMMY P-WELLS AT VSS IN A DEEP N-WELL ON EACH NODE")
    for j in range(1, UNITS):
        v_node = V_MATCH * j / UNITS
        target = charge_per_volt(V_MATCH - v_node) * (UNITS - j) / j
        scale = target / charge_per_volt(v_node)
        out.append(f"DC{j} VSS D{j} sh_refpg_pw area={WELL_AREA * scale:.4g}")
        out.append(f"DC{j}s VSS D{j} sh_refpg_pw_sw area={WELL_PERIM * scale:.4g}")
    return out


if __name__ == "__main__":
    sys.stdout.write("\n".join(lines()) + "\n")
