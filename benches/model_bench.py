#!/usr/bin/env python3
"""Model bench: block fits at the corner, the real-number model around the logic, loop figures."""

import argparse
import cmath
import copy
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nvpll import edges, spice  # noqa: E402
import tdc_rings  # noqa: E402

# Runs at once in the bench's pools. The DCO points are split over two decks whatever JOBS is,
# each running its points in turn, so the tt loop's fit, which runs with JOBS 1, has the same
# decks and takes the model bench's runs (spice.shared_store).
JOBS = 8
DCO_PROCESSES = 2
REF_PERIOD_NS = 8.0
MODULUS = 32
TARGET_GHZ = 4.0
FINE_TOP = 255
FINE_MID = 128
FINE_BITS = 8
BAND_BITS = 6

# Loop figures
LOCK_PS = 20.0
HOLD_CYCLES = 16
LATENCY_CYCLES = 2
# The logic adds each integral step one cycle after the proportional term
INTEGRAL_DELAY_CYCLES = 1
ACQUISITION_GEAR = 2.0
GAIN_ERRORS = (1.2, 0.8)
KP_UNIT = 2.0 ** -16
# Cold starts run 32 start phases; warm starts, presets and the ramp keep 8
COLD_PHASES = 32
# Cold starts alone, at many start phases: the lock row takes the worst over reference phases
# across one period, and starts that lose their way lie in windows a few ps wide
DENSE_STARTS = 2048
DENSE_CYCLES = 1000
START_PHASES = 8
LOSS_NS = 2000.0
MOD_AMPLITUDE_PS = 20.0
MOD_PERIODS = (160, 96, 64, 52, 46, 42, 38, 34, 30, 26, 22, 18)
MOD_SETTLE = 2
MOD_MEASURE = 4
ACQUISITION_PS = (50, -50, 100, -100, 150, -150)
# Fine code presets off the lock code for the warm pull-in cases
PRESET_OFFSETS = (15, -15, 60, -60)
PRESET_CYCLES = 1250
FINE_WINDOW_PS = 45.0
SPUR_CYCLES = 512


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- fit file

def write_fit(path, figures):
    with open(path, "w") as handle:
        for key, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"fit figure {key} is not finite")
            handle.write(f"{key} {value:.10g}\n")


def read_fit(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no fit file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'key value'")
        try:
            figures[fields[0]] = float(fields[1])
        except ValueError as exc:
            raise ModelError(f"{path}:{number}: '{fields[1]}' is not a number") from exc
    return figures


# ---------------------------------------------------------------- DCO

def dco_points(corner, points, workdir, name):
    """Frequencies in GHz of the transistor DCO at (band, fine) points, in up to two processes."""
    import dco_bench
    found = dco_bench.run_points(corner, sorted(set(points)), workdir, name, jobs=DCO_PROCESSES, share=True)
    return {point: row["f_ghz"] for point, row in found.items()}


def band_estimate(f_low, f_high, target=TARGET_GHZ):
    """Band whose 1/f^2 lies nearest the target's on the line through bands 0 and 63."""
    x_low, x_high, x_target = f_low ** -2, f_high ** -2, target ** -2
    if not x_high < x_target < x_low:
        raise ModelError(f"{target} GHz lies outside bands 0 to 63 ({f_low:.3f} to {f_high:.3f} GHz at fine {FINE_MID})")
    return min(63, max(0, round(63 * (x_low - x_target) / (x_low - x_high))))


def fit_dco(measured, base_band):
    """Bit weights of 1/f^2 (ns^2) from single-bit toggles around (base_band, 0).

    A set bit removes tank capacitance, so each weight is the drop of 1/f^2 that the bit gives."""
    base = measured[(base_band, 0)] ** -2
    fit = {}
    band_weights = []
    for bit in range(BAND_BITS):
        other = base_band ^ (1 << bit)
        drop = base - measured[(other, 0)] ** -2
        band_weights.append(drop if not base_band >> bit & 1 else -drop)
    fine_weights = [base - measured[(base_band, 1 << bit)] ** -2 for bit in range(FINE_BITS)]
    fit["dco_x0"] = base + sum(weight for bit, weight in enumerate(band_weights) if base_band >> bit & 1)
    for bit, weight in enumerate(band_weights):
        fit[f"dco_band_bit{bit}"] = weight
    for bit, weight in enumerate(fine_weights):
        fit[f"dco_fine_bit{bit}"] = weight
    for key, value in fit.items():
        if key != "dco_x0" and value <= 0:
            raise ModelError(f"{key} = {value:.4g}: that bit does not raise the frequency")
    return fit


def dco_model_ghz(fit, band, fine):
    x = fit["dco_x0"]
    x -= sum(fit[f"dco_band_bit{bit}"] for bit in range(BAND_BITS) if band >> bit & 1)
    x -= sum(fit[f"dco_fine_bit{bit}"] for bit in range(FINE_BITS) if fine >> bit & 1)
    return x ** -0.5


def measure_dco(corner, workdir, log):
    ends = dco_points(corner, [(0, FINE_MID), (63, FINE_MID)], workdir, "dco_ends")
    base_band = band_estimate(ends[(0, FINE_MID)], ends[(63, FINE_MID)])
    points = [(base_band, 0)]
    points += [(base_band ^ (1 << bit), 0) for bit in range(BAND_BITS)]
    points += [(base_band, 1 << bit) for bit in range(FINE_BITS)]
    checks = [(base_band, FINE_MID), (base_band, FINE_TOP)]
    checks += [(band, FINE_MID) for band in (base_band - 1, base_band + 1) if 0 <= band <= 63]
    measured = dict(ends)
    measured.update(dco_points(corner, points + checks, workdir, "dco_bits"))
    fit = fit_dco(measured, base_band)

    log(f"DCO: bit toggles around band {base_band}, fine 0, and checks at bands 0, "
        f"{base_band - 1} to {base_band + 1} and 63 (transistors, dco_bench deck)")
    for point in [(0, FINE_MID), (63, FINE_MID)] + checks:
        model = dco_model_ghz(fit, *point)
        log(f"  band {point[0]:2d} fine {point[1]:3d}: measured {measured[point]:.5f} GHz, "
            f"model {model:.5f} GHz, {1e3 * (model - measured[point]):+.2f} MHz")
    steps = [1e3 * (dco_model_ghz(fit, base_band, 1 << bit) - measured[(base_band, 0)]) for bit in range(FINE_BITS)]
    log("  fine bit steps at band %d: %s MHz" % (base_band, ", ".join(f"{step:.3f}" for step in steps)))
    for band in range(max(0, base_band - 3), min(63, base_band + 3) + 1):
        low, high = dco_model_ghz(fit, band, 0), dco_model_ghz(fit, band, FINE_TOP)
        log(f"  band {band:2d}: {low:.4f} to {high:.4f} GHz, fine gain {1e3 * (high - low) / FINE_TOP:.3f} MHz a code")
    return fit, base_band


# ---------------------------------------------------------------- rings

def ring_word(counts):
    """Enable word with the given number of buffers on in stages 1 to 3, lowest positions first."""
    word = 0
    for stage, count in enumerate(counts):
        if not 1 <= count <= 5:
            raise ModelError(f"stage {stage + 1} cannot have {count} buffers enabled")
        word |= ((1 << count) - 1) << (5 * stage)
    return word


# Three buffers a stage at the upper positions, against (3, 3, 3) at the lower ones. The buffers
# of a stage are the same devices, but in the drawn core each sits at its own place on the
# stage's wires, so the model carries a term for each position, and this word checks them.
HIGH_POSITIONS = 0b111001110011100
POSITION_TOLERANCE_PS = 0.5
ALL_ON = (1 << 15) - 1


def position_terms(without):
    """Each buffer's own term in ps, zero in the mean of its stage, from the periods of the
    all-on ring with that one buffer off, keyed by position."""
    terms = {}
    for stage in range(3):
        positions = range(5 * stage, 5 * stage + 5)
        mean = sum(without[position] for position in positions) / 5
        for position in positions:
            terms[position] = mean - without[position]
    return terms


def fit_rings(periods, checks=(), terms=None):
    """Stage delays in ps, each a function of its enabled count, and the coupling of
    neighbouring stages, from periods keyed by counts.

    The period is the sum of the three stage delays plus coupling times the sum of the products
    of neighbouring stages' shifts from three buffers. Each stage's table comes from the sets
    that change only that stage's count from (3, 3, 3), which the coupling leaves alone, and the
    coupling is a least-squares fit through the check sets. Position terms, where given, are
    taken out of the tables, which were measured on the lowest positions."""
    terms = terms or {position: 0.0 for position in range(15)}
    middle = periods[(3, 3, 3)]
    fit = {}
    for stage in range(3):
        for count in range(1, 6):
            counts = [3, 3, 3]
            counts[stage] = count
            own = sum(terms[5 * stage + position] for position in range(count))
            delay = middle / 3 + periods[tuple(counts)] - middle - own
            for ring in ("slow", "fast"):
                fit[f"{ring}_stage{stage + 1}_on{count}"] = delay
    for position in range(15):
        for ring in ("slow", "fast"):
            fit[f"{ring}_buffer{position}_ps"] = terms[position]
    for ring in ("slow", "fast"):
        fit[f"{ring}_stage_coupling"] = 0.0
    products, misses = [], []
    for counts in checks:
        products.append(stage_products(fit, counts))
        misses.append(periods[counts] - ring_model_ps(fit, counts))
    if products:
        coupling = float(np.dot(products, misses) / np.dot(products, products))
        for ring in ("slow", "fast"):
            fit[f"{ring}_stage_coupling"] = coupling
    return fit


def stage_products(fit, counts, ring="slow"):
    shift = [fit[f"{ring}_stage{stage + 1}_on{count}"] - fit[f"{ring}_stage{stage + 1}_on3"]
             for stage, count in enumerate(counts)]
    return shift[0] * shift[1] + shift[1] * shift[2] + shift[2] * shift[0]


def word_counts(word):
    counts = tuple(bin(word >> (5 * stage) & 0b11111).count("1") for stage in range(3))
    if not all(1 <= count <= 5 for count in counts):
        raise ModelError(f"ring word {word:#06x} leaves a stage with {min(counts)} or {max(counts)} buffers")
    return counts


def ring_model_ps(fit, counts, ring="slow", word=None):
    word = ring_word(counts) if word is None else word
    own = sum(fit[f"{ring}_buffer{position}_ps"] for position in range(15) if word >> position & 1)
    stages = sum(fit[f"{ring}_stage{stage + 1}_on{count}"] for stage, count in enumerate(counts))
    return own + stages + fit[f"{ring}_stage_coupling"] * stage_products(fit, counts, ring)


RING_STOP_NS = 7.0
# the all-on ring with one buffer off runs near its shortest period at every corner
FAST_RING_STOP_NS = 3.5


def ring_deck(corner, word, stop_ns=RING_STOP_NS):
    """The slow ring of tdc_core running free from rest, by default long enough for a single
    buffer a stage at the slow corner."""
    return tdc_rings.ring_deck(corner, word, "slow", stop_ns * 1e-9)


def ring_period_ps(corner, word, workdir, stop_ns=RING_STOP_NS):
    figures, _, _ = spice.run(ring_deck(corner, word, stop_ns), Path(workdir) / f"ring_{word:04x}", "ring", share=True)
    if "edge_a" not in figures or "edge_b" not in figures:
        raise ModelError(f"ring {word:#06x}: no edge times in the log")
    period = (figures["edge_b"] - figures["edge_a"]) / (tdc_rings.LAST_EDGE - tdc_rings.FIRST_EDGE) * 1e12
    if not 50 < period < 1500:
        raise ModelError(f"ring {word:#06x}: {period:.1f} ps is not a ring period")
    return period


def measure_rings(corner, workdir, log):
    sets = {(3, 3, 3)}
    for stage in range(3):
        for count in (1, 2, 4, 5):
            counts = [3, 3, 3]
            counts[stage] = count
            sets.add(tuple(counts))
    coupled = [(2, 2, 2), (4, 4, 4), (5, 5, 5)]
    checks = [(1, 5, 2), (5, 2, 4)]
    order = sorted(sets) + coupled + checks
    singles = [ALL_ON & ~(1 << position) for position in range(15)]
    words = [ring_word(counts) for counts in order] + singles + [HIGH_POSITIONS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(lambda word: ring_period_ps(
            corner, word, workdir, FAST_RING_STOP_NS if word in singles else RING_STOP_NS), words))
    periods = dict(zip(order, found))
    terms = position_terms(dict(enumerate(found[len(order):len(order) + 15])))
    fit = fit_rings(periods, coupled, terms)
    high = found[-1]
    predicted = ring_model_ps(fit, word_counts(HIGH_POSITIONS), word=HIGH_POSITIONS)
    if abs(high - predicted) > POSITION_TOLERANCE_PS:
        raise ModelError(f"three buffers a stage at the upper positions run {high:.2f} ps against "
                         f"{predicted:.2f} ps from the position terms, so the ring table does not hold")
    log("rings: every stage at 1 to 5 buffers with the others at 3, the coupling from (2,2,2), (4,4,4), "
        "(5,5,5), checks at (1,5,2) and (5,2,4), and each buffer's own term from the all-on ring with that "
        "buffer off (transistors, the slow ring of tdc_core with the fast one at rest); one table serves both rings")
    log("  position terms: " + ", ".join(f"{terms[position]:+.2f}" for position in range(15)) + " ps")
    log(f"  (3,3,3) on the upper positions: measured {high:.2f} ps, model {predicted:.2f} ps, "
        f"{high - periods[(3, 3, 3)]:+.3f} ps from the lower positions")
    for stage in range(3):
        log(f"  stage {stage + 1} delay, 1 to 5 buffers: "
            + ", ".join(f"{fit[f'slow_stage{stage + 1}_on{count}']:.2f}" for count in range(1, 6)) + " ps")
    log(f"  coupling {fit['slow_stage_coupling']:.3e} per ps")
    for counts in coupled + checks:
        log(f"  {counts}: measured {periods[counts]:.2f} ps, model {ring_model_ps(fit, counts):.2f} ps")
    return fit, periods


# ---------------------------------------------------------------- divider

def divider_figures(div_period_ns, swallow_period_ns, clk_to_div_ps, first_clock_ns, tank_ghz):
    """Modulus, swallowed cycles and the delay from the tank edge to div_clk, in ps.

    The delay is counted from the last tank rising crossing before the 2 GHz edge that
    div_clk follows, so it can miss whole DCO cycles of the divide-by-2's own delay."""
    modulus = div_period_ns * tank_ghz
    swallowed = (swallow_period_ns - div_period_ns) * tank_ghz
    if abs(modulus - MODULUS) > 0.05:
        raise ModelError(f"divider period {div_period_ns:.4f} ns is {modulus:.2f} tank cycles, not {MODULUS}")
    if abs(swallowed - 2) > 0.05:
        raise ModelError(f"a swallow adds {swallowed:.2f} tank cycles, not 2")
    tank_ns = 1.0 / tank_ghz
    return clk_to_div_ps + 1e3 * (first_clock_ns % tank_ns)


def measure_divider(corner, workdir, log):
    import divider_check
    args = argparse.Namespace(frequency=TARGET_GHZ * 1e9, vcm=0.6, vpp=0.8)
    folder = Path(workdir) / "divider"
    spice.run(divider_check.deck(corner, args), folder, "divider_check", share=True)
    data = spice.read_wrdata(folder / "divider_check.txt", divider_check.COLUMNS)
    found = divider_check.figures(corner, data)
    half = corner.vdd / 2
    rises = [edge for edge in edges.crossings(data["time"], data["div_clk"], half) if edge > divider_check.SETTLE]
    clocks = [edge for edge in edges.crossings(data["time"], data["clk2g"], half) if edge < rises[0]]
    delay = divider_figures(found["div_period_ns"], found["swallow_period_ns"], found["clk_to_div_ps"],
                            clocks[-1] * 1e9, TARGET_GHZ)
    log(f"divider: period {found['div_period_ns']:.4f} ns, with a swallow {found['swallow_period_ns']:.4f} ns, "
        f"2 GHz clock to div_clk {found['clk_to_div_ps']:.1f} ps, tank to div_clk {delay:.1f} ps "
        "(transistors, divider_check deck, 4 GHz tank source)")
    return {"divider_delay_ps": delay}


# ---------------------------------------------------------------- TDC timing

TDC_CELLS = ("tdc_core", "tdc_counter", "tdc_ctrl", "tdc")
TDC_START_NS = 1.0
TDC_EDGE_PS = 30
# The Stop driver's two inverters delay Stop by about this much at tt; the source leads by it
# so that the conversion lands near the lock point. The delay itself is measured at the pin.
STOP_DRIVER_NS = 0.058


def choose_sets(ring_fit, target_ps=7.5, centre_ps=240.0):
    """Slow counts with Ts in 180 to 330 ps and the fast ring one buffer more in one stage: the
    step nearest the target in 0.5 ps bins, then Ts nearest the centre."""
    best = None
    for slow in [(a, b, c) for a in range(1, 6) for b in range(1, 6) for c in range(1, 6)]:
        ts = ring_model_ps(ring_fit, slow, "slow")
        if not 180 <= ts <= 330:
            continue
        for stage in range(3):
            if slow[stage] == 5:
                continue
            fast = tuple(count + (index == stage) for index, count in enumerate(slow))
            step = ts - ring_model_ps(ring_fit, fast, "fast")
            key = (round(abs(step - target_ps) / 0.5), abs(ts - centre_ps))
            if step > 0 and (best is None or key < best[0]):
                best = (key, slow, fast)
    if best is None:
        raise ModelError("no enabled counts put the slow ring within 180 to 330 ps")
    return best[1], best[2]


def tdc_deck(corner, slow_word, fast_word, stop_ns, end_ns):
    vdd = corner.vdd
    edge = TDC_EDGE_PS * 1e-3

    def pulse(rise, width):
        return f"0 0 {rise}n 0 {rise + edge}n {vdd} {rise + width}n {vdd} {rise + width + edge}n 0"

    enables = []
    for prefix, word in (("en_slow", slow_word), ("en_fast", fast_word)):
        enables += [f"V{prefix}{bit} {prefix}{bit} 0 {vdd * (word >> bit & 1):g}" for bit in range(15)]
    slow = " ".join(f"en_slow{bit}" for bit in range(14, -1, -1))
    fast = " ".join(f"en_fast{bit}" for bit in range(14, -1, -1))
    coarse = " ".join(f"coarse{bit}" for bit in range(9, -1, -1))
    fine = " ".join(f"fine{bit}" for bit in range(9, -1, -1))
    loads = [f"C{name}{bit} {name}{bit} 0 5f" for name in ("coarse", "fine") for bit in range(10)]
    fine_code = "+".join(f"v(fine{bit})*{2 ** bit}" for bit in range(10))
    coarse_code = "+".join(f"v(coarse{bit})*{2 ** bit}" for bit in range(10))
    return "\n".join([
        "* tdc conversion timing, one conversion at the lock point",
        corner.header,
        corner.cells(*TDC_CELLS),
        "* power-up ramp; the latches have no unique operating point",
        f"Vdd vdd 0 PWL(0 0 0.2n {vdd})",
        *enables,
        "* re-arm pulse from a 1 kOhm logic driver, reference through 50 Ohm, Stop from an inverter pair",
        f"Vrearm rearm_src 0 PWL({pulse(0.3, 0.4)})",
        "Rrearm rearm_src rearm 1k",
        "Vmode mode 0 0",
        f"Vstart start_src 0 PWL({pulse(TDC_START_NS, 4.0)})",
        "Rstart start_src start 50",
        f"Vstop stop_in 0 PWL({pulse(stop_ns, 4.0)})",
        "XSP1 stop_b stop_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u",
        "XSN1 stop_b stop_in 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        "XSP2 stop stop_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        "XSN2 stop stop_b 0 0 sg13_lv_nmos w=0.6u l=0.13u",
        f"Xtdc start stop {slow}\n+ {fast}\n+ mode rearm {coarse} slow_level\n+ {fine} edge sat done vdd 0 tdc",
        *loads,
        "Cslow_level slow_level 0 5f",
        "Cedge edge 0 5f",
        "Csat sat 0 5f",
        "Cdone done 0 5f",
        ".options method=trap trtol=1",
        f".tran 1p {end_ns}n 0 10p uic",
        ".control",
        "run",
        f"let fine = ({fine_code})/{vdd}",
        f"let coarse = ({coarse_code})/{vdd}",
        "wrdata tdc_timing.dat v(start) v(stop) v(done) v(xtdc.clr) fine v(sat) coarse v(edge) v(slow_level)",
        ".endc",
        ".end",
        "",
    ])


def first_done(time, data, after, half, event, deck):
    """The first done toggle after a time, and the sample index 160 ps after it, where the
    counts are read."""
    toggles = sorted(edge for edge in edges.crossings(time, data["done"], half)
                     + edges.crossings(time, data["done"], half, rising=False) if edge > after)
    if not toggles:
        raise ModelError(f"done did not toggle after {event}")
    index = int(np.searchsorted(time, toggles[0] + 160e-12))
    if index >= len(time):
        raise ModelError(f"the {deck} ends before the count could be read")
    return toggles[0], index


def tdc_timing_figures(data, vdd, tf_ps):
    """Done delay after the last fast period the model counts (12 at most), and the clear after
    done, in ps."""
    half = vdd / 2
    time = data["time"]
    start = edges.crossings(time, data["start"], half)
    stop = edges.crossings(time, data["stop"], half)
    if not start or not stop:
        raise ModelError("the TDC deck shows no Start or no Stop edge")
    done, index = first_done(time, data, stop[0], half, "Stop", "TDC deck")
    fine = data["fine"][index]
    if abs(fine - round(fine)) > 0.2:
        raise ModelError(f"fine count {fine:.2f} not settled after done")
    clears = [edge for edge in edges.crossings(time, data["clr"], half, rising=False) if edge > done]
    if not clears:
        raise ModelError("the counters were not released after done")
    done_delay = (done - stop[0]) * 1e12 - min(round(fine), 12) * tf_ps
    if done_delay <= 0:
        raise ModelError(f"done came {done_delay:.1f} ps before the last counted fast period ended")
    return {
        "tdc_done_delay_ps": done_delay,
        "tdc_clear_delay_ps": (clears[0] - done) * 1e12,
        "conversion_ns": (done - start[0]) * 1e9,
        "fine_count": int(round(fine)),
        "saturated": bool(data["sat"][index] > half),
    }


TDC_COLUMNS = ["start", "stop", "done", "clr", "fine", "sat", "coarse", "edge", "slow_level"]
# The time-out counter fires on this falling edge of the slow ring after Start, and the rest of
# the time-out is a delay, so the model scales the time-out with the enabled set.
TIMEOUT_EDGES = 16
TIMEOUT_END_NS = 12.0


def tdc_timeout_figures(data, vdd, ts_ps):
    """A conversion with no Stop: the time-out (the rise of sat) after Start, done after it, the
    frozen coarse count and the detector and level outputs, and the clear after done. The
    time-out is written as a delay after the slow ring's TIMEOUT_EDGES-th falling edge, and the
    frozen count as a delay from the time-out to the coarse close that puts the measured count
    in the middle of its bin."""
    half = vdd / 2
    time = data["time"]
    start = edges.crossings(time, data["start"], half)
    if not start:
        raise ModelError("the time-out deck shows no Start edge")
    if [edge for edge in edges.crossings(time, data["stop"], half) if edge > start[0]]:
        raise ModelError("the time-out deck has a Stop edge after Start")
    sat = [edge for edge in edges.crossings(time, data["sat"], half) if edge > start[0]]
    if not sat:
        raise ModelError("sat did not rise with no Stop, so the TDC has no time-out")
    done, index = first_done(time, data, sat[0], half, "the time-out", "time-out deck")
    reading = {key: data[key][index] for key in ("coarse", "fine", "sat", "edge", "slow_level")}
    for key in ("coarse", "fine"):
        if abs(reading[key] - round(reading[key])) > 0.2:
            raise ModelError(f"{key} count {reading[key]:.2f} not settled after the time-out's done")
    if round(reading["fine"]) != 0 or reading["sat"] < half:
        raise ModelError(f"the time-out reading has fine {reading['fine']:.0f} and sat {reading['sat']:.2f} V, "
                         "not fine 0 with sat")
    clears = [edge for edge in edges.crossings(time, data["clr"], half, rising=False) if edge > done]
    if not clears:
        raise ModelError("the counters were not released after the time-out's done")
    timeout_ps = (sat[0] - start[0]) * 1e12
    coarse = int(round(reading["coarse"]))
    return {
        "tdc_timeout_delay_ps": timeout_ps - (TIMEOUT_EDGES + 0.5) * ts_ps,
        "tdc_timeout_close_ps": (coarse + 0.5) * ts_ps - timeout_ps,
        "tdc_timeout_done_ps": (done - sat[0]) * 1e12,
        "tdc_timeout_edge": float(reading["edge"] > half),
        "tdc_timeout_level": float(reading["slow_level"] > half),
        "timeout_ns": timeout_ps * 1e-3,
        "timeout_coarse": coarse,
        "tdc_timeout_clear_ps": (clears[0] - done) * 1e12,
    }


def measure_tdc_timing(corner, workdir, ring_fit, log):
    """One conversion that runs the whole 12-count window: both rings get the same set, so the
    fast ring never gains on the slow one, and Stop falls a quarter period after a slow rising
    edge, far from either edge. Then one conversion with no Stop, at the sets the model chooses,
    for the time-out."""
    slow, fast = choose_sets(ring_fit)
    ts = ring_model_ps(ring_fit, slow, "slow")
    stop_ns = TDC_START_NS + 1.25 * ts * 1e-3 - STOP_DRIVER_NS
    folder = Path(workdir) / "tdc_timing"
    word = ring_word(slow)
    spice.run(tdc_deck(corner, word, word, stop_ns, stop_ns + 8.0), folder, "tdc_timing", share=True)
    data = spice.read_wrdata(folder / "tdc_timing.dat", TDC_COLUMNS)
    data = {key: np.array(value) for key, value in data.items()}
    found = tdc_timing_figures(data, corner.vdd, ts)
    log(f"TDC: both rings at {slow} (Ts {ts:.1f} ps), Stop a quarter period after a slow rising edge: "
        f"fine count {found['fine_count']}, sat {int(found['saturated'])}, conversion {found['conversion_ns']:.3f} ns, "
        f"done {found['tdc_done_delay_ps']:.0f} ps after the last fast period counted (12 at most), counters "
        f"released {found['tdc_clear_delay_ps']:.0f} ps after done (transistors, tdc level)")
    if not found["saturated"]:
        raise ModelError(f"the full-window conversion did not saturate (fine count {found['fine_count']})")
    if found["fine_count"] < 12:
        log(f"  the TDC raised sat after {found['fine_count']} fast periods, so this done delay comes from a "
            "conversion that ended early, not from a full window")
    folder = Path(workdir) / "tdc_timeout"
    end_ns = TDC_START_NS + TIMEOUT_END_NS
    spice.run(tdc_deck(corner, word, ring_word(fast), end_ns + 1.0, end_ns), folder, "tdc_timing", share=True)
    data = spice.read_wrdata(folder / "tdc_timing.dat", TDC_COLUMNS)
    data = {key: np.array(value) for key, value in data.items()}
    timeout = tdc_timeout_figures(data, corner.vdd, ts)
    log(f"TDC time-out: {slow} and {fast} (Ts {ts:.1f} ps), no Stop: sat {timeout['timeout_ns']:.3f} ns after Start "
        f"({timeout['tdc_timeout_delay_ps']:.0f} ps after the slow ring's falling edge {TIMEOUT_EDGES}), done "
        f"{timeout['tdc_timeout_done_ps']:.0f} ps after sat, coarse {timeout['timeout_coarse']} frozen, fine 0, "
        f"edge {timeout['tdc_timeout_edge']:.0f}, level {timeout['tdc_timeout_level']:.0f}, counters released "
        f"{timeout['tdc_timeout_clear_ps']:.0f} ps after done (transistors, tdc level)")
    figures = {key: found[key] for key in ("tdc_done_delay_ps", "tdc_clear_delay_ps")}
    figures.update({key: timeout[key] for key in ("tdc_timeout_delay_ps", "tdc_timeout_close_ps", "tdc_timeout_done_ps",
                                                  "tdc_timeout_clear_ps", "tdc_timeout_edge", "tdc_timeout_level")})
    return figures


# ---------------------------------------------------------------- block fits

def measure_blocks(corner, workdir, log):
    """The DCO (with its drift at the drift corner), the rings and TDC timing, and the divider, as
    fit keys. The three chains are independent and run side by side when the bench has more
    than one job; their log lines come out in this order either way."""
    def dco(say):
        fit, base_band = measure_dco(corner, workdir, say)
        if corner.name == DRIFT_CORNER:
            fit.update(measure_drift(corner, workdir, base_band, say))
        return fit

    def rings(say):
        ring_fit, _ = measure_rings(corner, workdir, say)
        return {**ring_fit, **measure_tdc_timing(corner, workdir, ring_fit, say)}

    def divider(say):
        return measure_divider(corner, workdir, say)

    chains = (dco, rings, divider)
    if JOBS == 1:
        parts = [chain(log) for chain in chains]
    else:
        buffers = [[] for _ in chains]
        with ThreadPoolExecutor(max_workers=len(chains)) as pool:
            running = [pool.submit(chain, buffer.append) for chain, buffer in zip(chains, buffers)]
            parts = []
            for future, buffer in zip(running, buffers):
                try:
                    parts.append(future.result())
                finally:
                    for line in buffer:
                        log(line)
    fit = {}
    for part in parts:
        fit.update(part)
    return fit


# ---------------------------------------------------------------- model record

RECORD_FIELDS = ("time_ns", "ref", "ref_ns", "dt_ps", "error_ps", "state", "band", "fine",
                 "swallow", "lock", "cal_fail", "dco_ghz")
STATE_BIAS, STATE_BAND, STATE_ACQ, STATE_TRACK = 0, 1, 5, 6
STATE_NAMES = {0: "BIAS", 1: "BAND", 2: "CAL", 3: "GAIN", 4: "ALIGN", 5: "ACQ", 6: "TRACK", 7: "HOLD"}


def read_record(path):
    """The model's record, one row a div_clk edge, as arrays by field."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model record {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != len(RECORD_FIELDS):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {len(RECORD_FIELDS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise ModelError(f"{path}:{number}: not a number") from exc
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: no rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path}: times do not increase")
    return {name: table[:, index] for index, name in enumerate(RECORD_FIELDS)}


def reference_rows(record, start_ns, end_ns):
    """Indices of the rows that close a reference cycle between start_ns and end_ns."""
    time = record["time_ns"]
    return np.nonzero((record["ref"] > 0.5) & (time >= start_ns) & (time < end_ns))[0]


def settle_time_ns(time_ns, error_ps, start_ns, threshold_ps=LOCK_PS, hold=HOLD_CYCLES):
    """Time from start_ns to the end of the first run of `hold` cycles within the threshold
    after which the error never leaves it again; None when the record ends without one."""
    time_ns = np.asarray(time_ns, dtype=float)
    error_ps = np.asarray(error_ps, dtype=float)
    if time_ns.shape != error_ps.shape or time_ns.ndim != 1:
        raise ModelError("times and errors must be equal one-dimensional records")
    if not np.all(np.isfinite(error_ps)) or not np.all(np.isfinite(time_ns)):
        raise ModelError("the error record holds a value that is not a number")
    outside = np.nonzero(np.abs(error_ps) >= threshold_ps)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if len(error_ps) - first < hold:
        return None
    return time_ns[first + hold - 1] - start_ns


def band_search_start(record):
    """Time of the div_clk edge at which the logic leaves BIAS for the band search."""
    state = record["state"]
    entered = np.nonzero(state == STATE_BAND)[0]
    if not len(entered) or entered[0] == 0:
        raise ModelError("the record never shows the band search starting")
    if state[entered[0] - 1] != STATE_BIAS:
        raise ModelError("the band search does not follow BIAS")
    return record["time_ns"][entered[0] - 1]


def state_times_ns(record, start_ns, end_ns):
    """Time spent in each logic state between start_ns and end_ns, each div_clk period
    counted in the state recorded at the edge that opens it."""
    time = record["time_ns"]
    rows = np.nonzero((time >= start_ns) & (time < end_ns))[0]
    if not len(rows):
        raise ModelError(f"no record rows between {start_ns:.1f} and {end_ns:.1f} ns")
    ends = np.append(time[rows[1:]], end_ns)
    spent = {}
    for state, begin, finish in zip(record["state"][rows], time[rows], ends):
        name = STATE_NAMES.get(int(state))
        if name is None:
            raise ModelError(f"unknown state {state:g} in the record")
        spent[name] = spent.get(name, 0.0) + finish - begin
    return spent


def worst(values):
    """The largest of the values; every one must be a number."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ModelError("a case gave no figure")
    return max(values)


# ---------------------------------------------------------------- loop response

def transfer(reference_ps, output_ps, period_cycles):
    """Complex gain from reference to output phase at one cycle in period_cycles, by correlation
    over whole periods."""
    reference_ps = np.asarray(reference_ps, dtype=float)
    output_ps = np.asarray(output_ps, dtype=float)
    if reference_ps.shape != output_ps.shape:
        raise ModelError("reference and output records differ in length")
    whole = len(reference_ps) // period_cycles * period_cycles
    if whole < period_cycles:
        raise ModelError(f"fewer than {period_cycles} cycles for one modulation period")
    phase = np.exp(-2j * math.pi * np.arange(whole) / period_cycles)
    into = np.sum((reference_ps[:whole] - reference_ps[:whole].mean()) * phase)
    out = np.sum((output_ps[:whole] - output_ps[:whole].mean()) * phase)
    if abs(into) == 0:
        raise ModelError("the reference carries no modulation at that frequency")
    return out / into


def bandwidth_mhz(frequencies_mhz, gains):
    """-3 dB frequency of a closed-loop magnitude response: the first fall through -3 dB above
    the peak, interpolated in dB against log frequency."""
    order = np.argsort(frequencies_mhz)
    frequency = np.asarray(frequencies_mhz, dtype=float)[order]
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(np.asarray(gains, dtype=complex)[order]))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the response needs two or more distinct frequencies")
    if not np.all(np.isfinite(level)):
        raise ModelError("the response holds a gain that is not a number")
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < -3.0)[0]
    if level[0] < -3.0:
        raise ModelError(f"the response is already below -3 dB at {frequency[0]:.3g} MHz")
    if not len(below):
        raise ModelError(f"the response does not fall below -3 dB by {frequency[-1]:.3g} MHz")
    upper = peak + below[0]
    lower = upper - 1
    share = (level[lower] + 3.0) / (level[lower] - level[upper])
    return math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))


def open_loop(omega, kp, ki, kd, latency=LATENCY_CYCLES, integral_delay=INTEGRAL_DELAY_CYCLES):
    """Open-loop gain at omega (radians a reference cycle): a PI filter in codes per ps whose
    integral path lags by `integral_delay` cycles, the DCO's kd ps a code a cycle integrated into
    phase, and `latency` cycles of delay."""
    z = np.exp(1j * np.asarray(omega, dtype=float))
    return kd * (kp + ki * z ** (-integral_delay) / (1 - 1 / z)) * z ** (-latency) / (z - 1)


def phase_margin_deg(kp, ki, kd, latency=LATENCY_CYCLES, integral_delay=INTEGRAL_DELAY_CYCLES):
    """Phase margin and crossover (MHz) of the discrete-time loop."""
    if kp < 0 or ki < 0 or kd <= 0:
        raise ModelError("loop gains must be positive")
    omega = np.linspace(1e-5, math.pi, 200001)
    magnitude = np.abs(open_loop(omega, kp, ki, kd, latency, integral_delay))
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(crossing):
        raise ModelError("the open loop never crosses unity gain")
    low, high = omega[crossing[0]], omega[crossing[0] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(open_loop(middle, kp, ki, kd, latency, integral_delay)) >= 1:
            low = middle
        else:
            high = middle
    angle = math.degrees(cmath.phase(open_loop(low, kp, ki, kd, latency, integral_delay)))
    margin = (180 + angle) % 360
    return margin, low / (2 * math.pi * REF_PERIOD_NS * 1e-3)


def loop_bandwidth_mhz(kp, ki, kd, latency=LATENCY_CYCLES, integral_delay=INTEGRAL_DELAY_CYCLES):
    """Closed-loop -3 dB frequency of the same discrete-time loop."""
    omega = np.linspace(1e-4, math.pi, 100000)
    gain = open_loop(omega, kp, ki, kd, latency, integral_delay)
    return bandwidth_mhz(omega / (2 * math.pi * REF_PERIOD_NS * 1e-3), gain / (1 + gain))


def loop_poles(kp, ki, kd, latency=LATENCY_CYCLES, integral_delay=INTEGRAL_DELAY_CYCLES):
    """Largest closed-loop pole magnitude: roots of (z-1)^2 z^(d+m) + kd (kp (z-1) z^m + ki z)
    for a latency d and an integral delay m."""
    left = np.polymul([1.0, -2.0, 1.0], [1.0] + [0.0] * (latency + integral_delay))
    right = np.polyadd(kd * kp * np.array([1.0, -1.0] + [0.0] * integral_delay), kd * ki * np.array([1.0, 0.0]))
    return max(abs(np.roots(np.polyadd(left, right))))


def loop_gains(case, fit, scale=1.0):
    """Kp and Ki the loop sees (the logic's gains at the true TDC step) and the DCO's gain,
    forced by scale, in ps a code."""
    tres = case["ts_ps"] - case["tf_ps"]
    tdc_gain = case["step_logic_ps"] / tres if tres > 0 else 0.0
    return case["kp"] * tdc_gain, case["ki"] * tdc_gain, fine_gain_ps(fit, case["band"]) * scale


# ---------------------------------------------------------------- spur

def flat_top(count):
    k = 2 * math.pi * np.arange(count) / (count - 1)
    return (0.21557895 - 0.41663158 * np.cos(k) + 0.277263158 * np.cos(2 * k)
            - 0.083578947 * np.cos(3 * k) + 0.006947368 * np.cos(4 * k))


def spur_dbc(output_ps, carrier_ghz):
    """Largest phase-modulation line of the output, in dBc, and its offset in MHz, from its time
    displacement once a reference cycle. Mean and drift are removed first."""
    output_ps = np.asarray(output_ps, dtype=float)
    if len(output_ps) < 64:
        raise ModelError("the spur needs 64 or more cycles")
    if not np.all(np.isfinite(output_ps)) or not carrier_ghz > 0:
        raise ModelError("the spur needs a finite record and a positive carrier")
    index = np.arange(len(output_ps))
    residue = output_ps - np.polyval(np.polyfit(index, output_ps, 1), index)
    window = flat_top(len(residue))
    spectrum = np.abs(np.fft.rfft(residue * window)) * 2 / window.sum()
    spectrum[:3] = 0
    line = int(np.argmax(spectrum))
    radians = 2 * math.pi * carrier_ghz * spectrum[line] * 1e-3
    if radians == 0:
        raise ModelError("the output carries no modulation to measure")
    offset = line / len(residue) * 1e3 / REF_PERIOD_NS
    return 20 * math.log10(radians / 2), offset


def wander(output_ps, fine_codes):
    """Rms of the output's time displacement once a reference cycle about its mean, with the
    least and largest fine code of the same cycles. A slow drift is kept, since it is wander too."""
    output_ps = np.asarray(output_ps, dtype=float)
    fine_codes = np.asarray(fine_codes, dtype=float)
    if output_ps.ndim != 1 or output_ps.shape != fine_codes.shape:
        raise ModelError("the wander needs equal one-dimensional records of output and fine code")
    if len(output_ps) < 64:
        raise ModelError("the wander needs 64 or more cycles")
    if not np.all(np.isfinite(output_ps)) or not np.all(np.isfinite(fine_codes)):
        raise ModelError("the wander needs a finite record")
    return float(np.std(output_ps)), int(fine_codes.min()), int(fine_codes.max())


def report_wander(results, log):
    """Worst locked wander over the start phases and the forced fine gains, each phase logged."""
    log(f"locked wander, rms of the output's displacement over {SPUR_CYCLES} locked cycles, and the fine "
        "codes over them (model):")
    values, failed = [], []
    for scale, cases in results.items():
        shown = []
        for index, case in enumerate(cases):
            if "wander" not in case:
                shown.append(f"phase {index} none")
                failed.append(f"wander_ps: phase {index} at fine gain x{scale:g} gave no wander")
                continue
            rms, low, high = case["wander"]
            values.append(rms)
            shown.append(f"phase {index} {rms:.2f} ps, fine {low} to {high}")
        log(f"  fine gain x{scale:g}: " + "; ".join(shown))
    if failed:
        return None, failed
    return worst(values), []


# ---------------------------------------------------------------- model runs

def compile_model(workdir):
    sources = [ROOT / "rtl" / "pll_pkg.sv"]
    sources += sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "pll_pkg.sv")
    sources += [ROOT / "model" / "pll_model.sv", ROOT / "model" / "tb_model.sv"]
    image = Path(workdir).resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(image)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("the model does not compile:\n" + result.stderr)
    return image


def phases(count, span_ns=REF_PERIOD_NS):
    """Start or return phases spread across one reference period."""
    return [span_ns * (index + 0.37) / count for index in range(count)]


def plan_text(start_ns, return_ns, registers=None):
    """Reference plan of one case. With registers (address, value) the run is a warm start
    that writes them with the DCO stopped, then starts it."""
    lines = []
    if registers:
        lines += ["spi 0 1"] + [f"spi {address} {value}" for address, value in registers] + ["spi 0 2"]
    lines += [f"idle {start_ns:.6f}", "mark start", "run 1000", "mark loss",
             f"idle {LOSS_NS + return_ns:.6f}", "mark return", "run 375", "mark quiet", f"run {SPUR_CYCLES}"]
    for period in MOD_PERIODS:
        lines += [f"mark mod_{period}", f"mod {period} {MOD_AMPLITUDE_PS} {(MOD_SETTLE + MOD_MEASURE) * period}"]
    for error in ACQUISITION_PS:
        lines += [f"mark acquire_{error}", f"step {-error}", "run 250"]
    lines += ["mark finish", "end"]
    return "\n".join(lines) + "\n"


def run_model(image, folder, fit_path, plan, extra=()):
    """One model run; returns the record, the marks and the logic's figures at the end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.txt").write_text(plan)
    command = ["vvp", "-n", str(image), f"+model_fit={Path(fit_path).resolve()}", "+ref_plan=plan.txt",
               "+model_record=record.txt", *extra]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run in {folder} exited {result.returncode}")
    messages = [line for line in result.stdout.splitlines() if line.startswith(("ERROR", "FATAL", "WARNING"))]
    marks, logic = {}, None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["mark"] and len(fields) == 3:
            marks[fields[1]] = float(fields[2])
        elif fields[:1] == ["logic"]:
            logic = {fields[index]: fields[index + 1] for index in range(1, len(fields) - 1, 2)}
    if "finish" not in marks or logic is None:
        raise ModelError(f"model run in {folder} stopped before the end of its plan")
    return read_record(folder / "record.txt"), marks, logic, messages


def case_figures(record, marks, logic, carrier_ghz, cold=True):
    """Lock, relock, response, spur and acquisition of one run. A part that cannot be measured
    is left out and its reason kept under "problems"."""
    found = {"problems": [], "response": [], "acquisition": {}}
    found["kp"] = int(logic["kp"]) * KP_UNIT
    found["ki"] = int(logic["ki"]) * KP_UNIT
    found["fine_gain_logic"] = int(logic["fine_gain"]) / 256
    found["step_logic_ps"] = int(logic["step"]) / 16
    found["band"] = int(record["band"][-1])
    found["cal_fail"] = int(logic["cal_fail"])
    first_mod = marks["mod_%d" % MOD_PERIODS[0]]

    start = band_search_start(record) if cold else marks["start"]
    rows = reference_rows(record, start, marks["loss"])
    found["lock_ns"] = settle_time_ns(record["time_ns"][rows], record["error_ps"][rows], start)
    if found["lock_ns"] is not None:
        found["state_ns"] = state_times_ns(record, start, start + found["lock_ns"])
    rows = reference_rows(record, marks["return"], first_mod)
    found["relock_ns"] = settle_time_ns(record["time_ns"][rows], record["error_ps"][rows], marks["return"])

    rows = reference_rows(record, marks["quiet"], first_mod)
    found["quiet_error_ps"] = float(np.max(np.abs(record["error_ps"][rows])))
    if found["quiet_error_ps"] < 2 * LOCK_PS:
        found["spur"] = spur_dbc(record["dt_ps"][rows], carrier_ghz)
        found["wander"] = wander(record["dt_ps"][rows], record["fine"][rows])
    else:
        found["problems"].append(f"not locked before the spur record ({found['quiet_error_ps']:.0f} ps)")

    try:
        ends = [marks[f"mod_{period}"] for period in MOD_PERIODS[1:]] + [marks[f"acquire_{ACQUISITION_PS[0]}"]]
        for period, end in zip(MOD_PERIODS, ends):
            begin = marks[f"mod_{period}"]
            rows = reference_rows(record, begin, end)
            if len(rows) != (MOD_SETTLE + MOD_MEASURE) * period:
                raise ModelError(f"modulation at {period} cycles has {len(rows)} reference cycles")
            reference = 1e3 * (record["ref_ns"][rows] - begin - REF_PERIOD_NS * np.arange(len(rows)))
            output = reference + record["dt_ps"][rows]
            kept = slice(MOD_SETTLE * period, None)
            found["response"].append(transfer(reference[kept], output[kept], period))
        frequencies = [1e3 / (REF_PERIOD_NS * period) for period in MOD_PERIODS]
        found["bandwidth_mhz"] = bandwidth_mhz(frequencies, found["response"])
    except ModelError as exc:
        found["problems"].append(f"response: {exc}")

    names = [f"acquire_{error}" for error in ACQUISITION_PS] + ["finish"]
    for error, begin, end in zip(ACQUISITION_PS, names, names[1:]):
        rows = reference_rows(record, marks[begin], marks[end])
        errors = record["error_ps"][rows]
        found["acquisition"][error] = (settle_time_ns(record["time_ns"][rows], errors, marks[begin]),
                                       float(errors[np.argmax(np.abs(errors))]))
    return found


# ---------------------------------------------------------------- bench

def farthest_from(values, centre):
    """The value farthest from centre in ratio, for a figure with a window on both sides."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick from")
    return max(values, key=lambda value: abs(math.log(value / centre)))


def fine_gain_ps(fit, band):
    """DCO fine gain as the loop sees it: divided-clock period change a code, in ps."""
    low, high = dco_model_ghz(fit, band, 0), dco_model_ghz(fit, band, FINE_TOP)
    return 1e3 * MODULUS * (1 / low - 1 / high) / FINE_TOP


def warm_registers(fit):
    """Register writes that stand in for band search, calibration and GAIN: the band and code
    nearest 4 GHz, the bench's own ring sets, and their Ts, tres and fine gain from the fit."""
    best = None
    for band in range(64):
        for fine in range(FINE_TOP + 1):
            key = (round(abs(dco_model_ghz(fit, band, fine) - TARGET_GHZ), 4), abs(fine - FINE_MID))
            if best is None or key < best[0]:
                best = (key, band, fine)
    _, band, fine = best
    slow, fast = choose_sets(fit)
    ts = ring_model_ps(fit, slow, "slow")
    tres = ts - ring_model_ps(fit, fast, "fast")
    return [(1, band), (2, fine), (3, ring_word(slow)), (4, ring_word(fast)), (5, round(16 * ts)),
            (6, round(16 * tres)), (7, round(256 * fine_gain_ps(fit, band)))]


def lock_codes(fit, target=TARGET_GHZ):
    """Fine code nearest the target in every band whose fine range spans it, by band."""
    codes = {}
    for band in range(64):
        if not dco_model_ghz(fit, band, 0) <= target <= dco_model_ghz(fit, band, FINE_TOP):
            continue
        codes[band] = min(range(FINE_TOP + 1), key=lambda fine: abs(dco_model_ghz(fit, band, fine) - target))
    return codes


def preset_band(fit, offset):
    """Band and lock code for a preset `offset` codes off: the band whose lock code lies nearest
    mid-range among those that leave room for the preset."""
    codes = lock_codes(fit)
    room = {band: code for band, code in codes.items() if 0 <= code + offset <= FINE_TOP}
    if not room:
        shown = ", ".join(f"band {band} code {code}" for band, code in codes.items()) or "no band"
        raise ModelError(f"no band leaves room for a preset {offset:+d} codes off its lock code ({shown})")
    band = min(room, key=lambda band: (abs(room[band] - (FINE_TOP + 1) // 2), band))
    return band, room[band]


def preset_registers(fit, offset):
    """Warm-start writes with the fine code preset `offset` codes off the lock code, and the
    band and lock code used."""
    band, code = preset_band(fit, offset)
    registers = dict(warm_registers(fit))
    registers.update({1: band, 2: code + offset, 7: round(256 * fine_gain_ps(fit, band))})
    return sorted(registers.items()), band, code


def preset_plan_text(start_ns, registers, cycles=PRESET_CYCLES):
    """Reference plan of a preset case: the warm-start writes, then steady edges."""
    lines = ["spi 0 1"] + [f"spi {address} {value}" for address, value in registers] + ["spi 0 2"]
    lines += [f"idle {start_ns:.6f}", "mark start", f"run {cycles}", "mark finish", "end"]
    return "\n".join(lines) + "\n"


def preset_figures(record, start_ns, end_ns):
    """Pull-in of a preset case: lock time from start_ns, the times ACQ and TRACK begin, the
    fine code at ACQ entry and at the end, and the ACQ cycles outside the fine window. Lock
    and the state times are None when the record never shows them."""
    rows = reference_rows(record, start_ns, end_ns)
    if len(rows) < HOLD_CYCLES:
        raise ModelError(f"{len(rows)} reference cycles between {start_ns:.1f} and {end_ns:.1f} ns")
    time, error, state = record["time_ns"][rows], record["error_ps"][rows], record["state"][rows]
    found = {"lock_ns": settle_time_ns(time, error, start_ns)}
    for name, value in (("acq", STATE_ACQ), ("track", STATE_TRACK)):
        entered = np.nonzero(state == value)[0]
        found[f"{name}_ns"] = float(time[entered[0]] - start_ns) if len(entered) else None
    acquiring = np.nonzero(state == STATE_ACQ)[0]
    found["fine_acq"] = int(record["fine"][rows][acquiring[0]]) if len(acquiring) else None
    found["fine_end"] = int(record["fine"][rows][-1])
    found["outside_cycles"] = int(np.count_nonzero(np.abs(error[acquiring]) > FINE_WINDOW_PS))
    found["largest_ps"] = float(error[np.argmax(np.abs(error))])
    found["state_end"] = int(state[-1])
    return found


def run_presets(image, workdir, fit_path, fit):
    """The preset cases, each at every start phase, in the bench's own pool."""
    jobs = [(offset, index, start) for offset in PRESET_OFFSETS
            for index, start in enumerate(phases(START_PHASES))]
    settings = {offset: preset_registers(fit, offset) for offset in PRESET_OFFSETS}

    def one(job):
        offset, index, start = job
        registers, band, code = settings[offset]
        folder = Path(workdir) / f"model_preset{offset:+d}_phase{index}"
        record, marks, _, messages = run_model(image, folder, fit_path, preset_plan_text(start, registers))
        found = preset_figures(record, marks["start"], marks["finish"])
        found.update(band=band, code=code, preset=code + offset, messages=messages)
        return found

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(one, jobs))
    return {offset: [case for job, case in zip(jobs, found) if job[0] == offset] for offset in PRESET_OFFSETS}


def spread(values, scale=1e-3, unit="us"):
    present = [value * scale for value in values if value is not None]
    if not present:
        return "none"
    text = f"{min(present):.3f} to {max(present):.3f} {unit}"
    missing = len(values) - len(present)
    return text + (f", none in {missing}" if missing else "")


def report_presets(cases, log):
    """Log the preset cases by offset; return the worst lock time (None unless every run held
    lock), the number of runs that never held lock, and a reason for each case that could not be
    judged."""
    log(f"warm start with the fine code preset off the lock code, {START_PHASES} start phases, "
        f"{PRESET_CYCLES} reference cycles each, |error| < 20 ps held 16 cycles (model):")
    failed = []
    for offset, runs in cases.items():
        first = runs[0]
        locks = [run["lock_ns"] for run in runs]
        shown = ", ".join("none" if lock is None else f"{lock / 1e3:.3f}" for lock in locks)
        log(f"  preset {offset:+d} codes (band {first['band']}, lock code {first['code']}, preset "
            f"{first['preset']}): lock {shown} us; ACQ entered at {spread([run['acq_ns'] for run in runs])}, "
            f"TRACK at {spread([run['track_ns'] for run in runs])}, "
            f"{min(run['outside_cycles'] for run in runs)} to {max(run['outside_cycles'] for run in runs)} "
            f"ACQ cycles outside +-{FINE_WINDOW_PS:g} ps, codes at the end "
            f"{min(run['fine_end'] for run in runs)} to {max(run['fine_end'] for run in runs)}")
        for index, run in enumerate(runs):
            for message in run["messages"][:5]:
                log(f"  model, preset {offset:+d}, phase {index}: {message}")
        stuck = [index for index, run in enumerate(runs) if run["lock_ns"] is None]
        if stuck:
            states = sorted({STATE_NAMES.get(runs[index]["state_end"], str(runs[index]["state_end"]))
                             for index in stuck})
            log(f"  preset {offset:+d} codes: phases {', '.join(map(str, stuck))} never held lock and end in "
                f"{', '.join(states)}")
        messages = sum(len(run["messages"]) for run in runs)
        if messages:
            failed.append(f"preset {offset:+d}: {messages} assertion messages in the model runs")
    unlocked = sum(run["lock_ns"] is None for runs in cases.values() for run in runs)
    if failed or unlocked:
        return None, unlocked, failed
    return worst(run["lock_ns"] for runs in cases.values() for run in runs) / 1e3, unlocked, failed


def run_cases(image, workdir, fit_path, scale, log, registers=None, count=COLD_PHASES):
    cases = list(enumerate(zip(phases(count), phases(count))))
    extra = [f"+fine_gain_scale={scale}"] if scale != 1.0 else []
    name = "warm" if registers else f"gain{scale:g}"

    def one(case):
        index, (start, back) = case
        folder = Path(workdir) / f"model_{name}_phase{index}"
        record, marks, logic, messages = run_model(image, folder, fit_path, plan_text(start, back, registers), extra)
        found = case_figures(record, marks, logic, TARGET_GHZ, cold=not registers)
        found["messages"] = messages
        found["start_ns"], found["return_ns"] = start, back
        found["ts_ps"], found["tf_ps"] = float(logic["ts_ps"]), float(logic["tf_ps"])
        found["sets"] = (int(logic["en_slow"]), int(logic["en_fast"]))
        found["timeouts"] = int(logic["timeouts"])
        return found

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, cases))


def dense_plan_text(start_ns):
    """Reference plan of a cold start alone: steady edges from start_ns."""
    return "\n".join([f"idle {start_ns:.6f}", "mark start", f"run {DENSE_CYCLES}", "mark finish", "end"]) + "\n"


def dense_figures(record, marks):
    """Lock of a cold start alone from the edge before BAND, the band it locks on and the state
    and fine code at its end."""
    start = band_search_start(record)
    rows = reference_rows(record, start, marks["finish"])
    found = {"lock_ns": settle_time_ns(record["time_ns"][rows], record["error_ps"][rows], start)}
    found["band"] = int(record["band"][-1])
    found["fine_end"] = int(record["fine"][-1])
    found["state_end"] = int(record["state"][-1])
    return found


def run_dense(image, workdir, fit_path, count=DENSE_STARTS):
    """Cold starts alone at `count` start phases across one reference period, in the bench's pool."""
    starts = list(enumerate(phases(count)))

    def one(item):
        index, start = item
        folder = Path(workdir) / f"model_dense_start{index}"
        record, marks, logic, messages = run_model(image, folder, fit_path, dense_plan_text(start))
        found = dense_figures(record, marks)
        found.update(start_ns=start, cal_fail=int(logic["cal_fail"]), messages=messages)
        return found

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, starts))


def report_dense(cases, log, limit_ns=3000.0):
    """Log the cold starts alone: the worst lock, the starts over limit_ns, and every start that
    never locks with where it ended. Returns the lock times, None for a start that never locks."""
    log(f"cold starts alone at {len(cases)} start phases across one reference period, "
        f"{DENSE_CYCLES} reference cycles each, lock from the edge before BAND (model):")
    locks = [case["lock_ns"] for case in cases]
    timed = [(lock, index) for index, lock in enumerate(locks) if lock is not None]
    if timed:
        lock, index = max(timed)
        log(f"  worst lock {lock / 1e3:.3f} us at start {cases[index]['start_ns']:.3f} ns; "
            f"{len(timed)} of {len(cases)} lock, {sum(lock > limit_ns for lock, _ in timed)} of them after "
            f"{limit_ns / 1e3:g} us")
    slow = sorted(((lock, index) for lock, index in timed if lock > limit_ns), reverse=True)
    for lock, index in slow[:12]:
        case = cases[index]
        log(f"  start {case['start_ns']:.3f} ns: lock {lock / 1e3:.3f} us on band {case['band']}")
    if len(slow) > 12:
        log(f"  and {len(slow) - 12} more starts after {limit_ns / 1e3:g} us")
    for index, case in enumerate(cases):
        if case["lock_ns"] is None:
            log(f"  start {case['start_ns']:.3f} ns: never locked; ends in "
                f"{STATE_NAMES.get(case['state_end'], str(case['state_end']))} on band {case['band']} "
                f"at fine {case['fine_end']}")
    bands = sorted({case["band"] for case in cases})
    log(f"  bands at the end: {', '.join(map(str, bands))}; cal_fail in "
        f"{sum(case['cal_fail'] for case in cases)} starts")
    for index, case in enumerate(cases):
        for message in case["messages"][:5]:
            log(f"  model, start {case['start_ns']:.3f} ns: {message}")
    return locks


def report(cases, fit, log, lock_from):
    """Log one set of cases phase by phase; return the figures each phase gave."""
    log(f"lock from {lock_from} and relock after a 2 us loss, |error| < 20 ps held 16 cycles (model):")
    for index, case in enumerate(cases):
        lock = "none" if case["lock_ns"] is None else f"{case['lock_ns'] / 1e3:.3f} us"
        relock = "none" if case["relock_ns"] is None else f"{case['relock_ns']:.0f} ns"
        log(f"  phase {index}: start {case['start_ns']:.2f} ns, lock {lock}, band {case['band']}, "
            f"cal_fail {case['cal_fail']}, sets {case['sets'][0]:#06x} {case['sets'][1]:#06x}, "
            f"Ts {case['ts_ps']:.2f} ps, tres {case['ts_ps'] - case['tf_ps']:.2f} ps "
            f"(logic {case['step_logic_ps']:.2f}), fine gain {case['fine_gain_logic']:.3f} ps a code "
            f"(model {fine_gain_ps(fit, case['band']):.3f}); return +{case['return_ns']:.2f} ns, relock {relock}")
    timed = [(case["lock_ns"], index) for index, case in enumerate(cases) if case["lock_ns"] is not None]
    if timed:
        lock, index = max(timed)
        log(f"  worst lock {lock / 1e3:.3f} us in phase {index} of {len(cases)} "
            f"(start {cases[index]['start_ns']:.2f} ns), {len(cases) - len(timed)} phases never locked")
    log(f"time in each state from {lock_from} to lock (model):")
    order = [STATE_NAMES[state] for state in sorted(STATE_NAMES)]
    for index, case in enumerate(cases):
        if "state_ns" not in case:
            log(f"  phase {index}: never locked")
            continue
        spent = ", ".join(f"{name} {case['state_ns'][name] / 1e3:.3f}" for name in order if name in case["state_ns"])
        log(f"  phase {index}: {spent} us")
    log("acquisition from a reference step in lock, time to 16 held cycles and largest error (model):")
    for error in ACQUISITION_PS:
        times = [case["acquisition"][error][0] for case in cases]
        peaks = [case["acquisition"][error][1] for case in cases]
        shown = ", ".join("none" if time is None else f"{time:.0f}" for time in times)
        log(f"  {error:+d} ps: {shown} ns, largest error {min(peaks):+.1f} to {max(peaks):+.1f} ps")

    margins = []
    log(f"loop per phase: gains at the calibrated TDC gain, discrete loop with {LATENCY_CYCLES} cycles of "
        f"latency and the integral {INTEGRAL_DELAY_CYCLES} cycle behind, and the model's closed-loop "
        "response (model):")
    for index, case in enumerate(cases):
        for problem in case["problems"]:
            log(f"  phase {index}: {problem}")
        kp, ki, kd = loop_gains(case, fit)
        case["loop"] = (kp, ki, kd)
        try:
            margin, crossover = phase_margin_deg(kp, ki, kd)
            predicted = loop_bandwidth_mhz(kp, ki, kd)
        except ModelError as exc:
            case["problems"].append(f"discrete loop: {exc}")
            log(f"  phase {index}: Kp {kp:.4f}, Ki {ki:.5f} code/ps, Kd {kd:.3f} ps a code: {exc}")
            continue
        margins.append(margin)
        response = ", ".join(f"{20 * math.log10(abs(gain)):+.2f}" if gain else "none" for gain in case["response"])
        measured = f"{case['bandwidth_mhz']:.2f}" if "bandwidth_mhz" in case else "none"
        log(f"  phase {index}: Kp {kp:.4f}, Ki {ki:.5f} code/ps, Kd {kd:.3f} ps a code, crossover "
            f"{crossover:.2f} MHz, margin {margin:.1f} deg, -3 dB {measured} MHz "
            f"(discrete loop {predicted:.2f}); response {response} dB")
    frequencies = ", ".join(f"{1e3 / (REF_PERIOD_NS * period):.2f}" for period in MOD_PERIODS)
    log(f"  response frequencies {frequencies} MHz, {MOD_AMPLITUDE_PS:g} ps modulation")

    kp, ki, kd = cases[0]["loop"]
    log(f"pole check, largest closed-loop pole magnitude (discrete loop, latency {LATENCY_CYCLES} cycles, "
        "gains of phase 0):")
    for name, factor in (("tracking", 1), ("acquisition", ACQUISITION_GEAR)):
        shown = ", ".join(f"{loop_poles(factor * kp, factor * ki, kd * error):.4f}" for error in (0.8, 1.0, 1.2))
        log(f"  {name}: {shown} with the DCO gain x0.8, x1, x1.2")
    spurs = [case["spur"] for case in cases if "spur" in case]
    log("largest output spur in 512 locked cycles, bench-fitted code steps (model): "
        + (", ".join(f"{level:.1f} dBc at {offset:.2f} MHz" for level, offset in spurs) or "none"))
    return {
        "locks": [case["lock_ns"] for case in cases],
        "relocks": [case["relock_ns"] for case in cases],
        "widths": [case["bandwidth_mhz"] for case in cases if "bandwidth_mhz" in case],
        "margins": margins,
        "spurs": [level for level, _ in spurs],
    }


def gain_error_text(cases, fit, scale, kept):
    """The -3 dB point and the phase margin with the DCO's fine gain forced by scale: the model's
    measured response, and the discrete loop on each phase's GAIN-normalised gains, in tracking
    and in acquisition."""
    widths = [case["bandwidth_mhz"] for case in cases if "bandwidth_mhz" in case]
    shown = f"{min(widths):.2f} to {max(widths):.2f} MHz" if widths else "not measured"
    figures = {"tracking": [], "acquisition": []}
    problems = []
    for case in cases:
        kp, ki, kd = loop_gains(case, fit, scale)
        for name, factor in (("tracking", 1.0), ("acquisition", ACQUISITION_GEAR)):
            try:
                margin, _ = phase_margin_deg(factor * kp, factor * ki, kd)
                figures[name].append((margin, loop_bandwidth_mhz(factor * kp, factor * ki, kd)))
            except ModelError as exc:
                problems.append(f"{name}: {exc}")
    parts = [f"fine gain forced x{scale:g} and measured by GAIN: -3 dB {shown} over {len(widths)} of "
             f"{len(cases)} phases (model)"]
    for name, values in figures.items():
        if values:
            margins, bands = [value[0] for value in values], [value[1] for value in values]
            parts.append(f"{name} discrete loop -3 dB {min(bands):.2f} to {max(bands):.2f} MHz, margin "
                         f"{min(margins):.1f} to {max(margins):.1f} deg over {len(values)} phases")
        else:
            parts.append(f"{name} discrete loop not computed")
    kp, ki, kd = kept
    try:
        margin, _ = phase_margin_deg(kp, ki, kd * scale)
        parts.append(f"with phase 0's gains kept, {loop_bandwidth_mhz(kp, ki, kd * scale):.2f} MHz and "
                     f"{margin:.1f} deg")
    except ModelError as exc:
        parts.append(f"with phase 0's gains kept: {exc}")
    return "; ".join(parts + problems)


# ---------------------------------------------------------------- temperature drift

# The DCO is measured at both ends of the temperature range at this corner's process and supply,
# and the cases lock at one end and ramp to the other. TRACK never changes band, so the fine bank
# alone must carry the band search's residue plus the drift. The temperature moves linearly in
# time, and the DCO follows it piecewise linearly through the fit's own temperature, because its
# drift is far from linear (about two thirds of it lies below 27 C at tt).
DRIFT_CORNER = "tt"
DRIFT_TEMPS_C = (-40.0, 125.0)
DRIFT_ENDS = ("cold", "hot")
DRIFT_LOCK_CYCLES = 1000
# 50 us is about a thousand loop time constants (3 MHz), so the loop follows the ramp as it would
# a die that warms over milliseconds. The range is what the cases test, not the rate.
DRIFT_RAMP_CYCLES = 6250
DRIFT_HOLD_CYCLES = 250
DRIFT_GAIN_SCALES = (1.0, 0.8)
# The forced residue sits this share of half a band step on the drift's side, clear of the edge
# where the search's choice between the final pair turns on the TDC's quantisation.
DRIFT_RESIDUE_SHARE = 0.9
DRIFT_BAND_REACH = 2
DRIFT_START_PHASE = 0


def drift_corner(corner, temp):
    """The bench's corner moved to the drift points' process, supply and temperature. The cells
    stay those of the corner, so under signoff they are signoff's netlist."""
    table = spice.corners()[DRIFT_CORNER]
    moved = copy.copy(corner)
    moved.name = f"{DRIFT_CORNER}_{temp:+.0f}C"
    moved.header = spice.header_of(moved.name, dict(table, temp=temp))
    moved.vdd = float(table["vdd"])
    moved.temp = temp
    return moved


def drift_points(band):
    """(key, band, fine) of the points measured at each temperature end."""
    middle = (FINE_TOP + 1) // 2
    return [("fine0", band, 0), ("finetop", band, FINE_TOP), ("finemid", band, middle),
            ("below", band - DRIFT_BAND_REACH, middle), ("above", band + DRIFT_BAND_REACH, middle)]


def measure_drift(corner, workdir, band, log):
    """The DCO at a few codes at both temperature ends, as fit keys."""
    import dco_bench
    if not DRIFT_BAND_REACH <= band <= 63 - DRIFT_BAND_REACH:
        raise ModelError(f"band {band} leaves no room for the drift checks {DRIFT_BAND_REACH} bands either side")
    points = [(point_band, fine) for _, point_band, fine in drift_points(band)]

    def one(temp):
        return dco_bench.run_points(drift_corner(corner, temp), points, workdir, f"dco_drift_{temp:+.0f}C")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(one, DRIFT_TEMPS_C))
    fit = {"drift_band": band, "drift_fit_temp_c": corner.temp}
    for end, temp, rows in zip(DRIFT_ENDS, DRIFT_TEMPS_C, found):
        fit[f"drift_{end}_temp_c"] = temp
        for key, point_band, fine in drift_points(band):
            fit[f"drift_{end}_{key}_ghz"] = rows[(point_band, fine)]["f_ghz"]
    log(f"DCO at {DRIFT_TEMPS_C[0]:g} and {DRIFT_TEMPS_C[1]:g} C, {DRIFT_CORNER} process and supply: band {band} at "
        f"fine 0, {(FINE_TOP + 1) // 2} and {FINE_TOP}, bands {band - DRIFT_BAND_REACH} and "
        f"{band + DRIFT_BAND_REACH} at fine {(FINE_TOP + 1) // 2} (transistors, dco_bench deck)")
    return fit


def drift_ends(fit):
    """Each temperature end as (temp, shift of 1/f^2 in ns^2, fine factor), from the drift keys of a
    fit, with the model against the check points in MHz. Missing or garbled keys stop the bench."""
    def value(key):
        if key not in fit:
            raise ModelError(f"the fit has no figure {key} for the temperature ramp")
        number = fit[key]
        if not math.isfinite(number):
            raise ModelError(f"figure {key} of the temperature ramp is not a number")
        return number

    for key in ["dco_x0"] + [f"dco_band_bit{bit}" for bit in range(BAND_BITS)] \
            + [f"dco_fine_bit{bit}" for bit in range(FINE_BITS)]:
        value(key)
    band = value("drift_band")
    if band != int(band) or not DRIFT_BAND_REACH <= band <= 63 - DRIFT_BAND_REACH:
        raise ModelError(f"drift_band {band:g} is not a band with room for the checks either side")
    band = int(band)
    base = dco_model_ghz(fit, band, 0) ** -2
    span = base - dco_model_ghz(fit, band, FINE_TOP) ** -2
    ends = {}
    for end in DRIFT_ENDS:
        temp = value(f"drift_{end}_temp_c")
        if not -60.0 <= temp <= 160.0:
            raise ModelError(f"drift_{end}_temp_c {temp:g} is not a temperature the kit covers")
        measured = {}
        for key, point_band, fine in drift_points(band):
            frequency = value(f"drift_{end}_{key}_ghz")
            if not 2.0 < frequency < 6.0:
                raise ModelError(f"drift_{end}_{key}_ghz {frequency:g} is not a DCO frequency in GHz")
            measured[(point_band, fine)] = frequency
        low, high = measured[(band, 0)], measured[(band, FINE_TOP)]
        if not high > low:
            raise ModelError(f"at {temp:g} C band {band} runs no faster at fine {FINE_TOP} ({high:.5f} GHz) "
                             f"than at fine 0 ({low:.5f} GHz)")
        shift = low ** -2 - base
        factor = (low ** -2 - high ** -2) / span
        if not 0.5 < factor < 1.5:
            raise ModelError(f"at {temp:g} C the fine range is {factor:.3f} of the fit's, not a temperature's change")
        moved = drift_fit(fit, shift, factor)
        checks = {point: 1e3 * (dco_model_ghz(moved, *point) - frequency) for point, frequency in measured.items()}
        ends[end] = {"temp": temp, "shift": shift, "factor": factor, "measured": measured, "checks": checks}
    middle = value("drift_fit_temp_c")
    if not ends["cold"]["temp"] < middle < ends["hot"]["temp"]:
        raise ModelError(f"the fit's temperature {middle:g} C does not lie between the cold end "
                         f"{ends['cold']['temp']:g} C and the hot end {ends['hot']['temp']:g} C")
    ends["fit"] = {"temp": middle, "shift": 0.0, "factor": 1.0, "measured": {}, "checks": {}}
    return band, ends


def drift_fit(fit, shift, factor=1.0, scale=1.0):
    """The fit with 1/f^2 moved by shift and the fine bank scaled, as the model does it."""
    moved = dict(fit)
    moved["dco_x0"] = fit["dco_x0"] + shift
    for bit in range(FINE_BITS):
        moved[f"dco_fine_bit{bit}"] = fit[f"dco_fine_bit{bit}"] * factor * scale
    return moved


def nearest_band(fit, target=TARGET_GHZ):
    """The band whose mid-range code lies nearest the target, as the search's final pair decides."""
    middle = (FINE_TOP + 1) // 2
    return min(range(64), key=lambda band: abs(dco_model_ghz(fit, band, middle) - target))


def forced_shift(fit, direction, target=TARGET_GHZ, share=DRIFT_RESIDUE_SHARE):
    """Extra shift of 1/f^2 that puts the target `share` of half a band step from the nearest band's
    mid-range code on the side the code will move to. A rising code needs the band below the target."""
    middle = (FINE_TOP + 1) // 2
    band = min(62, max(1, nearest_band(fit, target)))
    half_step = (dco_model_ghz(fit, band + 1, middle) - dco_model_ghz(fit, band - 1, middle)) / 4
    wanted = target - direction * share * half_step
    return wanted ** -2 - dco_model_ghz(fit, band, middle) ** -2


def drift_cases(fit, ends, band):
    """Every ramp case: both directions, the natural and the forced residue, each fine gain."""
    middle = (FINE_TOP + 1) // 2
    cold = ends["cold"]["measured"][(band, middle)]
    hot = ends["hot"]["measured"][(band, middle)]
    # A set bit raises the frequency, so a DCO that slows as it warms needs a rising code.
    warming = 1 if hot < cold else -1
    cases = []
    for first, last in (("cold", "hot"), ("hot", "cold")):
        direction = warming if first == "cold" else -warming
        for residue in ("natural", "forced"):
            for scale in DRIFT_GAIN_SCALES:
                start, stop = ends[first], ends[last]
                extra = 0.0
                if residue == "forced":
                    extra = forced_shift(drift_fit(fit, start["shift"], start["factor"], scale), direction)
                moved = drift_fit(fit, start["shift"] + extra, start["factor"], scale)
                chosen = nearest_band(moved)
                between = ends["fit"]
                first_leg = round(DRIFT_RAMP_CYCLES * abs(between["temp"] - start["temp"])
                                  / abs(stop["temp"] - start["temp"]))
                cases.append({
                    "name": f"{first}_to_{last}_{residue}_gain{scale:g}",
                    "first": first, "last": last, "residue": residue, "scale": scale,
                    "direction": direction,
                    "start": (start["shift"] + extra, start["factor"]),
                    "legs": [(between["shift"] + extra, between["factor"], first_leg),
                             (stop["shift"] + extra, stop["factor"], DRIFT_RAMP_CYCLES - first_leg)],
                    "temps": (start["temp"], stop["temp"]),
                    "band": chosen,
                    "residue_mhz": 1e3 * (TARGET_GHZ - dco_model_ghz(moved, chosen, middle)),
                })
    return cases


def drift_plan_text(start_ns, case):
    lines = [f"drift {case['start'][0]:.10e} {case['start'][1]:.10f}", f"idle {start_ns:.6f}", "mark start",
             f"run {DRIFT_LOCK_CYCLES}", "mark ramp"]
    lines += [f"ramp {shift:.10e} {factor:.10f} {cycles}" for shift, factor, cycles in case["legs"]]
    lines += ["mark hold", f"run {DRIFT_HOLD_CYCLES}", "mark finish", "end"]
    return "\n".join(lines) + "\n"


def drift_figures(record, marks, direction, temps):
    """What one ramp case did from the start of its ramp: lock held, the fine code's clamp, the least
    room left on the side the code moves to, and the temperature where each first went wrong."""
    time = record["time_ns"]
    before = np.nonzero(time < marks["ramp"])[0]
    after = np.nonzero((time >= marks["ramp"]) & (time < marks["finish"]))[0]
    if not len(before) or not len(after):
        raise ModelError("the record does not reach both sides of the ramp's start")
    fine, lock = record["fine"][after], record["lock"][after]
    ramp_ns = marks["hold"] - marks["ramp"]

    def temp_at(index):
        share = min(1.0, (time[after][index] - marks["ramp"]) / ramp_ns)
        return temps[0] + share * (temps[1] - temps[0])

    found = {
        "locked": bool(record["lock"][before[-1]] > 0.5),
        "band_ramp": int(record["band"][before[-1]]),
        "fine_ramp": int(record["fine"][before[-1]]),
        "band_changes": int(np.count_nonzero(np.diff(record["band"][after]))),
        "fine_end": int(fine[-1]),
        "headroom": int(np.min(FINE_TOP - fine if direction > 0 else fine)),
    }
    lost = np.nonzero(lock < 0.5)[0]
    found["lost_c"] = temp_at(lost[0]) if len(lost) else None
    clamped = np.nonzero((fine <= 0) | (fine >= FINE_TOP))[0]
    found["clamp_c"] = temp_at(clamped[0]) if len(clamped) else None
    rows = reference_rows(record, marks["ramp"], marks["finish"])
    found["largest_ps"] = float(np.max(np.abs(record["error_ps"][rows]))) if len(rows) else None
    found["failed"] = not found["locked"] or found["lost_c"] is not None or found["clamp_c"] is not None
    return found


def run_drift(image, workdir, fit_path, cases):
    start = phases(START_PHASES)[DRIFT_START_PHASE]

    def one(case):
        folder = Path(workdir) / f"model_drift_{case['name']}"
        extra = [f"+fine_gain_scale={case['scale']}"] if case["scale"] != 1.0 else []
        record, marks, _, messages = run_model(image, folder, fit_path, drift_plan_text(start, case), extra)
        found = drift_figures(record, marks, case["direction"], case["temps"])
        found["messages"] = messages
        return found

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, cases))


def report_drift(fit, band, ends, cases, results, log):
    """Log the DCO's ends and every ramp case; return the count of cases that lose lock or clamp,
    the least headroom, the drift at mid-range in MHz, and a reason for each case that could not be
    judged."""
    middle = (FINE_TOP + 1) // 2
    for end in DRIFT_ENDS:
        figures = ends[end]
        shown = ", ".join(f"band {point[0]} fine {point[1]} {frequency:.5f} GHz "
                          f"(model {figures['checks'][point]:+.2f} MHz)"
                          for point, frequency in figures["measured"].items())
        log(f"  {figures['temp']:g} C: {shown}; 1/f^2 moved {figures['shift']:+.4e} ns^2, "
            f"fine range x{figures['factor']:.4f}")
    drift = 1e3 * (ends["hot"]["measured"][(band, middle)] - ends["cold"]["measured"][(band, middle)])
    unit = 1e3 * (dco_model_ghz(fit, band, FINE_TOP) - dco_model_ghz(fit, band, 0)) / FINE_TOP
    log(f"  band {band} fine {middle} moves {drift:+.2f} MHz from {DRIFT_TEMPS_C[0]:g} to {DRIFT_TEMPS_C[1]:g} C; "
        f"the fine bank holds {FINE_TOP} codes of {unit:.3f} MHz ({FINE_TOP * unit:.1f} MHz) at the fit's temperature")
    log(f"temperature ramp: start from reset at one end, {DRIFT_LOCK_CYCLES} reference cycles, then a "
        f"{DRIFT_RAMP_CYCLES * REF_PERIOD_NS / 1e3:g} us linear ramp to the other end and {DRIFT_HOLD_CYCLES} cycles "
        f"there, the DCO piecewise linear through {ends['fit']['temp']:g} C; start phase {DRIFT_START_PHASE}; "
        f"forced residue {DRIFT_RESIDUE_SHARE:g} of half a band step on the drift's side (model):")
    failed = []
    for case, found in zip(cases, results):
        lost = "held" if found["lost_c"] is None else f"lost at {found['lost_c']:.0f} C"
        clamp = "no clamp" if found["clamp_c"] is None else f"clamped at {found['clamp_c']:.0f} C"
        largest = "none" if found["largest_ps"] is None else f"{found['largest_ps']:.1f} ps"
        log(f"  {case['name']}: search residue {case['residue_mhz']:+.2f} MHz at band {case['band']} (fit), "
            f"{'locked' if found['locked'] else 'NOT locked'} at band {found['band_ramp']} fine {found['fine_ramp']} "
            f"before the ramp, fine {found['fine_end']} at the end, least headroom {found['headroom']} codes, lock "
            f"{lost}, {clamp}, largest |error| {largest}, band changes {found['band_changes']}")
        for message in found["messages"][:5]:
            log(f"  model, {case['name']}: {message}")
        if found["messages"]:
            failed.append(f"drift {case['name']}: {len(found['messages'])} assertion messages in the model run")
    unlocked = sum(found["failed"] for found in results)
    return unlocked, min(found["headroom"] for found in results), drift, failed


def row_figures(found, count, dense_locks):
    """The rows' figures from the cold cases, and a reason for each that cannot be given. The
    lock row takes the cold starts alone as well, and a start of either set that never holds
    lock is counted; the lock row then has no figure."""
    figures, failed = {}, []
    locks = found["locks"] + dense_locks
    figures["cold_unlocked"] = locks.count(None)
    if None in found["locks"]:
        failed.append(f"lock_us: {found['locks'].count(None)} of {count} start phases never held lock")
    elif None not in dense_locks:
        figures["lock_us"] = worst(locks) / 1e3
    if None in found["relocks"]:
        failed.append(f"relock_ns: {found['relocks'].count(None)} of {count} return phases never held lock")
    else:
        figures["relock_ns"] = worst(found["relocks"])
    if len(found["widths"]) < count:
        failed.append(f"bandwidth_mhz: measured in {len(found['widths'])} of {count} phases")
    else:
        figures["bandwidth_mhz"] = farthest_from(found["widths"], 3.0)
    if len(found["margins"]) < count:
        failed.append(f"phase_margin_deg: computed for {len(found['margins'])} of {count} phases")
    else:
        figures["phase_margin_deg"] = min(found["margins"])
    if len(found["spurs"]) < count:
        failed.append(f"spur_dbc: measured in {len(found['spurs'])} of {count} phases")
    else:
        figures["spur_dbc"] = worst(found["spurs"])
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast; signoff's corner when omitted")
    parser.add_argument("--workdir", help="run folder (default: the corner's)")
    parser.add_argument("--fit", help="by hand only: take the block fits from this file instead of simulating them")
    args = parser.parse_args(argv)
    lines = []

    def log(text):
        lines.append(text)
        print(text, flush=True)

    try:
        if args.corner is None and not os.environ.get("SIGNOFF_HEADER"):
            parser.error("give --corner when not run by signoff")
        if args.corner is not None and args.corner not in spice.corners():
            parser.error(f"unknown corner '{args.corner}' (have {', '.join(spice.corners())})")
        corner = spice.Corner(args.corner, workdir=args.workdir)
        spice.yield_to_tt_loop("model")
        workdir = Path(args.workdir or corner.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        log(f"model bench at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")

        # Block fits
        if args.fit:
            if corner.by_signoff:
                parser.error("--fit is for runs by hand; under signoff every fit comes from the corner's own runs")
            fit = read_fit(args.fit)
            log(f"fit read from {args.fit}, not simulated in this run")
        else:
            fit = measure_blocks(corner, workdir, log)
        fit_path = workdir / "model_fit.txt"
        write_fit(fit_path, fit)
        drift = drift_ends(fit) if corner.name == DRIFT_CORNER else None
        log(f"fit written to {fit_path}, CPU so far {spice.cpu_seconds():.0f} s")

        # Cold starts, the rows' cases
        image = compile_model(workdir)
        results = {scale: run_cases(image, workdir, fit_path, scale, log) for scale in (1.0,) + GAIN_ERRORS}
        for scale, cases in results.items():
            for index, case in enumerate(cases):
                for message in case["messages"][:5]:
                    log(f"  model, fine gain x{scale:g}, phase {index}: {message}")
        log("== cold start through band search, calibration and GAIN, the rows' cases, "
            f"{COLD_PHASES} start phases")
        found = report(results[1.0], fit, log, "band search")
        kp, ki, kd = results[1.0][0]["loop"]
        for scale in GAIN_ERRORS:
            log(gain_error_text(results[scale], fit, scale, (kp, ki, kd)))
        dense = run_dense(image, workdir, fit_path)
        dense_locks = report_dense(dense, log)
        figures, failed = row_figures(found, len(results[1.0]), dense_locks)
        if None in dense_locks:
            log(f"lock_us: {dense_locks.count(None)} of {len(dense)} cold starts alone never held lock, so the "
                "lock row has no figure")
        messages = sum(len(case["messages"]) for case in dense)
        if messages:
            failed.append(f"{messages} assertion messages in the cold starts alone")
        wander_ps, wander_failed = report_wander(results, log)
        if wander_ps is not None:
            figures["wander_ps"] = wander_ps
        failed += wander_failed
        messages = sum(len(case["messages"]) for cases in results.values() for case in cases)
        if messages:
            failed.append(f"{messages} assertion messages in the model runs")
        # The model's rings always overlap, so no cold start may raise cal_fail
        runs = [case for cases in results.values() for case in cases]
        figures["cal_fail_phases"] = sum(case["cal_fail"] for case in runs)
        log(f"cold starts raising cal_fail: {figures['cal_fail_phases']} of {len(runs)}; TDC time-out readings "
            f"per run {min(case['timeouts'] for case in runs)} to {max(case['timeouts'] for case in runs)} (model)")

        # Warm starts, for the loop alone
        registers = warm_registers(fit)
        log("== warm start with band, code, ring sets, Ts, tres and fine gain written from the fit "
            f"(registers {registers}), {START_PHASES} start phases to save CPU time; this bypasses band "
            "search, calibration and GAIN, so none of its figures is a row's figure")
        warm = run_cases(image, workdir, fit_path, 1.0, log, registers, START_PHASES)
        for index, case in enumerate(warm):
            for message in case["messages"][:5]:
                log(f"  model, warm, phase {index}: {message}")
        report(warm, fit, log, "the warm start")

        # Presets off the lock code
        # A preset case that cannot run fails the bench but leaves the rows' figures printed. A run
        # that never holds lock is counted, and the row preset_pull_in judges the count.
        try:
            preset_lock, unlocked, preset_failed = report_presets(
                run_presets(image, workdir, fit_path, fit), log)
        except ModelError as exc:
            log(f"preset cases: {exc}")
            preset_lock, unlocked, preset_failed = None, None, [f"preset cases: {exc}"]
        if preset_lock is not None:
            figures["preset_lock_us"] = preset_lock
        if unlocked is not None and not preset_failed:
            figures["preset_unlocked"] = unlocked
        failed += preset_failed

        # Temperature ramp
        # Like the presets, a ramp case that cannot run fails the bench and leaves the other figures.
        if drift is None:
            log(f"temperature ramp cases: run at {DRIFT_CORNER} only")
        else:
            band, ends = drift
            before = spice.cpu_seconds()
            try:
                cases = drift_cases(fit, ends, band)
                unlocked, headroom, drift_mhz, drift_failed = report_drift(
                    fit, band, ends, cases, run_drift(image, workdir, fit_path, cases), log)
            except ModelError as exc:
                log(f"temperature ramp cases: {exc}")
                unlocked, drift_failed = None, [f"temperature ramp cases: {exc}"]
            log(f"temperature ramp cases took {spice.cpu_seconds() - before:.0f} s of CPU")
            if unlocked is not None and not drift_failed:
                figures["drift_unlocked"] = unlocked
                figures["drift_headroom_codes"] = headroom
                figures["dco_drift_mhz"] = drift_mhz
            failed += drift_failed
        figures["cpu_s"] = spice.cpu_seconds()
        if spice.shared_summary():
            log(spice.shared_summary())
    except (ModelError, spice.SpiceError, edges.EdgeError, OSError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1
    finally:
        if lines and "workdir" in locals():
            (workdir / "model_bench.log").write_text("\n".join(lines) + "\n")
    spice.say(figures)
    for reason in failed:
        print(f"model_bench: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
