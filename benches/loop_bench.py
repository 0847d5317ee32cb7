#!/usr/bin/env python3
"""Closed loop on transistors with the logic in d_cosim: settle, hold, 20 ps reference step."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cosim import bridges  # noqa: E402
from nvpll import edges, lockcheck, power, spice, vcd  # noqa: E402
import dco_bench  # noqa: E402
import tdc_rings  # noqa: E402

LEAVES = ("coil", "dco_core", "dco_band_bank", "dco_fine_bank", "div2_cml", "cml2cmos",
          "div16_tspc", "bias", "tdc_ring", "tdc_edge_det", "tdc_counter", "tdc_ctrl")
LEVELS = ("tdc_core", "tdc", "dco", "pll_analog")

REF_PERIOD = 8e-9
TARGET_HZ = 4.0e9
DIVIDE = 32
STEP = "10p"            # 25 steps a 4 GHz cycle; presets are measured in the same deck and step
SUPPLY_RAMP = 1e-9
KICK_AT = 1.5e-9
START_ERROR = 70e-12    # aimed phase error at the first conversion
REF_STEP = 20e-12
SETTLE_CYCLES = 10
HOLD_CYCLES = 16
AFTER_STEP_CYCLES = 24
TRACK_CHECK_CYCLES = 10
LOCK_LIMIT = 20e-12
BIAS_CYCLES = 4
CODE_SPAN = 32          # fine codes between the two preset runs
LATENCY = 2             # reference cycles from a Start to the fine code it moves
DEADBAND = 8e-12        # an error under one code of proportional correction may round to none

DEBUG_NODES = ([f"fine{bit}" for bit in range(6, -1, -1)] + [f"dbg_error{bit}" for bit in range(11, -1, -1)]
               + [f"dbg_integ{bit}" for bit in range(6, -1, -1)] + [f"dbg_state{bit}" for bit in range(3, -1, -1)])


class BenchError(RuntimeError):
    pass


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


PORTS = (["ref", "bias_pd"] + bus("band", 6) + bus("fine", 7) + ["swallow"] + bus("en_slow", 15)
         + bus("en_fast", 15) + ["tdc_mode", "tdc_rearm"] + bus("coarse", 10) + ["slow_level"]
         + bus("fine_count", 10) + ["edge", "sat", "done", "div_clk", "clk_out", "clk_outb", "vdd", "0"])


def word_bits(prefix, width, word):
    return {f"{prefix}{bit}": word >> bit & 1 for bit in range(width)}


def held_codes(corner, band, fine_steps, en_slow, en_fast):
    """Sources for the logic's outputs when the loop is open: code words through 1 kOhm.

    fine_steps is a list of (time, code); each change takes 30 ps."""
    lines = []
    fixed = {"bias_pd": 0, "swallow": 0, "tdc_mode": 0, "tdc_rearm": 0}
    fixed.update(word_bits("band", 6, band))
    fixed.update(word_bits("en_slow", 15, en_slow))
    fixed.update(word_bits("en_fast", 15, en_fast))
    for node, level in fixed.items():
        lines.append(f"V{node} {node}_drv 0 {level * corner.vdd:g}")
        lines.append(f"R{node} {node}_drv {node} 1k")
    for bit in range(7):
        points = []
        for index, (moment, code) in enumerate(fine_steps):
            level = (code >> bit & 1) * corner.vdd
            if index:
                points.append(f"{moment * 1e12:.3f}p {points[-1].split()[1]}")
                points.append(f"{moment * 1e12 + 30:.3f}p {level:g}")
            else:
                points.append(f"0 {level:g}")
        lines.append(f"Vfine{bit} fine{bit}_drv 0 pwl({' '.join(points)})")
        lines.append(f"Rfine{bit} fine{bit}_drv fine{bit} 1k")
    return "\n".join(lines)


def reference(edges_at, vdd, stop):
    """Reference clock with 30 ps edges through 50 Ohm, rising vdd/2 crossings at edges_at."""
    points = ["0 0"]
    for moment in edges_at:
        if moment + 4e-9 > stop:
            break
        points.append(f"{(moment - 15e-12) * 1e12:.3f}p 0")
        points.append(f"{(moment + 15e-12) * 1e12:.3f}p {vdd:g}")
        points.append(f"{(moment + 4e-9 - 15e-12) * 1e12:.3f}p {vdd:g}")
        points.append(f"{(moment + 4e-9 + 15e-12) * 1e12:.3f}p 0")
    return f"Vref ref_drv 0 pwl({' '.join(points)})\nRref ref_drv ref 50"


def deck(corner, title, drive, ref_edges, stop, saves, digital=""):
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in LEVELS)
    return f"""{title}
{corner.header}
{corner.cells(*LEAVES)}
{includes}

* supply
Vdd vdd_src 0 pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {{vdd}})
Rdd vdd_src vdd 0.05
Cdd vdd 0 20p

* reference
{reference(ref_edges, corner.vdd, stop)}

* codes
{drive}

* the PLL's analog blocks, loaded by the output pad
X1 {' '.join(PORTS)} pll_analog
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* start-up kick across the tank, a stand-in for device noise
Ikick 0 x1.tp pulse(0 2m {KICK_AT * 1e9:g}n 10p 10p 50p 1)

.options method=trap klu
.control
set wr_singlescale
save {' '.join(saves)}
tran {STEP} {stop * 1e9:.3f}n uic
wrdata waves.dat {' '.join(saves)}
{digital}
.endc
.end
"""


def open_loop(corner, workdir, band, codes, en_slow, en_fast):
    """In-place DCO frequency at two fine codes, and the divided clock's first edges at the first."""
    switch = 20e-9
    stop = switch + 10e-9
    ref_edges = [6e-9 + k * REF_PERIOD for k in range(4)]
    drive = held_codes(corner, band, [(0.0, codes[0]), (switch, codes[1])], en_slow, en_fast)
    saves = ["v(x1.tp)", "v(x1.tn)", "v(div_clk)", "v(ref)"]
    text = deck(corner, "nectar-vernier open loop, preset codes", drive, ref_edges, stop, saves)
    spice.run(text, workdir, "open_loop", timeout=3600)
    data = spice.read_wrdata(Path(workdir) / "waves.dat", ["tp", "tn", "div", "ref"])
    difference = [p - n for p, n in zip(data["tp"], data["tn"])]
    zero = edges.crossings(data["time"], difference, 0.0)

    def frequency(begin, end):
        inside = [moment for moment in zero if begin <= moment <= end]
        if len(inside) < 10:
            raise BenchError(f"the DCO gave {len(inside)} cycles between {begin * 1e9:.1f} and "
                             f"{end * 1e9:.1f} ns")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    first = frequency(switch - REF_PERIOD, switch)
    second = frequency(stop - REF_PERIOD, stop)
    stops = edges.crossings(data["time"], data["div"], corner.vdd / 2)
    return first, second, stops


def measure_ring_sets(corner, workdir):
    result = tdc_rings.characterise(corner, Path(workdir) / "rings", jobs=1)
    return result


def choose_band(corner, workdir):
    """Band whose mid code lies nearest 4.0 GHz, by bisection on the DCO alone."""
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if dco_bench.measure_frequency(corner, middle, 64, workdir) < TARGET_HZ:
            low = middle
        else:
            high = middle
    below = dco_bench.measure_frequency(corner, low, 64, workdir)
    above = dco_bench.measure_frequency(corner, high, 64, workdir)
    return (low, below) if abs(below - TARGET_HZ) <= abs(above - TARGET_HZ) else (high, above)


def sixteenth(value_ps):
    return round(value_ps * 16)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/loop/CORNER)")
    args = parser.parse_args(argv)

    try:
        if args.corner is None and not spice.os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("give --corner, or run under signoff")
        corner = spice.Corner(args.corner, workdir=args.workdir
                              or ROOT / "build" / "runs" / "loop" / (args.corner or "tt"))
        if corner.name != "tt":
            raise BenchError(f"the closed loop on transistors is built for tt only; "
                             f"corner '{corner.name}' is not run yet")
        figures = run(corner)
    except (BenchError, spice.SpiceError, tdc_rings.BenchError, bridges.BridgeError,
            edges.EdgeError, lockcheck.LockError, power.PowerError, vcd.VcdError) as exc:
        print(f"loop_bench: {exc}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return 1
    spice.say(figures)
    return 0


def run(corner):
    workdir = Path(corner.workdir)
    log = {}

    # ring sets and calibrated step
    rings = measure_ring_sets(corner, workdir)
    ts_ps, tres_ps = rings["ts_ps"], rings["tres_ps"]
    log["rings"] = rings

    # band and fine presets: the DCO alone, then in place
    band, f_mid = choose_band(corner, workdir / "dco")
    slope_guess = 0.35e6
    code_a = min(max(round(64 + (TARGET_HZ - f_mid) / slope_guess), 16), 111)
    code_b = code_a + CODE_SPAN if code_a < 64 else code_a - CODE_SPAN
    f_a, f_b, open_stops = open_loop(corner, workdir / "open_loop", band, (code_a, code_b),
                                     rings["en_slow_word"], rings["en_fast_word"])
    slope = (f_b - f_a) / (code_b - code_a)
    if slope <= 0:
        raise BenchError(f"fine gain {slope / 1e6:.3f} MHz per code is not positive")
    preset = code_a + (TARGET_HZ - f_a) / slope
    if not 2 <= preset <= 125:
        raise BenchError(f"band {band} needs fine code {preset:.1f}, outside the fine range")
    fine_code = round(preset)
    log.update(band=band, code_a=code_a, f_a_hz=f_a, code_b=code_b, f_b_hz=f_b,
               fine_gain_mhz=slope / 1e6, preset=preset)

    # reference phase: the first Stops of the open loop, scaled to the preset frequency
    lock_point = (sixteenth(ts_ps) + 6 * sixteenth(tres_ps)) / 16 * 1e-12
    later = [stop for stop in open_stops if stop > 8e-9]
    if len(later) < 2:
        raise BenchError("the divided clock gave too few edges in the open-loop run")
    scale = f_a / (f_a + slope * (fine_code - code_a))
    anchor = later[1] * scale
    first_ref = anchor - lock_point - START_ERROR
    while first_ref - REF_PERIOD > 5e-9:
        first_ref -= REF_PERIOD
    first_index = round((anchor - lock_point - START_ERROR - first_ref) / REF_PERIOD)
    step_index = first_index + SETTLE_CYCLES + HOLD_CYCLES
    last_index = step_index + AFTER_STEP_CYCLES
    ref_edges = [first_ref + k * REF_PERIOD + (REF_STEP if k >= step_index else 0.0)
                 for k in range(last_index + 2)]
    stop = ref_edges[last_index] + 4e-9

    # logic with presets, built from source
    build = workdir / "logic"
    presets = [
        "WarmStartReset=1'b1", f"BandReset=6'd{band}", f"FineReset=7'd{fine_code}",
        f"EnSlowReset=15'd{rings['en_slow_word']}", f"EnFastReset=15'd{rings['en_fast_word']}",
        f"SlowPeriodReset=14'd{sixteenth(ts_ps)}", f"StepReset=10'd{sixteenth(tres_ps)}",
        f"FineGainReset=10'd{round(slope / TARGET_HZ * REF_PERIOD * 1e12 * 256)}",
        f"BiasCycles={BIAS_CYCLES}",
    ]
    subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(build)] + presets,
                   check=True, capture_output=True, text=True)
    logic = bridges.logic(build, corner.vdd)
    inputs = ["V_rst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 3n 0 3.03n {vdd})".replace(
        "{vdd}", f"{corner.vdd:g}"), "Vsclk sclk 0 0", "Vcsn cs_n 0 {vdd}", "Vsdi sdi 0 0"]
    saves = ["v(ref)", "v(div_clk)", "i(vdd)", "v(vdd)"]
    debug = "eprvcd " + " ".join(f"dl_{node}" for node in DEBUG_NODES) + " > logic.vcd"
    text = deck(corner, "nectar-vernier closed loop on transistors", logic + "\n".join(inputs),
                ref_edges, stop, saves, digital=debug)
    spice.run(text, workdir / "closed_loop", "closed_loop", timeout=7200)

    # phase error per reference edge
    data = spice.read_wrdata(workdir / "closed_loop" / "waves.dat", ["ref", "div", "idd", "vdd"])
    starts = edges.crossings(data["time"], data["ref"], corner.vdd / 2)
    stops = edges.crossings(data["time"], data["div"], corner.vdd / 2)
    errors = edges.phase_errors(starts, stops, lock_point, wrap=REF_PERIOD)
    by_start = {round(start / REF_PERIOD): error for start, error in errors}
    table = [(index, by_start.get(round(ref_edges[index] / REF_PERIOD))) for index in range(last_index)]
    missing = [index for index, error in table if error is None and index >= first_index]
    if missing:
        raise BenchError(f"no Stop was found for reference edges {missing}")

    series = [(index, error) for index, error in table if index >= first_index]
    hold_from = step_index - HOLD_CYCLES - first_index
    figures = {
        "lock_error_ps": lockcheck.worst_error(series, hold_from, HOLD_CYCLES) * 1e12,
        "start_error_ps": abs(series[0][1]) * 1e12,
    }
    settled = lockcheck.first_locked(series, LOCK_LIMIT, HOLD_CYCLES)
    figures["settle_cycles"] = settled if settled is not None else -1
    figures["end_error_ps"] = lockcheck.worst_error(series, len(series) - HOLD_CYCLES, HOLD_CYCLES) * 1e12

    # tracking: counts against the measured interval, corrections against the error
    signals = vcd.read(workdir / "closed_loop" / "logic.vcd")
    stops_after = {round(start / REF_PERIOD): [stop for stop in stops if stop >= start]
                   for start, _ in errors}
    measured, logic_errors, corrections, rows = [], [], [], []
    for index in range(step_index, step_index + TRACK_CHECK_CYCLES):
        key = round(ref_edges[index] / REF_PERIOD)
        later = stops_after.get(key, [])
        if len(later) <= LATENCY:
            raise BenchError(f"no divided-clock edge {LATENCY} cycles after reference edge {index}")
        moment = later[LATENCY] + 1e-9
        error_word = vcd.word_at(signals, [f"dl_dbg_error{bit}" for bit in range(11, -1, -1)], moment)
        integ = vcd.word_at(signals, [f"dl_dbg_integ{bit}" for bit in range(6, -1, -1)], moment)
        fine = vcd.word_at(signals, [f"dl_fine{bit}" for bit in range(6, -1, -1)], moment)
        if None in (error_word, integ, fine):
            raise BenchError(f"the logic's outputs are unknown after reference edge {index}")
        logic_error = (error_word - 4096 if error_word >= 2048 else error_word) * 1e-12
        measured.append(by_start[key])
        logic_errors.append(logic_error)
        corrections.append(fine - integ)
        rows.append((index, by_start[key] * 1e12, logic_error * 1e12, fine, integ))
    differences = sorted(logic - real for logic, real in zip(logic_errors, measured))
    offset = differences[len(differences) // 2]
    counts_right = all(abs(logic - real - offset) <= tres_ps * 1e-12 + 1e-12
                       for logic, real in zip(logic_errors, measured))
    signs_right = lockcheck.corrections_agree(logic_errors, corrections, DEADBAND)
    figures["tracking_ok"] = 1 if counts_right and signs_right else 0
    figures["tdc_offset_ps"] = offset * 1e12
    log["tracking"] = rows

    # power, locked, over the held cycles
    begin, end = ref_edges[step_index - HOLD_CYCLES], ref_edges[step_index]
    figures["power_mw"] = power.average_power(data["time"], data["vdd"], data["idd"], begin, end) * 1e3
    log["errors_ps"] = [(index, error * 1e12) for index, error in series]
    (workdir / "loop_log.json").write_text(json.dumps(log, indent=1))
    figures["cpu_s"] = spice.cpu_seconds()
    return figures


if __name__ == "__main__":
    sys.exit(main())
