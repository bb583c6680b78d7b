#!/usr/bin/env python3
# Draws the sh_mult core with gdstk from the sizes that make size wrote into spice/sh_mult.spice.
import argparse
import json
import os
import re
import sys

import gdstk

GRID = 0.005

# GDS layers (sky130A)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# DEVICE RULES (um)
GATE_SD = 0.29           # source/drain column between gates: licon plus two gate spacings
END_SD = 0.29            # outer source/drain column
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
TAP_WIDTH = 0.41         # tap enclosure of licon 0.12 across the stripe
TAP_GAP = 0.30           # diffusion to tap across the implant boundary
GATE_STRIP_GAP = 0.30    # poly contact strip above the diffusion (licon to diff 0.235)
WELL_ENCLOSURE = 0.25    # n-well around p+ diffusion and n-tap (0.18 needed)
NDIFF_TO_NWELL = 0.40    # 0.34 needed
IMPLANT_ENCLOSURE = 0.13
LVTN_ENCLOSURE = 0.20


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Flat drawing with an x mirror, so that the Q half is the P half reflected."""

    def __init__(self, cell):
        self.cell = cell
        self.mirror = 1

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror < 0:
            x0, x1 = -x1, -x0
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        if self.mirror < 0:
            x = -x
        gl = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=gl[0], texttype=gl[1]))

    def centres(self, low, high, size, pitch):
        """Centres of contacts of one size spread evenly over [low, high], on an exact pitch."""
        count = max(1, int((high - low - size) / pitch) + 1)
        start = snap((low + high) / 2 - (count - 1) * pitch / 2)
        return [round(start + index * pitch, 3) for index in range(count)]

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact_row(self, layer, x0, x1, y, size, pitch):
        for xc in self.centres(x0, x1, size, pitch):
            self.square(layer, xc, snap(y), size)

    def contact_column(self, layer, x, y0, y1, size, pitch):
        for yc in self.centres(y0, y1, size, pitch):
            self.square(layer, snap(x), yc, size)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# NETLIST
def read_netlist(path):
    """Devices and capacitors of sh_mult, by instance name, with their nodes and sizes."""
    devices = {}
    inside = False
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt sh_mult "):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([-\d.eE+]+)", line))
        model = [w for w in words if w.startswith("sky130_fd_pr__")][0]
        nodes = words[1:words.index(model)]
        devices[words[0]] = {"model": model, "nodes": nodes,
                             **{k: float(v) for k, v in params.items()}}
    if not devices:
        sys.exit(f"sh_mult.py: no devices of sh_mult in {path}")
    return devices


# TRANSISTOR
def draw_tap(canvas, tx0, y0, y1, implant, top, implant_span):
    """A body tap column from y0 to y1 with its metal1 up to top; returns its centre."""
    tx1 = tx0 + TAP_WIDTH
    tcx = (tx0 + tx1) / 2
    canvas.rect(TAP, tx0, y0, tx1, y1)
    canvas.rect(implant, implant_span[0], y0 - IMPLANT_ENCLOSURE, implant_span[1],
                y1 + IMPLANT_ENCLOSURE)
    canvas.contact_column(LICON, tcx, y0 + 0.12, y1 - 0.12, CONTACT, CONTACT_PITCH)
    canvas.rect(LI, tcx - 0.085, y0, tcx + 0.085, y1)
    canvas.contact_column(MCON, tcx, y0 + 0.12, y1 - 0.12, CONTACT, MCON_PITCH)
    canvas.rect(MET1, tcx - 0.115, y0, tcx + 0.115, top)
    return tcx


def drawn_fingers(device):
    """Fingers as drawn: a wide device is folded to half as many fingers of twice the width, to
    keep the core within its 250 um square. LVS merges the fingers, so only the total width counts."""
    nf = int(device.get("nf", 1))
    while nf > 24 and nf % 2 == 0:
        nf //= 2
    return nf


def draw_mos(canvas, device, x0, y0, nmos):
    """One multi-finger transistor with its body tap, lower left of the diffusion at (x0, y0).

    Returns the x of its gate, source and drain risers, the top of the drawing and the extent
    of its diffusion and tap (for the well).
    """
    nf = drawn_fingers(device)
    length = device["l"]
    finger = snap(device["w"] / nf)
    diff_len = 2 * END_SD + nf * length + (nf - 1) * GATE_SD
    x1 = x0 + diff_len
    y1 = y0 + finger
    canvas.rect(DIFF, x0, y0, x1, y1)
    implant, tap_implant = (NSDM, PSDM) if nmos else (PSDM, NSDM)
    left_tap = has_left_tap(device)
    left = x0 - TAP_GAP - TAP_WIDTH if left_tap else x0
    canvas.rect(implant, x0 - (TAP_GAP / 2 if left_tap else IMPLANT_ENCLOSURE),
                y0 - IMPLANT_ENCLOSURE, x1 + TAP_GAP / 2, y1 + IMPLANT_ENCLOSURE)

    # gates and their contact strip
    strip_y0 = y1 + GATE_STRIP_GAP
    strip_y1 = strip_y0 + CONTACT + 0.2
    for index in range(nf):
        gx = x0 + END_SD + index * (length + GATE_SD)
        canvas.rect(POLY, gx, y0 - 0.13, gx + length, strip_y1)
    gate_x0 = left - 0.9
    canvas.rect(POLY, gate_x0, strip_y0, x1 - END_SD, strip_y1)
    canvas.rect(NPC, gate_x0 - 0.1, strip_y0 - 0.1, x1 - END_SD + 0.1, strip_y1 + 0.1)
    ymid = (strip_y0 + strip_y1) / 2
    canvas.contact_row(LICON, gate_x0 + 0.1, x1 - END_SD - 0.1, ymid, CONTACT, CONTACT_PITCH)
    canvas.rect(LI, gate_x0 + 0.02, ymid - 0.165, x1 - END_SD - 0.02, ymid + 0.165)
    canvas.contact_row(MCON, gate_x0 + 0.06, gate_x0 + 0.29, ymid, CONTACT, MCON_PITCH)
    gate_riser = gate_x0 + 0.175
    canvas.rect(MET1, gate_riser - 0.16, ymid - 0.145, gate_riser + 0.16, ymid + 0.145)

    # source and drain columns
    columns = []
    for index in range(nf + 1):
        cx = x0 + END_SD / 2 + 0.0 if index == 0 else \
            x0 + END_SD + index * length + (index - 1) * GATE_SD + GATE_SD / 2
        if index == nf:
            cx = x1 - END_SD / 2
        columns.append(cx)
    source_top = strip_y1 + 0.35
    drain_bottom = y0 - 0.55
    for index, cx in enumerate(columns):
        canvas.contact_column(LICON, cx, y0 + 0.1, y1 - 0.1, CONTACT, CONTACT_PITCH)
        canvas.rect(LI, cx - 0.085, y0 + 0.02, cx + 0.085, y1 - 0.02)
        canvas.contact_column(MCON, cx, y0 + 0.1, y1 - 0.1, CONTACT, MCON_PITCH)
        if index % 2 == 0:
            canvas.rect(MET1, cx - 0.115, y0 + 0.0, cx + 0.115, source_top + 0.3)
        else:
            canvas.rect(MET1, cx - 0.115, drain_bottom, cx + 0.115, y1 - 0.0)

    # body taps, tied to the source
    tx0 = x1 + TAP_GAP
    tx1 = tx0 + TAP_WIDTH
    tcx = draw_tap(canvas, tx0, y0, y1, tap_implant, source_top + 0.3,
                   (x1 + TAP_GAP / 2, tx1 + IMPLANT_ENCLOSURE))
    bus_x0 = columns[0] - 0.115
    if left_tap:
        lcx = draw_tap(canvas, left, y0, y1, tap_implant, source_top + 0.3,
                       (left - IMPLANT_ENCLOSURE, x0 - TAP_GAP / 2))
        bus_x0 = lcx - 0.115

    # source bus on top, drain bus below, drain riser beside the tap
    canvas.rect(MET1, bus_x0, source_top, tcx + 0.115, source_top + 0.3)
    drain_cols = columns[1::2]
    drain_riser = tx1 + 0.5
    canvas.rect(MET1, drain_cols[0] - 0.115, drain_bottom, drain_riser + 0.16, drain_bottom + 0.3)
    if nmos:
        canvas.rect(LVTN, x0 - LVTN_ENCLOSURE, y0 - 0.13 - LVTN_ENCLOSURE,
                    x1 + LVTN_ENCLOSURE - 0.05, y1 + 0.13 + LVTN_ENCLOSURE)
    source_riser = (columns[0] + columns[-1]) / 2
    return {
        "gate": gate_riser, "source": source_riser, "drain": drain_riser,
        "top": source_top + 0.3, "source_y": source_top, "gate_y": ymid,
        "drain_y": drain_bottom, "x0": gate_x0 - 0.2, "x1": drain_riser + 0.2,
        "dx0": left, "dx1": tx1, "dy0": y0, "dy1": y1,
    }


def diffusion_length(device):
    nf = drawn_fingers(device)
    return 2 * END_SD + nf * device["l"] + (nf - 1) * GATE_SD


def has_left_tap(device):
    """A second body tap on the gate side where the diffusion is long (p-diff within 15 um of a
    tap, LU.3)."""
    return diffusion_length(device) > 10.0


def left_extent(device):
    """From the diffusion's left edge to the leftmost drawn shape (gate pad, left tap)."""
    return 1.1 + (TAP_GAP + TAP_WIDTH if has_left_tap(device) else 0.0)


def device_width(device):
    return diffusion_length(device) + TAP_GAP + TAP_WIDTH


# NET NAMES OF THE TWO HALVES
MIRROR_NETS = {"X": "Y", "Y": "X", "P": "Q", "Q": "P", "RFP": "RFN", "RFN": "RFP"}


def mirrored(net):
    if net in MIRROR_NETS:
        return MIRROR_NETS[net]
    if net[0] in "XYPQ" and net[1:].isdigit():
        return MIRROR_NETS[net[0]] + net[1:]
    return net


class Wells:
    """Well outlines, kept for the junction record (area and perimeter of each)."""

    def __init__(self):
        self.record = []

    def add(self, kind, net, x0, y0, x1, y1, holes=()):
        """A rectangle from (x0, y0) to (x1, y1) less the holes inside it; the perimeter is the
        outline's alone, because a hole's edge is the junction of the well drawn in it."""
        if not (x1 > x0 and y1 > y0):
            raise ValueError(f"{kind} {net}: corners ({x0}, {y0}) and ({x1}, {y1}) are not lower left and upper right")
        for hx0, hy0, hx1, hy1 in holes:
            if not (x0 <= hx0 < hx1 <= x1 and y0 <= hy0 < hy1 <= y1):
                raise ValueError(f"{kind} {net}: hole ({hx0}, {hy0}, {hx1}, {hy1}) is not inside the well")
        area = (x1 - x0) * (y1 - y0) - sum((hx1 - hx0) * (hy1 - hy0) for hx0, hy0, hx1, hy1 in holes)
        perimeter = 2 * (x1 - x0 + y1 - y0)
        self.record.append({"kind": kind, "net": net, "area_um2": round(area, 3),
                            "perimeter_um": round(perimeter, 3)})


# CORE
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
ISLAND_GAP = 1.0          # n-well stripe between p-well islands (0.84 needed)
HOLE_MARGIN = 0.40        # p-well island around its NMOS diffusion
DNW_INSIDE = 1.10         # n-well ring inside the deep n-well edge (1.03 needed)
DNW_OUTSIDE = 0.45        # and outside it (0.4 needed)
DNW_TO_NWELL = 4.6        # deep n-well to an unrelated n-well (4.5 needed)
NWELL_GAP = 1.4           # n-well to n-well (1.27 needed)
PLATE_GAP = 2.0           # between the two RF bottom plates (1.2 needed)
PLATE_MARGIN = 0.6        # metal3 plate around its MIM top plates (0.14 needed)
CAP_GAP = 1.5             # MIM to MIM on one plate (0.84 needed)
LINE_WIDTH = 1.0          # metal4 lines from the MIM top plates
LINE_PITCH = 2.0


def draw(netlist_path, gds_path, record_path):
    devices = read_netlist(netlist_path)
    library = gdstk.Library("sh_mult", unit=1e-6, precision=5e-9)
    cell = library.new_cell("sh_mult")
    canvas = Canvas(cell)
    wells = Wells()
    taps = {}                 # net -> list of (x, y, layer) points that must reach its track
    y0 = 0.0

    def connect(net, x, y):
        taps.setdefault(net, []).append((snap(x), snap(y)))

    # deep n-well block: stage-1 pair in one island, stages 2 and 3 in one island each
    n1 = devices["XMn11"]
    half_island = 1.1 + device_width(n1) + 0.7
    holes = []
    pins = []
    for side in (1, -1):
        canvas.mirror = side
        net = (lambda n: n) if side > 0 else mirrored
        x = 1.3
        pin = draw_mos(canvas, n1, x, y0, nmos=True)
        pins.append((side, "XMn11", pin, net))
        hole_x1 = pin["dx1"] + HOLE_MARGIN
        hole = [hole_x1]
        for name in ("XMn12", "XMn13"):
            start = hole_x1 + ISLAND_GAP
            x = start + HOLE_MARGIN + left_extent(devices[name])
            pin = draw_mos(canvas, devices[name], x, y0, nmos=True)
            pins.append((side, name, pin, net))
            hole_x1 = pin["dx1"] + HOLE_MARGIN
            hole.append((start, hole_x1))
        holes.append(hole)
    tallest_n = max(devices[n]["w"] / drawn_fingers(devices[n]) for n in ("XMn11", "XMn12", "XMn13"))
    hole_y0 = y0 - 0.55 - HOLE_MARGIN
    hole_y1 = y0 + tallest_n + 1.4
    canvas.mirror = 1
    dnw_x1 = holes[0][-1][1] + DNW_INSIDE
    dnw_y0 = hole_y0 - DNW_INSIDE
    dnw_y1 = hole_y1 + DNW_INSIDE + 1.0     # room for the ring's n-tap
    canvas.rect(DNWELL, -dnw_x1, dnw_y0, dnw_x1, dnw_y1)
    hole_rects = [(-holes[0][0], hole_y0, holes[0][0], hole_y1)]
    for side in (1, -1):
        for start, stop in holes[0][1:]:
            hole_rects.append((side * start, hole_y0, side * stop, hole_y1) if side > 0
                              else (-stop, hole_y0, -start, hole_y1))
    ring = gdstk.rectangle((-dnw_x1 - DNW_OUTSIDE, dnw_y0 - DNW_OUTSIDE),
                           (dnw_x1 + DNW_OUTSIDE, dnw_y1 + DNW_OUTSIDE))
    cut = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in hole_rects]
    for polygon in gdstk.boolean(ring, cut, "not", layer=NWELL[0], datatype=NWELL[1]):
        cell.add(polygon)
    wells.add("dnwell", "VRES", -dnw_x1, dnw_y0, dnw_x1, dnw_y1)
    wells.add("nwell_ring", "VRES", -dnw_x1 - DNW_OUTSIDE, dnw_y0 - DNW_OUTSIDE,
              dnw_x1 + DNW_OUTSIDE, dnw_y1 + DNW_OUTSIDE, holes=hole_rects)
    island_nets = ["VSS", "P1", "P2", "Q1", "Q2"]
    for net, (a, b, c, d) in zip(island_nets, hole_rects):
        wells.add("pwell", net, a, b, c, d)

    # ring n-tap, tied to VRES
    tap_y0 = hole_y1 + 0.5
    canvas.rect(TAP, -dnw_x1, tap_y0, dnw_x1, tap_y0 + TAP_WIDTH)
    canvas.rect(NSDM, -dnw_x1 - 0.13, tap_y0 - 0.13, dnw_x1 + 0.13, tap_y0 + TAP_WIDTH + 0.13)
    ring_mid = tap_y0 + TAP_WIDTH / 2
    for end in (-1, 1):
        # beyond the last drain riser of the island row
        xc = end * (dnw_x1 - 0.35)
        canvas.contact_row(LICON, xc - 0.25, xc + 0.25, ring_mid, CONTACT, CONTACT_PITCH)
        canvas.rect(LI, xc - 0.33, ring_mid - 0.165, xc + 0.33, ring_mid + 0.165)
        canvas.contact_row(MCON, xc - 0.2, xc + 0.2, ring_mid, CONTACT, MCON_PITCH)
        canvas.rect(MET1, xc - 0.2, ring_mid - 0.145, xc + 0.2, ring_mid + 0.145)
        connect("VRES", xc, ring_mid)

    # PMOS, each in its own n-well (body tied to source)
    x = dnw_x1 + DNW_OUTSIDE + DNW_TO_NWELL
    pmos_top = 0.0
    for side in (1, -1):
        canvas.mirror = side
        net = (lambda n: n) if side > 0 else mirrored
        x = dnw_x1 + DNW_OUTSIDE + DNW_TO_NWELL
        for name in ("XMp11", "XMp12", "XMp13"):
            device = devices[name]
            pin = draw_mos(canvas, device, x + WELL_ENCLOSURE + left_extent(device), y0, nmos=False)
            pins.append((side, name, pin, net))
            wx0 = pin["dx0"] - WELL_ENCLOSURE
            wx1 = pin["dx1"] + WELL_ENCLOSURE
            wy0 = pin["dy0"] - WELL_ENCLOSURE
            wy1 = pin["dy1"] + WELL_ENCLOSURE
            canvas.rect(NWELL, wx0, wy0, wx1, wy1)
            wells.add("nwell", net(device["nodes"][2]), wx0, wy0, wx1, wy1)
            x = wx1 + NWELL_GAP + 0.6
            pmos_top = max(pmos_top, pin["top"])
    outer_x = x

    # substrate taps at both ends, tied to VSS
    for side in (1, -1):
        canvas.mirror = side
        sx0 = outer_x
        canvas.rect(TAP, sx0, y0, sx0 + TAP_WIDTH, y0 + 2.0)
        canvas.rect(PSDM, sx0 - 0.13, y0 - 0.13, sx0 + TAP_WIDTH + 0.13, y0 + 2.13)
        scx = sx0 + TAP_WIDTH / 2
        canvas.contact_column(LICON, scx, y0 + 0.12, y0 + 1.88, CONTACT, CONTACT_PITCH)
        canvas.rect(LI, scx - 0.085, y0, scx + 0.085, y0 + 2.0)
        canvas.contact_column(MCON, scx, y0 + 0.12, y0 + 1.88, CONTACT, MCON_PITCH)
        canvas.rect(MET1, scx - 0.115, y0, scx + 0.115, y0 + 2.0)
        connect("VSS", side * scx, y0 + 1.0)
    canvas.mirror = 1

    # terminals of every transistor
    for side, name, pin, net in pins:
        nodes = devices[name]["nodes"]
        drain, gate, source = (net(n) for n in nodes[:3])
        connect(drain, side * pin["drain"], pin["drain_y"] + 0.15)
        connect(gate, side * pin["gate"], pin["gate_y"])
        connect(source, side * pin["source"], pin["source_y"] + 0.15)

    # TRACKS (metal2), risers (metal1) from each terminal
    order = ["VSS", "VRES", "X1", "Y1", "X2", "Y2", "X3", "Y3", "P1", "Q1", "P2", "Q2"]
    track_y = {}
    base = max(pmos_top, dnw_y1 + DNW_OUTSIDE) + 1.5
    for index, net in enumerate(order):
        track_y[net] = base + index * TRACK_PITCH
    for net, points in taps.items():
        for x, y in points:
            canvas.rect(MET1, x - 0.115, y, x + 0.115, track_y[net] + 0.16)
            canvas.via1(x, track_y[net])

    # CAPACITORS: one metal3 bottom plate per RF line, MIM top plates on metal4
    caps = {name: d for name, d in devices.items() if "cap_mim" in d["model"]}
    cap_base = track_y[order[-1]] + 3.0
    line_points = {}
    plate_x0 = PLATE_GAP / 2
    for side in (1, -1):
        canvas.mirror = side
        net = (lambda n: n) if side > 0 else mirrored
        names = [n for n, d in caps.items() if "RFP" in d["nodes"]]
        small = sorted(n for n in names if caps[n]["w"] < 20)
        large = sorted(n for n in names if caps[n]["w"] >= 20)
        width = max(caps[n]["w"] for n in large)
        cx0 = plate_x0 + PLATE_MARGIN
        y = cap_base + PLATE_MARGIN
        # stacked from the tracks up, storage halves first (the shortest lines)
        placed = []
        for name in small + large:
            x = cx0 + width - caps[name]["w"]          # outer edge, next to the lines
            placed.append((name, x, y))
            y += caps[name]["l"] + CAP_GAP
        plate_y1 = y - CAP_GAP + PLATE_MARGIN
        plate_x1 = cx0 + width + PLATE_MARGIN
        canvas.rect(MET3, plate_x0, cap_base, plate_x1, plate_y1)
        canvas.label(MET3, net("RFP"), (plate_x0 + plate_x1) / 2, (cap_base + plate_y1) / 2)
        for index, (name, x, y) in enumerate(placed):
            w, l = caps[name]["w"], caps[name]["l"]
            top = net([n for n in caps[name]["nodes"] if n not in ("RFP", "RFN")][0])
            canvas.rect(CAPM, x, y, x + w, y + l)
            canvas.rect(MET4, x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
            for column in range(2):
                vx = x + w - 0.45 - column * 0.4
                canvas.contact_column(VIA3, vx, y + 0.35, y + l - 0.35, 0.2, 0.4)
            line_x = plate_x1 + 1.5 + index * LINE_PITCH
            stub_y = y + l / 2
            canvas.rect(MET4, x + w - 1.2, stub_y - LINE_WIDTH / 2, line_x + LINE_WIDTH / 2,
                        stub_y + LINE_WIDTH / 2)
            canvas.rect(MET4, line_x - LINE_WIDTH / 2, track_y[top] - 0.3, line_x + LINE_WIDTH / 2,
                        stub_y + LINE_WIDTH / 2)
            canvas.via3(line_x, track_y[top])
            canvas.via2(line_x, track_y[top])
            taps.setdefault(top, []).append((snap(side * line_x), track_y[top]))
    canvas.mirror = 1

    for net, points in taps.items():
        xs = [x for x, _ in points]
        y = track_y[net]
        cell.add(gdstk.rectangle((snap(min(xs) - 0.25), snap(y - TRACK_WIDTH / 2)),
                                 (snap(max(xs) + 0.25), snap(y + TRACK_WIDTH / 2)),
                                 layer=MET2[0], datatype=MET2[1]))
    for net in ("VRES", "VSS"):
        xs = [x for x, _ in taps[net]]
        canvas.label(MET2, net, min(xs), track_y[net])

    os.makedirs(os.path.dirname(gds_path), exist_ok=True)
    library.write_gds(gds_path)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    with open(record_path, "w") as handle:
        json.dump({"width_um": round(bx1 - bx0, 3), "height_um": round(by1 - by0, 3),
                   "wells": wells.record}, handle, indent=1)
    print(f"sh_mult.py: {gds_path}, {bx1 - bx0:.1f} x {by1 - by0:.1f} um")


# SCHEMATIC COPY FOR THE TWIN BENCH
def well_diodes(record):
    """The junction of every drawn well as level-1 diodes, bottom by area and sidewall by
    perimeter: p-well islands to the deep n-well (VRES), PMOS n-wells and the deep n-well to the
    substrate (VSS)."""
    lines = []
    for index, well in enumerate(record["wells"]):
        net, area, perimeter = well["net"], well["area_um2"], well["perimeter_um"]
        if well["kind"] == "pwell":
            pair, model = (net, "VRES"), "sh_pw2dn"
        elif well["kind"] == "nwell":
            pair, model = ("VSS", net), "sh_nw2sub"
        elif well["kind"] == "dnwell":
            pair, model = ("VSS", "VRES"), "sh_nw2sub"
            perimeter = next(w["perimeter_um"] for w in record["wells"] if w["kind"] == "nwell_ring")
        else:
            continue
        name = f"D{well['kind']}{index}_{net}"
        lines.append(f"{name} {pair[0]} {pair[1]} {model} area={area:g}   $ drawn area, um2")
        lines.append(f"{name}_sw {pair[0]} {pair[1]} {model}_sw area={perimeter:g}   $ drawn perimeter, um")
    return lines


def write_copy(netlist_path, record, copy_path):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
    from size import WELL_MODELS
    body = []
    inside = False
    for line in open(netlist_path):
        line = line.rstrip("\n")
        if line.lower().startswith(".subckt sh_mult "):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if inside and not line.startswith("*"):
            body.append(line)
    text = [
        "* Generated by layout/sh_mult.py (make gds) from spice/sh_mult.spice and the drawn wells: do not edit.",
        "* sh_mult_sch: the split multiplier as a schematic for the twin bench, which stays on schematics",
        "* once sh_mult is drawn. Its devices are sh_mult's; each drawn well's junction is here once, at",
        "* drawn area, as in the extracted core (where Magic gives it as area capacitance).",
        ".subckt sh_mult_sch RFP RFN VRES VSS",
        *WELL_MODELS,
        *body,
        *well_diodes(record),
        ".ends sh_mult_sch",
    ]
    with open(copy_path, "w") as handle:
        handle.write("\n".join(text) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draws the sh_mult core")
    parser.add_argument("netlist", nargs="?", default="spice/sh_mult.spice")
    parser.add_argument("--copy", help="folder that receives sh_mult_sch.spice, the twin bench's schematic copy")
    options = parser.parse_args()
    draw(options.netlist, "build/gds/sh_mult.gds", "build/gds/sh_mult.wells.json")
    if options.copy:
        os.makedirs(options.copy, exist_ok=True)
        write_copy(options.netlist, json.load(open("build/gds/sh_mult.wells.json")),
                   os.path.join(options.copy, "sh_mult_sch.spice"))
