#!/usr/bin/env python3
"""TDC bench: Start-Stop sweep, fine step, conversion time and offset of the whole tdc on transistors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nvpll import edges, spice  # noqa: E402

CELLS = ("tdc", "tdc_core", "tdc_ring", "tdc_edge_det", "tdc_counter", "tdc_ctrl")
CYCLE = 8e-9
FIRST_START = 1e-9
EDGE = 30e-12
BRIDGE_OHMS = 1000
LOAD = "5f"
LOCK_FINE = 6.5
NEAR_SHARE = 0.25
FINE_CAP = 12
WINDOW = 4.5e-9
RAMP = 0.2e-9

# Enable words at tt from the ring bench's set choice (Ts 262.0 ps, Tf 254.3 ps), used until
# that bench exposes its chosen sets.
DEFAULT_SLOW = 0x1DEF
DEFAULT_FAST = 0x3DEE
START_OHMS = 50
# The divider's output pair delays Stop by about this much at tt, taken off the source times.
STOP_DRIVER = 58e-12

RESULTS = ["coarse", "fine", "slow_level", "edge", "sat", "done"]


class BenchError(RuntimeError):
    pass


def ring_words(corner):
    """Slow and fast enable words, bit 14 first, from the ring bench where it offers them."""
    try:
        import tdc_rings
    except ImportError:
        return DEFAULT_SLOW, DEFAULT_FAST
    pick = getattr(tdc_rings, "chosen_words", None)
    if pick is None:
        return DEFAULT_SLOW, DEFAULT_FAST
    return pick(corner)


def calibrate(corner, words):
    """Enable words after calibration. The logic's own selection belongs here."""
    return words


def word_sources(prefix, word):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(word >> bit) & 1}}}"
                     for bit in range(14, -1, -1))


def pwl(points):
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def step_source(name, node, rises, high_time, vdd):
    """A 1 kOhm logic driver with 30 ps edges that rises at each given time."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, vdd), (rise + high_time, vdd), (rise + high_time + EDGE, 0)]
    return (f"V{name} {node}_src 0 PWL({pwl(points)})\n"
            f"R{name} {node}_src {node} {BRIDGE_OHMS}")


def reference_source(rises, high_time, vdd):
    """The reference input, 30 ps edges through 50 Ohm."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, vdd), (rise + high_time, vdd), (rise + high_time + EDGE, 0)]
    return f"Vstart start_src 0 PWL({pwl(points)})\nRstart start_src start {START_OHMS}"


def divider_source(rises, high_time, vdd):
    """div_clk as the divider's output stage gives it, a CMOS inverter pair."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, vdd), (rise + high_time, vdd), (rise + high_time + EDGE, 0)]
    return (f"Vstop stop_in 0 PWL({pwl(points)})\n"
            "XSP1 stop_b stop_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
            "XSN1 stop_b stop_in vss vss sg13_lv_nmos w=0.3u l=0.13u\n"
            "XSP2 stop stop_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u\n"
            "XSN2 stop stop_b vss vss sg13_lv_nmos w=0.6u l=0.13u")


def tdc_instance():
    slow = " ".join(f"en_slow{bit}" for bit in range(14, -1, -1))
    fast = " ".join(f"en_fast{bit}" for bit in range(14, -1, -1))
    coarse = " ".join(f"coarse{bit}" for bit in range(9, -1, -1))
    fine = " ".join(f"fine{bit}" for bit in range(9, -1, -1))
    return (f"Xtdc start stop {slow}\n+ {fast}\n+ mode rearm {coarse} slow_level\n"
            f"+ {fine} edge sat done vdd vss tdc")


def code(prefix, vdd):
    return "(" + "+".join(f"v({prefix}{bit})*{2 ** bit}" for bit in range(10)) + f")/{vdd}"


def deck(corner, words, title, sources, stop_time, saves):
    loads = "\n".join(f"C{name}{bit} {name}{bit} 0 {LOAD}" for name in ("coarse", "fine") for bit in range(10))
    return f"""{title}
{corner.header}
{corner.cells(*CELLS)}
* power-up ramp, the operating point of the latches and rings is not unique
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})
Vss vss 0 0
{word_sources("en_slow", words[0])}
{word_sources("en_fast", words[1])}
{sources}
{tdc_instance()}
{loads}
Cslow_level slow_level 0 {LOAD}
Cedge edge 0 {LOAD}
Csat sat 0 {LOAD}
Cdone done 0 {LOAD}

* trap, steps of about 2 ps or less on the ring edges from the tightened truncation error
.options method=trap trtol=1
.tran 1p {stop_time:.6e} 0 10p uic
.control
set num_threads=1
run
let coarse = {code("coarse", corner.vdd)}
let fine = {code("fine", corner.vdd)}
wrdata {saves[0]} {" ".join(saves[1])}
.endc
.end
"""


def read(corner, name, columns):
    data = spice.read_wrdata(Path(corner.workdir) / f"{name}.dat", columns)
    return {key: np.array(value) for key, value in data.items()}


def ring_periods(corner, words):
    """Ts and Tf from a calibration window, both rings running together."""
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    mode = step_source("mode", "mode", [FIRST_START], WINDOW, corner.vdd)
    idle = f"Vstart start 0 0\nVstop stop 0 0"
    name = "tdc_periods"
    columns = ["coarse", "fine", "done", "slow", "fast"]
    text = deck(corner, words, "tdc calibration window", "\n".join([rearm, mode, idle]),
                FIRST_START + WINDOW + 2.5e-9,
                (f"{name}.dat", ["coarse", "fine", "v(done)", "v(xtdc.slow)", "v(xtdc.fast)"]))
    spice.run(text, corner.workdir, name)
    data = read(corner, name, columns)
    half = corner.vdd / 2
    slow = edges.crossings(data["time"], data["slow"], half)
    fast = edges.crossings(data["time"], data["fast"], half)
    if len(slow) < 8 or len(fast) < 8:
        raise BenchError(f"rings gave {len(slow)} slow and {len(fast)} fast edges in the window")
    ts = (slow[-1] - slow[1]) / (len(slow) - 2)
    tf = (fast[-1] - fast[1]) / (len(fast) - 2)
    done = edges.crossings(data["time"], data["done"], half) + \
        edges.crossings(data["time"], data["done"], half, rising=False)
    after = [time for time in done if time > FIRST_START + WINDOW]
    if not after:
        raise BenchError("done did not toggle after the calibration window")
    index = np.searchsorted(data["time"], min(after) + 100e-12)
    counts = int(round(data["coarse"][index])), int(round(data["fine"][index]))
    return ts, tf, counts, len(slow), len(fast)


def sweep_delays(ts, tres):
    """Stop delays through the rising-catch window around the lock point, with one saturated
    conversion on each side. The rising catch gives counts 4 to 12 at tt, and with the offset
    trimmed the lock point sits in the middle of them. A conversion costs about 25 CPU seconds,
    so the 1 ps sweep is left to longer runs."""
    lock = ts + LOCK_FINE * tres
    steps = (-7, -3.5, -2, -1, 0, 1, 2, 3.5, 6.5)
    return lock, [lock + tres * step for step in steps]


def conversions(corner, words, delays):
    starts = [FIRST_START + CYCLE * index for index in range(len(delays))]
    stops = [start + delay - STOP_DRIVER for start, delay in zip(starts, delays)]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = reference_source(starts, CYCLE / 2, corner.vdd)
    stop = divider_source(stops, CYCLE / 2, corner.vdd)
    mode = "Vmode mode 0 0"
    name = "tdc_sweep"
    columns = ["coarse", "fine", "slow_level", "edge", "sat", "done", "slow", "fast", "start", "stop"]
    saves = ["coarse", "fine", "v(slow_level)", "v(edge)", "v(sat)", "v(done)", "v(xtdc.slow)",
             "v(xtdc.fast)", "v(start)", "v(stop)"]
    text = deck(corner, words, "tdc Start-Stop sweep", "\n".join([rearm, start, stop, mode]),
                starts[-1] + CYCLE, (f"{name}.dat", saves))
    spice.run(text, corner.workdir, name)
    data = read(corner, name, columns)
    time = data["time"]
    half = corner.vdd / 2
    toggles = sorted(edges.crossings(time, data["done"], half) +
                     edges.crossings(time, data["done"], half, rising=False))
    start_pins = edges.crossings(time, data["start"], half)
    stop_pins = edges.crossings(time, data["stop"], half)
    results = []
    for start in starts:
        end = start + CYCLE
        after = [moment for moment in toggles if start < moment < end]
        if len(after) != 1:
            raise BenchError(f"conversion at {start * 1e9:.1f} ns gave {len(after)} done toggles")
        start_pin = [moment for moment in start_pins if start <= moment < end]
        stop_pin = [moment for moment in stop_pins if start <= moment < end]
        if len(start_pin) != 1 or len(stop_pin) != 1:
            raise BenchError(f"conversion at {start * 1e9:.1f} ns has no single Start and Stop edge")
        sample = {}
        for offset in (60e-12, 160e-12):
            index = np.searchsorted(time, after[0] + offset)
            sample[offset] = {key: data[key][index] for key in columns}
        early, late = sample[60e-12], sample[160e-12]
        for key in ("coarse", "fine"):
            if abs(early[key] - late[key]) > 0.2 or abs(late[key] - round(late[key])) > 0.2:
                raise BenchError(f"{key} not settled after done at {start * 1e9:.1f} ns")
        index = np.searchsorted(time, end - 0.3e-9)
        if abs(data["coarse"][index]) > 0.2 or abs(data["fine"][index]) > 0.2:
            raise BenchError(f"counts not cleared before the Start after {start * 1e9:.1f} ns")
        results.append({
            "delay": stop_pin[0] - start_pin[0],
            "conversion": after[0] - start_pin[0],
            "coarse": int(round(late["coarse"])),
            "fine": int(round(late["fine"])),
            "slow_level": int(late["slow_level"] > half),
            "edge": int(late["edge"] > half),
            "sat": int(late["sat"] > half),
        })
    ts = ring_period(time, data["slow"], half, starts)
    tf = ring_period(time, data["fast"], half, starts)
    steps = edge_steps(time, data["slow"], corner.vdd)
    return results, ts, tf, steps


def ring_period(time, signal, level, starts):
    """Mean period over the runs of every conversion. The first edge and the last two of each
    run are left out, since the ring starts from rest and its last cycle is cut by the stop."""
    rises = edges.crossings(time, signal, level)
    spans, counts = 0.0, 0
    for start in starts:
        run = [moment for moment in rises if start < moment < start + CYCLE][1:-2]
        if len(run) >= 3:
            spans += run[-1] - run[0]
            counts += len(run) - 1
    if counts == 0:
        raise BenchError("the rings gave too few edges to measure their periods")
    return spans / counts


def edge_steps(time, signal, vdd):
    """Largest time step taken while the slow ring's output is between 20 and 80 %."""
    inside = (signal > 0.2 * vdd) & (signal < 0.8 * vdd)
    steps = np.diff(time)
    return float(np.max(steps[inside[1:] | inside[:-1]])) if inside.any() else float("nan")


def decode(result, ts, tres):
    """Interval from the counts by the rule of rtl/tdc_decode.sv, in seconds."""
    near_count = int(np.ceil(NEAR_SHARE * ts / tres - 1e-9))
    rising = result["edge"] == 1
    saturated = result["sat"] == 1 or result["fine"] >= FINE_CAP
    fine = FINE_CAP if saturated else result["fine"]
    near = not saturated and fine < near_count
    coarse = result["coarse"]
    if rising and not result["slow_level"] and near and coarse:
        coarse += 1
    elif not rising and result["slow_level"] and not near and coarse:
        coarse -= 1
    residue = fine * tres
    if saturated:
        residue = max(6 * tres + ts / 4, residue)
    return coarse * ts + (0 if rising else ts / 2) + residue


def offset_trim(source=ROOT / "rtl" / "pll_logic.sv"):
    """The reset value of the logic's offset trim, in seconds."""
    try:
        text = Path(source).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the offset trim: {exc}") from exc
    found = re.search(r"OffsetTrimReset\s*=\s*(-?)\s*16'sd(\d+)", text)
    if found is None:
        raise BenchError(f"{source} gives no OffsetTrimReset of the form 16'sdN")
    value = int(found.group(2)) * (-1 if found.group(1) else 1)
    return value / 16 * 1e-12


def figures(results, ts, tres, lock):
    valid = [item for item in results if not item["sat"] and item["fine"] < FINE_CAP]
    if len(valid) < 5:
        raise BenchError(f"only {len(valid)} unsaturated conversions")
    applied = np.array([item["delay"] for item in valid])
    decoded = np.array([decode(item, ts, tres) for item in valid])
    slope = np.polyfit(applied, decoded, 1)[0]
    if not 0.8 < slope < 1.2:
        raise BenchError(f"decoded interval follows the applied one with slope {slope:.2f}")

    fit = np.polyfit(applied, [item["fine"] for item in valid], 1)
    if fit[0] <= 0:
        raise BenchError("the fine code does not grow with the Stop delay")
    fine_step = 1 / fit[0]

    error = decoded - applied
    spread = float(np.max(np.abs(error - np.mean(error))))
    if spread > 1.5 * tres:
        raise BenchError(f"decode error strays {spread * 1e12:.1f} ps from its mean")

    # static offset at the lock point, less the logic's trim, which holds at every corner
    near = np.abs(applied - lock) <= 1.01 * tres
    if not near.any():
        raise BenchError("no unsaturated conversion within a step of the lock point")
    raw = float(np.mean(error[near]))
    offset = raw - offset_trim()

    high = [item for item in results if item["delay"] > lock + 6 * tres]
    low = [item for item in results if item["delay"] < lock - 6 * tres]
    for group, sign in ((high, 1), (low, 0)):
        for item in group:
            if not item["sat"] or item["edge"] != sign:
                raise BenchError(f"Stop delay {item['delay'] * 1e12:.1f} ps gave sat {item['sat']} "
                                 f"edge {item['edge']}, expected sat 1 edge {sign}")
    if not high:
        raise BenchError("no saturated conversion just past the lock point")
    conversion = min(high, key=lambda item: item["delay"])["conversion"]
    return {
        "fine_step_ps": fine_step * 1e12,
        "conversion_ns": conversion * 1e9,
        "offset_ps": offset * 1e12,
        "raw_offset_ps": raw * 1e12,
        "error_spread_ps": spread * 1e12,
        "sweep_slope": slope,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name from signoff/pll.limits.toml (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/CORNER)")
    parser.add_argument("--window", action="store_true", help="also run a calibration count window")
    args = parser.parse_args(argv)
    if args.corner is None and not os.environ.get("SIGNOFF_HEADER"):
        parser.error("--corner is required outside signoff")
    try:
        if args.corner is None:
            corner = spice.Corner()
        else:
            corner = spice.Corner(args.corner, workdir=args.workdir)
    except KeyError as exc:
        print(f"tdc_bench: unknown corner {exc}", file=sys.stderr)
        return 2
    except spice.SpiceError as exc:
        print(f"tdc_bench: {exc}", file=sys.stderr)
        return 2

    begin = spice.cpu_seconds()
    try:
        words = calibrate(corner, ring_words(corner))
        lock, delays = sweep_delays(262.0e-12, 7.64e-12)
        results, ts, tf, step = conversions(corner, words, delays)
        tres = ts - tf
        if not 0 < tres < ts / 8:
            raise BenchError(f"ring periods Ts {ts * 1e12:.1f} ps and Tf {tf * 1e12:.1f} ps give no usable step")
        lock = ts + LOCK_FINE * tres
        print(f"corner {corner.name}: Ts {ts * 1e12:.2f} ps, Tf {tf * 1e12:.2f} ps, tres {tres * 1e12:.2f} ps, "
              f"lock point {lock * 1e12:.1f} ps")
        print("delay_ps coarse fine edge level sat decoded_ps error_ps conversion_ns")
        for item in sorted(results, key=lambda entry: entry["delay"]):
            decoded = decode(item, ts, tres)
            print(f"{item['delay'] * 1e12:8.1f} {item['coarse']:6d} {item['fine']:4d} {item['edge']:4d} "
                  f"{item['slow_level']:5d} {item['sat']:3d} {decoded * 1e12:10.1f} "
                  f"{(decoded - item['delay']) * 1e12:8.1f} {item['conversion'] * 1e9:13.3f}")
        print(f"largest step on a slow edge {step * 1e12:.2f} ps")
        found = figures(results, ts, tres, lock)
        if args.window:
            _, _, counts, slow_edges, fast_edges = ring_periods(corner, words)
            print(f"window counts {counts[0]} slow, {counts[1]} fast ({slow_edges} and {fast_edges} edges seen)")
            if abs(counts[0] - (slow_edges - 0)) > 1 or abs(counts[1] - fast_edges) > 1:
                raise BenchError("calibration window counts do not match the ring edges")
    except (spice.SpiceError, edges.EdgeError, BenchError) as exc:
        print(f"tdc_bench: {exc}", file=sys.stderr)
        return 1

    found["cpu_s"] = spice.cpu_seconds() - begin
    spice.say(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
