#!/usr/bin/env python3
"""Closed loop on transistors with the logic in d_cosim: settle, hold, 20 ps reference step.
At slow and fast, a settling run with a behavioural DCO and dividers and a ten-cycle tracking
run on transistors take its place."""

import argparse
import concurrent.futures
import copy
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cosim import bridges  # noqa: E402
from nvpll import edges, lockcheck, logic_constants, power, spice, vcd  # noqa: E402
import dco_bench  # noqa: E402
import divider_check  # noqa: E402
import model_bench  # noqa: E402
import tdc_bench  # noqa: E402
import tdc_rings  # noqa: E402

LEAVES = ("coil", "dco_core", "dco_band_bank", "dco_fine_bank", "div2_cml", "cml2cmos",
          "div16_tspc", "bias", "tdc_core", "tdc_counter", "tdc_ctrl")
LEVELS = ("tdc", "dco", "pll_analog")

REF_PERIOD = 8e-9
TARGET_HZ = 4.0e9
DIVIDE = 32
STEP = "10p"            # 25 steps a 4 GHz cycle; presets are measured in the same deck and step
SUPPLY_RAMP = 1e-9
KICK_AT = 1.5e-9
START_ERROR = 70e-12    # aimed phase error at the first conversion
REF_STEP = 20e-12
SETTLE_CYCLES = 14      # after BIAS; from +70 ps the loop on transistors settles by cycle 18
HOLD_CYCLES = 16
AFTER_STEP_CYCLES = 24
TRACK_CHECK_CYCLES = 10
LOCK_LIMIT = 20e-12
BIAS_CYCLES = 4
# The DCO's frequency creeps up over its first tens of ns while the bias nodes of the tail mirror
# and the band switches settle (flat within 0.05 MHz from 48 ns on at tt), so presets are read
# at 80 ns and the reset is released then.
RELEASE = 80e-9
FINE_BITS = 8
FINE_MID = 128
FINE_TOP = 255
PRESET_RANGE = (32, 223)   # presets kept an eighth of the bank from either end
CODE_SPAN = 32          # fine codes between the two preset runs
FINE_GAIN_GUESS = 0.45e6
BAND_STEP_GUESS = 15e6
BAND_TRIES = 3
MAY_FAIL = ("time reversal",)   # Icarus behind d_cosim, behavioural TDC only
LATENCY = 2             # reference cycles from a Start to the fine code it moves
# After the last reference edge a run reads, a run lasts for that edge's whole high pulse, which the
# reference source leaves out otherwise, and so also for its Stop and the logic a nanosecond later.
RUN_TAIL = REF_PERIOD / 2 + 0.5e-9
DEADBAND = 10e-12       # an error under one code of proportional correction may round to none
LOCK_HALF_STEPS = logic_constants.lock_half_steps()   # the logic's default offset past Ts

DEBUG_NODES = ([f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)] + [f"dbg_error{bit}" for bit in range(11, -1, -1)]
               + [f"dbg_integ{bit}" for bit in range(FINE_BITS - 1, -1, -1)] + [f"dbg_state{bit}" for bit in range(3, -1, -1)])


class BenchError(RuntimeError):
    pass


class ModelMatchError(BenchError):
    """The model comparison failed after the transistor figures were found."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


PORTS = (["ref", "bias_pd"] + bus("band", 6) + bus("fine", FINE_BITS) + ["swallow"] + bus("en_slow", 15)
         + bus("en_fast", 15) + ["tdc_mode", "tdc_rearm"] + bus("coarse", 10) + ["slow_level"]
         + bus("fine_count", 10) + ["edge", "sat", "done", "div_clk", "clk_out", "clk_outb", "vdd", "0"])


def run_end(last_edge):
    """End of a run whose last reference edge read is last_edge."""
    return last_edge + RUN_TAIL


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


def analog_blocks(vdd, tdc_image=None):
    """The PLL's analog blocks: pll_analog, or every block but the TDC beside a behavioural TDC."""
    if tdc_image is None:
        return f"X1 {' '.join(PORTS)} pll_analog"
    dco = " ".join(["x1.tp", "x1.tn"] + bus("band", 6) + bus("fine", FINE_BITS))
    tdc_in = ["ref", "div_clk", "tdc_mode", "tdc_rearm"]
    tdc_out = bus("coarse", 10) + ["slow_level"] + bus("fine_count", 10) + ["edge", "sat", "done"]
    lines = [
        "Xbias bias_pd ibias_dco ibias_div ibias_buf vdd 0 bias",
        f"Xdco {dco} ibias_dco vdd 0 dco",
        "Xdiv2 x1.tp x1.tn d2p d2n ibias_div vdd 0 div2_cml",
        "Xbuf2g d2p d2n clk2g clk2gb vdd 0 cml2cmos",
        "Xdiv16 clk2g swallow div_clk vdd 0 div16_tspc",
        "Xbufout x1.tp x1.tn clk_out clk_outb vdd 0 cml2cmos",
        "Cw_clk2g clk2g 0 8f",
        "Cw_div div_clk 0 25f",
        "* behavioural TDC, a stand-in while the transistor TDC is not in the loop",
        f'.model nv_tdc d_cosim simulation="ivlng" sim_args=["{tdc_image.name}"] delay=1e-12 irreversible=2',
    ]
    lines += bridges.model_lines(vdd, prefix="nt")
    lines += [
        bridges.sense("tdc_in", tdc_in, [f"dt_{node}" for node in tdc_in], prefix="nt"),
        f"atdc {bridges.vector([f'dt_{node}' for node in tdc_in])}\n"
        f"+ {bridges.vector([f'dt_{node}' for node in tdc_out])} nv_tdc",
    ]
    lines += bridges.drive("tdc_out", [f"dt_{node}" for node in tdc_out], tdc_out, prefix="nt")
    return "\n".join(lines)


def stage_tdc_model(tdc_image, folder):
    """Copy the behavioural TDC's image into a run folder. ngspice lowers the case of the
    strings in sim_args, so the deck names the image relative to the run folder."""
    if tdc_image is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(tdc_image, Path(folder) / tdc_image.name)


def build_tdc_model(folder, ts_ps, tres_ps):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tdc_beh_top.vvp"
    sources = [ROOT / "benches" / "behavioural" / name for name in ("tdc_beh.v", "tdc_beh_top.v")]
    command = ["iverilog", "-g2012", "-s", "tdc_beh_top", "-o", str(image),
               f"-Ptdc_beh_top.SLOW_PERIOD={ts_ps}", f"-Ptdc_beh_top.FINE_STEP={tres_ps}"]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the behavioural TDC: {result.stderr.strip()}")
    return image


def deck(corner, title, drive, ref_edges, stop, saves, digital="", tdc_image=None):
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
{analog_blocks(corner.vdd, tdc_image)}
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* start-up kick across the tank, a stand-in for device noise
Ikick 0 x1.tp pulse(0 2m {KICK_AT * 1e9:g}n 10p 10p 50p 1)

.options method=trap klu
.control
set wr_singlescale
* ngspice drops the truncation tolerance to 1 in any deck with XSPICE devices, which doubled
* the time points of this deck; the analog default of 7 keeps the 10 ps steps of the DCO
set xtrtol=7
save {' '.join(saves)}
tran {STEP} {stop * 1e9:.3f}n uic
wrdata waves.dat {' '.join(saves)}
{digital}
.endc
.end
"""


def build_logic(corner, folder, band, fine_code, rings, slope, untrimmed=False):
    """The logic with the run's presets, built from source; returns its d_cosim lines. The
    offset trim belongs to the transistor TDC, so a run with the behavioural one clears it."""
    presets = [
        "WarmStartReset=1'b1", f"BandReset=6'd{band}", f"FineReset=8'd{fine_code}",
        f"EnSlowReset=15'd{rings['en_slow_word']}", f"EnFastReset=15'd{rings['en_fast_word']}",
        f"SlowPeriodReset=14'd{sixteenth(rings['ts_ps'])}", f"StepReset=10'd{sixteenth(rings['tres_ps'])}",
        f"FineGainReset=10'd{round(slope / TARGET_HZ * REF_PERIOD * 1e12 * 256)}",
        f"BiasCycles={BIAS_CYCLES}",
    ] + (["OffsetTrimReset=16'sd0"] if untrimmed else [])
    built = subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(folder)] + presets,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the logic did not build: {built.stderr.strip()}")
    return bridges.logic(folder, corner.vdd)


def logic_inputs(corner, release=None):
    """Reset, released at `release` or held for the whole run, and an idle serial port."""
    reset = f"0 {corner.vdd:g} 0.1n {corner.vdd:g} 0.13n 0"
    if release is not None:
        reset += f" {release * 1e9:g}n 0 {release * 1e9 + 0.03:g}n {corner.vdd:g}"
    return "\n".join([f"Vrst rst_n 0 pwl({reset})", "Vsclk sclk 0 0",
                      f"Vcsn cs_n 0 {corner.vdd:g}", "Vsdi sdi 0 0"])


def preset_runs(corner, workdir, band, codes, rings, tdc_image=None):
    """The closed-loop deck up to the reset release, once for each of two fine codes.

    The logic is held in reset, so it drives the band, the enable sets and one fine code, and
    each run is the closed-loop deck itself up to the release but for that code and the enable
    sets it is given. Each gives the DCO frequency over the last reference period, read once the
    start-up creep has settled, and the divided clock's edges. The two runs go side by side."""
    def one(code):
        folder = Path(workdir) / f"code_{code}"
        drive = build_logic(corner, folder / "logic", band, code, rings, FINE_GAIN_GUESS,
                            untrimmed=tdc_image is not None) + logic_inputs(corner)
        saves = ["v(x1.tp)", "v(x1.tn)", "v(div_clk)", "v(ref)"]
        text = deck(corner, f"nectar-vernier preset run, band {band}, fine {code}", drive, [], RELEASE,
                    saves, tdc_image=tdc_image)
        stage_tdc_model(tdc_image, folder)
        spice.run(text, folder, "preset", timeout=3600, may_fail=MAY_FAIL if tdc_image else ())
        data = spice.read_wrdata(folder / "waves.dat", ["tp", "tn", "div", "ref"])
        zero = edges.crossings(data["time"], [p - n for p, n in zip(data["tp"], data["tn"])], 0.0)
        inside = [moment for moment in zero if moment >= RELEASE - REF_PERIOD]
        if len(inside) < 10:
            raise BenchError(f"the DCO gave {len(inside)} cycles in the last reference period at fine {code}")
        divided = edges.crossings(data["time"], data["div"], corner.vdd / 2)
        if len(divided) < 2:
            raise BenchError(f"the divided clock did not start before the reset release at fine {code}")
        return (len(inside) - 1) / (inside[-1] - inside[0]), divided

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, codes))


def measure_ring_sets(corner, workdir, jobs=2):
    """Ring words and the stored Ts and tres that the logic's own calibration leaves, from
    calibration windows of the transistor TDC at this corner."""
    windows = copy.copy(corner)
    windows.workdir = Path(workdir) / "calibration"
    windows.workdir.mkdir(parents=True, exist_ok=True)
    answer = tdc_bench.calibrate(windows, jobs)
    return {
        "en_slow_word": answer["words"][0],
        "en_fast_word": answer["words"][1],
        "ts_ps": answer["ts_stored"] * 1e12,
        "tres_ps": answer["tres_stored"] * 1e12,
        "ts_window_ps": answer["ts_window"] * 1e12,
        "tf_window_ps": answer["tf_window"] * 1e12,
        "window_runs": answer["window_runs"],
    }


def choose_band(corner, workdir):
    """Band whose mid code lies nearest 4.0 GHz, by bisection on the DCO alone."""
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if dco_bench.measure_frequency(corner, middle, FINE_MID, workdir) < TARGET_HZ:
            low = middle
        else:
            high = middle
    below = dco_bench.measure_frequency(corner, low, FINE_MID, workdir)
    above = dco_bench.measure_frequency(corner, high, FINE_MID, workdir)
    return (low, below) if abs(below - TARGET_HZ) <= abs(above - TARGET_HZ) else (high, above)


def settle_window(seconds):
    """Set the start-up time: the preset runs end and the reset is released there."""
    global RELEASE
    if not 24e-9 <= seconds <= 200e-9:
        raise SystemExit(f"loop_bench: --settle-ns {seconds * 1e9:g} lies outside 24 to 200 ns")
    RELEASE = seconds


def sixteenth(value_ps):
    return round(value_ps * 16)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand (tt, slow, fast)")
    parser.add_argument("--workdir", help="run folder (default build/runs/loop/CORNER)")
    parser.add_argument("--settle-ns", type=float,
                        help="time the DCO settles before its preset is read and the reset is "
                             f"released (default {RELEASE * 1e9:g})")
    parser.add_argument("--tdc", choices=("transistors", "behavioural"), default="transistors",
                        help="behavioural puts a stand-in TDC in the loop (a swap stage, never signed off)")
    parser.add_argument("--form", choices=("whole", "two-run"),
                        help="whole transistor loop (default at tt) or the two-run form (default elsewhere)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice processes at once in the two-run form, and the model fit beside "
                             "the whole loop's transient when 2 (default 2)")
    parser.add_argument("--compare-only", action="store_true",
                        help="by hand only: fit and run the model against the whole loop already in "
                             "--workdir, without running the transistors again")
    parser.add_argument("--reuse-fit", action="store_true",
                        help="by hand only, with --compare-only: take the fit file already in --workdir's "
                             "model folder instead of fitting the blocks again")
    args = parser.parse_args(argv)
    if args.settle_ns is not None:
        settle_window(args.settle_ns * 1e-9)
    if args.reuse_fit and not args.compare_only:
        parser.error("--reuse-fit goes with --compare-only")

    try:
        if args.corner is None and not spice.os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("give --corner, or run under signoff")
        corner = spice.Corner(args.corner, workdir=args.workdir
                              or ROOT / "build" / "runs" / "loop" / (args.corner or "tt"))
        form = args.form or ("whole" if corner.name == "tt" else "two-run")
        if form == "two-run":
            spice.yield_to_tt_loop("loop_two_run")
        if args.compare_only:
            if corner.by_signoff:
                raise BenchError("--compare-only is for runs by hand; under signoff the loop runs whole")
            figures = compare_saved(corner, args.jobs, reuse_fit=args.reuse_fit)
        elif form == "whole":
            figures = run(corner, behavioural_tdc=args.tdc == "behavioural", jobs=args.jobs)
        else:
            figures = run_two(corner, behavioural_tdc=args.tdc == "behavioural", jobs=args.jobs)
    except ModelMatchError as exc:
        spice.say(exc.figures, sys.stdout)
        print(f"loop_bench: {exc}", file=sys.stderr)
        return 1
    except (BenchError, spice.SpiceError, tdc_rings.BenchError, tdc_bench.BenchError,
            bridges.BridgeError, edges.EdgeError, lockcheck.LockError, power.PowerError,
            vcd.VcdError) as exc:
        print(f"loop_bench: {exc}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return 1
    finally:
        if spice.shared_summary():
            print(spice.shared_summary())
    spice.say(figures)
    return 0


def tracking_check(signals, cycles, tres_ps):
    """Counts within one step of the measured interval, less the median offset, and every
    correction of the error's sign. cycles holds (reference index, measured error, moment at
    which the logic's result for it is read)."""
    measured, logic_errors, corrections, rows = [], [], [], []
    for index, real, moment in cycles:
        error_word = vcd.word_at(signals, [f"dl_dbg_error{bit}" for bit in range(11, -1, -1)], moment)
        integ = vcd.word_at(signals, [f"dl_dbg_integ{bit}" for bit in range(FINE_BITS - 1, -1, -1)], moment)
        fine = vcd.word_at(signals, [f"dl_fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)], moment)
        if None in (error_word, integ, fine):
            raise BenchError(f"the logic's outputs are unknown after reference edge {index}")
        logic_error = (error_word - 4096 if error_word >= 2048 else error_word) * 1e-12
        measured.append(real)
        logic_errors.append(logic_error)
        corrections.append(fine - integ)
        rows.append((index, real * 1e12, logic_error * 1e12, fine, integ))
    differences = sorted(logic - real for logic, real in zip(logic_errors, measured))
    offset = differences[len(differences) // 2]
    counts_right = all(abs(logic - real - offset) <= tres_ps * 1e-12 + 1e-12
                       for logic, real in zip(logic_errors, measured))
    signs_right = lockcheck.corrections_agree(logic_errors, corrections, DEADBAND)
    return counts_right and signs_right, offset, rows


def run(corner, behavioural_tdc=False, jobs=2):
    workdir = Path(corner.workdir)
    log = {"tdc": "behavioural" if behavioural_tdc else "transistors"}

    # Ring sets and calibrated step, with the band search on the DCO alone and then the preset
    # runs beside them. The preset runs give frequencies only, so they hold the reset-default
    # ring words. The TDC is idle in reset and its words reach the DCO through nothing but the
    # shared supply.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        banding = pool.submit(choose_band, corner, workdir / "dco")
        if behavioural_tdc:
            rings = {"ts_ps": 240.0, "tres_ps": 7.5, "en_slow_word": tdc_rings.DEFAULT_WORD,
                     "en_fast_word": tdc_rings.DEFAULT_WORD}
            tdc_image = build_tdc_model(workdir / "tdc_model", 240.0, 7.5)
            calibrating, preset_rings = None, rings
        else:
            calibrating = pool.submit(measure_ring_sets, corner, workdir, tdc_bench.MAX_JOBS if jobs > 1 else 1)
            tdc_image = None
            slow_default, fast_default = tdc_bench.logic_defaults()
            preset_rings = {"ts_ps": 240.0, "tres_ps": 7.5, "en_slow_word": slow_default,
                            "en_fast_word": fast_default}
        band, f_mid = banding.result()

        # band and fine presets: the DCO alone, then in place, moving the band until the fine
        # code for 4.0 GHz lies well inside the fine range
        code_a = min(max(round(FINE_MID + (TARGET_HZ - f_mid) / FINE_GAIN_GUESS), PRESET_RANGE[0]),
                     PRESET_RANGE[1])
        for attempt in range(BAND_TRIES):
            code_b = code_a + CODE_SPAN if code_a < FINE_MID else code_a - CODE_SPAN
            (f_a, edges_a), (f_b, edges_b) = preset_runs(corner, workdir / f"preset_{attempt}", band,
                                                         (code_a, code_b), preset_rings, tdc_image)
            slope = (f_b - f_a) / (code_b - code_a)
            if slope <= 0:
                raise BenchError(f"fine gain {slope / 1e6:.3f} MHz per code is not positive")
            preset = code_a + (TARGET_HZ - f_a) / slope
            log.setdefault("preset_runs", []).append(
                {"band": band, "code_a": code_a, "f_a_hz": f_a, "code_b": code_b, "f_b_hz": f_b})
            if PRESET_RANGE[0] <= preset <= PRESET_RANGE[1]:
                break
            band = min(max(band + round((TARGET_HZ - f_a - slope * (FINE_MID - code_a)) / BAND_STEP_GUESS), 0), 63)
            code_a = FINE_MID
        else:
            raise BenchError(f"no band put 4.0 GHz inside the fine range in {BAND_TRIES} tries")
        if calibrating is not None:
            rings = calibrating.result()
    ts_ps, tres_ps = rings["ts_ps"], rings["tres_ps"]
    log["rings"] = rings
    log["preset_words"] = [preset_rings["en_slow_word"], preset_rings["en_fast_word"]]
    fine_code = round(preset)
    log.update(band=band, fine_gain_mhz=slope / 1e6, preset=preset)

    # The divider starts from whatever state the supply ramp leaves, so the reference is placed
    # against the divided clock of this very deck. Up to the release the closed-loop run is the
    # preset runs' deck at the preset code.
    drive = (build_logic(corner, workdir / "logic", band, fine_code, rings, slope, untrimmed=behavioural_tdc)
             + logic_inputs(corner, RELEASE))
    # The divided clock's start-up depends on the fine code in ways a line through two codes
    # misses (1.29 ns apart at 75 ns for codes 105 and 137 at tt, against 0.27 ns from their
    # frequencies), so the edge comes from one more run at the preset code itself, with the
    # calibrated ring words of the closed-loop run.
    if preset_rings is rings and fine_code in (code_a, code_b):
        f_preset, preset_edges = (f_a, edges_a) if fine_code == code_a else (f_b, edges_b)
    else:
        [(f_preset, preset_edges)] = preset_runs(corner, workdir / "preset_code", band, (fine_code,),
                                                 rings, tdc_image)
    divided = DIVIDE / f_preset
    stop_edge = min(preset_edges, key=lambda moment: abs(moment - (RELEASE - REF_PERIOD / 2)))
    log.update(preset_div_period_ns=divided * 1e9, preset_edge_ns=stop_edge * 1e9)

    # reference: the first edge lands START_ERROR after the lock point
    lock_point = (sixteenth(ts_ps) + LOCK_HALF_STEPS * sixteenth(tres_ps) // 2) / 16 * 1e-12
    while stop_edge - lock_point - START_ERROR < RELEASE + 2e-9:
        stop_edge += divided
    first_index = 0
    first_ref = stop_edge - lock_point - START_ERROR
    step_index = first_index + BIAS_CYCLES + SETTLE_CYCLES + HOLD_CYCLES
    last_index = step_index + AFTER_STEP_CYCLES
    ref_edges = [first_ref + k * REF_PERIOD + (REF_STEP if k >= step_index else 0.0)
                 for k in range(last_index + 2)]
    stop = run_end(ref_edges[last_index - 1])

    saves = ["v(ref)", "v(div_clk)", "i(vdd)", "v(vdd)"]
    debug = "eprvcd " + " ".join(f"dl_{node}" for node in DEBUG_NODES) + " > logic.vcd"
    text = deck(corner, "nectar-vernier closed loop on transistors", drive,
                ref_edges, stop, saves, digital=debug, tdc_image=tdc_image)
    stage_tdc_model(tdc_image, workdir / "closed_loop")

    # The model's block fits take the second job while the transient runs.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fit_model, corner, workdir / "model", 1) if jobs > 1 else None
        spice.run(text, workdir / "closed_loop", "closed_loop", timeout=7200,
                  may_fail=MAY_FAIL if tdc_image else ())
        model_setup = None
        if fitting is not None:
            model_setup = fitting.exception() or fitting.result()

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
        "lock_mean_error_ps": lockcheck.mean_error(series, hold_from, HOLD_CYCLES) * 1e12,
        "start_error_ps": abs(series[0][1]) * 1e12,
    }
    settled = lockcheck.first_locked(series, LOCK_LIMIT, HOLD_CYCLES)
    figures["settle_cycles"] = settled if settled is not None else -1
    figures["end_error_ps"] = lockcheck.worst_error(series, len(series) - HOLD_CYCLES, HOLD_CYCLES) * 1e12

    # tracking: counts against the measured interval, corrections against the error
    signals = vcd.read(workdir / "closed_loop" / "logic.vcd")
    stops_after = {round(start / REF_PERIOD): [stop for stop in stops if stop >= start]
                   for start, _ in errors}
    cycles = []
    for index in range(step_index, step_index + TRACK_CHECK_CYCLES):
        key = round(ref_edges[index] / REF_PERIOD)
        later = stops_after.get(key, [])
        if len(later) <= LATENCY:
            raise BenchError(f"no divided-clock edge {LATENCY} cycles after reference edge {index}")
        cycles.append((index, by_start[key], later[LATENCY] + 1e-9))
    tracking_ok, offset, rows = tracking_check(signals, cycles, tres_ps)
    figures["tracking_ok"] = 1 if tracking_ok else 0
    figures["tdc_offset_ps"] = offset * 1e12
    log["tracking"] = rows

    # power, locked, over the held cycles
    begin, end = ref_edges[step_index - HOLD_CYCLES], ref_edges[step_index]
    figures["power_mw"] = power.average_power(data["time"], data["vdd"], data["idd"], begin, end) * 1e3
    log["errors_ps"] = [(index, error * 1e12) for index, error in series]
    log["step_index"] = step_index
    log["step_edge_ns"] = ref_edges[step_index] * 1e9
    log["source"] = "schematic" if log["tdc"] == "transistors" else "schematic, behavioural TDC"
    (workdir / "loop_log.json").write_text(json.dumps(log, indent=1))

    # model beside the transistors on the same step
    try:
        if model_setup is None:
            model_setup = fit_model(corner, workdir / "model", jobs)
        elif isinstance(model_setup, Exception):
            raise model_setup
        log["model"] = compare_model(model_setup, workdir / "model", log, signals, jobs)
        figures["model_error_pct"] = log["model"]["model_error_pct"]
    except (BenchError, model_bench.ModelError, spice.SpiceError, edges.EdgeError, vcd.VcdError, OSError) as exc:
        figures["cpu_s"] = spice.cpu_seconds()
        raise ModelMatchError(f"model comparison: {exc}", figures) from exc
    finally:
        (workdir / "loop_log.json").write_text(json.dumps(log, indent=1))
    figures["cpu_s"] = spice.cpu_seconds()
    return figures


# Model beside the transistors

MODEL_LOCK_CYCLES = 400     # warm start through BIAS, ALIGN and ACQ, then well into TRACK
MODEL_START_NS = 2.96       # any phase; the loop pulls in long before the held cycles
TRIM_PER_PS = 16
PHASES = 32                 # trims over one TDC step at which the model takes the step
MODEL_JOBS = 3              # trim runs at once, after the transistor run has freed its cores
STATE_TRACK = 6


def fit_model(corner, folder, jobs):
    """Block fits at this corner by the model bench's own benches, and the model image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    model_bench.JOBS = jobs
    fit, _ = model_bench.measure_dco(corner, folder, lines.append)
    ring_fit, _ = model_bench.measure_rings(corner, folder, lines.append)
    fit.update(ring_fit)
    fit.update(model_bench.measure_tdc_timing(corner, folder, ring_fit, lines.append))
    fit.update(model_bench.measure_divider(corner, folder, lines.append))
    fit_path = folder / "model_fit.txt"
    model_bench.write_fit(fit_path, fit)
    (folder / "fit.log").write_text("\n".join(lines) + "\n")
    return fit_path, model_bench.compile_model(folder)


def step_match_pct(transistor_ps, model_ps, cycles=AFTER_STEP_CYCLES):
    """Difference of the phase error summed over the cycles after the step, as a share of the
    transistor sum, in %, with both sums in ps."""
    for name, series in (("transistor", transistor_ps), ("model", model_ps)):
        if series is None or len(series) != cycles:
            raise BenchError(f"the {name} run gives {0 if series is None else len(series)} errors "
                             f"after the step, not {cycles}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in series):
            raise BenchError(f"the {name} run has an error after the step that is not a number")
    transistor_sum, model_sum = math.fsum(transistor_ps), math.fsum(model_ps)
    if abs(transistor_sum) < 1e-3:
        raise BenchError("the transistor errors after the step sum to zero, so no share can be formed")
    return 100 * abs(model_sum - transistor_sum) / abs(transistor_sum), transistor_sum, model_sum


def transistor_state(signals, moment):
    """Fine code, integrator code and state of the logic at a moment of the transistor run."""
    found = {name: vcd.word_at(signals, bus(f"dl_{node}", width), moment)
             for name, node, width in (("fine", "fine", FINE_BITS), ("integrator", "dbg_integ", FINE_BITS),
                                       ("state", "dbg_state", 4))}
    unknown = [name for name, value in found.items() if value is None]
    if unknown:
        raise BenchError(f"the logic's {', '.join(unknown)} is unknown before the step")
    return found


def model_plan(registers, integrator=None):
    """Warm start with the registers, lock, the held cycles, then the step and the cycles after."""
    lines = ["spi 0 1"] + [f"spi {address} {value}" for address, value in registers] + ["spi 0 2"]
    lines += [f"idle {MODEL_START_NS}", f"run {MODEL_LOCK_CYCLES}", "mark hold", f"run {HOLD_CYCLES}"]
    if integrator is not None:
        lines.append(f"integrator {integrator}")
    lines += ["mark step", f"step {REF_STEP * 1e12:g}", f"run {AFTER_STEP_CYCLES + 2}", "mark finish", "end"]
    return "\n".join(lines) + "\n"


def model_step_run(image, folder, fit_path, registers, integrator=None):
    """One model run: the phase errors of the held cycles and of the cycles after the step in
    ps, and the fine code over the last held cycle."""
    try:
        record, marks, _, messages = model_bench.run_model(image, folder, fit_path, model_plan(registers, integrator))
    except model_bench.ModelError as exc:
        logged = Path(folder) / "model.log"
        first = [line for line in logged.read_text().splitlines() if line.startswith(("FATAL", "ERROR"))][:1] \
            if logged.is_file() else []
        raise BenchError(f"{exc}{': ' + first[0] if first else ''}") from exc
    if messages:
        raise BenchError(f"the model run in {folder} reported {len(messages)} assertion messages, "
                         f"the first: {messages[0]}")
    held = model_bench.reference_rows(record, marks["hold"], marks["step"])
    after = model_bench.reference_rows(record, marks["step"], marks["finish"])[:AFTER_STEP_CYCLES]
    if len(held) != HOLD_CYCLES or len(after) != AFTER_STEP_CYCLES:
        raise BenchError(f"the model run in {folder} closed {len(held)} held cycles and {len(after)} after "
                         f"the step, not {HOLD_CYCLES} and {AFTER_STEP_CYCLES}")
    if any(record["state"][held] != STATE_TRACK):
        raise BenchError(f"the model in {folder} was not in TRACK over the held cycles")
    return {"held": [float(value) for value in record["error_ps"][held]],
            "after": [float(value) for value in record["error_ps"][after]],
            "fine": int(record["fine"][held[-1]])}


def phase_trims(centre, step_sixteenths, count=PHASES):
    """Trims, in sixteenths of a ps, spread evenly over one TDC step around centre."""
    if count < 2 or step_sixteenths < count:
        raise BenchError(f"{count} phases cannot be spread over a step of {step_sixteenths} sixteenths of a ps")
    return [centre + round((index + 0.5 - count / 2) * step_sixteenths / count) for index in range(count)]


def phase_average(runs, held_mean_ps, cycles=AFTER_STEP_CYCLES):
    """Mean step response of the model runs, each taken from its own held mean and the whole
    placed on the transistor run's held mean."""
    if not runs:
        raise BenchError("no model runs to average")
    responses = []
    for run in runs:
        held, after = run.get("held"), run.get("after")
        if not held or after is None or len(after) != cycles:
            raise BenchError(f"a model run gives {0 if after is None else len(after)} errors after the step, "
                             f"not {cycles}, or no held cycles")
        values = list(held) + list(after)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise BenchError("a model run has an error that is not a number")
        own = math.fsum(held) / len(held)
        responses.append([value - own for value in after])
    return [held_mean_ps + math.fsum(column) / len(runs) for column in zip(*responses)]


def model_fine_gain(fit_path, band, codes):
    """Fine gain of the model's DCO in Hz a code, from a line through two codes of a band, as
    the preset runs take it from the DCO in place."""
    low, high = sorted(codes)
    if low == high:
        raise BenchError(f"the fine gain needs two codes, not {low} twice")
    fit = model_bench.read_fit(fit_path)
    try:
        span = model_bench.dco_model_ghz(fit, band, high) - model_bench.dco_model_ghz(fit, band, low)
    except KeyError as exc:
        raise BenchError(f"the fit {fit_path} has no {exc.args[0]}") from exc
    slope = span * 1e9 / (high - low)
    if not slope > 0:
        raise BenchError(f"the model's fine gain {slope / 1e6:.3f} MHz a code at band {band} is not positive")
    return slope


def compare_model(setup, folder, log, signals, jobs=2):
    """The model in the transistor loop's state before the step, the same step, and the share
    by which its summed phase error after the step differs from the transistors'.

    The model starts warm with the transistor run's band, fine code, ring words and stored Ts and
    tres, and locks. The logic scales its loop gains by the fine gain register, so the model's
    logic gets the gain of the model's own DCO, taken through the two codes of the preset runs
    as the transistor run's register was taken from the DCO in place. The integrator is left
    where the model's own lock puts it, because the standalone DCO that the model is fitted to
    reaches 4.0 GHz some codes away from the DCO in place. A run with the transistor run's
    integrator code set before the step is logged beside it.

    The model's TDC reads without noise, so its response to one step depends on where the
    stepped error falls between two bin edges, a fraction of a ps that nothing in either run
    sets. The step is therefore taken at PHASES trims spread over one TDC step, each response
    from its own held mean, and the mean response is placed on the transistor run's held mean,
    which stands for the transistor TDC's static offset."""
    fit_path, image = setup
    folder = Path(folder)
    rings, step_index = log["rings"], log["step_index"]
    errors = dict((index, error) for index, error in log["errors_ps"])
    state = transistor_state(signals, log["step_edge_ns"] * 1e-9)
    held_tt = [errors.get(index) for index in range(step_index - HOLD_CYCLES, step_index)]
    after_tt = [errors.get(index) for index in range(step_index, step_index + AFTER_STEP_CYCLES)]
    if None in held_tt or None in after_tt:
        raise BenchError("the transistor run lacks errors of the held cycles or after the step")
    held_mean = math.fsum(held_tt) / HOLD_CYCLES
    presets = log.get("preset_runs")
    if not presets or not {"code_a", "code_b"} <= set(presets[-1]):
        raise BenchError("the transistor run logs no preset codes to take the model's fine gain at")
    fine_gain = model_fine_gain(fit_path, log["band"], (presets[-1]["code_a"], presets[-1]["code_b"]))
    gain_word = round(fine_gain / TARGET_HZ * REF_PERIOD * 1e12 * 256)
    step_word = sixteenth(rings["tres_ps"])
    registers = [(1, log["band"]), (2, state["fine"]), (3, rings["en_slow_word"]),
                 (4, rings["en_fast_word"]), (5, sixteenth(rings["ts_ps"])), (6, step_word),
                 (7, gain_word)]

    # The trims centre on the one that should hold the transistor run's mean error, so the
    # model's readings fall in the same bins of the decode as the transistors'.
    untrimmed = model_step_run(image, folder / "trim_zero", fit_path, registers + [(9, 0)])
    centre = round(TRIM_PER_PS * (held_mean - math.fsum(untrimmed["held"]) / HOLD_CYCLES))
    trims = phase_trims(centre, step_word, PHASES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_JOBS if jobs > 1 else 1) as pool:
        found = pool.map(lambda value: model_step_run(image, folder / f"trim_{value}", fit_path,
                                                      registers + [(9, value & 0xFFFF)]), trims)
        tried = dict(zip(trims, found))
    runs = [tried[trim] for trim in trims]
    model_after = phase_average(runs, held_mean)
    share, tt_sum, model_sum = step_match_pct(after_tt, model_after)

    nearest = min(trims, key=lambda value: abs(value - centre))
    forced = model_step_run(image, folder / "transistor_integrator", fit_path,
                            registers + [(9, nearest & 0xFFFF)], state["integrator"])
    forced_share, _, forced_sum = step_match_pct(after_tt, phase_average([forced], held_mean))
    phases = [{"trim": trim, "held_mean_ps": math.fsum(tried[trim]["held"]) / HOLD_CYCLES,
               "sum_ps": math.fsum(tried[trim]["after"]), "fine": tried[trim]["fine"],
               "held_ps": tried[trim]["held"], "after_step_ps": tried[trim]["after"]} for trim in trims]
    for phase in phases:
        phase["response_sum_ps"] = phase["sum_ps"] - AFTER_STEP_CYCLES * phase["held_mean_ps"]
    placed = [AFTER_STEP_CYCLES * held_mean + phase["response_sum_ps"] for phase in phases]
    held_model = math.fsum(phase["held_mean_ps"] for phase in phases) / len(phases)

    result = {
        "model_error_pct": share, "transistor_sum_ps": tt_sum, "model_sum_ps": model_sum,
        "transistor_state": state, "registers": registers, "trim_centre": centre, "trims": trims,
        "fine_gain_mhz": {"model": fine_gain / 1e6, "transistors": log["fine_gain_mhz"]},
        "phases": phases, "placed_sum_ps": {"least": min(placed), "greatest": max(placed)},
        "held_mean_ps": {"transistors": held_mean, "model_phases": held_model},
        "held_ps": {"transistors": held_tt},
        "after_step_ps": {"transistors": after_tt, "model": model_after},
        "transistor_integrator": {"trim": nearest, "model_error_pct": forced_share, "model_sum_ps": forced_sum,
                                  "after_step_ps": forced["after"], "held_ps": forced["held"]},
        "source": "model fitted at this corner against the schematic loop of this run",
    }
    fines = sorted({phase["fine"] for phase in phases})
    for line in (
            f"model_error_pct {share:.2f} %: phase error summed over the {AFTER_STEP_CYCLES} cycles after the "
            f"{REF_STEP * 1e12:g} ps step, transistors {tt_sum:.1f} ps, model {model_sum:.1f} ps, the mean of "
            f"{len(trims)} trims over one TDC step placed on the transistors' held mean {held_mean:+.2f} ps (model "
            "fitted at this corner, schematic loop)",
            f"model trims {trims[0]} to {trims[-1]} around {centre}: sums {min(placed):.1f} to {max(placed):.1f} ps "
            f"when placed alone, held means {min(p['held_mean_ps'] for p in phases):+.2f} to "
            f"{max(p['held_mean_ps'] for p in phases):+.2f} ps, locked at fine {fines[0]} to {fines[-1]}; "
            f"warm started at band {log['band']} and fine {state['fine']} (transistors: integrator "
            f"{state['integrator']}, state {state['state']}), fine gain {fine_gain / 1e6:.4f} MHz a code "
            f"against {log['fine_gain_mhz']:.4f} in place",
            f"model with the transistor run's integrator {state['integrator']} set before the step, trim {nearest}: "
            f"sum {forced_sum:.1f} ps placed, {forced_share:.2f} %"):
        print(f"loop_bench: {line}", file=sys.stderr)
    (folder / "compare.json").write_text(json.dumps(result, indent=1))
    return result


def compare_saved(corner, jobs, reuse_fit=False):
    """The model comparison against a whole loop run already in the corner's run folder, with
    the blocks fitted again or, with reuse_fit, from the fit file the run left."""
    workdir = Path(corner.workdir)
    log_path = workdir / "loop_log.json"
    if not log_path.is_file():
        raise BenchError(f"no loop log {log_path}; run the whole loop there first")
    try:
        log = json.loads(log_path.read_text())
    except json.JSONDecodeError as exc:
        raise BenchError(f"{log_path} is not JSON: {exc}") from exc
    missing = [key for key in ("rings", "band", "fine_gain_mhz", "preset_runs", "errors_ps", "step_index")
               if key not in log]
    if missing:
        raise BenchError(f"{log_path} lacks {', '.join(missing)}")
    if "step_edge_ns" not in log:
        data = spice.read_wrdata(workdir / "closed_loop" / "waves.dat", ["ref", "div", "idd", "vdd"])
        starts = edges.crossings(data["time"], data["ref"], corner.vdd / 2)
        if len(starts) <= log["step_index"]:
            raise BenchError(f"the saved run shows {len(starts)} reference edges, not {log['step_index'] + 1}")
        log["step_edge_ns"] = starts[log["step_index"]] * 1e9
    signals = vcd.read(workdir / "closed_loop" / "logic.vcd")
    try:
        if reuse_fit:
            fit_path = workdir / "model" / "model_fit.txt"
            if not fit_path.is_file():
                raise BenchError(f"no fit file {fit_path} to reuse")
            setup = fit_path, model_bench.compile_model(workdir / "model")
        else:
            setup = fit_model(corner, workdir / "model", jobs)
        log["model"] = compare_model(setup, workdir / "model", log, signals, jobs)
    except model_bench.ModelError as exc:
        raise BenchError(f"model comparison: {exc}") from exc
    (workdir / "loop_log_compare.json").write_text(json.dumps(log, indent=1))
    return {"model_error_pct": log["model"]["model_error_pct"], "cpu_s": spice.cpu_seconds()}



# Two-run form at slow and fast

TDC_LEAVES = ("tdc_core", "tdc_counter", "tdc_ctrl")
TDC_LEVELS = ("tdc",)
TDC_PORTS = (["ref", "div_clk"] + bus("en_slow", 15) + bus("en_fast", 15) + ["tdc_mode", "tdc_rearm"]
             + bus("coarse", 10) + ["slow_level"] + bus("fine_count", 10) + ["edge", "sat", "done", "vdd", "0"])
MODEL_INPUTS = bus("band", 6) + bus("fine", FINE_BITS) + ["swallow", "bias_pd"]
TDC_RESULTS = bus("coarse", 10) + ["slow_level"] + bus("fine_count", 10) + ["edge", "sat", "done"]
FIT_CODES = (64, 192)
SETTLE_RELEASE = 16e-9      # the behavioural DCO has no start-up creep
TRACK_START_ERROR = 15e-12  # inside the lock window, above the deadband, so every sign counts
TRACK_RELEASE = 48e-9       # the creep is within 0.05 MHz from 48 ns at tt
ALIGN_CYCLES = 4            # a warm start in the window spends one or two cycles in ALIGN
FILTER_STATES = (5, 6)      # ACQ and TRACK in pll_pkg


def fit_blocks(corner, workdir, jobs):
    """Band, fine gain and divider of this corner, from the DCO and divider benches."""
    band, _ = choose_band(corner, workdir / "dco")
    points = dco_bench.run_points(corner, [(band, code) for code in FIT_CODES], workdir / "dco_fit", "fit",
                                  jobs=jobs)
    low, high = (points[(band, code)] for code in FIT_CODES)
    slope = (high["f_ghz"] - low["f_ghz"]) * 1e9 / (FIT_CODES[1] - FIT_CODES[0])
    if slope <= 0:
        raise BenchError(f"fine gain {slope / 1e6:.3f} MHz per code is not positive")
    center = low["f_ghz"] * 1e9 + slope * (FINE_MID - FIT_CODES[0])
    preset = round(FINE_MID + (TARGET_HZ - center) / slope)
    if not PRESET_RANGE[0] <= preset <= PRESET_RANGE[1]:
        raise BenchError(f"band {band} puts 4.0 GHz at fine code {preset}, outside {PRESET_RANGE[0]} to {PRESET_RANGE[1]}")
    swing = min(low["swing_diff_pp_v"], high["swing_diff_pp_v"])
    vcm = (low["common_mode_v"] + high["common_mode_v"]) / 2
    divider = fit_divider(corner, workdir / "divider", center, swing, vcm)
    return {"band": band, "center_hz": center, "fine_gain_hz": slope, "preset": preset,
            "swing_v": swing, "common_mode_v": vcm, **divider}


def fit_divider(corner, folder, frequency, vpp, vcm):
    """Divide ratio and swallow step of the feedback divider on transistors at this corner,
    driven at the DCO's own frequency and swing."""
    settings = argparse.Namespace(frequency=frequency, vcm=min(max(vcm, 0.2), 1.1), vpp=min(vpp, 2.0))
    spice.run(divider_check.deck(corner, settings), folder, "divider_check")
    data = spice.read_wrdata(Path(folder) / "divider_check.txt", divider_check.COLUMNS)
    found = divider_check.figures(corner, data)
    ratio = found["div_period_ns"] * 1e-9 * frequency
    if abs(ratio - DIVIDE) > 0.05:
        raise BenchError(f"the divider divides by {ratio:.3f} at {frequency / 1e9:.4f} GHz, not {DIVIDE}")
    swallow = (found["swallow_period_ns"] - found["div_period_ns"]) * 1e-9 * frequency / 2
    if not 0.9 <= swallow <= 1.1:
        raise BenchError(f"a swallow removes {swallow:.3f} cycles of the 2 GHz clock, not one")
    return {"divide_ratio": ratio, "swallow_cycles": swallow, "clk_to_div_ps": found["clk_to_div_ps"]}


def build_model(folder, top, settings, sources):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in settings.items()]
    command += [str(ROOT / "benches" / "behavioural" / name) for name in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return image


def divided_clock_buffer():
    """The divide-by-16's output buffer behind the behavioural divider, kit devices."""
    return "\n".join([
        "Rdiv_drv div_beh_drv div_beh 1k",
        "XNdb div_bufb div_beh 0 0 sg13_lv_nmos w=1.5u l=0.13u",
        "XPdb div_bufb div_beh vdd vdd sg13_lv_pmos w=3u l=0.13u",
        "XNdo div_clk div_bufb 0 0 sg13_lv_nmos w=3u l=0.13u",
        "XPdo div_clk div_bufb vdd vdd sg13_lv_pmos w=6u l=0.13u",
        "Cw_div div_clk 0 25f",
        "Cw_ref ref 0 10f",
    ])


def buffer_delay(corner, folder, tdc_on_transistors):
    """Delay from a behavioural divided-clock edge to div_clk at vdd/2, through the driver, the
    buffer and the TDC's Stop input, so that the settling run can place its reference."""
    vdd = corner.vdd
    load = ""
    if tdc_on_transistors:
        includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in TDC_LEVELS)
        enables = " ".join(["0"] * 30)
        load = (f"{corner.cells(*TDC_LEAVES)}\n{includes}\n"
                f"Xtdc 0 div_clk {enables} 0 rearm_hi {' '.join(f'n_{node}' for node in TDC_RESULTS)} vdd 0 tdc\n"
                f"Vrearm rearm_hi 0 {vdd:g}")
    text = f"""nectar-vernier divided-clock buffer delay
{corner.header}
{load}
Vdd vdd 0 {vdd:g}
Vedge div_beh_drv 0 pwl(0 0 2n 0 2.03n {vdd:g} 4n {vdd:g} 4.03n 0)
{divided_clock_buffer().replace("Cw_ref ref 0 10f", "")}
.options method=trap
.control
tran 1p 6n
wrdata buffer.dat v(div_clk)
.endc
.end
"""
    spice.run(text, folder, "buffer")
    data = spice.read_wrdata(Path(folder) / "buffer.dat", ["div"])
    rises = edges.crossings(data["time"], data["div"], vdd / 2)
    if len(rises) != 1:
        raise BenchError(f"the divided-clock buffer gave {len(rises)} rising edges for one")
    return rises[0] - 2.015e-9


def settle_blocks(corner, image, tdc_on_transistors):
    """Behavioural DCO and dividers beside the transistor TDC, or all three behavioural."""
    lines = [f'.model nv_model d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=1e-12 irreversible=2']
    lines += bridges.model_lines(corner.vdd, prefix="nm")
    if tdc_on_transistors:
        lines.append(f"Xtdc {' '.join(TDC_PORTS)} tdc")
        inputs = MODEL_INPUTS
        outputs = ["dm_div"]
    else:
        inputs = ["ref", "div_clk"] + MODEL_INPUTS + ["tdc_mode", "tdc_rearm"]
        outputs = ["dm_div"] + [f"dm_{node}" for node in TDC_RESULTS]
        lines += bridges.drive("tdc_out", outputs[1:], TDC_RESULTS, prefix="nm")
    lines.append(bridges.sense("model_in", inputs, [f"dm_{node}" for node in inputs], prefix="nm"))
    lines.append(f"amodel {bridges.vector([f'dm_{node}' for node in inputs])}\n"
                 f"+ {bridges.vector(outputs)} nv_model")
    lines.append("adiv [dm_div] [div_beh_drv] nm_drive")
    lines.append(divided_clock_buffer())
    return "\n".join(lines)


def settle_deck(corner, drive, ref_edges, stop, saves, blocks, digital, tdc_on_transistors):
    cells = corner.cells(*TDC_LEAVES) if tdc_on_transistors else ""
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in TDC_LEVELS) \
        if tdc_on_transistors else ""
    return f"""nectar-vernier settling run, behavioural DCO and dividers
{corner.header}
{cells}
{includes}

* supply
Vdd vdd_src 0 pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {{vdd}})
Rdd vdd_src vdd 0.05
Cdd vdd 0 20p

* reference
{reference(ref_edges, corner.vdd, stop)}

* codes
{drive}

* behavioural DCO and dividers, TDC
{blocks}

.options method=trap klu
.control
set wr_singlescale
set xtrtol=7
save {' '.join(saves)}
tran {STEP} {stop * 1e9:.3f}n uic
wrdata waves.dat {' '.join(saves)}
{digital}
.endc
.end
"""


def reference_after(stop_edge, divided, release, start_error, lock_point):
    """First reference edge, placed so that the Stop it pairs with lies start_error after the
    lock point, at least 2 ns after the reset release."""
    while stop_edge - lock_point - start_error < release + 2e-9:
        stop_edge += divided
    return stop_edge - lock_point - start_error


def settling_run(corner, workdir, rings, fit, tdc_on_transistors):
    """Behavioural DCO and dividers fitted at this corner, the TDC, the logic: settle and hold."""
    ts_ps, tres_ps = rings["ts_ps"], rings["tres_ps"]
    folder = workdir / "settle"
    first_edge = SETTLE_RELEASE / 2
    settings = {
        "CENTER_MHZ": fit["center_hz"] / 1e6, "CENTER_BAND": fit["band"],
        "FINE_STEP_MHZ": fit["fine_gain_hz"] / 1e6, "FIRST_EDGE_PS": first_edge * 1e12,
        "FIRST_FINE": fit["preset"], "SWALLOW_CYCLES": fit["swallow_cycles"],
        "CODES_FROM_PS": SETTLE_RELEASE / 2 * 1e12,
    }
    if tdc_on_transistors:
        image = build_model(folder, "dco_div_beh_top", settings, ("dco_div_beh.v", "dco_div_beh_top.v"))
    else:
        settings.update(SLOW_PERIOD=ts_ps, FINE_STEP=tres_ps)
        image = build_model(folder, "settle_beh_top", settings,
                            ("dco_div_beh.v", "tdc_beh.v", "settle_beh_top.v"))
    drive = (build_logic(corner, folder / "logic", fit["band"], fit["preset"], rings, fit["fine_gain_hz"],
                         untrimmed=not tdc_on_transistors)
             + logic_inputs(corner, SETTLE_RELEASE))

    divided = DIVIDE / (fit["center_hz"] + fit["fine_gain_hz"] * (fit["preset"] - FINE_MID))
    lock_point = (sixteenth(ts_ps) + LOCK_HALF_STEPS * sixteenth(tres_ps) // 2) / 16 * 1e-12
    delay = buffer_delay(corner, folder / "buffer", tdc_on_transistors)
    first_ref = reference_after(first_edge + delay, divided, SETTLE_RELEASE, START_ERROR, lock_point)
    last_index = BIAS_CYCLES + SETTLE_CYCLES + HOLD_CYCLES
    ref_edges = [first_ref + k * REF_PERIOD for k in range(last_index + 2)]
    stop = run_end(ref_edges[last_index - 1])

    saves = ["v(ref)", "v(div_clk)"]
    text = settle_deck(corner, drive, ref_edges, stop, saves, settle_blocks(corner, image, tdc_on_transistors),
                       "", tdc_on_transistors)
    spice.run(text, folder, "settle", timeout=5400, may_fail=MAY_FAIL)

    data = spice.read_wrdata(folder / "waves.dat", ["ref", "div"])
    starts = edges.crossings(data["time"], data["ref"], corner.vdd / 2)
    stops = edges.crossings(data["time"], data["div"], corner.vdd / 2)
    errors = edges.phase_errors(starts, stops, lock_point, wrap=REF_PERIOD)
    by_start = {round(start / REF_PERIOD): error for start, error in errors}
    series = []
    for index in range(last_index):
        error = by_start.get(round(ref_edges[index] / REF_PERIOD))
        if error is None:
            raise BenchError(f"settling run: no Stop was found for reference edge {index}")
        series.append((index, error))
    settled = lockcheck.first_locked(series, LOCK_LIMIT, HOLD_CYCLES)
    return {
        "lock_error_ps": lockcheck.worst_error(series, len(series) - HOLD_CYCLES, HOLD_CYCLES) * 1e12,
        "lock_mean_error_ps": lockcheck.mean_error(series, len(series) - HOLD_CYCLES, HOLD_CYCLES) * 1e12,
        "start_error_ps": abs(series[0][1]) * 1e12,
        "settle_cycles": settled if settled is not None else -1,
        "buffer_delay_ps": delay * 1e12,
    }, [(index, error * 1e12) for index, error in series]


def tracking_presets(corner, workdir, rings, fit, tdc_image, jobs):
    """The tracking run's deck up to its release at two fine codes, side by side with two jobs."""
    global RELEASE
    RELEASE = TRACK_RELEASE
    code_a = fit["preset"]
    code_b = code_a + CODE_SPAN if code_a < FINE_MID else code_a - CODE_SPAN
    if jobs > 1:
        (f_a, edges_a), (f_b, edges_b) = preset_runs(corner, workdir / "presets", fit["band"], (code_a, code_b),
                                                     rings, tdc_image)
    else:
        [(f_a, edges_a)] = preset_runs(corner, workdir / "presets", fit["band"], (code_a,), rings, tdc_image)
        [(f_b, edges_b)] = preset_runs(corner, workdir / "presets", fit["band"], (code_b,), rings, tdc_image)
    return code_a, code_b, f_a, f_b, edges_a, edges_b


def tracking_run(corner, workdir, rings, fit, tdc_image, presets):
    """Transistors alone, started in lock: ten cycles of counts and correction signs."""
    ts_ps, tres_ps = rings["ts_ps"], rings["tres_ps"]
    band = fit["band"]
    code_a, code_b, f_a, f_b, edges_a, edges_b = presets
    slope = (f_b - f_a) / (code_b - code_a)
    if slope <= 0:
        raise BenchError(f"fine gain in place {slope / 1e6:.3f} MHz per code is not positive")
    fine_code = round(code_a + (TARGET_HZ - f_a) / slope)
    if not 0 <= fine_code <= FINE_TOP:
        raise BenchError(f"4.0 GHz needs fine code {fine_code} in place at band {band}")
    folder = workdir / "track"
    drive = (build_logic(corner, folder / "logic", band, fine_code, rings, slope, untrimmed=tdc_image is not None)
             + logic_inputs(corner, RELEASE))
    # At fast the divide-by-16 wakes in different states in the two preset runs, so their edges
    # do not pair. A third run at the chosen code gives the edges of the tracking run itself.
    [(f_code, edges_code)] = preset_runs(corner, workdir / "presets", band, (fine_code,), rings, tdc_image)
    divided = DIVIDE / f_code
    stop_edge = min(edges_code, key=lambda moment: abs(moment - (RELEASE - REF_PERIOD / 2)))
    lock_point = (sixteenth(ts_ps) + LOCK_HALF_STEPS * sixteenth(tres_ps) // 2) / 16 * 1e-12
    first_ref = reference_after(stop_edge, divided, RELEASE, TRACK_START_ERROR, lock_point)
    last_index = BIAS_CYCLES + ALIGN_CYCLES + TRACK_CHECK_CYCLES + LATENCY + 1
    ref_edges = [first_ref + k * REF_PERIOD for k in range(last_index + 2)]
    # The last result checked is read a nanosecond after the Stop LATENCY cycles behind its edge.
    stop = run_end(ref_edges[last_index - 2])

    saves = ["v(ref)", "v(div_clk)", "i(vdd)", "v(vdd)"]
    debug = "eprvcd " + " ".join(f"dl_{node}" for node in DEBUG_NODES) + " > logic.vcd"
    text = deck(corner, "nectar-vernier tracking run on transistors", drive, ref_edges, stop, saves,
                digital=debug, tdc_image=tdc_image)
    stage_tdc_model(tdc_image, folder)
    spice.run(text, folder, "track", timeout=5400, may_fail=MAY_FAIL if tdc_image else ())

    data = spice.read_wrdata(folder / "waves.dat", ["ref", "div", "idd", "vdd"])
    starts = edges.crossings(data["time"], data["ref"], corner.vdd / 2)
    stops = edges.crossings(data["time"], data["div"], corner.vdd / 2)
    errors = edges.phase_errors(starts, stops, lock_point, wrap=REF_PERIOD)
    by_start = {round(start / REF_PERIOD): error for start, error in errors}
    signals = vcd.read(folder / "logic.vcd")

    def judged_at(index):
        later = [moment for moment in stops if moment >= ref_edges[index]]
        if round(ref_edges[index] / REF_PERIOD) not in by_start or len(later) <= LATENCY:
            raise BenchError(f"tracking run: no Stop {LATENCY} cycles after reference edge {index}")
        return later[LATENCY] + 1e-9

    # The check starts with the first result the loop filter acts on, in ACQ or TRACK.
    check_from = None
    for index in range(BIAS_CYCLES, BIAS_CYCLES + ALIGN_CYCLES + 1):
        state = vcd.word_at(signals, [f"dl_dbg_state{bit}" for bit in range(3, -1, -1)], judged_at(index))
        if state in FILTER_STATES:
            check_from = index
            break
    if check_from is None:
        raise BenchError(f"tracking run: the logic did not reach ACQ within {ALIGN_CYCLES} cycles of BIAS")

    cycles = []
    for index in range(check_from, check_from + TRACK_CHECK_CYCLES):
        moment = judged_at(index)
        cycles.append((index, by_start[round(ref_edges[index] / REF_PERIOD)], moment))
    try:
        tracking_ok, offset, rows = tracking_check(signals, cycles, tres_ps)
    except BenchError as exc:
        raise BenchError(f"tracking run: {exc}") from exc
    first = by_start.get(round(ref_edges[0] / REF_PERIOD))
    if first is None:
        raise BenchError("tracking run: no Stop for the first reference edge")
    return {"tracking_ok": 1 if tracking_ok else 0, "tdc_offset_ps": offset * 1e12,
            "track_start_error_ps": first * 1e12}, rows, {"f_a_hz": f_a, "f_b_hz": f_b, "fine_code": fine_code,
                                                          "f_code_hz": f_code}


def run_two(corner, behavioural_tdc=False, jobs=2):
    """Settling run with behavioural DCO and dividers fitted here, and the ten-cycle tracking run
    on transistors, side by side with two jobs."""
    began = time.time()
    workdir = Path(corner.workdir)
    log = {"form": "two-run", "tdc": "behavioural" if behavioural_tdc else "transistors"}
    rings = measure_ring_sets(corner, workdir, tdc_bench.MAX_JOBS if jobs > 1 else 1)
    log["rings"] = rings
    fit = fit_blocks(corner, workdir, jobs)
    log["fit"] = fit
    tdc_image = None
    if behavioural_tdc:
        tdc_image = build_tdc_model(workdir / "tdc_model", rings["ts_ps"], rings["tres_ps"])
    presets = tracking_presets(corner, workdir, rings, fit, tdc_image, jobs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        settling = pool.submit(settling_run, corner, workdir, rings, fit, not behavioural_tdc)
        tracking = pool.submit(tracking_run, corner, workdir, rings, fit, tdc_image, presets)
        settle_figures, settle_series = settling.result()
        track_figures, track_rows, track_presets = tracking.result()

    figures = {**settle_figures, **track_figures}
    log.update(settle_errors_ps=settle_series, tracking=track_rows, tracking_presets=track_presets,
               source={"lock_error_ps": "settling run (behavioural DCO and dividers fitted at this corner, "
                                        + ("transistor TDC" if not behavioural_tdc else "behavioural TDC") + ")",
                       "lock_mean_error_ps": "settling run",
                       "start_error_ps": "settling run",
                       "tracking_ok": "tracking run (" + ("transistors alone" if not behavioural_tdc
                                                          else "transistors, behavioural TDC") + ")"})
    (workdir / "loop_log.json").write_text(json.dumps(log, indent=1))
    for name, source in log["source"].items():
        print(f"loop_bench: {name} from the {source}", file=sys.stderr)
    figures["cpu_s"] = spice.cpu_seconds()
    figures["wall_s"] = time.time() - began
    return figures


if __name__ == "__main__":
    sys.exit(main())
