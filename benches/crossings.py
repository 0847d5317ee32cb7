#!/usr/bin/env python3
"""Each analog block's shortest bench at the corners between the signed-off ones."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_rings  # noqa: E402
from nvpll import spice  # noqa: E402

CONFIG = ROOT / "signoff" / "pll.toml"
LIMITS = ROOT / "signoff" / "pll.limits.toml"

# The two device crossings keep typical passives and coil, because the passives' own spread is taken
# by the last two, which are the fast and slow corners with only the passive corner swapped.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40,
                "params": {"coil_l_factor": 1.0, "coil_r_factor": 1.0}},
    "ff_hot": {"process": "ff", "vdd": 1.14, "temp": 125,
               "params": {"coil_l_factor": 1.0, "coil_r_factor": 1.0}},
    "ff_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
               "params": {"coil_l_factor": 1.03, "coil_r_factor": 1.1}},
    "ss_bcs": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
               "params": {"coil_l_factor": 0.97, "coil_r_factor": 0.9}},
}

TANK_HZ = 4.0e9
DIVIDE = 32
SWALLOW_CYCLES = 2

# Working conditions that no row of the specification gives
DIVIDE_TOLERANCE_NS = 0.125
DUTY_PCT = (45.0, 55.0)
FREQUENCY_TOLERANCE = 0.01
BIAS_UA = (25.0, 75.0)
LV_LIMIT_V = 1.65
DCO_SWING_V = 0.6
TS_WINDOW_PS = (180.0, 330.0)

# The divider bench takes at most 2.0 V pp, so a larger DCO swing drives it at 2.0 V, as the loop
# bench does. The drive is printed beside the results. The tank's common mode is held to the bench's
# 0.2 to 1.1 V, which matters little because the divide-by-2 is AC-coupled.
DRIVE_MAX_V = 2.0


class CrossingError(RuntimeError):
    pass


def spec_limits(name, path=LIMITS):
    """(min, max) of one [[spec]] row of the locked limits, None where the row sets no bound."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for row in table.get("spec", []):
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise CrossingError(f"no row {name} in {path}")


def checks():
    """(block, bench, figure, low, high, condition) for every judged figure."""
    rows = []
    for row, figure in (("band_low", "f_lowest_ghz"), ("band_high", "f_highest_ghz"),
                        ("band_overlap", "band_overlap_mhz"), ("band_top", "f_top_ghz")):
        low, high = spec_limits(row)
        rows.append(("dco", "dco", figure, low, high, f"row {row}"))
    rows.append(("dco", "dco", "device_v_max", None, LV_LIMIT_V, "kit's lv limit"))
    rows.append(("dco", "dco", "swing_min_v", DCO_SWING_V, None, "least swing the divider takes"))

    period = DIVIDE / TANK_HZ * 1e9
    swallowed = (DIVIDE + SWALLOW_CYCLES) / TANK_HZ * 1e9
    rows += [
        ("div2_cml, div16_tspc", "divider", "drive_vpp_v", DCO_SWING_V, DRIVE_MAX_V,
         "tank drive, the DCO's least swing"),
        ("div2_cml, div16_tspc", "divider", "div_period_ns", period - DIVIDE_TOLERANCE_NS,
         period + DIVIDE_TOLERANCE_NS, "divides by 32 at the DCO's swing"),
        ("div2_cml, div16_tspc", "divider", "swallow_period_ns", swallowed - DIVIDE_TOLERANCE_NS,
         swallowed + DIVIDE_TOLERANCE_NS, "a swallow adds one 2 GHz cycle"),
        ("div2_cml, div16_tspc", "divider", "div_period_spread_ps", None, DIVIDE_TOLERANCE_NS * 1e3,
         "no period gains or loses a tank cycle"),
        ("cml2cmos", "divider", "f_out_ghz", TANK_HZ * (1 - FREQUENCY_TOLERANCE) / 1e9,
         TANK_HZ * (1 + FREQUENCY_TOLERANCE) / 1e9, "follows the tank"),
        ("cml2cmos", "divider", "duty_pct", *DUTY_PCT, "output duty cycle"),
        ("bias", "divider", "ibias_dco_ua", *BIAS_UA, "starts, near its 50 uA"),
        ("bias", "divider", "ibias_div_ua", *BIAS_UA, "starts, near its 50 uA"),
    ]

    low, high = spec_limits("fine_step")
    rows += [
        ("tdc_ring", "rings", "t_base_ps", *TS_WINDOW_PS, "period the count search settles on"),
        ("tdc_ring", "rings", "tres_ps", low, high, "pair step around that count, row fine_step"),
    ]
    return rows


# ---------------------------------------------------------------- reading

def parse_figures(text, source="bench output"):
    """Figures a bench printed as `name = value`, one a line. Any other line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        name = name.strip()
        if not sign or not name or not name.replace("_", "").isalnum():
            raise CrossingError(f"{source}:{number}: not a figure: {line.strip()!r}")
        try:
            figure = float(value)
        except ValueError:
            raise CrossingError(f"{source}:{number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(figure):
            raise CrossingError(f"{source}:{number}: {name} is not finite")
        if name in figures:
            raise CrossingError(f"{source}:{number}: {name} is given twice")
        figures[name] = figure
    if not figures:
        raise CrossingError(f"{source}: no figures")
    return figures


def dco_swing(path):
    """Weakest differential swing (V pp) and mean common mode (V) of the bands that meet the
    window, from the DCO bench's band table, at either fine end."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no band table {path}")
    swings, modes = [], []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"band", "meets_window", "swing_diff_pp_v", "swing_fine255_v", "common_mode_v"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise CrossingError(f"{path}: not a DCO band table")
        for number, row in enumerate(reader, 2):
            try:
                if int(row["meets_window"]) != 1:
                    continue
                swings.append(float(row["swing_diff_pp_v"]))
                if row["swing_fine255_v"]:
                    swings.append(float(row["swing_fine255_v"]))
                modes.append(float(row["common_mode_v"]))
            except (TypeError, ValueError):
                raise CrossingError(f"{path}:{number}: a field is missing or not a number") from None
    if not swings:
        raise CrossingError(f"{path}: no band meets the window")
    if not all(math.isfinite(value) and value > 0 for value in swings + modes):
        raise CrossingError(f"{path}: a swing or common mode is not a positive number")
    return min(swings), sum(modes) / len(modes)


# ---------------------------------------------------------------- judging

def judge(figures, table, failures=None):
    """One result row for each check: figure value and verdict, or why there is none.

    figures maps a bench name to its figures; failures maps a bench name to why it gave none."""
    failures = failures or {}
    results = []
    for block, bench, figure, low, high, condition in table:
        row = {"block": block, "bench": bench, "figure": figure, "condition": condition,
               "limit": limit_text(low, high), "value": None, "passed": False, "note": ""}
        if bench in failures:
            row["note"] = failures[bench]
        elif figure not in figures.get(bench, {}):
            row["note"] = f"the {bench} bench printed no {figure}"
        else:
            value = figures[bench][figure]
            row["value"] = value
            row["passed"] = (low is None or value >= low) and (high is None or value <= high)
        results.append(row)
    return results


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise CrossingError("a check with neither bound")


# ---------------------------------------------------------------- running

def cell_schematics(path=CONFIG):
    """The schematic files of each library cell: its [[cell]] entry's own, or the library's."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    own = {entry["name"]: entry["schematic"] for entry in config.get("cell", []) if "schematic" in entry}
    files = {}
    for cell in config["library"]["cells"]:
        given = own.get(cell, config["library"]["schematic"])
        files[cell] = [ROOT / name.replace("{cell}", cell) for name in ([given] if isinstance(given, str) else given)]
    return files


def prepare(name, corner, folder):
    """Header and netlist files of one crossing, in the form signoff hands a bench run with
    --schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_of(name, corner))
    netlist = folder / "netlist.spice"
    texts = []
    for sources in cell_schematics().values():
        for source in sources:
            if not source.is_file():
                raise CrossingError(f"no schematic {source}")
            texts.append(source.read_text())
    netlist.write_text("\n".join(texts))
    return header, netlist


def run_bench(name, corner, files, folder, command):
    """Run one bench script with signoff's variables; return (figures, CPU seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = files
    environment = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]))
    environment.pop("SIGNOFF_SEED", None)
    output, errors = folder / "bench.out", folder / "bench.err"
    with open(output, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen([sys.executable, *command], cwd=ROOT, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        lines = [line for line in errors.read_text(errors="replace").splitlines() if line.strip()]
        reason = lines[-1].strip() if lines else "no message"
        raise CrossingError(f"exit {process.returncode}: {reason} (see {errors})")
    return parse_figures(output.read_text(), str(output)), cpu


def run_crossing(name, corner, workdir, jobs):
    """Every bench at one crossing; return (figures, failures, CPU seconds) by bench."""
    folder = Path(workdir) / name
    figures, failures, cpu = {}, {}, {}
    try:
        files = prepare(name, corner, folder)
    except (CrossingError, spice.SpiceError, OSError) as error:
        return {}, {bench: f"crossing not set up: {error}" for bench in ("dco", "divider", "rings")}, {}

    def attempt(bench, command):
        try:
            figures[bench], cpu[bench] = run_bench(name, corner, files, folder / bench, command)
        except (CrossingError, OSError) as error:
            failures[bench] = f"{bench} bench failed: {error}"

    attempt("dco", ["benches/dco_bench.py", "--jobs", str(jobs)])
    divider = None
    if "dco" in figures:
        try:
            swing, mode = dco_swing(folder / "dco" / "dco_bands.csv")
            figures["dco"]["swing_min_v"], figures["dco"]["common_mode_v"] = swing, mode
            drive = min(swing, DRIVE_MAX_V)
            divider = ["benches/divider_check.py", "--bias", "--frequency", f"{TANK_HZ:g}",
                       "--vpp", f"{drive:.3f}", "--vcm", f"{min(max(mode, 0.2), 1.1):.3f}"]
        except CrossingError as error:
            failures["divider"] = f"divider not run: no DCO swing ({error})"
    else:
        failures["divider"] = "divider not run: it needs the DCO's swing at this crossing, and the DCO bench failed"

    if divider:
        attempt("divider", divider)
        if "divider" in figures:
            figures["divider"]["drive_vpp_v"] = drive
    attempt("rings", ["benches/tdc_rings.py", "--sizing", "--jobs", str(min(jobs, tdc_rings.MAX_JOBS))])
    return figures, failures, cpu


# ---------------------------------------------------------------- report

def value_text(row):
    if row["value"] is None:
        return "not run"
    value = row["value"]
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return text if row["passed"] else f"{text} FAIL"


def write_report(results, cpu, workdir):
    """crossings.csv with every row, and crossings.md with one column a crossing."""
    workdir = Path(workdir)
    names = list(results)
    with open(workdir / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "block", "figure", "value", "limit", "condition", "passed", "note"])
        for name in names:
            for row in results[name]:
                writer.writerow([name, row["block"], row["figure"],
                                 "" if row["value"] is None else f"{row['value']:.6g}",
                                 row["limit"], row["condition"], int(row["passed"]), row["note"]])
    lines = ["| block | figure | limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for index, row in enumerate(results[names[0]]):
        cells = [value_text(results[name][index]) for name in names]
        lines.append(f"| {row['block']} | {row['figure']} | {row['limit']} | " + " | ".join(cells) + " |")
    lines += ["", "| crossing | bench | CPU s |", "|---|---|---|"]
    for name in names:
        for bench, seconds in cpu[name].items():
            lines.append(f"| {name} | {bench} | {seconds:.0f} |")
    lines.append(f"| all | | {sum(sum(table.values()) for table in cpu.values()):.0f} |")
    notes = sorted({(name, row["note"]) for name in names for row in results[name] if row["note"]})
    if notes:
        lines += [""] + [f"- {name}: {note}" for name, note in notes]
    (workdir / "crossings.md").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signed = spice.corners()
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS) + list(signed),
                        help="run only this crossing, or a signed corner beside them for comparison "
                             "(repeatable; default every crossing)")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), help="ngspice runs at once")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"), help="run folder")
    args = parser.parse_args(argv)

    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        table = checks()
    except (CrossingError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    results, cpu = {}, {}
    for name in args.crossing or list(CROSSINGS):
        print(f"crossings: {name}", file=sys.stderr, flush=True)
        corner = CROSSINGS[name] if name in CROSSINGS else signed[name]
        figures, failures, cpu[name] = run_crossing(name, corner, workdir, args.jobs)
        results[name] = judge(figures, table, failures)
        for bench, reason in failures.items():
            print(f"crossings: {name}: {reason}", file=sys.stderr, flush=True)
    print(write_report(results, cpu, workdir))
    failed = [(name, row["figure"]) for name in results for row in results[name] if not row["passed"]]
    if failed:
        print(f"crossings: {len(failed)} checks failed or not run: "
              + ", ".join(f"{name} {figure}" for name, figure in failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
