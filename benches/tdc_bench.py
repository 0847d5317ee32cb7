#!/usr/bin/env python3
"""TDC bench: Start-Stop sweep, fine step, conversion time and offset of the whole tdc on transistors."""

import argparse
import os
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
LOCK_FINE = 6
FINE_CAP = 12
WINDOW = 4.5e-9
RAMP = 0.2e-9

# Enable words used until the ring bench exposes its chosen sets.
DEFAULT_SLOW = 0x3DEF
DEFAULT_FAST = 0x3DEF ^ (1 << 4)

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
    """Stop delays: steps of 2 tres through the lock window, one saturated case, and the
    neighbouring fine windows half a period and a period away. A conversion costs about
    30 CPU seconds, so the 1 ps sweep is left to longer runs."""
    lock = ts + LOCK_FINE * tres
    window = [lock + tres * step for step in (-4, -2, 0, 2, 4, 8)]
    wide = [lock + ts * share for share in (-0.5, 0.5, 1.0)]
    return lock, window + wide


def conversions(corner, words, delays):
    starts = [FIRST_START + CYCLE * index for index in range(len(delays))]
    stops = [start + delay for start, delay in zip(starts, delays)]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = step_source("start", "start", starts, CYCLE / 2, corner.vdd)
    stop = step_source("stop", "stop", stops, CYCLE / 2, corner.vdd)
    mode = "Vmode mode 0 0"
    name = "tdc_sweep"
    columns = ["coarse", "fine", "slow_level", "edge", "sat", "done", "slow"]
    saves = ["coarse", "fine", "v(slow_level)", "v(edge)", "v(sat)", "v(done)", "v(xtdc.slow)"]
    text = deck(corner, words, "tdc Start-Stop sweep", "\n".join([rearm, start, stop, mode]),
                starts[-1] + CYCLE, (f"{name}.dat", saves))
    spice.run(text, corner.workdir, name)
    data = read(corner, name, columns)
    half = corner.vdd / 2
    toggles = sorted(edges.crossings(data["time"], data["done"], half) +
                     edges.crossings(data["time"], data["done"], half, rising=False))
    results = []
    for start, delay in zip(starts, delays):
        after = [time for time in toggles if start < time < start + CYCLE]
        if len(after) != 1:
            raise BenchError(f"conversion at {start * 1e9:.1f} ns gave {len(after)} done toggles")
        sample = {}
        for offset in (60e-12, 160e-12):
            index = np.searchsorted(data["time"], after[0] + offset)
            sample[offset] = {key: data[key][index] for key in columns}
        early, late = sample[60e-12], sample[160e-12]
        for key in ("coarse", "fine"):
            if abs(early[key] - late[key]) > 0.2 or abs(late[key] - round(late[key])) > 0.2:
                raise BenchError(f"{key} not settled after done at {start * 1e9:.1f} ns")
        results.append({
            "delay": delay,
            "conversion": after[0] - start,
            "coarse": int(round(late["coarse"])),
            "fine": int(round(late["fine"])),
            "slow_level": int(late["slow_level"] > half),
            "edge": int(late["edge"] > half),
            "sat": int(late["sat"] > half),
        })
    steps = edge_steps(data["time"], data["slow"], corner.vdd)
    return results, steps


def edge_steps(time, signal, vdd):
    """Largest time step taken while the slow ring's output is between 20 and 80 %."""
    inside = (signal > 0.2 * vdd) & (signal < 0.8 * vdd)
    steps = np.diff(time)
    return float(np.max(steps[inside[1:] | inside[:-1]])) if inside.any() else float("nan")


def decode(result, ts, tres):
    """Time from the counts, with the slow level correcting a near-coincident coarse edge.

    The coarse count closes slightly after the fast ring's reference point, so a slow rising edge
    in between is counted once too often. It shows as a falling caught edge with the slow level high."""
    coarse = result["coarse"]
    if result["slow_level"] and not result["edge"]:
        coarse -= 1
    return coarse * ts + result["fine"] * tres + (0 if result["edge"] else ts / 2)


def figures(results, ts, tres, lock):
    valid = [item for item in results if not item["sat"]]
    if len(valid) < 6:
        raise BenchError(f"only {len(valid)} unsaturated conversions")
    applied = np.array([item["delay"] for item in valid])
    decoded = np.array([decode(item, ts, tres) for item in valid])
    slope = np.polyfit(applied, decoded, 1)[0]

    window = [item for item in valid if abs(item["delay"] - lock) < 5.5 * tres and item["coarse"] == 1
              and item["edge"] == 1]
    if len(window) < 4:
        raise BenchError("too few conversions in the lock window")
    fit = np.polyfit([item["delay"] for item in window], [item["fine"] for item in window], 1)
    fine_step = 1 / fit[0]

    # The trim is the mean decode error over the sweep, so what remains is the local error at lock.
    error = decoded - applied
    trim = float(np.mean(error))
    near = np.abs(applied - lock) <= tres
    offset = float(np.mean(error[near])) - trim
    nearest = min(valid, key=lambda item: abs(item["delay"] - lock))

    full = [item for item in results if item["sat"] and item["coarse"] == 1 and item["edge"] == 1
            and item["delay"] > lock]
    if not full:
        raise BenchError("no saturated conversion just past the lock point")
    conversion = min(full, key=lambda item: item["delay"])["conversion"]
    return {
        "fine_step_ps": fine_step * 1e12,
        "conversion_ns": conversion * 1e9,
        "offset_ps": offset * 1e12,
        "sweep_slope": slope,
        "lock_fine_count": nearest["fine"],
        "trim_ps": trim * 1e12,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name from signoff/pll.limits.toml (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/CORNER)")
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
        ts, tf, counts, slow_edges, fast_edges = ring_periods(corner, words)
        tres = ts - tf
        if not 0 < tres < ts / 8:
            raise BenchError(f"ring periods Ts {ts * 1e12:.1f} ps and Tf {tf * 1e12:.1f} ps give no usable step")
        lock, delays = sweep_delays(ts, tres)
        results, step = conversions(corner, words, delays)
        found = figures(results, ts, tres, lock)
    except (spice.SpiceError, edges.EdgeError, BenchError) as exc:
        print(f"tdc_bench: {exc}", file=sys.stderr)
        return 1

    print(f"corner {corner.name}: Ts {ts * 1e12:.2f} ps, Tf {tf * 1e12:.2f} ps, tres {tres * 1e12:.2f} ps")
    print(f"window counts {counts[0]} slow, {counts[1]} fine ({slow_edges} and {fast_edges} edges seen)")
    print("delay_ps coarse fine edge level sat decoded_ps conversion_ns")
    for item in sorted(results, key=lambda entry: entry["delay"]):
        decoded = decode(item, ts, tres) * 1e12
        print(f"{item['delay'] * 1e12:8.1f} {item['coarse']:6d} {item['fine']:4d} {item['edge']:4d} "
              f"{item['slow_level']:5d} {item['sat']:3d} {decoded:10.1f} {item['conversion'] * 1e9:13.3f}")
    print(f"largest step on a slow edge {step * 1e12:.2f} ps")
    found["cpu_s"] = spice.cpu_seconds() - begin
    spice.say(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
