#!/usr/bin/env python3
"""Plot the divide-by-2 sensitivity curves beside the DCO swing, from divider_sensitivity.py runs."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider_sensitivity as sensitivity  # noqa: E402
from nvpll import spice  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def window_swings(path):
    """(frequency in GHz, swing in V) at both fine ends of every band that meets the window."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no DCO table {path}")
    points = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("meets_window") == "1":
                points.append((float(row["f_fine0_ghz"]), float(row["swing_diff_pp_v"])))
                points.append((float(row["f_fine255_ghz"]), float(row["swing_fine255_v"])))
    if not points:
        raise spice.SpiceError(f"{path}: no band meets 3.90-4.10 GHz")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs=3, action="append", required=True,
                        metavar=("NAME", "SENSITIVITY_CSV", "DCO_CSV"),
                        help="a corner's name, its sensitivity.csv and its dco_bands.csv")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "divider_sensitivity.png"))
    args = parser.parse_args()

    try:
        figure, axes = plt.subplots(figsize=(9.5, 4.5))
        for name, curve_path, dco_path in args.corner:
            colour = COLOURS.get(name, "black")
            curve = sensitivity.read_curve(curve_path)
            frequencies = [point[0] for point in curve]
            axes.plot(frequencies, [point[1] for point in curve], "o-", color=colour,
                      label=f"{name}, least input that divides")
            axes.plot(frequencies, [sensitivity.MARGIN * point[1] for point in curve], "--", color=colour,
                      label=f"{name}, twice that")
            swings = window_swings(dco_path)
            axes.plot([point[0] for point in swings], [point[1] for point in swings], "x", color=colour,
                      label=f"{name}, DCO swing in the 3.90-4.10 GHz bands")
    except (spice.SpiceError, OSError, KeyError, ValueError) as exc:
        sys.exit(f"plot_divider_sensitivity: {exc}")

    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("differential input, peak-to-peak (V)")
    axes.set_title("CML divide-by-2 sensitivity and DCO swing, schematic (make divider-sensitivity)", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_divider_sensitivity: wrote {args.out}")


if __name__ == "__main__":
    main()
