#!/usr/bin/env python3
"""TDC bench: Start-Stop sweep, fine step, conversion time and offset of the whole tdc on transistors."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cosim import bridges  # noqa: E402
from nvpll import edges, logic_constants, spice  # noqa: E402

CELLS = ("tdc", "tdc_core", "tdc_ring", "tdc_edge_det", "tdc_counter", "tdc_ctrl")
CYCLE = 8e-9
FIRST_START = 1e-9
EDGE = 30e-12
BRIDGE_OHMS = 1000
LOAD = "5f"
LOCK_FINE = logic_constants.lock_half_steps() / 2
NEAR_SHARE = 0.25
FINE_CAP = 12
WINDOW = 4.5e-9
RAMP = 0.2e-9

START_OHMS = 50
LONGEST_WINDOW = 128e-9
FEMTO = 1e-15
SEGMENT = 3.4e-9
SEGMENT_GAP = 4.0e-9
SKIPPED_EDGES = 3
BATCH = 6
MAX_JOBS = 3
MAX_ROUNDS = 24
REPLAY = ROOT / "benches" / "cal_replay.sv"
LOGIC = ROOT / "rtl" / "pll_logic.sv"
ANALOG = ROOT / "circuits" / "pll_analog.spice"

RESULTS = ["coarse", "fine", "slow_level", "edge", "sat", "done"]


class BenchError(RuntimeError):
    pass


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
    """The reference input, 30 ps edges through 50 Ohm, into the loop's wire to the Start pin."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, vdd), (rise + high_time, vdd), (rise + high_time + EDGE, 0)]
    return (f"Vstart start_src 0 PWL({pwl(points)})\nRstart start_src start {START_OHMS}\n"
            f"Cw_ref start vss {loop_wire('Cw_ref')}")


def divider_source(rises, high_time, vdd):
    """div_clk as the loop gives it, the divide-by-16's output buffer into the clock wire."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, vdd), (rise + high_time, vdd), (rise + high_time + EDGE, 0)]
    # Sizes of XNo1/XPo1 and XNo2/XPo2 of div16_tspc. A 1.2/0.6 um stage without the wire gave
    # a Stop edge of 26 ps (20 to 80 %) against 38 ps behind div16_tspc itself, and the fast
    # ring started 5 ps sooner after the Stop pin.
    return (f"Vstop stop_in 0 PWL({pwl(points)})\n"
            "XSP1 stop_b stop_in vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
            "XSN1 stop_b stop_in vss vss sg13_lv_nmos w=1u l=0.13u\n"
            "XSP2 stop stop_b vdd vdd sg13_lv_pmos w=6u l=0.13u\n"
            "XSN2 stop stop_b vss vss sg13_lv_nmos w=3u l=0.13u\n"
            f"Cw_div stop vss {loop_wire('Cw_div')}")


def loop_wire(name, source=ANALOG):
    """A wire load of pll_analog, as its netlist gives it (10f)."""
    try:
        text = Path(source).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the loop's wire loads: {exc}") from exc
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\d+(?:\.\d+)?f)\s", text + "\n", re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source} gives {len(found)} lines '{name} node node Nf', not one")
    return found[0]


def tdc_instance():
    """The TDC, with its enables through the logic's drivers as in the loop."""
    slow = " ".join(f"en_slow{bit}_pin" for bit in range(14, -1, -1))
    fast = " ".join(f"en_fast{bit}_pin" for bit in range(14, -1, -1))
    coarse = " ".join(f"coarse{bit}" for bit in range(9, -1, -1))
    fine = " ".join(f"fine{bit}" for bit in range(9, -1, -1))
    # The rings kick their enable gates on every edge. Behind the loop's 1 kOhm drivers the slow
    # ring ran 0.5 ps a period slower and the fast one 0.3 ps than with ideal sources, which moved
    # the reading by about 3 ps and changed the pair that calibration keeps at tt.
    drivers = "\n".join(f"R{name}{bit} {name}{bit} {name}{bit}_pin {bridges.DRIVER_OHMS:g}"
                         for name in ("en_slow", "en_fast") for bit in range(14, -1, -1))
    return (f"Xtdc start stop {slow}\n+ {fast}\n+ mode rearm {coarse} slow_level\n"
            f"+ {fine} edge sat done vdd vss tdc\n{drivers}")


def code(prefix, vdd):
    return "(" + "+".join(f"v({prefix}{bit})*{2 ** bit}" for bit in range(10)) + f")/{vdd}"


def deck(corner, words, title, sources, stop_time, saves):
    """A transient of the whole TDC. With words None the sources must drive the enables."""
    loads = "\n".join(f"C{name}{bit} {name}{bit} 0 {LOAD}" for name in ("coarse", "fine") for bit in range(10))
    return f"""{title}
{corner.header}
{corner.cells(*CELLS)}
* The TDC comes first in every deck, so a mismatch sample draws the same devices in each of them.
{tdc_instance()}

* power-up ramp, the operating point of the latches and rings is not unique
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})
Vss vss 0 0
{"" if words is None else word_sources("en_slow", words[0])}
{"" if words is None else word_sources("en_fast", words[1])}
{sources}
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


def enable_steps(prefix, words, changes, vdd):
    """Enable sources that hold the first word and switch to the next one at each change time."""
    lines = []
    for bit in range(14, -1, -1):
        levels = [(word >> bit) & 1 for word in words]
        points = [(0.0, levels[0] * vdd)]
        for change, before, after in zip(changes, levels, levels[1:]):
            points += [(change - EDGE, before * vdd), (change, after * vdd)]
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 PWL({pwl(points)})")
    return "\n".join(lines)


def window_batch(corner, pairs, name):
    """Calibration windows for the pairs, one after another in one transient, as the logic runs
    them: mode pulses once a pair, and the words change between pulses while the rings rest.

    Returns, for each pair, each ring's period, from the edges after the first few of its window,
    and the latency of its first rising edge after mode rises. The counters must hold every
    window's edges when done toggles."""
    folder = Path(corner.workdir) / "windows" / name
    begins = [FIRST_START + (SEGMENT + SEGMENT_GAP) * index for index in range(len(pairs))]
    ends = [begin + SEGMENT for begin in begins]
    changes = [begin - SEGMENT_GAP / 2 for begin in begins[1:]]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    mode = step_source("mode", "mode", begins, SEGMENT, corner.vdd)
    idle = "Vstart start 0 0\nVstop stop 0 0"
    enables = "\n".join([enable_steps("en_slow", [pair[0] for pair in pairs], changes, corner.vdd),
                         enable_steps("en_fast", [pair[1] for pair in pairs], changes, corner.vdd)])
    saves = ["coarse", "fine", "v(done)", "v(mode)", "v(xtdc.slow)", "v(xtdc.fast)"]
    text = deck(corner, None, "tdc calibration windows", "\n".join([rearm, mode, idle, enables]),
                ends[-1] + SEGMENT_GAP, ("window.dat", saves))
    spice.run(text, folder, "window")
    data = spice.read_wrdata(folder / "window.dat", ["coarse", "fine", "done", "mode", "slow", "fast"])
    data = {key: np.array(value) for key, value in data.items()}
    time = data["time"]
    half = corner.vdd / 2
    opened = edges.crossings(time, data["mode"], half)
    closed = edges.crossings(time, data["mode"], half, rising=False)
    if len(opened) != len(pairs) or len(closed) != len(pairs):
        raise BenchError(f"windows {name}: mode pulsed {len(opened)} times for {len(pairs)} pairs")
    toggles = sorted(edges.crossings(time, data["done"], half) +
                     edges.crossings(time, data["done"], half, rising=False))
    results = []
    for index, pair in enumerate(pairs):
        label = f"windows {name}, {pair[0]:#06x} {pair[1]:#06x}"
        found = {}
        done = [moment for moment in toggles if closed[index] < moment < closed[index] + SEGMENT_GAP]
        if len(done) != 1:
            raise BenchError(f"{label}: done toggled {len(done)} times after the window")
        sample = np.searchsorted(time, done[0] + 100e-12)
        for ring, key in (("slow", "coarse"), ("fast", "fine")):
            rises = [moment for moment in edges.crossings(time, data[ring], half)
                     if opened[index] < moment < closed[index]]
            steady = rises[SKIPPED_EDGES:]
            if len(steady) < 4:
                raise BenchError(f"{label}: the {ring} ring gave {len(rises)} edges in the window")
            kept = data[key][sample]
            if abs(kept - len(rises)) > 1.2 or abs(kept - round(kept)) > 0.2:
                raise BenchError(f"{label}: the {key} counter kept {kept:.2f} for {len(rises)} {ring} edges")
            found[ring] = {"period": (steady[-1] - steady[0]) / (len(steady) - 1),
                           "latency": rises[0] - opened[index]}
        results.append(found)
    return results


def window_counts(found, window):
    """Rising edges that a window of the given length counts, from the period and first edge."""
    counts = []
    for ring in ("slow", "fast"):
        period, latency = found[ring]["period"], found[ring]["latency"]
        if not 0 < period < 1e-9 or latency < 0:
            raise BenchError(f"{ring} ring period {period * 1e12:.1f} ps or latency "
                             f"{latency * 1e12:.1f} ps is not a ring's")
        count = int(np.floor((window - latency) / period)) + 1
        if not 0 < count < 1023:
            raise BenchError(f"{ring} ring gives {count} counts in a window, outside the 10-bit counter")
        counts.append(count)
    return counts


def ring_times(found):
    """Each ring's period and first-edge latency in fs, as the replay's table holds them. The
    rings must fit the counters over the logic's longest window."""
    window_counts(found, LONGEST_WINDOW)
    return [round(found[ring][key] / FEMTO) for ring in ("slow", "fast") for key in ("period", "latency")]


def logic_defaults(source=LOGIC):
    """The reset enable words of the logic."""
    try:
        text = Path(source).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the ring defaults: {exc}") from exc
    words = []
    for name in ("EnSlowReset", "EnFastReset"):
        found = re.search(rf"{name}\s*=\s*15'h([0-9A-Fa-f]+)", text)
        if found is None:
            raise BenchError(f"{source} gives no {name} of the form 15'hN")
        words.append(int(found.group(1), 16))
    return tuple(words)


def build_replay(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    package = ROOT / "rtl" / "pll_pkg.sv"
    sources = [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package) + [REPLAY]
    image = folder / "cal_replay.vvp"
    made = subprocess.run(["iverilog", "-g2012", "-s", "cal_replay", "-o", str(image)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if made.returncode != 0:
        raise BenchError(f"iverilog could not build the calibration replay: {made.stderr.strip()[:400]}")
    return image


REPLAY_LINE = {
    "need": re.compile(r"^need ([0-9a-f]{4}) ([0-9a-f]{4}) (count|toggles|chosen)(?: of ([0-9a-f]{4}) ([0-9a-f]{4}))?$"),
    "chosen": re.compile(r"^chosen ([0-9a-f]{4}) ([0-9a-f]{4})$"),
    "stored": re.compile(r"^stored (\d+) (\d+)$"),
    "fail": re.compile(r"^fail ([01])$"),
    "windows": re.compile(r"^windows (\d+) cycles (\d+)$"),
}


def parse_replay(text):
    """The replay's answer: the pair it needs next, or the calibration it ended with."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("ERROR"):
            raise BenchError(f"calibration replay: {line}")
        for key, pattern in REPLAY_LINE.items():
            match = pattern.match(line)
            if match:
                found[key] = match.groups()
    if "need" in found:
        slow, fast, phase, base_slow, base_fast = found["need"]
        answer = {"need": (int(slow, 16), int(fast, 16)), "phase": phase}
        if phase == "toggles":
            if base_slow is None:
                raise BenchError("calibration replay named no base for its toggle windows")
            answer["base"] = (int(base_slow, 16), int(base_fast, 16))
        return answer
    missing = [key for key in ("chosen", "stored", "fail", "windows") if key not in found]
    if missing:
        raise BenchError(f"calibration replay gave no {', '.join(missing)} line")
    return {
        "words": (int(found["chosen"][0], 16), int(found["chosen"][1], 16)),
        "ts_stored": int(found["stored"][0]) / 16 * 1e-12,
        "tres_stored": int(found["stored"][1]) / 16 * 1e-12,
        "fail": found["fail"][0] == "1",
        "windows": int(found["windows"][0]),
    }


def replay(image, table, defaults, folder):
    path = Path(folder) / "ring_table.txt"
    path.write_text("".join(f"{slow:04x} {fast:04x} {' '.join(str(value) for value in times)}\n"
                            for (slow, fast), times in sorted(table.items())))
    ran = subprocess.run(["vvp", "-n", str(image), f"+table={path}", f"+slow_default={defaults[0]:04x}",
                          f"+fast_default={defaults[1]:04x}"], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise BenchError(f"calibration replay exited {ran.returncode}: {ran.stdout.strip()[-400:]}")
    return parse_replay(ran.stdout)


def toggles(words):
    return [(words[0] ^ 1 << bit, words[1] ^ 1 << bit) for bit in range(15)]


def calibrate(corner, jobs=MAX_JOBS):
    """The logic's calibration on window counts from the transistor rings at this corner.

    The replay asks for one pair of words at a time. While it sets the enabled count, and for
    the chosen pair, only that pair is run. The base of the increment windows is run with its
    15 toggles, which the replay asks for next."""
    folder = (Path(corner.workdir) / "calibration").resolve()
    image = build_replay(folder)
    defaults = logic_defaults()
    table, runs = {}, {}
    for _ in range(MAX_ROUNDS):
        answer = replay(image, table, defaults, folder)
        if "need" not in answer:
            break
        batch = [answer["need"]]
        if answer["phase"] == "toggles":
            batch += [pair for pair in [answer["base"]] + toggles(answer["base"])
                      if pair not in table and pair not in batch]
        for pair in batch:
            if any(not pair[ring] >> (5 * stage) & 0b11111 for ring in (0, 1) for stage in range(3)):
                raise BenchError(f"calibration asked for {pair[0]:#06x} {pair[1]:#06x}, "
                                 "which leaves a stage without a buffer")
        parts = max(1, min(jobs, MAX_JOBS, -(-len(batch) // BATCH)))
        groups = [batch[index::parts] for index in range(parts)]
        names = [f"{len(runs) + index:03d}_{group[0][0]:04x}_{group[0][1]:04x}" for index, group in enumerate(groups)]
        with ThreadPoolExecutor(max_workers=parts) as pool:
            for group, found in zip(groups, pool.map(lambda job: window_batch(corner, *job), zip(groups, names))):
                for pair, result in zip(group, found):
                    runs[pair] = result
                    table[pair] = ring_times(result)
                    print(f"window {pair[0]:04x} {pair[1]:04x}: Ts {result['slow']['period'] * 1e12:.2f} ps, "
                          f"Tf {result['fast']['period'] * 1e12:.2f} ps, first edges "
                          f"{result['slow']['latency'] * 1e12:.1f} and {result['fast']['latency'] * 1e12:.1f} ps")
    else:
        raise BenchError(f"calibration did not end within {MAX_ROUNDS} rounds of window runs")
    if answer["fail"]:
        raise BenchError(f"calibration raised cal_fail with words {answer['words'][0]:#06x} {answer['words'][1]:#06x}")
    chosen = runs.get(answer["words"])
    if chosen is None:
        raise BenchError("the chosen words were never counted")
    answer["ts_window"] = chosen["slow"]["period"]
    answer["tf_window"] = chosen["fast"]["period"]
    answer["window_runs"] = len(runs)
    return answer


def sweep_delays(ts, tres):
    """Stop delays through the rising-catch window around the lock point, with one saturated
    conversion on each side. The rising catch gives counts 4 to 12 at tt, and with the offset
    trimmed the lock point sits in the middle of them. A conversion costs about 25 CPU seconds,
    so the 1 ps sweep is left to longer runs."""
    lock = ts + LOCK_FINE * tres
    steps = (-7, -3.5, -2, -1, 0, 1, 2, 3.5, 6.5)
    return lock, [lock + tres * step for step in steps]


def pin_lags(corner, words, delay=300e-12):
    """Delays from the Start and Stop sources to the TDC's pins in one conversion at this corner."""
    name = "tdc_pins"
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = reference_source([FIRST_START], CYCLE / 2, corner.vdd)
    stop = divider_source([FIRST_START + delay], CYCLE / 2, corner.vdd)
    text = deck(corner, words, "tdc Start and Stop pins", "\n".join([rearm, start, stop, "Vmode mode 0 0"]),
                FIRST_START + delay + 0.5e-9, (f"{name}.dat", ["v(start)", "v(stop)"]))
    spice.run(text, corner.workdir, name)
    data = read(corner, name, ["start", "stop"])
    half = corner.vdd / 2
    lags = []
    for key, source in (("start", FIRST_START), ("stop", FIRST_START + delay)):
        rises = edges.crossings(data["time"], data[key], half)
        if len(rises) != 1:
            raise BenchError(f"the {key} pin rose {len(rises)} times in the pin run")
        lags.append(rises[0] - (source + EDGE / 2))
    return lags


SETTLE_AFTER_DONE = 200e-12
RAIL_SHARE = 0.1


def unsettled(sample, vdd):
    """TDC outputs further than a tenth of the supply from either rail."""
    return [key for key, value in sample.items() if RAIL_SHARE * vdd < value < (1 - RAIL_SHARE) * vdd]


def conversions(corner, words, delays, lags):
    starts = [FIRST_START + CYCLE * index for index in range(len(delays))]
    stops = [start + delay - (lags[1] - lags[0]) for start, delay in zip(starts, delays)]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = reference_source(starts, CYCLE / 2, corner.vdd)
    stop = divider_source(stops, CYCLE / 2, corner.vdd)
    mode = "Vmode mode 0 0"
    name = "tdc_sweep"
    columns = ["coarse", "fine", "slow_level", "edge", "sat", "done", "slow", "fast", "start", "stop"]
    saves = ["coarse", "fine", "v(slow_level)", "v(edge)", "v(sat)", "v(done)", "v(xtdc.slow)",
             "v(xtdc.fast)", "v(start)", "v(stop)"]
    bits = [f"{name}{bit}" for name in ("coarse", "fine") for bit in range(10)]
    columns += bits + ["run_slow", "run_fast", "fine_clk"]
    saves += [f"v({bit})" for bit in bits] + ["v(xtdc.run_slow)", "v(xtdc.run_fast)", "v(xtdc.fine_clk)"]
    outputs = bits + ["slow_level", "edge", "sat"]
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
    marks = {key: edges.crossings(time, data[key], half) for key in ("run_slow", "run_fast", "fine_clk", "sat")}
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
        index = np.searchsorted(time, after[0] + SETTLE_AFTER_DONE)
        between = unsettled({key: data[key][index] for key in outputs}, corner.vdd)
        if between:
            raise BenchError(f"{', '.join(between)} between the rails {SETTLE_AFTER_DONE * 1e12:.0f} ps "
                             f"after done at {start * 1e9:.1f} ns")
        index = np.searchsorted(time, end - 0.3e-9)
        if abs(data["coarse"][index]) > 0.2 or abs(data["fine"][index]) > 0.2:
            raise BenchError(f"counts not cleared before the Start after {start * 1e9:.1f} ns")
        inside = {key: [moment for moment in found if start <= moment < after[0]] for key, found in marks.items()}
        split = {}
        if inside["run_slow"] and inside["run_fast"]:
            split["start_path"] = inside["run_slow"][0] - start_pin[0]
            split["stop_path"] = inside["run_fast"][0] - stop_pin[0]
        if len(inside["fine_clk"]) >= FINE_CAP and inside["run_fast"]:
            split["twelve_edges"] = inside["fine_clk"][FINE_CAP - 1] - inside["run_fast"][0]
            split["after_twelfth"] = after[0] - inside["fine_clk"][FINE_CAP - 1]
            if inside["sat"]:
                split["cap"] = inside["sat"][0] - inside["fine_clk"][FINE_CAP - 1]
                split["done"] = after[0] - inside["sat"][0]
        results.append({
            "split": split,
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
    # Saturated as the decode reads it, sat or a count of 12 or more, since the cap can let the
    # count run a little past 12.
    for group, sign in ((high, 1), (low, 0)):
        for item in group:
            if not (item["sat"] or item["fine"] >= FINE_CAP) or item["edge"] != sign:
                raise BenchError(f"Stop delay {item['delay'] * 1e12:.1f} ps gave sat {item['sat']} fine "
                                 f"{item['fine']} edge {item['edge']}, expected a saturated count with edge {sign}")
    if not high:
        raise BenchError("no saturated conversion just past the lock point")
    slowest = min(high, key=lambda item: item["delay"])
    conversion = slowest["conversion"]
    return {
        "fine_step_ps": fine_step * 1e12,
        "conversion_ns": conversion * 1e9,
        "offset_ps": offset * 1e12,
        "raw_offset_ps": raw * 1e12,
        "error_spread_ps": spread * 1e12,
        "sweep_slope": slope,
    }, slowest


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name from signoff/pll.limits.toml (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/CORNER)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TDC_BENCH_JOBS", MAX_JOBS)),
                        help=f"parallel window runs, 1 to {MAX_JOBS} (default TDC_BENCH_JOBS or {MAX_JOBS})")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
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
        cal = calibrate(corner, args.jobs)
        words = cal["words"]
        print(f"calibration: words {words[0]:#06x} {words[1]:#06x} ({bin(words[0]).count('1')} and "
              f"{bin(words[1]).count('1')} enabled), window Ts {cal['ts_window'] * 1e12:.2f} ps, "
              f"Tf {cal['tf_window'] * 1e12:.2f} ps, step {(cal['ts_window'] - cal['tf_window']) * 1e12:.2f} ps; "
              f"logic stored Ts {cal['ts_stored'] * 1e12:.2f} ps, tres {cal['tres_stored'] * 1e12:.2f} ps; "
              f"{cal['windows']} windows, {cal['window_runs']} window runs")
        lags = pin_lags(corner, words)
        print(f"source to pin: Start {lags[0] * 1e12:.1f} ps, Stop {lags[1] * 1e12:.1f} ps")
        lock, delays = sweep_delays(cal["ts_window"], cal["ts_window"] - cal["tf_window"])
        results, ts, tf, step = conversions(corner, words, delays, lags)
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
        found, slowest = figures(results, ts, tres, lock)
        split = slowest["split"]
        labels = (("start_path", "Start pin to slow ring start"), ("stop_path", "Stop pin to fast ring start"),
                  ("twelve_edges", "fast ring start to the twelfth fine clock edge"),
                  ("after_twelfth", "twelfth edge to done"),
                  ("cap", "twelfth edge to sat"), ("done", "sat to done"))
        print(f"conversion of {slowest['conversion'] * 1e9:.3f} ns at Stop {slowest['delay'] * 1e12:.1f} ps: " +
              ", ".join(f"{text} {split[key] * 1e12:.0f} ps" if key in split else f"{text} not seen"
                        for key, text in labels))
        print(f"offset at the lock point {found['raw_offset_ps']:.2f} ps, trim {offset_trim() * 1e12:.2f} ps, "
              f"residual {found['offset_ps']:.2f} ps")
    except (spice.SpiceError, edges.EdgeError, BenchError) as exc:
        print(f"tdc_bench: {exc}", file=sys.stderr)
        return 1

    found["cpu_s"] = spice.cpu_seconds() - begin
    spice.say(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
