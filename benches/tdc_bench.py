#!/usr/bin/env python3
"""TDC bench: Start-Stop sweep, fine step, conversion time and offset of the whole tdc on transistors."""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cosim import bridges  # noqa: E402
from nvpll import edges, logic_constants, spice  # noqa: E402

CELLS = ("tdc", "tdc_core", "tdc_counter", "tdc_ctrl")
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
# The logic holds mode low for one div_clk cycle between windows, so the bench does too. A 4 ns
# gap let the clear after one window reach 1.3 ns into the next at slow.
SEGMENT_GAP = 8.0e-9
SKIPPED_EDGES = 3
BATCH = 6
MAX_JOBS = 3
MAX_ROUNDS = 24
REPLAY = ROOT / "benches" / "cal_replay.sv"
LOGIC = ROOT / "rtl" / "pll_logic.sv"
ANALOG = ROOT / "circuits" / "pll_analog.spice"

RESULTS = ["coarse", "fine", "slow_level", "edge", "sat", "done"]
BITS = [f"{name}{bit}" for name in ("coarse", "fine") for bit in range(10)]
MAX_STEP = 10e-12
CONVERSION_STEP = 5e-12
MAX_COARSE = 63

# Races of the control, each with the inner nets the bench probes for it. A circuit change
# that renames a net is made here alone. Nets inside the core are named as in its schematic, and
# probes() gives the flat name when signoff's core is extracted.
RACES = {
    "start_armed": {
        "win": "Start pin to seen", "against": "three quarters of Ts",
        "nodes": {"armed": "xtdc.xctrl.seen"}},
    "catch_to_gate": {
        "win": "catching fast edge to fine gate closed", "against": "next fast edge at the gate",
        "nodes": {"ring": "xtdc.xctrl.fast_r", "gate": "xtdc.xctrl.gf_xn", "sample": "xtdc.xcore.xdet.mb"}},
    "cap_to_gate": {
        "win": "twelfth fast edge to fine gate closed", "against": "thirteenth fast edge at the gate",
        "nodes": {"ring": "xtdc.xctrl.fast_r", "gate": "xtdc.xctrl.gf_xn"}},
    "counts_settled": {
        "win": "last counter clock to every bit within 10 % of a rail", "against": "last counter clock to done",
        "nodes": {"coarse_clock": "xtdc.coarse_clk", "fine_clock": "xtdc.fine_clk"}},
    "clear": {
        "win": "done to counters cleared and clr, rst_hold released", "against": "done to the next Start pin",
        "nodes": {"clear": "xtdc.clr", "hold": "xtdc.xctrl.rst_hold"}},
    "clear_width": {
        "win": "clr rise to every counter bit cleared", "against": "clr rise to clr released",
        "nodes": {"clear": "xtdc.clr"}},
    "window_end": {
        "win": "mode fall to both count gates closed", "against": "mode fall to a ring run released",
        "nodes": {"coarse_gate": "xtdc.xctrl.gs_xn", "fine_gate": "xtdc.xctrl.gf_xn",
                  "slow_run": "xtdc.run_slow", "fast_run": "xtdc.run_fast", "clear": "xtdc.clr"}},
    "window_gate": {
        "win": "last counted fast edge to fine gate closed at a window end",
        "against": "next fast edge at the gate, and the close after the counted pulse",
        "nodes": {"ring": "xtdc.xctrl.fast_r", "gate": "xtdc.xctrl.gf_xn", "fine_clock": "xtdc.fine_clk"}},
    "coarse_counter_speed": {
        "win": "least slow period the coarse counter keeps", "against": "shortest slow period of calibration",
        "nodes": {"clock": "xtdc.coarse_clk"}},
    "fine_counter_speed": {
        "win": "least fast period the fine counter keeps", "against": "shortest fast period of calibration",
        "nodes": {"clock": "xtdc.fine_clk"}},
}
RACE_SHARE = 0.25

# A mismatch sample's row takes the fine step alone, so a sample runs the calibration and the
# sweep up to its last unsaturated point, and its race table holds the races those transients show.
# The sweep keeps its saturated first conversion: each conversion follows the one before it, and
# without it the samples' fine steps moved by up to 1.6 ps.
SAMPLE_PLAN = ("calibration and the sweep up to its last unsaturated point run; the sweep's saturated high "
               "point (conversion time), the one-reading cases and the counter speed run are left to tt, slow "
               "and fast, since the sampled row takes the fine step alone")
SAMPLE_RACES = ("start_armed", "catch_to_gate", "cap_to_gate", "counts_settled", "clear", "clear_width",
                "window_end", "window_gate")


class BenchError(RuntimeError):
    pass


def probes(*names, netlist=""):
    """Save vectors of the named races' inner nets, keyed by net, each net once."""
    return {node: f"v({spice.core_net(node, netlist)})" for name in names for node in RACES[name]["nodes"].values()}


# CPU seconds of the ngspice runs, by deck name, for the bench's log
RUN_CPU = {}
RUN_CPU_LOCK = threading.Lock()


def run_deck(text, folder, name, share=False):
    """spice.run, with a probe the netlist lacks named by its race."""
    try:
        answer = spice.run(text, folder, name, share=share)
        with RUN_CPU_LOCK:
            RUN_CPU[name] = RUN_CPU.get(name, 0.0) + answer[2]
        return answer
    except spice.SpiceError as exc:
        missing = re.search(r"no such vector ([^\s;]+)", str(exc), re.IGNORECASE)
        if missing is None:
            raise
        node = missing.group(1).lower()
        owners = [race for race, entry in RACES.items()
                  if node in [spice.core_net(probe, text) for probe in entry["nodes"].values()]]
        raise BenchError(f"probe {node} of race {', '.join(owners) or 'none'} is not in the netlist; "
                         "update RACES in benches/tdc_bench.py") from exc


def within(moments, begin, end):
    return [moment for moment in moments if begin <= moment < end]


def margin(win, against, share=None):
    """Lead of the winning path as a share of the losing path, or of the given span."""
    if win is None or against is None:
        return -np.inf
    return (against - win) / (share if share is not None else against)


def race_entry(race, win, against, where, share=None):
    return {"race": race, "win": win, "against": against, "margin": margin(win, against, share), "where": where}


def gate_entry(race, close, ring_rises, ring_falls, counted, period, where):
    """Fine gate close against the fast edges at the gate. The close must come after the last
    counted pulse has ended at the gate and before the next edge, and the margin is the nearer of
    the two as a share of a fast period. None when no pulse was counted."""
    passed = [max((rise for rise in ring_rises if rise < pulse), default=None) for pulse in counted]
    if close is None or not passed or None in passed:
        return race_entry(race, None, None, where)
    ended = [fall for fall in ring_falls if fall > passed[-1]]
    following = [rise for rise in ring_rises if rise > passed[-1]]
    ended = ended[0] if ended else passed[-1] + period / 2
    following = following[0] if following else passed[-1] + period
    entry = race_entry(race, close - passed[-1], following - passed[-1], where, share=period)
    entry["margin"] = min(following - close, close - ended) / period
    return entry


def last_inside(time, signals, low, high, begin, end):
    """Last moment in [begin, end] that any signal lies strictly between low and high: begin when
    none does, end when one is still there at end."""
    time = np.asarray(time)
    span = (time >= begin) & (time <= end)
    if not span.any():
        raise BenchError(f"no samples between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    last_index = np.nonzero(span)[0][-1]
    latest = begin
    for signal in signals:
        signal = np.asarray(signal)
        inside = np.nonzero(span & (signal > low) & (signal < high))[0]
        if inside.size == 0:
            continue
        index = inside[-1]
        if index == last_index:
            return end
        latest = max(latest, float(time[index + 1]))
    return latest


def catch_edge(time, sample, rises, level, period):
    """The fast edge whose sample first differs from the first one, as (count, time), or None.
    The sampler's output follows its edge by more than half a fast period at tt, and holds until
    the next edge has passed the detector's clock buffers, so it is read one period after."""
    values = [np.interp(rise + period, time, sample) > level for rise in rises]
    for index, value in enumerate(values[1:], 1):
        if value != values[0]:
            return index + 1, rises[index]
    return None


def least_kept_period(periods, kept, edges_each):
    """Least period of a scan from long to short before the first segment that lost an edge,
    None when the first one did. Also returns whether every segment kept its edges."""
    if not len(periods) == len(kept) > 0 or any(later >= earlier for earlier, later in zip(periods, periods[1:])):
        raise BenchError("the counter speed scan must run from long to short periods")
    least = None
    for period, count in zip(periods, kept):
        if count != edges_each:
            return least, False
        least = period
    return least, True


def race_table(entries, names=tuple(RACES)):
    """The worst entry of each named race, in the order of RACES; a race with none is None."""
    table = {}
    for name in [race for race in RACES if race in names]:
        mine = [entry for entry in entries if entry["race"] == name]
        table[name] = min(mine, key=lambda entry: entry["margin"]) if mine else None
    unknown = {entry["race"] for entry in entries} - set(RACES)
    if unknown:
        raise BenchError(f"race entries for unknown races {', '.join(sorted(unknown))}")
    return table


def least_margin(table):
    """The least margin of the table and its race; a race not measured counts as lost."""
    missing = [name for name, entry in table.items() if entry is None]
    if missing:
        return -np.inf, missing[0]
    name = min(table, key=lambda key: table[key]["margin"])
    return table[name]["margin"], name


def print_races(table):
    print("race | must win | ps | against | ps | margin % | where")
    for name, entry in table.items():
        text = RACES[name]
        if entry is None:
            print(f"{name} | {text['win']} | - | {text['against']} | - | not measured | -")
            continue
        win = "never" if entry["win"] is None else f"{entry['win'] * 1e12:.1f}"
        against = "-" if entry["against"] is None else f"{entry['against'] * 1e12:.1f}"
        short = " (under a quarter)" if entry["margin"] < RACE_SHARE else ""
        print(f"{name} | {text['win']} | {win} | {text['against']} | {against} | "
              f"{entry['margin'] * 100:.1f}{short} | {entry['where']}")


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


def deck(corner, words, title, sources, stop_time, saves, max_step=MAX_STEP, instance=None, extra=""):
    """A transient of the whole TDC. With words None the sources must drive the enables."""
    loads = "\n".join(f"C{name}{bit} {name}{bit} 0 {LOAD}" for name in ("coarse", "fine") for bit in range(10))
    return f"""{title}
{corner.header}
{corner.cells(*CELLS)}
{extra}
* The TDC comes first in every deck, so a mismatch sample draws the same devices in each of them.
{instance or tdc_instance()}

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

* trap with a capped step. A 10 ps cap moved Ts by 0.9 ps and turned a Stop near a slow edge
* from a saturated reading into a fine count of 2, so conversions take about 50 steps a ring cycle.
.options method=trap trtol=1
.tran 1p {stop_time:.6e} 0 {max_step:.3e} uic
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


def window_batch(corner, pairs, name, races=None):
    """Calibration windows for the pairs, one after another in one transient, as the logic runs
    them: mode pulses once a pair, and the words change between pulses while the rings rest.

    Returns, for each pair, each ring's period, from the edges after the first few of its window,
    and the latency of its first rising edge after mode rises. The counters must hold every
    window's edges when done toggles. Each window's race entries go to races before its counts
    are checked, so a window that loses a count still leaves its races."""
    folder = Path(corner.workdir) / "windows" / name
    begins = [FIRST_START + (SEGMENT + SEGMENT_GAP) * index for index in range(len(pairs))]
    ends = [begin + SEGMENT for begin in begins]
    changes = [begin - SEGMENT_GAP / 2 for begin in begins[1:]]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    mode = step_source("mode", "mode", begins, SEGMENT, corner.vdd)
    idle = "Vstart start 0 0\nVstop stop 0 0"
    enables = "\n".join([enable_steps("en_slow", [pair[0] for pair in pairs], changes, corner.vdd),
                         enable_steps("en_fast", [pair[1] for pair in pairs], changes, corner.vdd)])
    columns = ["coarse", "fine", "done", "mode", "slow", "fast"] + BITS
    saves = ["coarse", "fine", "v(done)", "v(mode)", "v(xtdc.slow)", "v(xtdc.fast)"] + [f"v({bit})" for bit in BITS]
    inner = probes("window_end", "counts_settled", "clear", "window_gate", netlist=corner.netlist)
    columns += list(inner)
    saves += list(inner.values())
    text = deck(corner, None, "tdc calibration windows", "\n".join([rearm, mode, idle, enables]),
                ends[-1] + SEGMENT_GAP, ("window.dat", saves))
    # The loop bench calibrates with these same decks at each corner (spice.shared_store).
    run_deck(text, folder, "window", share=True)
    data = spice.read_wrdata(folder / "window.dat", columns)
    data = {key: np.array(value) for key, value in data.items()}
    time = data["time"]
    half = corner.vdd / 2
    opened = edges.crossings(time, data["mode"], half)
    closed = edges.crossings(time, data["mode"], half, rising=False)
    if len(opened) != len(pairs) or len(closed) != len(pairs):
        raise BenchError(f"windows {name}: mode pulsed {len(opened)} times for {len(pairs)} pairs")
    toggles = sorted(edges.crossings(time, data["done"], half) +
                     edges.crossings(time, data["done"], half, rising=False))
    marks = {key: (edges.crossings(time, data[key], half), edges.crossings(time, data[key], half, rising=False))
             for key in inner}
    shapes = {ring: ring_marks(time, data[ring], corner.vdd) for ring in ("slow", "fast")}
    nodes = RACES["window_end"]["nodes"]
    results = []
    for index, pair in enumerate(pairs):
        label = f"windows {name}, {pair[0]:#06x} {pair[1]:#06x}"
        found = {}
        done = [moment for moment in toggles if closed[index] < moment < closed[index] + SEGMENT_GAP]
        if len(done) != 1:
            raise BenchError(f"{label}: done toggled {len(done)} times after the window")
        sample = np.searchsorted(time, done[0] + 100e-12)
        lost = []
        for ring, key in (("slow", "coarse"), ("fast", "fine")):
            rises = [moment for moment in edges.crossings(time, data[ring], half)
                     if opened[index] < moment < closed[index]]
            steady = rises[SKIPPED_EDGES:]
            if len(steady) < 4:
                raise BenchError(f"{label}: the {ring} ring gave {len(rises)} edges in the window")
            kept = data[key][sample]
            if abs(kept - len(rises)) > 1.2 or abs(kept - round(kept)) > 0.2:
                lost.append(f"{label}: the {key} counter kept {kept:.2f} for {len(rises)} {ring} edges")
            found[ring] = {"period": (steady[-1] - steady[0]) / (len(steady) - 1),
                           "latency": rises[0] - opened[index]}
            found[ring].update(ring_shape(shapes[ring], opened[index], closed[index]))

        # window end and counts settled
        closing = [within(marks[nodes[gate]][1], closed[index], done[0]) for gate in ("coarse_gate", "fine_gate")]
        stopping = [within(marks[nodes[run]][1], closed[index], done[0] + SEGMENT_GAP / 2)
                    for run in ("slow_run", "fast_run")]
        gates = max(moments[0] for moments in closing) - closed[index] if all(closing) else None
        runs = min(moments[0] for moments in stopping) - closed[index] if all(stopping) else None
        entries = [race_entry("window_end", gates, runs, label)]
        entries.append(settle_entry(time, data, marks, corner.vdd, opened[index], done[0], label))
        if index + 1 < len(pairs):
            entries.append(window_clear_entry(time, data, corner.vdd, done[0], opened[index + 1], label))
        gate = RACES["window_gate"]["nodes"]
        shut = within(marks[gate["gate"]][1], closed[index], done[0])
        entries.append(gate_entry("window_gate", shut[0] if shut else None,
                                  within(marks[gate["ring"]][0], opened[index], done[0]),
                                  within(marks[gate["ring"]][1], opened[index], done[0]),
                                  within(marks[gate["fine_clock"]][0], opened[index], done[0]),
                                  found["fast"]["period"], label))
        if races is not None:
            races += entries
        if lost:
            raise BenchError("; ".join(lost))
        results.append(found)
    return results


def window_clear_entry(time, data, vdd, done, following, where):
    """Clear race of a window: done to clr back below a tenth of the supply, against done to the
    next window's mode edge. Mode holds rst_hold through a window, so only clr counts here."""
    signal = data[RACES["clear"]["nodes"]["clear"]]
    up = cross(time, signal, vdd / 2, done, done + SEGMENT_GAP)
    down = cross(time, signal, RAIL_SHARE * vdd, up[0], done + SEGMENT_GAP, rising=False) if up else []
    return race_entry("clear", down[0] - done if down else None, following - done, where + ", next window")


def ring_marks(time, signal, vdd):
    return {level: (edges.crossings(time, signal, level * vdd), edges.crossings(time, signal, level * vdd, rising=False))
            for level in (0.2, 0.5, 0.8)}


def ring_shape(marks, begin, end):
    """High share at half supply and 20 to 80 % rise and fall of a ring's steady cycles in a window."""
    rises = within(marks[0.5][0], begin, end)[SKIPPED_EDGES:]
    falls = within(marks[0.5][1], begin, end)
    if len(rises) < 4:
        raise BenchError(f"{len(rises)} steady ring edges, too few for the ring's shape")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    highs = [after[0] - rise for rise in rises[:-1] if (after := within(falls, rise, rise + period))]

    def slews(start, finish):
        spans = []
        for moment in within(finish, rises[0], end):
            before = within(start, moment - period / 2, moment)
            if before:
                spans.append(moment - before[-1])
        return spans

    rise = slews(marks[0.2][0], marks[0.8][0])
    fall = slews(marks[0.8][1], marks[0.2][1])
    if not highs or not rise or not fall:
        raise BenchError("the ring's steady cycles give no high phase, rise or fall")
    return {"high": float(np.mean(highs)) / period, "rise": float(np.mean(rise)), "fall": float(np.mean(fall))}


def settle_entry(time, data, marks, vdd, begin, done, where):
    """Counts settled: the last counter clock edge before done to the last bit within a tenth of a
    rail, against the same edge to done. A bit still between the rails when the clear rises, or
    half a nanosecond after done, has not settled."""
    nodes = RACES["counts_settled"]["nodes"]
    clear_node = RACES["clear"]["nodes"]["clear"]
    if marks is None:
        clocks = [moment for key in ("coarse_clock", "fine_clock")
                  for moment in cross(time, data[nodes[key]], vdd / 2, begin, done)]
        clear = cross(time, data[clear_node], vdd / 2, done, done + 0.5e-9)
    else:
        clocks = within(marks[nodes["coarse_clock"]][0] + marks[nodes["fine_clock"]][0], begin, done)
        clear = within(marks[clear_node][0], done, done + 0.5e-9) if clear_node in marks else []
    if not clocks:
        return race_entry("counts_settled", None, None, where)
    last = max(clocks)
    end = clear[0] if clear else done + 0.5e-9
    settled = last_inside(time, [data[bit] for bit in BITS], RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd, last, end)
    return race_entry("counts_settled", settled - last, done - last, where)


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


def calibrate(corner, jobs=MAX_JOBS, races=None):
    """The logic's calibration on window counts from the transistor rings at this corner.

    The replay asks for one pair of words at a time. While it sets the enabled count, and for
    the chosen pair, only that pair is run. The base of the increment windows is run with its
    15 toggles, which the replay asks for next. The race entries of each window go to races as
    it is run, so a calibration that stops still leaves them."""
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
            for group, found in zip(groups, pool.map(lambda job: window_batch(corner, *job, races), zip(groups, names))):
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
    answer["shortest"] = {ring: min((result[ring] for result in runs.values()), key=lambda found: found["period"])
                          for ring in ("slow", "fast")}
    return answer


SWEEP_STEPS = (-6.5, -3, -1.5, -0.5, 0.5, 1.5, 2.5, 4)
HIGH_STEP = 7


def sweep_delays(ts, tres, high_end=True):
    """Stop delays through the rising-catch window around the lock point, with one saturated
    conversion on each side, the high one last and left out on request. The rising catch gives
    counts 4 to 12 at tt, and with the offset trimmed the lock point sits in the middle of them. A
    conversion costs about 25 CPU seconds, so the 1 ps sweep is left to longer runs."""
    lock = ts + LOCK_FINE * tres
    steps = SWEEP_STEPS + ((HIGH_STEP,) if high_end else ())
    return lock, [lock + tres * step for step in steps]


def pin_lags(corner, words, delay=300e-12):
    """Delays from the Start and Stop sources to the TDC's pins in one conversion at this corner."""
    name = "tdc_pins"
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = reference_source([FIRST_START], CYCLE / 2, corner.vdd)
    stop = divider_source([FIRST_START + delay], CYCLE / 2, corner.vdd)
    text = deck(corner, words, "tdc Start and Stop pins", "\n".join([rearm, start, stop, "Vmode mode 0 0"]),
                FIRST_START + delay + 0.5e-9, (f"{name}.dat", ["v(start)", "v(stop)"]))
    run_deck(text, corner.workdir, name)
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


def cross(time, signal, level, begin, end, rising=True):
    """Crossings of a level in [begin, end), from that slice of the waveform only."""
    first = max(int(np.searchsorted(time, begin)) - 1, 0)
    last = int(np.searchsorted(time, end)) + 1
    return within(edges.crossings(time[first:last], signal[first:last], level, rising), begin, end)


CONVERSION_RACES = ("start_armed", "catch_to_gate", "cap_to_gate", "counts_settled", "clear", "clear_width")


def conversion_races(time, data, vdd, start_pin, done, saturated, next_start, ts, tf, where):
    """Race entries of one conversion, from its Start pin edge to the next Start pin edge."""
    half = vdd / 2
    horizon = done + CYCLE / 2
    entries = []

    armed = cross(time, data[RACES["start_armed"]["nodes"]["armed"]], half, start_pin, start_pin + CYCLE / 2)
    entries.append(race_entry("start_armed", armed[0] - start_pin if armed else None, 0.75 * ts, where))

    # fine gate close against the next fast edge at the gate
    # The edges that passed are those that made a fine clock pulse, and the ring's first short
    # pulse may make none, so the edges are matched through the fine clock rather than counted.
    race = "cap_to_gate" if saturated else "catch_to_gate"
    nodes = RACES[race]["nodes"]
    close = cross(time, data[nodes["gate"]], half, start_pin, done, rising=False)
    ring = cross(time, data[nodes["ring"]], half, start_pin, horizon)
    counted = cross(time, data[RACES["counts_settled"]["nodes"]["fine_clock"]], half, start_pin, horizon)
    passed = [max((rise for rise in ring if rise < pulse), default=None) for pulse in counted]
    reference, against, shut, gate_where = None, None, close[0] if close else None, where
    if close and counted and None not in passed:
        following = [rise for rise in ring if rise > passed[-1]]
        against = following[0] if following else passed[-1] + tf
        if saturated:
            if len(counted) >= FINE_CAP:
                reference = passed[FINE_CAP - 1]
            if len(counted) > FINE_CAP:
                # a thirteenth edge made a pulse, so the gate shut after it whatever its node shows
                against = passed[FINE_CAP]
                shut = max(shut, against + 1e-15)
                gate_where += ", a thirteenth fine clock pulse"
        else:
            caught = catch_edge(time, data[nodes["sample"]], cross(time, data["fast"], half, start_pin, close[0]),
                                half, tf)
            if caught is not None:
                reference = caught[1]
            else:
                # The margin does not depend on the reference edge, so only the printed paths do.
                reference = passed[0]
                gate_where += ", no sample changed one period after its edge, paths from the first counted edge"
    if reference is None:
        entries.append(race_entry(race, None, None, gate_where))
    else:
        entry = race_entry(race, shut - reference, against - reference, gate_where, share=tf)
        ended = cross(time, data[nodes["ring"]], half, passed[-1], horizon, rising=False)
        if ended:
            entry["margin"] = min(entry["margin"], (shut - ended[0]) / tf)
        entries.append(entry)

    entries.append(settle_entry(time, data, None, vdd, start_pin, done, where))

    # clear and release
    clear, hold = (data[RACES["clear"]["nodes"][key]] for key in ("clear", "hold"))
    bits = [data[bit] for bit in BITS]
    raised = cross(time, clear, half, done, horizon)
    released = []
    for signal in (clear, hold):
        up = cross(time, signal, half, done, horizon)
        down = cross(time, signal, RAIL_SHARE * vdd, up[0], horizon, rising=False) if up else []
        released.append(down[0] if down else None)
    cleared = None
    if raised and released[0] is not None:
        cleared = last_inside(time, bits, RAIL_SHARE * vdd, np.inf, raised[0], released[0])
        if cleared >= released[0]:
            cleared = None
    if next_start is not None:
        finished = None if None in released or cleared is None else max(released + [cleared]) - done
        entries.append(race_entry("clear", finished, next_start - done, where))
    lets_go = cross(time, clear, half, raised[0], horizon, rising=False) if raised else []
    entries.append(race_entry("clear_width", None if cleared is None else cleared - raised[0],
                              lets_go[0] - raised[0] if lets_go else None, where))
    return entries


def pin_marks(data, half):
    """Every done toggle, and the rising Start and Stop edges at the TDC's pins."""
    time = data["time"]
    toggles = sorted(edges.crossings(time, data["done"], half) +
                     edges.crossings(time, data["done"], half, rising=False))
    return toggles, edges.crossings(time, data["start"], half), edges.crossings(time, data["stop"], half)


def conversions(corner, words, delays, lags, max_step=CONVERSION_STEP, name="tdc_sweep"):
    """The Start-Stop sweep, back to back every reference period in one transient. Returns the
    readings, both ring periods, the largest step on a slow edge and the race entries."""
    starts = [FIRST_START + CYCLE * index for index in range(len(delays))]
    stops = [start + delay - (lags[1] - lags[0]) for start, delay in zip(starts, delays)]
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    start = reference_source(starts, CYCLE / 2, corner.vdd)
    stop = divider_source(stops, CYCLE / 2, corner.vdd)
    mode = "Vmode mode 0 0"
    columns = ["coarse", "fine", "slow_level", "edge", "sat", "done", "slow", "fast", "start", "stop"]
    saves = ["coarse", "fine", "v(slow_level)", "v(edge)", "v(sat)", "v(done)", "v(xtdc.slow)",
             "v(xtdc.fast)", "v(start)", "v(stop)"]
    bits = [f"{name}{bit}" for name in ("coarse", "fine") for bit in range(10)]
    columns += bits + ["run_slow", "run_fast", "fine_clk"]
    saves += [f"v({bit})" for bit in bits] + ["v(xtdc.run_slow)", "v(xtdc.run_fast)", "v(xtdc.fine_clk)"]
    outputs = bits + ["slow_level", "edge", "sat"]
    inner = probes(*CONVERSION_RACES, netlist=corner.netlist)
    columns += list(inner)
    saves += list(inner.values())
    text = deck(corner, words, "tdc Start-Stop sweep", "\n".join([rearm, start, stop, mode]),
                starts[-1] + CYCLE, (f"{name}.dat", saves), max_step=max_step)
    run_deck(text, corner.workdir, name)
    data = read(corner, name, columns)
    time = data["time"]
    half = corner.vdd / 2
    toggles, start_pins, stop_pins = pin_marks(data, half)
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
            "start_pin": start_pin[0],
            "done": after[0],
        })
    ts = ring_period(time, data["slow"], half, starts)
    tf = ring_period(time, data["fast"], half, starts)
    steps = edge_steps(time, data["slow"], corner.vdd)
    entries = []
    for index, item in enumerate(results):
        following = results[index + 1]["start_pin"] if index + 1 < len(results) else None
        saturated = item["sat"] == 1 or item["fine"] >= FINE_CAP
        entries += conversion_races(time, data, corner.vdd, item["start_pin"], item["done"], saturated, following,
                                    ts, tf, f"{name}, Stop {item['delay'] * 1e12:.1f} ps")
    return results, ts, tf, steps, entries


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
    """Interval from the counts by the rule of rtl/tdc_decode.sv, in seconds. A count's bin
    ends at its own step, so the interval is read half a step back, from the bin's middle,
    which the logic takes in its offset."""
    near_count = int(np.ceil(NEAR_SHARE * ts / tres - 1e-9))
    rising = result["edge"] == 1
    saturated = result["sat"] == 1 or result["fine"] >= FINE_CAP
    fine = FINE_CAP if saturated else result["fine"]
    coarse = min(result["coarse"], MAX_COARSE)
    # a Stop within a step after the first rising edge reads every sample low
    if saturated and not rising and result["slow_level"] and coarse == 1:
        rising, saturated, fine = True, False, 1
    near = not saturated and fine < near_count
    if rising and not result["slow_level"] and near and coarse:
        coarse += 1
    elif not rising and result["slow_level"] and not near and coarse:
        coarse -= 1
    residue = fine * tres
    if saturated:
        residue = max(6 * tres + ts / 4, residue)
    return coarse * ts + (0 if rising else ts / 2) + residue - tres / 2


def wrapped_error(interval, lock):
    """Phase error wrapped to one reference period, as the decode gives it."""
    error = interval - lock
    while error >= CYCLE / 2:
        error -= CYCLE
    while error < -CYCLE / 2:
        error += CYCLE
    return error


def case_frames():
    """The one-reading cases, a reference period each: name, whether Start comes, and the Stop
    rises as offsets from the frame's Start. Each frame is also the conversion after the one
    before it."""
    frames = [(f"Stop at {phase:.1f} ns", True, [phase * 1e-9]) for phase in np.arange(0.0, 8.0, 0.5)]
    frames += [
        ("swallow, Stop 8.5 ns after Start", True, []),
        ("Stop 0.5 ns after the swallowed one", True, [0.5e-9]),
        ("no Stop", True, []),
        ("no Stop again", True, []),
        ("Stop with no Start", False, [1.0e-9]),
        ("Stops with no Start, the second 0.5 ns before the next Start", False, [1.0e-9, 7.5e-9]),
        ("Start after a Stop before it, next Stop at 7.5 ns", True, [7.5e-9]),
        ("Stop at 4.0 ns after the cases", True, [4.0e-9]),
    ]
    return frames


def judge_frame(has_start, delay, readings, lock, ts, tres, armed=True):
    """Verdict on one frame: the problems found, empty when it gave what it must.

    A frame with a Start must find the TDC at rest and armed by that Start, and give exactly one
    reading of the sign of its Stop delay wrapped to a reference period, and with no Stop in the
    frame a saturated one that reads negative. A frame without a Start gives no reading."""
    if not has_start:
        return [f"{len(readings)} readings with no Start"] if readings else []
    problems = [] if armed else ["Start missed, the TDC was not at rest"]
    if len(readings) != 1:
        return problems + [f"{len(readings)} readings"]
    reading = readings[0]
    if reading.get("unsettled"):
        return [reading["unsettled"]]
    error = wrapped_error(decode(reading, ts, tres), lock)
    if delay is None:
        if not (reading["sat"] or reading["fine"] >= FINE_CAP):
            problems.append("not saturated with no Stop")
        expected = -1
    else:
        expected = 1 if wrapped_error(delay, lock) > 0 else -1
    if np.sign(error) != expected:
        problems.append(f"error {error * 1e9:+.3f} ns, expected {'positive' if expected > 0 else 'negative'}")
    return problems


def read_counts(time, data, moment, vdd):
    """The outputs 60 and 160 ps after a done toggle, and whether they had settled."""
    sample = {}
    for offset in (60e-12, 160e-12):
        index = min(int(np.searchsorted(time, moment + offset)), len(time) - 1)
        sample[offset] = {key: data[key][index] for key in data}
    early, late = sample[60e-12], sample[160e-12]
    reading = {"coarse": int(round(late["coarse"])), "fine": int(round(late["fine"])),
               "slow_level": int(late["slow_level"] > vdd / 2), "edge": int(late["edge"] > vdd / 2),
               "sat": int(late["sat"] > vdd / 2), "done": moment}
    for key in ("coarse", "fine"):
        if abs(early[key] - late[key]) > 0.2 or abs(late[key] - round(late[key])) > 0.2:
            reading["unsettled"] = f"{key} not settled after done"
    index = min(int(np.searchsorted(time, moment + SETTLE_AFTER_DONE)), len(time) - 1)
    between = unsettled({key: data[key][index] for key in BITS + ["slow_level", "edge", "sat"]}, vdd)
    if between:
        reading["unsettled"] = f"{', '.join(between)} between the rails after done"
    return reading


def reading_cases(corner, words, lags, cal, max_step=CONVERSION_STEP, name="tdc_cases"):
    """Every one-reading case back to back in one transient. Returns the frame results and the
    race entries of the conversions in it."""
    frames = case_frames()
    begins = [FIRST_START + CYCLE * index for index in range(len(frames))]
    skew = lags[1] - lags[0]
    starts = [begin for begin, frame in zip(begins, frames) if frame[1]]
    stops = sorted(begin + offset - skew for begin, frame in zip(begins, frames) for offset in frame[2])
    if stops[0] <= 0 or any(later - earlier < CYCLE / 2 + 2 * EDGE for earlier, later in zip(stops, stops[1:])):
        raise BenchError("the case frames put two Stop pulses closer than half a reference period")
    rearm = step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd)
    sources = [rearm, reference_source(starts, CYCLE / 2, corner.vdd), divider_source(stops, CYCLE / 2, corner.vdd),
               "Vmode mode 0 0"]
    columns = ["coarse", "fine", "slow_level", "edge", "sat", "done", "slow", "fast", "start", "stop"] + BITS
    saves = ["coarse", "fine", "v(slow_level)", "v(edge)", "v(sat)", "v(done)", "v(xtdc.slow)",
             "v(xtdc.fast)", "v(start)", "v(stop)"] + [f"v({bit})" for bit in BITS]
    inner = probes(*CONVERSION_RACES, netlist=corner.netlist)
    columns += list(inner)
    saves += list(inner.values())
    text = deck(corner, words, "tdc one-reading cases", "\n".join(sources), begins[-1] + CYCLE,
                (f"{name}.dat", saves), max_step=max_step)
    run_deck(text, corner.workdir, name)
    data = read(corner, name, columns)
    time = data["time"]
    half = corner.vdd / 2
    toggles, start_pins, stop_pins = pin_marks(data, half)
    ts, tres = cal["ts_stored"], cal["tres_stored"]
    tf = ts - tres
    lock = ts + LOCK_FINE * tres + offset_trim()
    run_s = RACES["start_armed"]["nodes"]["armed"]
    results, entries = [], []
    for begin, (label, has_start, _) in zip(begins, frames):
        end = begin + CYCLE
        start_pin = within(start_pins, begin, begin + CYCLE / 2) if has_start else []
        if has_start and len(start_pin) != 1:
            raise BenchError(f"case '{label}': {len(start_pin)} Start pin edges")
        origin = start_pin[0] if start_pin else begin
        stop_pin = within(stop_pins, origin - 0.2e-9, end)
        delay = stop_pin[0] - origin if has_start and stop_pin else None
        found = [read_counts(time, data, moment, corner.vdd) for moment in within(toggles, origin, end)]
        armed = has_start and np.interp(origin, time, data[run_s]) < half and bool(
            cross(time, data[run_s], half, origin, origin + CYCLE / 2))
        problems = judge_frame(has_start, delay, found, lock, ts, tres, armed)
        results.append({"case": label, "start": has_start, "delay": delay, "readings": found, "problems": problems,
                        "origin": origin})

    # Races only from conversions that started from rest and gave their one reading, since a
    # failed case is reported as such and its waveforms hold no clean race.
    for index, item in enumerate(results):
        if not item["start"] or item["problems"] or index and results[index - 1]["problems"]:
            continue
        reading = item["readings"][0]
        following = [pin for pin in start_pins if pin > reading["done"]]
        entries += conversion_races(time, data, corner.vdd, item["origin"], reading["done"],
                                    bool(reading["sat"] or reading["fine"] >= FINE_CAP),
                                    following[0] if following else None, ts, tf, f"{name}, {item['case']}")
    return results, entries, lock


def print_cases(results, lock, ts, tres):
    print("case | Stop after Start ns | readings | coarse fine edge level sat | error ns | verdict")
    for index, item in enumerate(results):
        delay = "none" if item["delay"] is None else f"{item['delay'] * 1e9:.3f}"
        shown = []
        for reading in item["readings"]:
            error = wrapped_error(decode(reading, ts, tres), lock)
            shown.append(f"{reading['coarse']} {reading['fine']} {reading['edge']} {reading['slow_level']} "
                         f"{reading['sat']} | {error * 1e9:+.3f}")
        after = results[index + 1] if index + 1 < len(results) else None
        verdict = "; ".join(item["problems"]) or "ok"
        if after is not None:
            verdict += ", next conversion " + ("ok" if not after["problems"] else "fails")
        print(f"{item['case']} | {delay} | {len(item['readings'])} | {' / '.join(shown) or '- | -'} | {verdict}")


SPEED_FACTORS = tuple(round(1.4 - 0.05 * step, 2) for step in range(17))
SPEED_EDGES = 5
SPEED_REST = 1.5e-9


def speed_cell(source=ROOT / "circuits" / "tdc.spice"):
    """The tdc with its control's ring inputs brought out as ports, so sources can clock the gates
    and counters while the rings rest. The instances keep their names and order."""
    text = Path(source).read_text()
    text, heads = re.subn(r"^\.subckt\s+tdc\s", ".subckt tdc_speed speed_slow speed_fast ", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    text, lines = re.subn(r"^(Xctrl\s+start\s+stop\s+mode\s+rearm\s+)slow\s+fast\s", r"\1speed_slow speed_fast ",
                          text, flags=re.IGNORECASE | re.MULTILINE)
    if heads != 1 or lines != 1:
        raise BenchError(f"{source}: no '.subckt tdc' with an 'Xctrl start stop mode rearm slow fast' line")
    return text


def clock_points(begin, period, shape, count, vdd):
    """PWL points of count trapezoid pulses from begin, with the ring's duty and 20 to 80 % slews."""
    rise = min(shape["rise"] / 0.6, 0.3 * period)
    fall = min(shape["fall"] / 0.6, 0.3 * period)
    high = shape["high"] * period
    points = []
    for pulse in range(count):
        edge = begin + pulse * period
        points += [(edge - rise / 2, 0), (edge + rise / 2, vdd), (edge + high - fall / 2, vdd),
                   (edge + high + fall / 2, 0)]
    return points


def burst_counts(codes):
    """Counts kept in each burst from the codes read before the first and after every burst; -1
    where a code lies between two whole numbers."""
    whole = [round(code) if abs(code - round(code)) < 0.2 else None for code in codes]
    return [after - before if None not in (before, after) else -1 for before, after in zip(whole, whole[1:])]


def counter_speed(corner, words, shortest, max_step=MAX_STEP, name="tdc_counter_speed"):
    """Each counter clocked through its own gate in a calibration window by a source with the
    duty and edges of the shortest ring period calibration measured, in bursts from 1.4 down to
    0.6 times that period with a rest between them. Returns the race entries."""
    slots, begin = [], FIRST_START + 0.5e-9
    longest = max(shortest["slow"]["period"], shortest["fast"]["period"])
    for factor in SPEED_FACTORS:
        slots.append(begin)
        begin += SPEED_EDGES * factor * longest + SPEED_REST
    window_end = begin
    sources = [step_source("rearm", "rearm", [0.3e-9], 0.4e-9, corner.vdd),
               step_source("mode", "mode", [FIRST_START], window_end - FIRST_START, corner.vdd),
               "Vstart start 0 0\nVstop stop 0 0"]
    for ring in ("slow", "fast"):
        period = shortest[ring]["period"]
        points = [(0.0, 0)]
        for slot, factor in zip(slots, SPEED_FACTORS):
            points += clock_points(slot, factor * period, shortest[ring], SPEED_EDGES, corner.vdd)
        sources.append(f"Vspeed_{ring} speed_{ring} 0 PWL({pwl(points)})")
    instance, named = re.subn(r"\btdc$", "tdc_speed", tdc_instance().replace("Xtdc ", "Xtdc speed_slow speed_fast ", 1),
                              count=1, flags=re.MULTILINE)
    if named != 1:
        raise BenchError("the TDC instance line names no subcircuit tdc at its end")
    inner = probes("coarse_counter_speed", "fine_counter_speed", netlist=corner.netlist)
    text = deck(corner, words, "tdc counter speed", "\n".join(sources), window_end + 0.5e-9,
                (f"{name}.dat", ["coarse", "fine"] + list(inner.values())), max_step=max_step,
                instance=instance, extra=speed_cell())
    run_deck(text, corner.workdir, name)
    data = read(corner, name, ["coarse", "fine"] + list(inner))
    time = data["time"]
    marks = slots[1:] + [window_end]
    entries = []
    for race, key, ring in (("coarse_counter_speed", "coarse", "slow"), ("fine_counter_speed", "fine", "fast")):
        kept = burst_counts([np.interp(moment - SPEED_REST / 8, time, data[key]) for moment in [slots[0]] + marks])
        period = shortest[ring]["period"]
        least, every = least_kept_period([factor * period for factor in SPEED_FACTORS], kept, SPEED_EDGES)
        where = f"{name}, kept {' '.join(str(count) for count in kept)} of {SPEED_EDGES} a burst" + (
            ", every burst kept, so the margin is at least this" if every else "")
        entries.append(race_entry(race, least, period, where))
    return entries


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


def figures(results, ts, tres, lock, high_end=True):
    """Fine step, offset and error spread from the unsaturated conversions, the check of the
    saturated ends, and with the high end, the conversion time. Also returns the saturated
    conversion that was timed, or None without the high end."""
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
    found = {
        "fine_step_ps": fine_step * 1e12,
        "offset_ps": offset * 1e12,
        "raw_offset_ps": raw * 1e12,
        "error_spread_ps": spread * 1e12,
        "sweep_slope": slope,
    }

    high = [item for item in results if item["delay"] > lock + 6 * tres]
    low = [item for item in results if item["delay"] < lock - 6 * tres]
    # Saturated as the decode reads it, sat or a count of 12 or more, since the cap can let the
    # count run a little past 12.
    for group, sign in ((high, 1), (low, 0)):
        for item in group:
            if not (item["sat"] or item["fine"] >= FINE_CAP) or item["edge"] != sign:
                raise BenchError(f"Stop delay {item['delay'] * 1e12:.1f} ps gave sat {item['sat']} fine "
                                 f"{item['fine']} edge {item['edge']}, expected a saturated count with edge {sign}")
    if not high_end:
        return found, None
    if not high:
        raise BenchError("no saturated conversion just past the lock point")
    slowest = min(high, key=lambda item: item["delay"])
    found["conversion_ns"] = slowest["conversion"] * 1e9
    return found, slowest


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name from signoff/pll.limits.toml (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/CORNER)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TDC_BENCH_JOBS", MAX_JOBS)),
                        help=f"parallel window runs, 1 to {MAX_JOBS} (default TDC_BENCH_JOBS or {MAX_JOBS})")
    parser.add_argument("--step-check", action="store_true",
                        help="run the sweep again at half the largest step and print how far each reading moves")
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

    sample = corner.seed is not None
    spice.yield_to_tt_loop("tdc_sample" if sample else "tdc")
    begin = spice.cpu_seconds()
    if sample:
        print(f"mismatch sample, seed {corner.seed}: " + SAMPLE_PLAN)
    failures, entries, found = [], [], {}
    try:
        cal = calibrate(corner, args.jobs, entries)
        words = cal["words"]
        print(f"calibration: words {words[0]:#06x} {words[1]:#06x} ({bin(words[0]).count('1')} and "
              f"{bin(words[1]).count('1')} enabled), window Ts {cal['ts_window'] * 1e12:.2f} ps, "
              f"Tf {cal['tf_window'] * 1e12:.2f} ps, step {(cal['ts_window'] - cal['tf_window']) * 1e12:.2f} ps; "
              f"logic stored Ts {cal['ts_stored'] * 1e12:.2f} ps, tres {cal['tres_stored'] * 1e12:.2f} ps; "
              f"{cal['windows']} windows, {cal['window_runs']} window runs")
        print("shortest periods in calibration: " + ", ".join(
            f"{ring} {cal['shortest'][ring]['period'] * 1e12:.1f} ps (high {cal['shortest'][ring]['high'] * 100:.0f} %, "
            f"rise {cal['shortest'][ring]['rise'] * 1e12:.1f} ps, fall {cal['shortest'][ring]['fall'] * 1e12:.1f} ps)"
            for ring in ("slow", "fast")))
        lags = pin_lags(corner, words)
        print(f"source to pin: Start {lags[0] * 1e12:.1f} ps, Stop {lags[1] * 1e12:.1f} ps")
        lock, delays = sweep_delays(cal["ts_window"], cal["ts_window"] - cal["tf_window"], not sample)

        jobs = {"sweep": lambda: conversions(corner, words, delays, lags)}
        if not sample:
            jobs["cases"] = lambda: reading_cases(corner, words, lags, cal)
            jobs["speed"] = lambda: counter_speed(corner, words, cal["shortest"])
        if args.step_check:
            jobs["half_step"] = lambda: conversions(corner, words, delays, lags, CONVERSION_STEP / 2,
                                                    "tdc_sweep_half_step")
        answers = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            running = {key: pool.submit(job) for key, job in jobs.items()}
            for key, future in running.items():
                try:
                    answers[key] = future.result()
                except (spice.SpiceError, edges.EdgeError, BenchError) as exc:
                    failures.append(f"{key}: {exc}")

        if "sweep" in answers:
            results, ts, tf, step, sweep_races = answers["sweep"]
            entries += sweep_races
            found = sweep_figures(corner, results, ts, tf, step, failures, not sample)
            if "half_step" in answers and found:
                compare_steps(answers["sweep"], answers["half_step"], failures)
        if "cases" in answers:
            results, case_races, case_lock = answers["cases"]
            entries += case_races
            print_cases(results, case_lock, cal["ts_stored"], cal["tres_stored"])
            failures += [f"case '{item['case']}': {'; '.join(item['problems'])}" for item in results if item["problems"]]
        if "speed" in answers:
            entries += answers["speed"]
    except (spice.SpiceError, edges.EdgeError, BenchError) as exc:
        failures.append(str(exc))

    if entries:
        table = race_table(entries, SAMPLE_RACES if sample else tuple(RACES))
        print_races(table)
        least, name = least_margin(table)
        if np.isfinite(least):
            found["race_margin_pct"] = least * 100
        if least < 0:
            failures.append(f"race {name} lost" if table[name] is not None else f"race {name} not measured")
    print("CPU of the ngspice runs: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(RUN_CPU.items())))
    if spice.shared_summary():
        print(spice.shared_summary())
    found["cpu_s"] = spice.cpu_seconds() - begin
    spice.say(found)
    for failure in failures:
        print(f"tdc_bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def sweep_figures(corner, results, ts, tf, step, failures, high_end=True):
    """Print the sweep and return its figures, or record why there are none."""
    tres = ts - tf
    if not 0 < tres < ts / 8:
        failures.append(f"ring periods Ts {ts * 1e12:.1f} ps and Tf {tf * 1e12:.1f} ps give no usable step")
        return {}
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
    try:
        found, slowest = figures(results, ts, tres, lock, high_end)
    except BenchError as exc:
        failures.append(str(exc))
        return {}
    print(f"offset at the lock point {found['raw_offset_ps']:.2f} ps, trim {offset_trim() * 1e12:.2f} ps, "
          f"residual {found['offset_ps']:.2f} ps")
    if slowest is None:
        return found
    split = slowest["split"]
    labels = (("start_path", "Start pin to slow ring start"), ("stop_path", "Stop pin to fast ring start"),
              ("twelve_edges", "fast ring start to the twelfth fine clock edge"),
              ("after_twelfth", "twelfth edge to done"),
              ("cap", "twelfth edge to sat"), ("done", "sat to done"))
    print(f"conversion of {slowest['conversion'] * 1e9:.3f} ns at Stop {slowest['delay'] * 1e12:.1f} ps: " +
          ", ".join(f"{text} {split[key] * 1e12:.0f} ps" if key in split else f"{text} not seen"
                    for key, text in labels))
    return found


def step_change(results, finer, ts, tres, finer_ts, finer_tres):
    """Largest change of a decoded reading, and of the ring periods, between two sweeps of the same
    Stop delays."""
    if len(results) != len(finer):
        raise BenchError(f"the sweeps hold {len(results)} and {len(finer)} conversions")
    change = 0.0
    for coarse, fine in zip(results, finer):
        if abs(coarse["delay"] - fine["delay"]) > 2e-12:
            raise BenchError(f"the sweeps applied {coarse['delay'] * 1e12:.1f} and {fine['delay'] * 1e12:.1f} ps")
        change = max(change, abs((decode(fine, finer_ts, finer_tres) - fine["delay"]) -
                                 (decode(coarse, ts, tres) - coarse["delay"])))
    return change, abs(finer_ts - ts), abs(finer_tres - tres)


def compare_steps(sweep, finer, failures):
    """Print how far the readings and ring periods move at half the largest step."""
    results, ts, tf, step = sweep[:4]
    finer_results, finer_ts, finer_tf, finer_step = finer[:4]
    try:
        change, ts_change, tres_change = step_change(results, finer_results, ts, ts - tf, finer_ts, finer_ts - finer_tf)
    except BenchError as exc:
        failures.append(f"step check: {exc}")
        return
    print(f"step check: largest step on a slow edge {step * 1e12:.2f} and {finer_step * 1e12:.2f} ps, "
          f"decode error moves up to {change * 1e12:.2f} ps, Ts {ts_change * 1e12:.2f} ps, "
          f"tres {tres_change * 1e12:.2f} ps at {CONVERSION_STEP / 2 * 1e12:.1f} ps against "
          f"{CONVERSION_STEP * 1e12:.1f} ps")
    print("step check: fine codes " + " ".join(f"{a['fine']}/{b['fine']}" for a, b in zip(results, finer_results)))

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
