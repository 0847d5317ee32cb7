#!/usr/bin/env python3
"""TDC ring periods per enable set, buffer increments and the calibrated slow and fast sets."""

import argparse
import bisect
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nvpll import edges, spice  # noqa: E402

DEFAULT_WORD = 0b011110111101111
BITS = 15
TARGET_STEP = 7.5e-12
MAX_JOBS = 3

# Outside the core each ring output carries the control's inputs (4.2 fF at tt) and the tdc's
# 1 fF of wire. The detector's inputs and the core's own wires are inside the core.
CORE_LOAD = "5f"
RINGS = ("slow", "fast")
START_AT = 100e-12
STOP_AT = 3.2e-9
FIRST_EDGE = 2
LAST_EDGE = 6


class BenchError(RuntimeError):
    pass


def as_corner(corner, workdir=None):
    if isinstance(corner, spice.Corner):
        return corner
    if corner not in spice.corners():
        raise BenchError(f"unknown corner '{corner}' (have {', '.join(spice.corners())})")
    return spice.Corner(corner, workdir=workdir)


def check_word(word):
    if not isinstance(word, int) or not 0 <= word < 1 << BITS:
        raise BenchError(f"enable word {word!r} is not a {BITS}-bit integer")
    for stage in range(3):
        if not word >> (5 * stage) & 0b11111:
            raise BenchError(f"enable word {word:#06x} leaves stage {stage + 1} without a buffer")
    return word


def enable_nodes(word):
    return " ".join("vdd" if word >> bit & 1 else "0" for bit in range(BITS - 1, -1, -1))


def ring_deck(corner, word, ring="slow", stop_at=STOP_AT):
    """One ring of tdc_core running free from rest. The other ring holds the same word with its
    start low, and the detector is held cleared, so the running ring sees the loads of the TDC."""
    if ring not in RINGS:
        raise BenchError(f"no {ring} ring in tdc_core (have {', '.join(RINGS)})")
    starts = {name: "start" if name == ring else "0" for name in RINGS}
    bench = f"""
Vdd vdd 0 {{vdd}}
Vstart start 0 PWL(0 0 {START_AT * 1e12:g}p 0 {START_AT * 1e12 + 30:g}p {{vdd}})
XCORE {starts["slow"]} {starts["fast"]} {enable_nodes(word)} {enable_nodes(word)} 0 slow fast detect edge vdd 0 tdc_core
Cslow slow 0 {CORE_LOAD}
Cfast fast 0 {CORE_LOAD}
Cdetect detect 0 5f
Cedge edge 0 5f

* autostop ends the run at the last edge measured; the steps before it are the same
.option method=trap autostop
.tran 2p {stop_at * 1e9:g}n 0 2p
.meas tran edge_first when v({ring})={{vdd/2}} rise=1
.meas tran edge_a when v({ring})={{vdd/2}} rise={FIRST_EDGE}
.meas tran edge_b when v({ring})={{vdd/2}} rise={LAST_EDGE}
.end
"""
    return f"tdc_core {ring} ring period, enables {word:#06x}\n" + corner.header + corner.cells("tdc_core") + bench


def ring_run(corner, word, workdir, ring="slow"):
    """Period and start latency of one ring of the core, in seconds."""
    corner = as_corner(corner, workdir)
    word = check_word(word)
    folder = Path(workdir) / (f"ring_{word:04x}" if ring == "slow" else f"{ring}_ring_{word:04x}")
    label = f"{ring} ring {word:#06x} at {corner.name}"
    try:
        figures, _, _ = spice.run(ring_deck(corner, word, ring), folder, "ring")
    except spice.SpiceError as exc:
        raise BenchError(f"{label}: {exc}") from exc
    for key in ("edge_first", "edge_a", "edge_b"):
        if key not in figures:
            raise BenchError(f"{label}: no '{key}' in the log")
    period = (figures["edge_b"] - figures["edge_a"]) / (LAST_EDGE - FIRST_EDGE)
    latency = figures["edge_first"] - (START_AT + 15e-12)
    if not 50e-12 < period < 1e-9:
        raise BenchError(f"{label}: period {period * 1e12:.1f} ps is not a ring period")
    return period, latency


def ring_period(corner, enable_word, workdir, ring="slow"):
    """Period of one ring of the core with the given enable word (bit i = en_i), in seconds."""
    return ring_run(corner, enable_word, workdir, ring)[0]


def candidate_sets(default_word, increments):
    """Each ring may use the default set or the default with one position toggled."""
    sets = [(0.0, default_word, ())]
    for bit, step in enumerate(increments):
        sets.append((step, default_word ^ (1 << bit), (bit,)))
    return sets


def choose_sets(default_word, increments, target=TARGET_STEP):
    """Slow and fast words whose predicted period difference lies nearest the target step.

    Candidates are sorted by predicted period; for each slow candidate the fast candidate nearest
    target below it is found by bisection. Ties go to fewer toggles, then to lower words."""
    ordered = sorted(candidate_sets(default_word, increments))
    offsets = [entry[0] for entry in ordered]
    best = None
    for slow in ordered:
        wanted = slow[0] - target
        place = bisect.bisect_left(offsets, wanted)
        for fast in ordered[max(place - 1, 0): place + 1]:
            step = slow[0] - fast[0]
            if step <= 0:
                continue
            key = (abs(step - target), len(slow[2]) + len(fast[2]), slow[1], fast[1])
            if best is None or key < best[0]:
                best = (key, slow, fast, step)
    if best is None:
        raise BenchError("no pair of enable sets gives a slow ring slower than the fast ring")
    _, slow, fast, step = best
    return slow[1], fast[1], step


def characterise(corner, workdir, jobs=MAX_JOBS, default_word=DEFAULT_WORD):
    corner = as_corner(corner, workdir)
    workdir = Path(workdir)
    jobs = max(1, min(int(jobs), MAX_JOBS))
    words = [default_word] + [default_word ^ (1 << bit) for bit in range(BITS)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda word: ring_run(corner, word, workdir), words))
    period_default, latency = results[0]
    increments = [period - period_default for period, _ in results[1:]]

    rows = []
    for bit in range(BITS):
        rows.append({
            "bit": bit,
            "stage": bit // 5 + 1,
            "default": "on" if default_word >> bit & 1 else "off",
            "toggled_period_ps": f"{results[bit + 1][0] * 1e12:.3f}",
            "increment_ps": f"{increments[bit] * 1e12:.3f}",
        })
    with open(workdir / "tdc_ring_increments.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # The increments come from the slow ring and serve both. The chosen words run in their own rings.
    slow_word, fast_word, predicted = choose_sets(default_word, increments)
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        chosen = list(pool.map(lambda pair: ring_run(corner, pair[0], workdir / "chosen", pair[1]),
                               [(slow_word, "slow"), (fast_word, "fast")]))
    (ts, latency_slow), (tf, latency_fast) = chosen
    return {
        "t_default_ps": period_default * 1e12,
        "latency_default_ps": latency * 1e12,
        "increment_min_ps": min(abs(step) for step in increments) * 1e12,
        "increment_max_ps": max(abs(step) for step in increments) * 1e12,
        "tres_predicted_ps": predicted * 1e12,
        "ts_ps": ts * 1e12,
        "tf_ps": tf * 1e12,
        "tres_ps": (ts - tf) * 1e12,
        "latency_skew_ps": (latency_slow - latency_fast) * 1e12,
        "en_slow_word": slow_word,
        "en_fast_word": fast_word,
    }


# Enabled-count search of the logic's ring_cal: both rings start from the SPI reset words and
# gain or lose one buffer at a time, the stages in turn, between 6 and 14 enabled in either ring.
SLOW_RESET = 0x1CE7
FAST_RESET = 0x1CEF
MIN_ENABLED = 6
MAX_ENABLED = 14
TARGET_PERIOD = 240e-12


def size_position(index):
    return (index % 3) * 5 + index // 3


def one_off(word):
    for index in range(BITS):
        if word >> size_position(index) & 1:
            return word & ~(1 << size_position(index))
    return word


def one_on(word):
    for index in reversed(range(BITS)):
        if not word >> size_position(index) & 1:
            return word | 1 << size_position(index)
    return word


def sizing_words(slow=SLOW_RESET, fast=FAST_RESET):
    """Slow-ring words the enabled-count search can reach, fewest buffers first."""
    words = [slow]
    down_slow, down_fast = slow, fast
    while min(bin(down_slow).count("1"), bin(down_fast).count("1")) > MIN_ENABLED:
        down_slow, down_fast = one_off(down_slow), one_off(down_fast)
        words.insert(0, down_slow)
    up_slow, up_fast = slow, fast
    while max(bin(up_slow).count("1"), bin(up_fast).count("1")) < MAX_ENABLED and one_on(up_slow) != up_slow:
        up_slow, up_fast = one_on(up_slow), one_on(up_fast)
        words.append(up_slow)
    return words


def sizing(corner, workdir, jobs=MAX_JOBS):
    """Ring period at every enabled count the search reaches, then the pair search around the
    word nearest the target period."""
    corner = as_corner(corner, workdir)
    workdir = Path(workdir)
    words = sizing_words()
    with ThreadPoolExecutor(max_workers=max(1, min(int(jobs), MAX_JOBS))) as pool:
        periods = list(pool.map(lambda word: ring_run(corner, word, workdir / "sizing")[0], words))
    with open(workdir / "tdc_ring_sizing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "enabled", "period_ps"])
        for word, period in zip(words, periods):
            writer.writerow([f"{word:#06x}", bin(word).count("1"), f"{period * 1e12:.3f}"])
    base = min(range(len(words)), key=lambda index: abs(periods[index] - TARGET_PERIOD))
    figures = {
        "sizing_t_min_ps": min(periods) * 1e12,
        "sizing_t_max_ps": max(periods) * 1e12,
        "sizing_words": len(words),
        "base_word": words[base],
        "base_enabled": bin(words[base]).count("1"),
        "t_base_ps": periods[base] * 1e12,
    }
    figures.update(characterise(corner, workdir, jobs, default_word=words[base]))
    return figures


def detector_deck(corner, slow_word, fast_word, delay, stop_at):
    begin = START_AT * 1e12
    late = begin + delay * 1e12
    bench = f"""
Vdd vdd 0 {{vdd}}
Vslow start_slow 0 PWL(0 0 {begin:g}p 0 {begin + 30:g}p {{vdd}})
Vfast start_fast 0 PWL(0 0 {late:g}p 0 {late + 30:g}p {{vdd}})
Varm arm 0 PWL(0 0 {late:g}p 0 {late + 30:g}p {{vdd}})
XCORE start_slow start_fast {enable_nodes(slow_word)} {enable_nodes(fast_word)} arm slow fast detect edge vdd 0 tdc_core
Cslow slow 0 {CORE_LOAD}
Cfast fast 0 {CORE_LOAD}
Cdetect detect 0 5f
Cedge edge 0 5f

.option method=trap
.tran 2p {stop_at * 1e9:g}n 0 2p
.control
run
wrdata detector.dat v(slow) v(fast) v(detect) v(edge)
.endc
.end
"""
    return (f"tdc_core detector check, delay {delay * 1e12:.1f} ps\n" + corner.header
            + corner.cells("tdc_core") + bench)


def detector_case(corner, slow_word, fast_word, delay, workdir, cycles=16):
    """Start the fast ring delay after the slow one; return the catch as the detector reports it.

    Returns the fast rising edges up to the detection, the edge output, and the detection time
    after the fast ring's start, in seconds (None when nothing was caught)."""
    corner = as_corner(corner, workdir)
    folder = Path(workdir) / f"detector_{round(delay * 1e12)}ps"
    stop_at = START_AT + delay + (cycles + 2) * 330e-12
    try:
        spice.run(detector_deck(corner, check_word(slow_word), check_word(fast_word), delay, stop_at),
                  folder, "detector")
        wave = spice.read_wrdata(folder / "detector.dat", ["slow", "fast", "detect", "edge"])
    except spice.SpiceError as exc:
        raise BenchError(f"detector check at {delay * 1e12:.1f} ps: {exc}") from exc
    half = corner.vdd / 2
    fast_edges = edges.crossings(wave["time"], wave["fast"], half, rising=True)
    detects = edges.crossings(wave["time"], wave["detect"], half, rising=True)
    if not detects:
        return len(fast_edges), None, None
    caught = detects[0]
    count = sum(1 for time in fast_edges if time < caught)
    index = min(range(len(wave["time"])), key=lambda k: abs(wave["time"][k] - (caught + 50e-12)))
    level = 1 if wave["edge"][index] > half else 0
    return count, level, caught - (START_AT + delay)


def detector_checks(corner, workdir, figures):
    """A Stop six steps after a slow rising edge, and the same half a slow period later."""
    ts = figures["ts_ps"] * 1e-12
    tres = figures["tres_ps"] * 1e-12
    found = {}
    for name, delay, expected in (("rising", ts + 6 * tres, 1), ("falling", 1.5 * ts + 6 * tres, 0)):
        count, level, after = detector_case(corner, figures["en_slow_word"], figures["en_fast_word"], delay, workdir)
        if level is None:
            raise BenchError(f"detector caught nothing for the {name} case ({delay * 1e12:.1f} ps)")
        if level != expected:
            raise BenchError(f"detector reported edge = {level} for the {name} case, expected {expected}")
        found[f"nf_{name}"] = count
        found[f"edge_{name}"] = level
        found[f"detect_{name}_ns"] = after * 1e9
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast; signoff's corner when omitted")
    parser.add_argument("--workdir", help="run folder (default: the corner's)")
    parser.add_argument("--detector", action="store_true",
                        help="also run the edge detector on two rings for a rising and a falling catch")
    parser.add_argument("--sizing", action="store_true",
                        help="run every enabled count the calibration reaches, then the pair search around "
                             "the count nearest 240 ps")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    try:
        if args.corner is None:
            corner = spice.Corner(workdir=args.workdir)
        else:
            corner = as_corner(args.corner, args.workdir)
        cpu_start = spice.cpu_seconds()
        if args.sizing:
            figures = sizing(corner, args.workdir or corner.workdir, args.jobs)
        else:
            figures = characterise(corner, args.workdir or corner.workdir, args.jobs)
        if args.detector:
            figures.update(detector_checks(corner, args.workdir or corner.workdir, figures))
        figures["cpu_s"] = spice.cpu_seconds() - cpu_start
    except (BenchError, spice.SpiceError) as exc:
        print(f"tdc_rings: error: {exc}", file=sys.stderr)
        return 1
    spice.say(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
