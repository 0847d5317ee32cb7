#!/usr/bin/env python3
"""Logic bench: self-checking cases with the real logic inside the real-number model, and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nvpll import spice  # noqa: E402

MODEL = ROOT / "model" / "pll_model.sv"
TESTBENCH = ROOT / "tests" / "logic" / "tb_logic.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
NOMINAL_FIT = ROOT / "tests" / "cases" / "logic_model.fit"
CAL_FAIL_FIT = ROOT / "tests" / "cases" / "logic_model_cal_fail.fit"
SHORT_TIMEOUT_FIT = ROOT / "tests" / "cases" / "logic_model_short_timeout.fit"

# name, warm start, fit file
CASES = [
    ("cold_start", False, NOMINAL_FIT),
    ("cal_fail", False, CAL_FAIL_FIT),
    ("late_reference", False, NOMINAL_FIT),
    ("loss_in_band", False, NOMINAL_FIT),
    ("loss_into_gain", False, NOMINAL_FIT),
    ("loss_in_gain", False, NOMINAL_FIT),
    ("loss_0", True, NOMINAL_FIT),
    ("loss_plus_0p5", True, NOMINAL_FIT),
    ("loss_minus_0p5", True, NOMINAL_FIT),
    ("loss_plus_2", True, NOMINAL_FIT),
    ("loss_minus_2", True, NOMINAL_FIT),
    ("loss_plus_3p9", True, NOMINAL_FIT),
    ("loss_minus_3p9", True, NOMINAL_FIT),
    ("hold_drift_plus_25", True, NOMINAL_FIT),
    ("hold_drift_minus_25", True, NOMINAL_FIT),
    ("bias_power_down", True, NOMINAL_FIT),
    ("saturated_late", True, NOMINAL_FIT),
    ("saturated_early", True, NOMINAL_FIT),
    ("gear_rebuild", True, NOMINAL_FIT),
    ("align_wait_still", True, NOMINAL_FIT),
    ("modulator_top", True, NOMINAL_FIT),
    ("modulator_bottom", True, NOMINAL_FIT),
    ("hold_modulated", True, NOMINAL_FIT),
    ("gear_modulator", True, NOMINAL_FIT),
    ("align_timeout", True, NOMINAL_FIT),
    ("cal_timeout", False, SHORT_TIMEOUT_FIT),
]


class BenchError(RuntimeError):
    pass


# Lines a case may print: its own, Icarus's assertion reports and the end of the run
NOTE = re.compile(r"^note \S.*$")
CHECK = re.compile(r"^check (pass|fail) (\S.*)$")
CASE_END = re.compile(r"^case (\w+) checks (\d+) failures (\d+)$")
ASSERTION = re.compile(r"^(ERROR|WARNING): (\S+:\d+: .*)$")
SCOPE = re.compile(r"^\s+Time: \d+\s+Scope: \S+$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$")
RESET_TOTAL = re.compile(r"^(\d+) passed, (\d+) failed$")
RESET_FAIL = re.compile(r"^FAIL \S.*$")


def parse_case(text, name):
    """Checks, failed checks and assertion errors of one case; raise if it did not finish or a line is unknown."""
    checks = failed = errors = 0
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or NOTE.match(line) or SCOPE.match(line) or FINISH.match(line):
            continue
        match = CHECK.match(line)
        if match:
            checks += 1
            failed += match.group(1) == "fail"
            continue
        match = ASSERTION.match(line)
        if match:
            errors += match.group(1) == "ERROR"
            continue
        match = CASE_END.match(line)
        if match and summary is None:
            summary = match
            continue
        raise BenchError(f"case {name}: line {number} cannot be parsed: {line!r}")
    if summary is None:
        raise BenchError(f"case {name} did not finish")
    if summary.group(1) != name:
        raise BenchError(f"case {name} reported itself as {summary.group(1)}")
    if (int(summary.group(2)), int(summary.group(3))) != (checks, failed):
        raise BenchError(f"case {name}: summary says {summary.group(2)} checks and {summary.group(3)} failures, "
                         f"the lines give {checks} and {failed}")
    if checks == 0:
        raise BenchError(f"case {name} made no check")
    return checks, failed, errors


def parse_reset(text):
    """Unknown outputs counted by the reset test; raise on an unknown line or a missing figure."""
    unknowns = total = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or FINISH.match(line) or RESET_FAIL.match(line) or SCOPE.match(line):
            continue
        match = RESET_FIGURE.match(line)
        if match and unknowns is None:
            unknowns = int(match.group(1))
            continue
        match = RESET_TOTAL.match(line)
        if match and total is None:
            total = match
            continue
        if line.startswith("FATAL: ") and total is not None and int(total.group(2)) > 0:
            continue
        raise BenchError(f"reset test: line {number} cannot be parsed: {line!r}")
    if unknowns is None or total is None:
        raise BenchError("reset test printed no reset_unknowns figure and total")
    return unknowns


def read_fit(path):
    """A fit file with its comment lines taken out, since the model reads name and value pairs only."""
    if not path.is_file():
        raise BenchError(f"no fit file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name}: not a name and a value: {line!r}")
        try:
            float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name}: {fields[0]} has no number: {line!r}") from None
    return "\n".join(lines) + "\n"


def rtl_sources():
    package = ROOT / "rtl" / "pll_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package] + others


def compile_image(folder, top, sources, name, parameters=()):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}; see {folder / (name + '.compile.log')}")
    return image


def simulate(folder, image, name, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    return result.returncode, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR, else build/runs/logic)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    folder = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = spice.cpu_seconds()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for path in (MODEL, TESTBENCH, RESET_TEST):
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)}")
    cases = CASES
    if args.case:
        unknown = set(args.case) - {name for name, _, _ in CASES}
        if unknown:
            raise BenchError(f"no such case: {', '.join(sorted(unknown))}")
        cases = [case for case in CASES if case[0] in args.case]

    # Reset test on the logic alone
    reset_image = compile_image(folder, "tb_reset", rtl_sources() + [RESET_TEST], "tb_reset")
    _, text = simulate(folder, reset_image, "tb_reset")
    reset_unknowns = parse_reset(text)

    # Cases around the model, one run each
    images = {}
    for warm in sorted({warm for _, warm, _ in cases}):
        images[warm] = compile_image(folder, "tb_logic", rtl_sources() + [MODEL, TESTBENCH],
                                     f"tb_logic_{'warm' if warm else 'cold'}", [("WarmStart", int(warm))])
    fits = {}
    for path in sorted({fit for _, _, fit in cases}):
        fits[path] = folder / path.name
        fits[path].write_text(read_fit(path))

    failures = 0
    for name, warm, fit in cases:
        returncode, text = simulate(folder, images[warm], name, [f"+case={name}", f"+model_fit={fits[fit].name}"])
        if returncode != 0:
            raise BenchError(f"case {name}: vvp exited {returncode}; see {folder / (name + '.log')}")
        checks, failed, errors = parse_case(text, name)
        # every case also checks that no assertion of the logic or the model fired
        failures += failed + (errors > 0)
        verdict = "fail" if failed or errors else "pass"
        print(f"case {name}: {verdict}, {checks} checks, {failed} failed, {errors} assertion errors")

    spice.say({
        "failures": failures,
        "cases": len(cases),
        "reset_unknowns": reset_unknowns,
        "cpu_s": spice.cpu_seconds() - began,
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
