"""Prints the CPU time each bench reported at each corner of a sign-off run."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def main(argv):
    if len(argv) != 2 or not argv[1].endswith(".toml"):
        print("usage: cpu_report.py signoff/NAME.toml", file=sys.stderr)
        return 2
    name = Path(argv[1]).stem
    spec = ROOT / "build" / "signoff" / name / "spec"
    if not spec.is_dir():
        print(f"cpu_report: no sign-off run folder {spec}", file=sys.stderr)
        return 1
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        print(f"cpu_report: no bench log under {spec}", file=sys.stderr)
        return 1
    print(f"CPU time of each bench run ({name}):")
    totals, unreported = {}, set()
    for log in logs:
        bench, where = log.parent.parent.name, log.parent.name
        found = FIGURE.findall(log.read_text(errors="replace"))
        value = f"{float(found[-1]):8.1f} s" if found else "not reported (the run stopped early)"
        print(f"  {bench:8s} {where:12s} {value}")
        totals[bench] = totals.get(bench, 0.0) + (float(found[-1]) if found else 0.0)
        if not found:
            unreported.add(bench)
    print("CPU minutes by bench: " + ", ".join(
        f"{bench} {seconds / 60:.1f}" + (" and more, a run reported none" if bench in unreported else "")
        for bench, seconds in totals.items()) + f"; in all {sum(totals.values()) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
