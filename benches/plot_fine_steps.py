#!/usr/bin/env python3
"""Plot the DCO's frequency after a fine step from the tables written by dco_bench.py."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    """Cycles of each step in one fine_steps.csv: (before, after) -> (times, offsets)."""
    if not path.is_file():
        sys.exit(f"plot_fine_steps: no table {path}")
    steps = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                key = (int(row["before"]), int(row["after"]))
                time, offset = float(row["cycle_end_after_edge_ns"]), float(row["offset_khz"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"plot_fine_steps: {path}:{number}: not a row of fine_steps.csv")
            steps.setdefault(key, ([], []))
            steps[key][0].append(time)
            steps[key][1].append(offset)
    if not steps:
        sys.exit(f"plot_fine_steps: {path} holds no cycles")
    return steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", metavar="CORNER=CSV",
                        help="fine_steps.csv of a dco_bench.py run, named by its corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "dco_fine_steps.png"))
    args = parser.parse_args()

    runs = []
    for item in args.tables:
        corner, sign, path = item.partition("=")
        if not sign or not corner:
            sys.exit(f"plot_fine_steps: give CORNER=CSV, not {item!r}")
        runs.append((corner, read(Path(path))))

    keys = sorted({key for _, steps in runs for key in steps})
    figure, axes = plt.subplots(len(keys), 1, figsize=(6.0, 2.4 * len(keys)), sharex=True, squeeze=False)
    for axis, key in zip(axes[:, 0], keys):
        for corner, steps in runs:
            if key in steps:
                axis.plot(*steps[key], ".-", markersize=2, linewidth=0.8, label=corner)
        axis.axvline(0, color="0.5", linewidth=0.5)
        axis.set_ylim(-600, 800)
        axis.set_ylabel("offset (kHz)")
        axis.set_title(f"fine {key[0]} to {key[1]}, against a run held at {key[1]}, schematic", fontsize=9)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=8, loc="upper right")
    axes[-1, 0].set_xlabel("end of cycle after the code edge (ns)")

    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
