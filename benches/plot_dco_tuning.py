#!/usr/bin/env python3
"""Plot the DCO tuning curves from the table written by dco_bench.py."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def number(text):
    return float(text) if text else float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="dco_bands.csv from a run of dco_bench.py (best with --full)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "dco_tuning.png"))
    parser.add_argument("--title", default="DCO tuning, tt, transistors")
    args = parser.parse_args()

    path = Path(args.table)
    if not path.is_file():
        sys.exit(f"plot_dco_tuning: no table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 64:
        sys.exit(f"plot_dco_tuning: {path} holds {len(rows)} bands, expected 64")

    band = [int(row["band"]) for row in rows]
    low = [number(row["f_fine0_ghz"]) for row in rows]
    high = [number(row["f_fine255_ghz"]) for row in rows]
    span = [number(row["fine_span_mhz"]) for row in rows]
    step = [number(row["step_to_next_mhz"]) for row in rows]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # tuning curves
    upper.axhspan(3.90, 4.10, color="0.9", label="3.90-4.10 GHz")
    upper.plot(band, low, ".-", markersize=3, linewidth=0.8, label="fine code 0")
    upper.plot(band, high, ".-", markersize=3, linewidth=0.8, label="fine code 255")
    upper.set_ylabel("frequency (GHz)")
    upper.set_title(args.title, fontsize=10)
    upper.grid(linewidth=0.3)
    upper.legend(fontsize=8, loc="upper left")

    # steps against the fine range
    lower.plot(band, step, ".-", markersize=3, linewidth=0.8, label="band step")
    lower.plot(band, span, ".-", markersize=3, linewidth=0.8, label="fine range")
    lower.set_xlabel("band code")
    lower.set_ylabel("MHz")
    lower.set_ylim(bottom=0)
    lower.grid(linewidth=0.3)
    lower.legend(fontsize=8, loc="upper left")

    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
