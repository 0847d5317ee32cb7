#!/usr/bin/env python3
"""Core bench: both rings of one TDC core from one Start, calibrated by the logic's ring_cal, and their fine step."""

import argparse
import csv
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_bench  # noqa: E402
import tdc_rings  # noqa: E402
from cosim import bridges  # noqa: E402
from nvpll import edges, spice  # noqa: E402

CELL = "tdc_core"
LEAVES = ("tdc_ring", "tdc_edge_det")
BITS = tdc_rings.BITS
MAX_JOBS = 3
WORDS_PER_RUN = tdc_bench.BATCH

# Windows as long as the TDC bench's, with a shorter rest: the core has no counters to clear, and
# the rings only need to stop and their enable inverters to settle before the words change.
WINDOW = tdc_bench.SEGMENT
REST = 2e-9
FIRST_START = 0.5e-9
SKIPPED_EDGES = tdc_bench.SKIPPED_EDGES

# The chosen pair runs one longer window. Both periods settle over the first five to eight cycles
# after Start (1.6 ns for the fast ring at fast), so a calibration window reads the step up to
# 0.1 ps high.
FINAL_WINDOW = 8e-9

# Trap at a 2 ps step reads Ts about 0.04 ps above a 1 ps run and Ts - Tf within 0.01 ps of it. At
# 5 ps Ts reads 0.3 ps high, which can move a count of the 32 ns toggle windows.
STEP = 2e-12

# Loads of the TDC on the core's outputs: the first gates of tdc_ctrl with the stage each one
# drives, and the wires of tdc.spice. edge leaves the TDC for the logic and takes the TDC
# bench's output load.
OUTPUT_LOADS = """* slow: XMPSR_D/XMNSR_D into the time-out clock, XMPSR_1/XMNSR_1 into XMPSR_2/XMNSR_2
XLS1P slow_d slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XLS1N slow_d slow 0 0 sg13_lv_nmos w=0.3u l=0.13u
XLS2P slow_d2 slow_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XLS2N slow_d2 slow_d 0 0 sg13_lv_nmos w=0.6u l=0.13u
XLS3P slow_b slow vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XLS3N slow_b slow 0 0 sg13_lv_nmos w=0.4u l=0.13u
XLS4P slow_r slow_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XLS4N slow_r slow_b 0 0 sg13_lv_nmos w=0.8u l=0.13u
Cw_slow slow 0 1f
* fast: XMPT_B1/XMNT_B1 into the thermometer clock, XMPFR_1/XMNFR_1 into XMPFR_2/XMNFR_2
XLF1P th_1 fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XLF1N th_1 fast 0 0 sg13_lv_nmos w=0.3u l=0.13u
XLF2P th_2 th_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XLF2N th_2 th_1 0 0 sg13_lv_nmos w=0.6u l=0.13u
XLF3P fast_b fast vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XLF3N fast_b fast 0 0 sg13_lv_nmos w=0.4u l=0.13u
XLF4P fast_r fast_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XLF4N fast_r fast_b 0 0 sg13_lv_nmos w=0.8u l=0.13u
Cw_fast fast 0 1f
* detect: XMPE_1A and XMNE_1A
XLD1P go detect vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XLD1N go detect 0 0 sg13_lv_nmos w=0.3u l=0.13u
Cw_detect detect 0 1f
"""


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, tdc_bench.BenchError, tdc_rings.BenchError, spice.SpiceError, edges.EdgeError)

# CPU seconds of the ngspice runs, by phase, for the log
RUN_CPU = {}
RUN_CPU_LOCK = threading.Lock()


def subckt_ports(text, name=CELL):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for after in lines[index + 1:]:
                if not after.startswith("+"):
                    break
                ports += after[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"the netlist holds no subcircuit {name}")


def expected_ports():
    return ({"start_slow", "start_fast", "arm", "slow", "fast", "detect", "edge", "vdd", "vss"}
            | {f"{ring}{bit}" for ring in ("es", "ef") for bit in range(BITS)})


def core_instance(ports):
    """The core by its own port order. Ports keep their nets, the supplies excepted, and the
    enables take the pins behind the logic's drivers."""
    missing = sorted(expected_ports() - set(ports))
    extra = sorted(set(ports) - expected_ports())
    if missing or extra or len(ports) != len(set(ports)):
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, missing [{' '.join(missing)}], "
                         f"unexpected [{' '.join(extra)}]")
    nets = []
    for port in ports:
        if port == "vss":
            nets.append("0")
        elif port[:2] in ("es", "ef") and port[2:].isdigit():
            nets.append(f"{'en_slow' if port[:2] == 'es' else 'en_fast'}{port[2:]}_pin")
        else:
            nets.append(port)
    return f"XCORE {' '.join(nets)} {CELL}"


def cells(corner):
    """The core as signoff gives it, or from circuits/ with its leaves for a run by hand."""
    return corner.cells(CELL) if corner.by_signoff else corner.cells(*LEAVES, CELL)


def window_starts(count, window=WINDOW):
    return [FIRST_START + (window + REST) * index for index in range(count)]


def start_source(begins, window, vdd):
    """One Start for both rings: the TDC bench's logic driver, 1 kOhm and 30 ps edges, into each
    start pin and its wire (Cw1 and Cw2 of tdc_ctrl)."""
    points = [(0.0, 0)]
    for begin in begins:
        points += [(begin, 0), (begin + tdc_bench.EDGE, vdd), (begin + window, vdd),
                   (begin + window + tdc_bench.EDGE, 0)]
    return "\n".join([f"Vstart start 0 PWL({tdc_bench.pwl(points)})",
                      f"Rstart_slow start start_slow {bridges.DRIVER_OHMS:g}",
                      f"Rstart_fast start start_fast {bridges.DRIVER_OHMS:g}",
                      "Cw_start_slow start_slow 0 3f",
                      "Cw_start_fast start_fast 0 3f"])


def deck(corner, pairs, window, step, title):
    """Windows of the core, one for each pair of words, from one Start source. The words change
    halfway through each rest, while the rings stand. arm stays low, as the control holds it in a
    calibration window."""
    begins = window_starts(len(pairs), window)
    changes = [begin - REST / 2 for begin in begins[1:]]
    enables = [tdc_bench.enable_steps(name, [pair[ring] for pair in pairs], changes, corner.vdd)
               for ring, name in enumerate(("en_slow", "en_fast"))]
    drivers = "\n".join(f"R{name}{bit} {name}{bit} {name}{bit}_pin {bridges.DRIVER_OHMS:g}"
                        for name in ("en_slow", "en_fast") for bit in range(BITS - 1, -1, -1))
    text = cells(corner)
    stop = begins[-1] + window + REST / 2
    return f"""{title}
{corner.header}
{text}
{core_instance(subckt_ports(text))}

Vdd vdd 0 {{vdd}}
{start_source(begins, window, corner.vdd)}
Varm arm_src 0 0
Rarm arm_src arm {bridges.DRIVER_OHMS:g}
Cw_arm arm 0 2f
{enables[0]}
{enables[1]}
{drivers}

{OUTPUT_LOADS}
Cedge edge 0 {tdc_bench.LOAD}

.option method=trap
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata core.dat v(start_slow) v(start_fast) v(slow) v(fast)
.endc
.end
"""


def window_rings(time, waves, vdd, count):
    """Each ring's period and first-edge latency in each Start window, from its port waveforms.

    The period runs over the rising edges after the first few of a window, and the latency is the
    first rising edge after the ring's own start pin crosses half the supply."""
    half = vdd / 2
    results = [{} for _ in range(count)]
    for ring in ("slow", "fast"):
        opened = edges.crossings(time, waves[f"start_{ring}"], half)
        closed = edges.crossings(time, waves[f"start_{ring}"], half, rising=False)
        if len(opened) != count or len(closed) != count:
            raise BenchError(f"start_{ring} rose {len(opened)} and fell {len(closed)} times for {count} windows")
        rises = edges.crossings(time, waves[ring], half)
        for index in range(count):
            inside = [moment for moment in rises if opened[index] < moment < closed[index]]
            steady = inside[SKIPPED_EDGES:]
            if len(steady) < 4:
                raise BenchError(f"window {index + 1}: the {ring} ring gave {len(inside)} rising edges")
            results[index][ring] = {"period": (steady[-1] - steady[0]) / (len(steady) - 1),
                                    "latency": inside[0] - opened[index]}
    return results


def run_windows(corner, pairs, name, window=WINDOW, step=STEP, phase="calibration"):
    for pair in pairs:
        for word in pair:
            tdc_rings.check_word(word)
    folder = Path(corner.workdir) / "windows" / name
    title = f"tdc_core windows {' '.join(f'{slow:04x}/{fast:04x}' for slow, fast in pairs)}"
    _, _, cpu = spice.run(deck(corner, pairs, window, step, title), folder, "core")
    with RUN_CPU_LOCK:
        RUN_CPU[phase] = RUN_CPU.get(phase, 0.0) + cpu
    data = spice.read_wrdata(folder / "core.dat", ["start_slow", "start_fast", "slow", "fast"])
    try:
        return window_rings(data["time"], data, corner.vdd, len(pairs))
    except BenchError as exc:
        raise BenchError(f"windows {name}: {exc}") from exc


def calibrate(corner, jobs=MAX_JOBS):
    """ring_cal in the replay of the TDC bench, on the periods and first edges of this core's windows.

    A toggle base is run with its 15 toggles, split over up to jobs transients side by side. Note
    that first edges count from the start pins, without the control's start path of the whole TDC
    (about 200 ps), so a window here can count one edge more than the TDC bench's."""
    folder = (Path(corner.workdir) / "calibration").resolve()
    image = tdc_bench.build_replay(folder)
    defaults = tdc_bench.logic_defaults()
    table, runs, bases = {}, {}, []
    for _ in range(tdc_bench.MAX_ROUNDS):
        answer = tdc_bench.replay(image, table, defaults, folder)
        if "need" not in answer:
            break
        batch = [answer["need"]]
        if answer["phase"] == "toggles":
            if answer["base"] not in bases:
                bases.append(answer["base"])
            batch += [pair for pair in [answer["base"]] + tdc_bench.toggles(answer["base"])
                      if pair not in table and pair not in batch]
        parts = max(1, min(jobs, MAX_JOBS, -(-len(batch) // WORDS_PER_RUN)))
        groups = [batch[index::parts] for index in range(parts)]
        names = [f"{len(runs) + index:03d}_{group[0][0]:04x}_{group[0][1]:04x}" for index, group in enumerate(groups)]
        with ThreadPoolExecutor(max_workers=parts) as pool:
            for group, found in zip(groups, pool.map(run_windows, [corner] * parts, groups, names)):
                for pair, result in zip(group, found):
                    runs[pair] = result
                    table[pair] = tdc_bench.ring_times(result)
                    print(f"window {pair[0]:04x} {pair[1]:04x}: Ts {result['slow']['period'] * 1e12:.2f} ps, "
                          f"Tf {result['fast']['period'] * 1e12:.2f} ps, first edges "
                          f"{result['slow']['latency'] * 1e12:.1f} and {result['fast']['latency'] * 1e12:.1f} ps")
    else:
        raise BenchError(f"calibration did not end within {tdc_bench.MAX_ROUNDS} rounds of window runs")
    if answer["words"] not in runs:
        raise BenchError("the chosen words were never run")
    if not bases:
        raise BenchError("calibration chose its words without toggle windows")
    answer["runs"] = runs
    answer["bases"] = bases
    return answer


def increments(base, runs):
    """Period change of each ring when buffer position bit is toggled in both, in seconds."""
    if base not in runs:
        raise BenchError(f"base {base[0]:04x} {base[1]:04x} was never run")
    rows = []
    for bit, pair in enumerate(tdc_bench.toggles(base)):
        if pair not in runs:
            raise BenchError(f"toggle of bit {bit} around {base[0]:04x} {base[1]:04x} was never run")
        row = {"bit": bit, "stage": bit // 5 + 1}
        for index, ring in enumerate(("slow", "fast")):
            row[f"{ring}_base"] = "on" if base[index] >> bit & 1 else "off"
            row[f"{ring}_increment"] = runs[pair][ring]["period"] - runs[base][ring]["period"]
        rows.append(row)
    return rows


def print_increments(base, rows, path=None):
    print(f"buffer increments around {base[0]:#06x} {base[1]:#06x} (toggled period less the base's, ps)")
    print("bit stage slow_base slow_ps fast_base fast_ps")
    for row in rows:
        print(f"{row['bit']:3d} {row['stage']:5d} {row['slow_base']:>9s} {row['slow_increment'] * 1e12:7.2f} "
              f"{row['fast_base']:>9s} {row['fast_increment'] * 1e12:7.2f}")
    if path is not None:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["slow_word", "fast_word", "bit", "stage", "slow_base", "slow_increment_ps",
                             "fast_base", "fast_increment_ps"])
            for row in rows:
                writer.writerow([f"{base[0]:#06x}", f"{base[1]:#06x}", row["bit"], row["stage"], row["slow_base"],
                                 f"{row['slow_increment'] * 1e12:.3f}", row["fast_base"],
                                 f"{row['fast_increment'] * 1e12:.3f}"])


def fine_figures(final, words, calibration):
    """Figures of the chosen pair, from its own run."""
    ts, tf = final["slow"]["period"], final["fast"]["period"]
    for ring, period in (("slow", ts), ("fast", tf)):
        if not 50e-12 < period < 1e-9:
            raise BenchError(f"the {ring} ring's period of {period * 1e12:.1f} ps is not a ring period")
    window = calibration["runs"][words]
    return {
        "fine_step_ps": (ts - tf) * 1e12,
        "slow_period_ps": ts * 1e12,
        "fast_period_ps": tf * 1e12,
        "en_slow_word": words[0],
        "en_fast_word": words[1],
        "window_step_ps": (window["slow"]["period"] - window["fast"]["period"]) * 1e12,
        "stored_step_ps": calibration["tres_stored"] * 1e12,
        "latency_skew_ps": (final["slow"]["latency"] - final["fast"]["latency"]) * 1e12,
    }


def bench(corner, jobs):
    cal = calibrate(corner, jobs)
    words = cal["words"]
    print(f"calibration: words {words[0]:#06x} {words[1]:#06x} ({bin(words[0]).count('1')} and "
          f"{bin(words[1]).count('1')} enabled), logic stored Ts {cal['ts_stored'] * 1e12:.2f} ps, "
          f"tres {cal['tres_stored'] * 1e12:.2f} ps; {cal['windows']} windows, {len(cal['runs'])} pairs run"
          + (", cal_fail raised" if cal["fail"] else ""))
    for number, base in enumerate(cal["bases"]):
        path = Path(corner.workdir) / f"core_increments_{number + 1}.csv"
        print_increments(base, increments(base, cal["runs"]), path)

    final = run_windows(corner, [words], "final", FINAL_WINDOW, phase="final")[0]
    found = fine_figures(final, words, cal)
    print(f"chosen pair from one Start over {FINAL_WINDOW * 1e9:.1f} ns: Ts {found['slow_period_ps']:.2f} ps, "
          f"Tf {found['fast_period_ps']:.2f} ps, step {found['fine_step_ps']:.2f} ps "
          f"(window {found['window_step_ps']:.2f} ps, stored {found['stored_step_ps']:.2f} ps), first edges "
          f"{final['slow']['latency'] * 1e12:.1f} and {final['fast']['latency'] * 1e12:.1f} ps")
    return found, cal["fail"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast, for a run by hand; signoff's corner when omitted")
    parser.add_argument("--workdir", help="run folder for a run by hand (default build/runs/core_CORNER)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs side by side, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if args.corner is None and not os.environ.get("SIGNOFF_HEADER"):
        parser.error("give --corner when not run by signoff")
    try:
        if args.corner is None:
            corner = spice.Corner()
        else:
            if args.corner not in spice.corners():
                raise BenchError(f"unknown corner '{args.corner}' (have {', '.join(spice.corners())})")
            corner = spice.Corner(args.corner, workdir=args.workdir or ROOT / "build" / "runs" / f"core_{args.corner}")
    except (OSError, KeyError, ValueError, BenchError, spice.SpiceError) as exc:
        print(f"core_bench: {exc}", file=sys.stderr)
        return 2

    spice.yield_to_tt_loop("core")
    begin = spice.cpu_seconds()
    try:
        found, failed = bench(corner, args.jobs)
    except FAILURES as exc:
        print(f"core_bench: {exc}", file=sys.stderr)
        return 1
    if RUN_CPU:
        print("CPU of the ngspice runs: " + ", ".join(f"{phase} {seconds:.0f} s" for phase, seconds in RUN_CPU.items()))
    found["cpu_s"] = spice.cpu_seconds() - begin
    spice.say(found, sys.stdout)
    if failed:
        print("core_bench: calibration raised cal_fail", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
