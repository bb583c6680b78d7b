#!/usr/bin/env python3
"""Datasheet plots from the model's recorded power sweep."""
import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LOAD_POWERS_DBM = (-14, -10, -6, -2)


def read_sweep(path):
    """(corner, p_in_dbm, r_load_ohm, vres_v, pce_pct) rows of a power sweep. Every corner must hold
    the same loads, each at the same powers, and those must include LOAD_POWERS_DBM."""
    if not path.is_file():
        sys.exit(f"plots: {path} is missing: make sweep-power writes it")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    needed = {"corner", "p_in_dbm", "r_load_ohm", "vres_v", "pce_pct"}
    if not rows or not needed <= set(rows[0]):
        sys.exit(f"plots: {path} has no rows with the columns {sorted(needed)}")
    table = []
    for number, row in enumerate(rows, start=1):
        try:
            table.append((row["corner"], float(row["p_in_dbm"]), float(row["r_load_ohm"]),
                          float(row["vres_v"]), float(row["pce_pct"])))
        except (TypeError, ValueError):
            sys.exit(f"plots: {path}, data row {number} does not parse: {row}")

    grid = {}
    for corner, power, load, *_ in table:
        if corner not in CORNERS:
            sys.exit(f"plots: {path} has a row of corner {corner!r}, not one of {', '.join(CORNERS)}")
        powers = grid.setdefault(corner, {}).setdefault(load, [])
        if power in powers:
            sys.exit(f"plots: {path} has two rows at {corner}, {power:g} dBm, {load:g} ohm")
        powers.append(power)
    missing = [corner for corner in CORNERS if corner not in grid]
    if missing:
        sys.exit(f"plots: {path} has no rows at {', '.join(missing)}")
    first = grid[CORNERS[0]]
    full = sorted(next(iter(first.values())))
    for corner in CORNERS:
        if sorted(grid[corner]) != sorted(first):
            sys.exit(f"plots: {path} has loads {sorted(grid[corner])} at {corner} against {sorted(first)} at {CORNERS[0]}")
        for load, powers in grid[corner].items():
            if sorted(powers) != full:
                sys.exit(f"plots: {path} has {len(powers)} powers at {corner}, {load:g} ohm, against {len(full)}")
    if len(full) < 2 or not set(LOAD_POWERS_DBM) <= set(full):
        sys.exit(f"plots: {path} lacks the powers {', '.join(map(str, LOAD_POWERS_DBM))} dBm or has fewer than two")
    return table


def pyplot():
    """matplotlib's pyplot without a display, imported only to draw."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def load_label(ohms):
    return f"{ohms / 1e6:g} Mohm" if ohms >= 1e6 else f"{ohms / 1e3:g} kohm"


def against_power(table, column, ylabel, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    loads = sorted({row[2] for row in table})
    colours = plt.cm.viridis([index / max(len(loads) - 1, 1) for index in range(len(loads))])
    for load, colour in zip(loads, colours):
        for corner in CORNERS:
            points = sorted((row[1], row[column]) for row in table if row[0] == corner and row[2] == load)
            if points:
                axes.plot(*zip(*points), STYLES[corner], color=colour,
                          label=f"{load_label(load)}" if corner == "tt" else None)
    axes.set_xlabel("Power delivered into the match (dBm)")
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(title="tt solid, ss_cold dashed, ff_hot dotted", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def against_load(table, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    colours = plt.cm.plasma([index / len(LOAD_POWERS_DBM) for index in range(len(LOAD_POWERS_DBM))])
    for power, colour in zip(LOAD_POWERS_DBM, colours):
        for corner in CORNERS:
            points = sorted((row[2], row[3]) for row in table if row[0] == corner and row[1] == power)
            if points:
                axes.plot(*zip(*points), STYLES[corner], marker="o", markersize=3, color=colour,
                          label=f"{power} dBm" if corner == "tt" else None)
    axes.set_xscale("log")
    axes.set_xlabel("Load at VRES (ohm)")
    axes.set_ylabel("VRES (V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="tt solid, ss_cold dashed, ff_hot dotted", fontsize=7, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", default="docs/sweep_power.csv", type=Path)
    parser.add_argument("--out-dir", default="docs", type=Path)
    args = parser.parse_args()

    table = read_sweep(args.sweep)
    args.out_dir.mkdir(parents=True, exist_ok=True)
    against_power(table, 4, "PCE (%)", args.out_dir / "pce_vs_power.png")
    against_power(table, 3, "VRES (V)", args.out_dir / "vres_vs_power.png")
    against_load(table, args.out_dir / "vres_vs_load.png")
    print(f"plots: wrote pce_vs_power.png, vres_vs_power.png and vres_vs_load.png in {args.out_dir}")


if __name__ == "__main__":
    main()
