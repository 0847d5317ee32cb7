#!/usr/bin/env python3
"""Lock transient plot from a closed-loop run's loop_log.json (writes doc/img/lock_tt.png)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default=str(ROOT / "build" / "runs" / "loop" / "tt" / "loop_log.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "lock_tt.png"))
    args = parser.parse_args(argv)
    path = Path(args.log)
    if not path.is_file():
        print(f"plot_lock: no run log {path}; run the loop bench first", file=sys.stderr)
        return 1
    try:
        log = json.loads(path.read_text())
        cycles, errors = zip(*log["errors_ps"])
        step = log["step_index"]
    except (ValueError, KeyError, TypeError) as exc:
        print(f"plot_lock: {path} is not a loop run log ({exc})", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(cycles, errors, marker="o", markersize=3, linewidth=1)
    axis.axhspan(-20, 20, color="0.9", zorder=0, label="lock window, +-20 ps")
    axis.axvline(step, color="0.5", linestyle="--", linewidth=1, label="20 ps reference step")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error (ps)")
    if log.get("tdc") == "behavioural":
        title = "Closed loop at tt: DCO, dividers, bias on transistors, behavioural TDC (schematic)"
    else:
        title = "Closed loop at tt, every analog block on transistors (schematic)"
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
