#!/usr/bin/env python3
"""Behavioural closed loop at tt: the RTL in Verilator, DCO, dividers and TDC stand-ins in Icarus."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosim import bridges  # noqa: E402
from nvpll import edges, logic_constants, spice  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural"
REF_PERIOD = 8e-9
SLOW_PERIOD = 240e-12
FINE_STEP = 7.5e-12
LOCK_POINT = SLOW_PERIOD + logic_constants.lock_half_steps() / 2 * FINE_STEP  # the logic's default offset
LOCK_WINDOW = 20e-12
HELD_CYCLES = 16
STEP_CYCLES = 24

BEH_INPUTS = [("band", 6), ("fine", 8), ("swallow", 1), ("bias_pd", 1), ("tdc_mode", 1), ("tdc_rearm", 1)]
BEH_OUTPUTS = [("ref", 1), ("div_clk", 1), ("coarse", 10), ("slow_level", 1), ("fine_count", 10),
               ("edge", 1), ("sat", 1), ("done", 1)]
TDC_OUTPUTS = BEH_OUTPUTS[2:]
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)")
PROBES = ["ref", "div_clk", "lock", "swallow", "tdc_mode", "tdc_rearm"] + bridges.nodes([("fine", 8)])

# The warm start keeps BIAS short and goes straight to ALIGN with band, integrator, Ts and tres
# preset. The integrator starts three codes (1.35 MHz) below the DCO's lock code of 128.
WARM_START = {
    "WarmStartReset": "1'b1",
    "BandReset": "6'd32",
    "FineReset": "8'd125",
    "SlowPeriodReset": "14'd3840",
    "StepReset": "10'd120",
    "FineGainReset": "10'd230",
    "BiasCycles": "8",
    "OffsetTrimReset": "16'sd0",   # the behavioural TDC has no static offset
}


def build_logic(folder, presets):
    pairs = [f"{name}={value}" for name, value in presets.items()]
    result = subprocess.run([str(ROOT / "cosim" / "build.sh"), str(folder)] + pairs,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"logic build failed:\n{result.stderr}")
    return Path(result.stdout.strip().splitlines()[-1]).parent


def build_models(folder, settings):
    image = folder / "loop_beh_top.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_beh_top", "-o", str(image)]
    command += [f"-Ploop_beh_top.{name}={value}" for name, value in settings.items()]
    command += [str(path) for path in sorted(BEHAVIOURAL.glob("*.v"))]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stderr}")
    return image


def deck(corner, logic_dir, image, stop_time, reset_release, data_file):
    vdd = corner.vdd
    beh_in = bridges.nodes(BEH_INPUTS)
    beh_out = bridges.nodes(BEH_OUTPUTS)
    tdc_out = bridges.nodes(TDC_OUTPUTS)
    lines = [
        "nectar-vernier behavioural loop",
        f".param vdd={vdd:g}",
        "",
        bridges.logic(logic_dir, vdd),
        "* reference, DCO with dividers, and TDC",
        # ngspice lowers the case of sim_args, so the image is named relative to the run folder
        f'.model nv_beh d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=1e-12 irreversible=2',
        bridges.sense("beh_in", beh_in, [f"db_{node}" for node in beh_in]),
        f"abeh {bridges.vector([f'db_{node}' for node in beh_in])}\n"
        f"+ {bridges.vector([f'db_{node}' for node in beh_out])} nv_beh",
        "aclocks [db_ref db_div_clk] [ref div_clk] nv_drive",
    ]
    lines += bridges.drive("tdc_out", [f"db_{node}" for node in tdc_out], tdc_out)
    lines.append("")
    lines.append("* gate loads")
    for node in bridges.output_nodes() + tdc_out:
        lines.append(f"Cload_{node} {node} 0 5f")
    lines += [
        "",
        "* reset and an idle serial port",
        "* rst_n starts high so that its falling edge loads the reset codes before the first div_clk edge",
        f"Vrst rst_n 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.53n 0 {reset_release:g} 0 {reset_release + 30e-12:g} {vdd:g})",
        "Vsclk sclk 0 0",
        f"Vcs cs_n 0 {vdd:g}",
        "Vsdi sdi 0 0",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop_time:g} 0 0.5n",
        f"wrdata {data_file} {' '.join(f'v({node})' for node in PROBES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(corner, data_file):
    waves = spice.read_wrdata(data_file, PROBES)
    level = corner.vdd / 2
    starts = edges.crossings(waves["time"], waves["ref"], level)
    stops = edges.crossings(waves["time"], waves["div_clk"], level)
    cycles = []
    for start, error in edges.phase_errors(starts, stops, LOCK_POINT):
        error = (error + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
        code = sum(1 << bit for bit in range(8) if numpy.interp(start, waves["time"], waves[f"fine{bit}"]) > level)
        cycles.append({
            "start": start,
            "error": error,
            "fine": code,
            "lock": numpy.interp(start, waves["time"], waves["lock"]) > level,
            "swallow": numpy.interp(start, waves["time"], waves["swallow"]) > level,
        })
    return cycles


def held_from(cycles, first=0):
    """Index of the first cycle of the first run of HELD_CYCLES cycles within the window."""
    run = 0
    for index in range(first, len(cycles)):
        run = run + 1 if abs(cycles[index]["error"]) < LOCK_WINDOW else 0
        if run == HELD_CYCLES:
            return index - HELD_CYCLES + 1
    return None


def simulate(corner, folder, logic_dir, settings, stop_time, reset_release, name):
    began = spice.cpu_seconds()
    image = build_models(folder, settings)
    data_file = folder / f"{name}.dat"
    text = deck(corner, logic_dir, image, stop_time, reset_release, data_file.name)
    # Icarus reports a time reversal when the analog solver cuts back a step it has already run
    # past. Its own edges carry Start and Stop, so only code changes land late, by the amount shown.
    _, log, _ = spice.run(text, folder, name, timeout=1800, may_fail=("time reversal",))
    cpu = spice.cpu_seconds() - began
    reversals = [float(later) - float(earlier)
                 for later, earlier in REVERSAL.findall(log)]
    return analyse(corner, data_file), cpu, reversals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "loop_beh"))
    parser.add_argument("--center-mhz", type=float, default=4000.0,
                        help="DCO frequency at fine code 128 of the preset band")
    parser.add_argument("--first-edge-ps", type=float, default=1703.0,
                        help="first divided-clock edge after time zero; the default starts 0.5 ns early")
    parser.add_argument("--ref-first-ps", type=float, default=2000.0)
    parser.add_argument("--step-ps", type=float, default=20.0)
    parser.add_argument("--max-cycles", type=int, default=150)
    parser.add_argument("--reset-cycles", type=int, default=4)
    parser.add_argument("--preset", action="append", default=[], metavar="NAME=VALUE",
                        help="logic reset value over the warm-start set")
    args = parser.parse_args(argv)

    folder = Path(args.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.Corner("tt", workdir=folder)
    presets = dict(WARM_START)
    presets.update(pair.split("=", 1) for pair in args.preset)
    wall = time.time()
    began = spice.cpu_seconds()
    logic_dir = build_logic(folder / "logic", presets)
    build_cpu = spice.cpu_seconds() - began

    settings = {
        "REF_PERIOD": REF_PERIOD * 1e12,
        "REF_FIRST": args.ref_first_ps,
        "CENTER_MHZ": args.center_mhz,
        "FIRST_EDGE_PS": args.first_edge_ps,
        "SLOW_PERIOD": SLOW_PERIOD * 1e12,
        "FINE_STEP": FINE_STEP * 1e12,
    }
    reset_release = args.reset_cycles * REF_PERIOD
    settle_stop = args.ref_first_ps * 1e-12 + (args.max_cycles + 0.5) * REF_PERIOD
    cycles, cpu_settle, reversals = simulate(corner, folder, logic_dir, settings, settle_stop, reset_release, "settle")
    first = held_from(cycles)
    if first is None:
        report(cycles, None, None)
        print(f"loop_beh: no {HELD_CYCLES} cycles within {LOCK_WINDOW * 1e12:g} ps in {len(cycles)} cycles",
              file=sys.stderr)
        spice.say({"locked": 0, "cpu_s": spice.cpu_seconds()})
        return 1

    # Rerun with the step on the reference edge after the held cycles
    step_index = first + HELD_CYCLES
    settings["STEP_AFTER"] = cycles[step_index]["start"] * 1e12 - REF_PERIOD * 1e12 / 2
    settings["STEP_SIZE"] = args.step_ps
    step_stop = cycles[step_index]["start"] + (STEP_CYCLES + 0.5) * REF_PERIOD
    cycles, cpu_step, reversals = simulate(corner, folder, logic_dir, settings, step_stop, reset_release, "step")
    report(cycles, first, step_index)

    after = cycles[step_index:step_index + STEP_CYCLES]
    figures = {
        "start_error_ps": abs(cycles[0]["error"]) * 1e12,
        "settle_cycles": first + HELD_CYCLES,
        "settle_ns": (cycles[first + HELD_CYCLES - 1]["start"] - cycles[0]["start"]) * 1e9,
        "held_error_ps": max(abs(cycle["error"]) for cycle in cycles[first:first + HELD_CYCLES]) * 1e12,
        "step_peak_ps": max(abs(cycle["error"]) for cycle in after) * 1e12,
        "step_sum_ps": sum(cycle["error"] for cycle in after) * 1e12,
        "lock_error_ps": max(abs(cycle["error"]) for cycle in cycles[-HELD_CYCLES:]) * 1e12,
        "locked": 1,
        "time_reversals": len(reversals),
        "time_reversal_max_ps": max(reversals, default=0.0) * 1e12,
        "cpu_spice_s": cpu_settle + cpu_step,
        "cpu_s": spice.cpu_seconds(),
        "build_cpu_s": build_cpu,
        "wall_s": time.time() - wall,
    }
    spice.say(figures)
    return 0


def report(cycles, first, step_index):
    print("cycle  start_ns  error_ps  fine  lock  swallow  note")
    for index, cycle in enumerate(cycles):
        note = ""
        if index == first:
            note = "held from here"
        if index == step_index:
            note = "reference step"
        print(f"{index:5d} {cycle['start'] * 1e9:9.3f} {cycle['error'] * 1e12:9.2f} {cycle['fine']:5d}"
              f" {int(cycle['lock']):5d} {int(cycle['swallow']):8d}  {note}")


if __name__ == "__main__":
    sys.exit(main())
