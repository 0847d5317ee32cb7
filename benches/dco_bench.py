#!/usr/bin/env python3
"""DCO bench: tuning range and band overlap on transistors."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosim import bridges  # noqa: E402
from nvpll import spice  # noqa: E402

CELLS = ("coil", "dco_core", "dco_band_bank", "dco_fine_bank")
WINDOW_GHZ = (3.90, 4.10)
FINE_BITS = 8
FINE_TOP = 2 ** FINE_BITS - 1
WORKERS = 4

# Bands that start this far below the window are run at fine code 255 as well.
NEAR_GHZ = 0.06

# Trap at 5 ps is 50 steps a cycle at 4 GHz. It reads about 0.12 % low (5 MHz at
# 4 GHz) against a 1 ps run, because trap lengthens the simulated period of a
# resonator by a share that grows with the square of the step. The window also
# reads up to 0.06 % below the frequency reached after 10 ns.
STEP = "5p"
MIN_SWING_V = 0.1
STOP_NS = 5.5
MEASURE_FROM_NS = 3.0

# Operating limit of the thin-oxide devices (sg13_lv), SG13G2 Process Specification, sections
# 2.1 and 2.2: VGS up to 1.65 V at 125 C. We hold every pair of terminals to it, since the oxide
# and the junctions see a drain-to-gate or drain-to-bulk voltage just as they see VGS.
LV_LIMIT_V = 1.65
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOP_PORTS = ["tp", "tn"] + [f"band{k}" for k in range(5, -1, -1)] \
    + [f"fine{k}" for k in range(FINE_BITS - 1, -1, -1)] + ["ibias", "vdd", "0"]

# Fine steps at mid-range, each read against a run held at its end code to take out the DCO's
# own drift. 127 to 128 toggles every bit. The step waits 10 ns, because at slow a run at 127
# and one at 128 still move apart by 80 kHz between 5 and 10 ns.
FINE_STEPS = ((127, 128), (129, 128))
STEP_AT_NS = 10.0
STEP_STOP_NS = 20.0
STEP_FROM_NS = 8.0
STEP_WINDOW_NS = 1.0

# Settled means every later cycle within a tenth of the band's mean code of the held run, for
# at least the run's last 2 ns. A tenth of a code held over a whole reference cycle moves the
# divided edge by under 0.1 ps, against 0.9 ps for a code.
SETTLE_SHARE = 0.1
SETTLED_NS = 2.0

# Inputs of the CML divide-by-2 and the output cml2cmos, per tank node, from a small-signal
# run of those blocks at 4 GHz
DIVIDER_LOAD = "60f"
BUFFER_LOAD = "19f"


def subcircuits(text):
    """Subcircuit definitions of a netlist: name -> (ports, device and instance lines)."""
    found, current = {}, None
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise spice.SpiceError(f"subcircuit {current} is not closed before .subckt {words[1]}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def mos_terminals(text, cell, ports):
    """Every kit MOS device below one instance of `cell`, as (path, [d, g, s, b]) in the
    node names ngspice gives at the top, with the instance's ports connected to `ports`."""
    table = subcircuits(text)
    devices = []

    def walk(name, path, connected):
        if name not in table:
            raise spice.SpiceError(f"no subcircuit {name} in the DCO's netlist")
        formal, body = table[name]
        if len(formal) != len(connected):
            raise spice.SpiceError(f"{name} has {len(formal)} ports, connected to {len(connected)} nodes")
        mapping = dict(zip(formal, connected))

        def node(local):
            local = local.lower()
            if local in mapping:
                return mapping[local]
            return "0" if local in ("0", "gnd") else f"{path}.{local}"

        for words in body:
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            instance = f"{path}.{words[0].lower()}"
            if model in MOS_MODELS:
                if len(nodes) != 5:
                    raise spice.SpiceError(f"{instance}: a MOS device needs four nodes")
                devices.append((instance, [node(word) for word in nodes[:4]]))
            elif model in table:
                walk(model, instance, [node(word) for word in nodes[:-1]])

    walk(cell.lower(), "xdco", [port.lower() for port in ports])
    if not devices:
        raise spice.SpiceError(f"no {' or '.join(MOS_MODELS)} device below {cell}")
    return devices


def device_stress(waves, devices):
    """Largest voltage between any two terminals of any device over the samples given.

    `waves` maps a node name to its samples ("0" may be left out). Returns (volts, device)."""
    worst, where = None, None
    for path, nodes in devices:
        columns = []
        for name in nodes:
            if name == "0":
                columns.append(None)
            elif name in waves:
                columns.append(np.asarray(waves[name], dtype=float))
            else:
                raise spice.SpiceError(f"{path}: no waveform for node {name}")
        length = max(len(column) for column in columns if column is not None)
        stack = np.vstack([np.zeros(length) if column is None else column for column in columns])
        if not np.all(np.isfinite(stack)):
            raise spice.SpiceError(f"{path}: a terminal voltage is not a number")
        spread = float((stack.max(axis=0) - stack.min(axis=0)).max())
        if worst is None or spread > worst:
            worst, where = spread, path
    return worst, where


def stress_nodes(devices):
    return sorted({name for _, nodes in devices for name in nodes if name != "0"})


def deck_text(corner, points, nodes=()):
    """One deck that runs every (band, fine) point in turn and writes its waveform."""
    band_sources = [f"Vband{k} band{k}_drv 0 dc 0" for k in range(5, -1, -1)]
    fine_sources = [f"Vfine{k} fine{k}_drv 0 dc 0" for k in range(FINE_BITS - 1, -1, -1)]

    runs = []
    for band, fine in points:
        for k in range(6):
            runs.append(f"alter vband{k} dc={corner.vdd * ((band >> k) & 1):g}")
        for k in range(FINE_BITS):
            runs.append(f"alter vfine{k} dc={corner.vdd * ((fine >> k) & 1):g}")
        runs.append(f"tran {STEP} {STOP_NS}n {MEASURE_FROM_NS}n {STEP}")
        runs.append("let vd = v(tp) - v(tn)")
        runs.append("let vc = (v(tp) + v(tn)) / 2")
        runs.append("let idd = -i(vdd)")
        runs.append(f"wrdata {wave_name(band, fine)} vd vc idd")
        if nodes:
            runs.append(f"wrdata {stress_name(band, fine)} {' '.join(f'v({name})' for name in nodes)}")
        runs.append("destroy all")

    return "\n".join(["* dco tuning points", *fixture(corner, band_sources, fine_sources),
                      ".control", *runs, ".endc", ".end", ""])


def fixture(corner, band_sources, fine_sources):
    """The DCO with its loads and start-up kick, and a 1 kOhm driver after each code bit's source
    (MSB first), for any deck of this bench."""
    bits = []
    for k, source in zip(range(5, -1, -1), band_sources):
        bits += [source, f"Rband{k} band{k}_drv band{k} 1k"]
    for k, source in zip(range(FINE_BITS - 1, -1, -1), fine_sources):
        bits += [source, f"Rfine{k} fine{k}_drv fine{k} 1k"]
    return [
        corner.header,
        corner.cells(*CELLS),
        f".include {spice.ROOT / 'circuits' / 'dco.spice'}",
        "",
        f"Xdco {' '.join(TOP_PORTS)} dco",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 50u",
        f"Cdiv1 tp 0 {DIVIDER_LOAD}",
        f"Cdiv2 tn 0 {DIVIDER_LOAD}",
        f"Cbuf1 tp 0 {BUFFER_LOAD}",
        f"Cbuf2 tn 0 {BUFFER_LOAD}",
        *bits,
        "",
        "* start-up kick",
        "* A charge pulse across the tank starts the DCO from its own operating point. An initial",
        "* condition with a large differential step would leave the band switch nodes off their",
        "* bias, and they relax through the bias resistors over tens of ns.",
        "Ikick tn tp pulse(0 2m 0 10p 10p 40p)",
        ".options method=trap",
        "",
    ]


def wave_name(band, fine):
    return f"wave_b{band:02d}_f{fine:03d}.data"


def stress_name(band, fine):
    return f"nodes_b{band:02d}_f{fine:03d}.data"


def analyse(path, band, fine):
    """Frequency from the rising zero crossings of v(tp)-v(tn), plus swing, common mode and supply current."""
    data = spice.read_wrdata(path, ["vd", "vc", "idd"])
    time = np.array(data["time"])
    vd = np.array(data["vd"])
    up = np.where((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    if len(up) < 6:
        raise spice.SpiceError(f"band {band} fine {fine}: the DCO does not oscillate ({len(up)} crossings)")
    crossings = time[up] - vd[up] * (time[up + 1] - time[up]) / (vd[up + 1] - vd[up])

    # A dead core still rings down from the kick, so check that the swing holds up.
    first = (time >= crossings[0]) & (time < crossings[2])
    last = (time >= crossings[-3]) & (time <= crossings[-1])
    swing_first = vd[first].max() - vd[first].min()
    swing_last = vd[last].max() - vd[last].min()
    if swing_last < MIN_SWING_V or swing_last < 0.9 * swing_first:
        raise spice.SpiceError(f"band {band} fine {fine}: the DCO does not oscillate "
                               f"(swing {swing_first:.3f} V falls to {swing_last:.3f} V)")

    cycles = len(crossings) - 1
    frequency = cycles / (crossings[-1] - crossings[0])
    span = (time >= crossings[0]) & (time <= crossings[-1])
    return {
        "band": band,
        "fine": fine,
        "f_ghz": frequency * 1e-9,
        "cycles": cycles,
        "swing_diff_pp_v": float(vd[span].max() - vd[span].min()),
        "common_mode_v": float(np.mean(np.array(data["vc"])[span])),
        "idd_ma": float(np.mean(np.array(data["idd"])[span]) * 1e3),
    }


def run_points(corner, points, workdir, name, jobs=1, devices=None, share=False):
    """Run the points in up to `jobs` ngspice processes, each in its own folder. With
    `devices`, each point also gets the largest terminal-to-terminal voltage of any of them."""
    workdir = Path(workdir)
    groups = [points[k::jobs] for k in range(jobs) if points[k::jobs]]
    nodes = stress_nodes(devices) if devices else []

    def one(index):
        folder = workdir / f"{name}_{index}"
        spice.run(deck_text(corner, groups[index], nodes), folder, name, share=share)
        rows = []
        for band, fine in groups[index]:
            row = analyse(folder / wave_name(band, fine), band, fine)
            if devices:
                waves = spice.read_wrdata(folder / stress_name(band, fine), nodes)
                row["stress_v"], row["stress_device"] = device_stress(waves, devices)
            rows.append(row)
        return rows

    results = {}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for rows in pool.map(one, range(len(groups))):
            for row in rows:
                results[(row["band"], row["fine"])] = row
    return results


def step_deck_text(corner, band, before, after):
    """The DCO at one band with its fine code stepped from `before` to `after` at STEP_AT_NS,
    each bit driven as the logic's bridge drives it."""
    edge = bridges.EDGE
    at = STEP_AT_NS * 1e-9
    band_sources = [f"Vband{k} band{k}_drv 0 dc {corner.vdd * ((band >> k) & 1):g}" for k in range(5, -1, -1)]
    fine_sources = []
    for k in range(FINE_BITS - 1, -1, -1):
        low, high = (corner.vdd * ((code >> k) & 1) for code in (before, after))
        fine_sources.append(f"Vfine{k} fine{k}_drv 0 pwl(0 {low:g} {at - edge / 2:g} {low:g} "
                            f"{at + edge / 2:g} {high:g})")
    return "\n".join([
        f"* dco fine step {before} to {after}, band {band}",
        *fixture(corner, band_sources, fine_sources),
        ".control",
        f"tran {STEP} {STEP_STOP_NS}n {STEP_FROM_NS}n {STEP}",
        "let vd = v(tp) - v(tn)",
        f"wrdata {step_name(before, after)} vd",
        ".endc",
        ".end",
        "",
    ])


def step_name(before, after):
    return f"step_f{before:03d}_f{after:03d}.data"


def rising_crossings(time, wave):
    """Rising zero crossings, each from a cubic through the four samples around it.

    A straight line between samples reads periods with up to 90 kHz of scatter at fast, because
    the clipped tank wave bends near zero and the time step varies. The cubic holds it under 10 kHz."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    found = []
    for index in np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]:
        if index < 1 or index + 2 >= len(wave):
            continue
        line = time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
        scale = time[index + 1] - time[index]
        offsets = (time[index - 1:index + 3] - line) / scale
        roots = np.roots(np.polyfit(offsets, wave[index - 1:index + 3], 3))
        low, high = (time[index] - line) / scale - 1e-6, (time[index + 1] - line) / scale + 1e-6
        inside = [root.real for root in roots if abs(root.imag) < 1e-6 and low <= root.real <= high]
        if not inside:
            raise spice.SpiceError(f"no root of the cubic between the samples at {time[index]:.6e} s")
        found.append(line + min(inside, key=abs) * scale)
    return np.array(found)


def cycle_frequencies(crossings):
    """(middle time, frequency) of every cycle between successive crossings."""
    return (crossings[1:] + crossings[:-1]) / 2, 1 / np.diff(crossings)


def step_offsets(stepped, held, label, at=STEP_AT_NS * 1e-9):
    """(start, end, frequency offset in Hz) of every cycle of the stepped run that the held run
    spans, against the held run's frequency at the cycle's middle."""
    stepped_edges = rising_crossings(*stepped)
    held_edges = rising_crossings(*held)
    for name, edges in (("stepped", stepped_edges), ("held", held_edges)):
        if len(edges) < 2 or edges[0] > at - STEP_WINDOW_NS * 1e-9 or edges[-1] < at + SETTLED_NS * 1e-9:
            raise spice.SpiceError(f"{label}: the {name} run has too few crossings ({len(edges)}) to cover "
                                   f"{STEP_WINDOW_NS:g} ns before the code edge and {SETTLED_NS:g} ns after it")
    middles, frequency = cycle_frequencies(stepped_edges)
    inside = (middles >= held_edges[1]) & (middles <= held_edges[-2])
    offset = frequency[inside] - np.interp(middles[inside], *cycle_frequencies(held_edges))
    return stepped_edges[:-1][inside], stepped_edges[1:][inside], offset


def step_settling(stepped, held, before, after, code_hz, at=STEP_AT_NS * 1e-9):
    """Size and settling of one fine step, from the tank waves (time, vd) of the stepped run and
    of the run held at `after`. Returns (step in Hz, settling time in s after the code edge, scatter in Hz)."""
    label = f"fine {before} to {after}"
    band = SETTLE_SHARE * code_hz
    starts, ends, offset = step_offsets(stepped, held, label, at)

    window = (starts >= at - STEP_WINDOW_NS * 1e-9) & (ends <= at)
    if window.sum() < 3:
        raise spice.SpiceError(f"{label}: {window.sum()} whole cycles in the {STEP_WINDOW_NS:g} ns before "
                               f"the code edge, too few to size the step")
    step = -float(np.mean(offset[window]))
    scatter = float(np.std(offset[window]))
    if scatter > band / 3 or abs(step) <= 3 * scatter:
        raise spice.SpiceError(f"{label}: the step ({step / 1e3:+.1f} kHz, scatter {scatter / 1e3:.1f} kHz) "
                               f"is not resolved against a settling band of {band / 1e3:.1f} kHz")
    if np.sign(step) != np.sign(after - before):
        raise spice.SpiceError(f"{label}: the frequency moves {step / 1e3:+.1f} kHz, against the code's "
                               f"direction (runs swapped or the code order broken)")

    after_edge = ends > at
    outside = np.where(after_edge & (np.abs(offset) > band))[0]
    settled = ends[outside[-1]] if len(outside) else ends[after_edge][0]
    if ends[-1] - settled < SETTLED_NS * 1e-9:
        raise spice.SpiceError(f"{label}: the frequency is not within {band / 1e3:.1f} kHz of the held run "
                               f"for {SETTLED_NS:g} ns before the run ends ({(ends[-1] - at) * 1e9:.1f} ns "
                               f"after the code edge), so it does not settle inside the run")
    return step, float(settled - at), scatter


def fine_steps(corner, band, code_hz, workdir, jobs=1):
    """Settling of every fine step in FINE_STEPS at one band, against a tenth of `code_hz`.
    Returns the rows (before, after, step Hz, settling s, scatter Hz) and the runs' CPU seconds,
    and writes every cycle's offset to fine_steps.csv."""
    workdir = Path(workdir)
    held_codes = sorted({after for _, after in FINE_STEPS})
    runs = [(code, code) for code in held_codes] + list(FINE_STEPS)

    def one(run):
        folder = workdir / f"fine_step_{run[0]:03d}_{run[1]:03d}"
        _, _, cpu = spice.run(step_deck_text(corner, band, *run), folder, "fine_step")
        data = spice.read_wrdata(folder / step_name(*run), ["vd"])
        return run, (data["time"], data["vd"]), cpu

    with ThreadPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        done = list(pool.map(one, runs))
    waves = {run: wave for run, wave, _ in done}
    rows = []
    with open(workdir / "fine_steps.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["before", "after", "cycle_end_after_edge_ns", "offset_khz"])
        for before, after in FINE_STEPS:
            stepped, held = waves[(before, after)], waves[(after, after)]
            rows.append((before, after, *step_settling(stepped, held, before, after, code_hz)))
            _, ends, offset = step_offsets(stepped, held, f"fine {before} to {after}")
            for end, value in zip(ends, offset):
                table.writerow([before, after, f"{(end - STEP_AT_NS * 1e-9) * 1e9:.4f}", f"{value / 1e3:.2f}"])
    return rows, sum(cpu for _, _, cpu in done)


def measure_frequency(corner, band, fine, workdir):
    """Frequency in Hz of the transistor DCO at one band and fine code."""
    if isinstance(corner, str):
        corner = spice.Corner(corner, workdir=workdir)
    if not (0 <= band < 64 and 0 <= fine <= FINE_TOP):
        raise ValueError(f"band {band} or fine {fine} out of range")
    folder = Path(workdir) / f"dco_b{band:02d}_f{fine:03d}"
    spice.run(deck_text(corner, [(band, fine)]), folder, "dco_point")
    return analyse(folder / wave_name(band, fine), band, fine)["f_ghz"] * 1e9


def meets_window(low, high):
    return high >= WINDOW_GHZ[0] and low <= WINDOW_GHZ[1]


# Every band is run at fine code 0, which also checks the band order. Fine code 255 is run
# for every band that meets 3.90-4.10 GHz, for the band just below the lowest of them and
# for band 63 (or for every band with --full). A set bit only removes capacitance from the
# tank, so band 0 at fine code 0 is the lowest frequency of any code and band 63 at fine
# code 255 the highest.
def tuning(corner, workdir, full=False, jobs=WORKERS):
    workdir = Path(workdir)
    devices = mos_terminals(corner.cells(*CELLS) + "\n" + (spice.ROOT / "circuits" / "dco.spice").read_text(),
                            "dco", TOP_PORTS)
    results = run_points(corner, [(band, 0) for band in range(64)], workdir, "fine0", jobs, devices)

    bottom = [results[(band, 0)]["f_ghz"] for band in range(64)]
    for band in range(63):
        if bottom[band + 1] <= bottom[band]:
            raise spice.SpiceError(f"band {band + 1} runs at or below band {band} at fine code 0")

    if full:
        wanted = set(range(64))
    else:
        near = [band for band in range(64)
                if WINDOW_GHZ[0] - NEAR_GHZ <= bottom[band] <= WINDOW_GHZ[1]]
        if not near:
            raise spice.SpiceError("no band starts near 3.90-4.10 GHz at fine code 0")
        wanted = set(near) | {min(near) - 1, 63} - {-1}
    results.update(run_points(corner, [(band, FINE_TOP) for band in sorted(wanted)], workdir, f"fine{FINE_TOP}",
                              jobs, devices))

    # Walk down until a band below the window is known to miss it.
    while True:
        top = {band: results[(band, FINE_TOP)]["f_ghz"] for band in range(64) if (band, FINE_TOP) in results}
        meeting = [band for band in top if meets_window(bottom[band], top[band])]
        if not meeting:
            raise spice.SpiceError("no band meets 3.90-4.10 GHz")
        lowest = min(meeting)
        if lowest == 0 or lowest - 1 in top:
            break
        results.update(run_points(corner, [(lowest - 1, FINE_TOP)], workdir, f"fine{FINE_TOP}_{lowest - 1}",
                                  jobs, devices))

    overlaps = {}
    for band in range(63):
        if band in top and (band in meeting or band + 1 in meeting):
            overlaps[band] = (top[band] - bottom[band + 1]) * 1e3

    figures = {
        "f_lowest_ghz": min(row["f_ghz"] for row in results.values()),
        "f_highest_ghz": max(row["f_ghz"] for row in results.values()),
        "band_overlap_mhz": min(overlaps.values()),
        "f_top_ghz": max(row["f_ghz"] for row in results.values()),
    }
    worst = max(results.values(), key=lambda row: row["stress_v"])
    figures["device_v_max"] = worst["stress_v"]
    figures["device_v_margin"] = LV_LIMIT_V - worst["stress_v"]
    print(f"dco_bench: largest terminal voltage {worst['stress_v']:.3f} V on {worst['stress_device']} "
          f"at band {worst['band']} fine {worst['fine']}, against {LV_LIMIT_V} V", file=sys.stderr)
    write_table(workdir / "dco_bands.csv", results, bottom, top, overlaps, meeting)

    spans = {band: (top[band] - bottom[band]) * 1e3 for band in meeting}
    least = min(spans, key=spans.get)
    middle = min(meeting, key=lambda band: abs(bottom[band] + top[band] - sum(WINDOW_GHZ)))
    print(f"dco_bench: fine range {spans[middle]:.1f} MHz ({spans[middle] / FINE_TOP:.3f} MHz a code) at band "
          f"{middle}, least {spans[least]:.1f} MHz ({spans[least] / FINE_TOP:.3f} MHz a code) at band {least}, "
          f"over the bands that meet {WINDOW_GHZ[0]:.2f}-{WINDOW_GHZ[1]:.2f} GHz", file=sys.stderr)

    code_hz = spans[middle] * 1e6 / FINE_TOP
    steps, cpu = fine_steps(corner, middle, code_hz, workdir / "fine_steps", jobs)
    for before, after, step, settle, scatter in steps:
        print(f"dco_bench: fine {before} to {after} at band {middle} moves {step / 1e3:+.1f} kHz and settles "
              f"within {SETTLE_SHARE * code_hz / 1e3:.1f} kHz {settle * 1e9:.2f} ns after the code edge "
              f"(scatter {scatter / 1e3:.1f} kHz before it)", file=sys.stderr)
    print(f"dco_bench: the fine step runs took {cpu:.1f} s of CPU", file=sys.stderr)
    figures["fine_settle_ns"] = max(row[3] for row in steps) * 1e9
    figures["fine_step_khz"] = max(abs(row[2]) for row in steps) / 1e3
    return figures


def write_table(path, results, bottom, top, overlaps, meeting):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "f_fine0_ghz", f"f_fine{FINE_TOP}_ghz", "fine_span_mhz", "step_to_next_mhz",
                        "overlap_with_next_mhz", "meets_window", "swing_diff_pp_v", "common_mode_v",
                        "idd_ma", f"swing_fine{FINE_TOP}_v", "device_v_max_fine0",
                        f"device_v_max_fine{FINE_TOP}"])
        for band in range(64):
            row = results[(band, 0)]
            high = top.get(band)
            table.writerow([
                band,
                f"{bottom[band]:.5f}",
                f"{high:.5f}" if high else "",
                f"{(high - bottom[band]) * 1e3:.2f}" if high else "",
                f"{(bottom[band + 1] - bottom[band]) * 1e3:.2f}" if band < 63 else "",
                f"{overlaps[band]:.2f}" if band in overlaps else "",
                int(band in meeting),
                f"{row['swing_diff_pp_v']:.3f}",
                f"{row['common_mode_v']:.3f}",
                f"{row['idd_ma']:.3f}",
                f"{results[(band, FINE_TOP)]['swing_diff_pp_v']:.3f}" if high else "",
                f"{row['stress_v']:.3f}",
                f"{results[(band, FINE_TOP)]['stress_v']:.3f}" if high else "",
            ])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="tt, slow or fast, for a run by hand")
    parser.add_argument("--workdir", help="run folder for a run by hand")
    parser.add_argument("--full", action="store_true", help="run every band at both fine ends")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        help="ngspice processes at once (default 4)")
    args = parser.parse_args()

    try:
        if args.corner is None and not os.environ.get("SIGNOFF_HEADER"):
            parser.error("give --corner when not run by signoff")
        if args.corner is not None and args.corner not in spice.corners():
            parser.error(f"unknown corner '{args.corner}' (have {', '.join(spice.corners())})")
        corner = spice.Corner(args.corner, workdir=args.workdir)
        spice.yield_to_tt_loop("dco")
        figures = tuning(corner, corner.workdir, full=args.full, jobs=args.jobs)
    except (spice.SpiceError, OSError) as error:
        print(f"dco_bench: {error}", file=sys.stderr)
        sys.exit(1)

    figures["cpu_s"] = spice.cpu_seconds()
    spice.say(figures)


if __name__ == "__main__":
    main()
