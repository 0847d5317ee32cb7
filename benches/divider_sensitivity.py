#!/usr/bin/env python3
"""Sensitivity of the CML divide-by-2: least differential input that divides, 3 to 5 GHz."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nvpll import edges, spice  # noqa: E402

CELLS = ("bias", "div2_cml", "cml2cmos")
FREQUENCIES_GHZ = (3.0, 3.5, 4.0, 4.5, 5.0)
VPP_LOW = 0.1
VPP_HIGH = 1.6
BISECTIONS = 5          # geometric, 9 % apart at the end
VCM = 0.78              # the tank's common mode at tt

# The divider free-runs while its bias node charges the clock coupling capacitors, about 15 ns
# at the slow corner, so only the last 10 ns are judged.
STOP = 30e-9
JUDGE_FROM = 20e-9
STEP = 5e-12
PERIOD_TOLERANCE = 0.02
LEAST_PERIODS = 8

# The swing the DCO must give, as a multiple of the divider's least input
MARGIN = 2.0

BENCH = """
* supplies, ramped so that every block starts from rest
Vdd vdd 0 pwl(0 0 1n {vdd})

* tank-like source with its impedance
Vtp tps 0 sin({vcm} {amplitude} {frequency} 0 0 0)
Vtn tns 0 sin({vcm} {amplitude} {frequency} 0 0 180)
Rtp tps tp 50
Rtn tns tn 50

* bias
Xbias 0 ibias_dco ibias_div ibias_buf vdd 0 bias
XMdco ibias_dco ibias_dco 0 0 sg13_lv_nmos w=4u l=0.5u

* divide-by-2 and its cml2cmos
* The divide-by-16 is left out for CPU time. Devices with its total clock gate width
* (11 um NMOS, 10.5 um PMOS) stand in for its clock input.
Xdiv2 tp tn d2p d2n ibias_div vdd 0 div2_cml
Xbuf2g d2p d2n clk2g clk2gb vdd 0 cml2cmos
XLn 0 clk2g 0 0 sg13_lv_nmos w=11u l=0.13u
XLp vdd clk2g vdd vdd sg13_lv_pmos w=10.5u l=0.13u
Cclk2g clk2g 0 8f

* The divide-by-2 is symmetric and a run has no noise, so a small kick picks its start state.
Ikick 0 d2p pulse(0 50u 3n 10p 10p 200p 1)

.tran {step} {stop} 0 {step} uic
.control
option method=trap
run
wrdata divider.txt v(d2p) v(d2n) v(clk2g)
.endc
.end
"""


def deck(corner, frequency, vpp):
    values = {"vdd": f"{corner.vdd:g}", "vcm": f"{VCM:g}", "amplitude": f"{vpp / 4:g}",
              "frequency": f"{frequency:g}", "step": f"{STEP:g}", "stop": f"{STOP:g}"}
    return (f"* divide-by-2 at {frequency / 1e9:g} GHz, {vpp:.4f} V differential\n" + corner.header
            + corner.cells(*CELLS) + BENCH.format(**values))


def divided(time, d2p, d2n, clk2g, frequency, vdd):
    """True when the divider output and the CMOS clock after it both run at exactly half the
    input frequency from JUDGE_FROM on, every period within PERIOD_TOLERANCE."""
    want = 2 / frequency
    differential = [p - n for p, n in zip(d2p, d2n)]
    for name, values, level in (("divider output", differential, 0.0), ("2 GHz clock", clk2g, vdd / 2)):
        rises = [moment for moment in edges.crossings(time, values, level) if moment >= JUDGE_FROM]
        if len(rises) < LEAST_PERIODS + 1:
            return False, f"{name} gave {len(rises)} edges"
        worst = max(abs(period - want) for period in edges.periods(rises))
        if worst > PERIOD_TOLERANCE * want:
            return False, f"{name} period off by {worst * 1e12:.1f} ps"
    return True, "divides"


def try_point(corner, frequency, vpp, folder):
    spice.run(deck(corner, frequency, vpp), folder, "divider")
    data = spice.read_wrdata(Path(folder) / "divider.txt", ["d2p", "d2n", "clk2g"])
    return divided(data["time"], data["d2p"], data["d2n"], data["clk2g"], frequency, corner.vdd)


def least_input(corner, frequency, workdir):
    """Least differential peak-to-peak input that divides, by geometric bisection."""
    folder = Path(workdir) / f"f{frequency / 1e9:.2f}"
    works, why = try_point(corner, frequency, VPP_HIGH, folder / "top")
    if not works:
        raise spice.SpiceError(f"{frequency / 1e9:g} GHz: no division even at {VPP_HIGH} V ({why})")
    low, high = VPP_LOW, VPP_HIGH
    for step in range(BISECTIONS):
        middle = (low * high) ** 0.5
        works, _ = try_point(corner, frequency, middle, folder / f"step{step}")
        if works:
            high = middle
        else:
            low = middle
    return high, low


def read_curve(path):
    """The (frequency in GHz, least input in V) rows of a sensitivity table."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no sensitivity table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        curve = sorted((float(row["f_in_ghz"]), float(row["vpp_min_v"])) for row in rows)
    except (KeyError, TypeError, ValueError) as exc:
        raise spice.SpiceError(f"{path}: not a sensitivity table ({exc})") from exc
    if len(curve) < 2:
        raise spice.SpiceError(f"{path}: {len(curve)} rows, a curve needs two")
    return curve


def interpolate(curve, frequency_ghz):
    for (f_low, v_low), (f_high, v_high) in zip(curve, curve[1:]):
        if f_low <= frequency_ghz <= f_high:
            return v_low + (v_high - v_low) * (frequency_ghz - f_low) / (f_high - f_low)
    raise spice.SpiceError(f"{frequency_ghz:.3f} GHz lies outside the sensitivity curve")


def swing_ratio(curve, dco_table):
    """Smallest ratio of the DCO's swing to the divider's least input, over the bands that
    meet 3.90 to 4.10 GHz and both ends of their fine range; returns (ratio, band, fine)."""
    path = Path(dco_table)
    if not path.is_file():
        raise spice.SpiceError(f"no DCO table {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("meets_window") == "1"]
    if not rows:
        raise spice.SpiceError(f"{path}: no band meets 3.90-4.10 GHz")
    worst = None
    for row in rows:
        for fine, f_key, v_key in ((0, "f_fine0_ghz", "swing_diff_pp_v"),
                                   (255, "f_fine255_ghz", "swing_fine255_v")):
            try:
                frequency, swing = float(row[f_key]), float(row[v_key])
            except (KeyError, TypeError, ValueError) as exc:
                raise spice.SpiceError(f"{path}: band {row.get('band')} lacks {f_key} or {v_key}") from exc
            ratio = swing / interpolate(curve, frequency)
            if worst is None or ratio < worst[0]:
                worst = (ratio, int(row["band"]), fine)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="tt, slow or fast")
    parser.add_argument("--workdir", help="run folder")
    parser.add_argument("--dco-table", help="dco_bands.csv of the DCO bench at the same corner")
    args = parser.parse_args()

    try:
        corner = spice.Corner(args.corner, workdir=args.workdir)
        table = Path(corner.workdir) / "sensitivity.csv"
        rows = []
        for frequency_ghz in FREQUENCIES_GHZ:
            least, fails = least_input(corner, frequency_ghz * 1e9, corner.workdir)
            rows.append((frequency_ghz, least, fails))
            print(f"divider_sensitivity: {corner.name} {frequency_ghz:g} GHz divides at {least:.3f} V, "
                  f"not at {fails:.3f} V", file=sys.stderr)
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["f_in_ghz", "vpp_min_v", "vpp_fails_v"])
            for frequency_ghz, least, fails in rows:
                writer.writerow([f"{frequency_ghz:g}", f"{least:.4f}", f"{fails:.4f}"])
        figures = {"vpp_min_worst_v": max(least for _, least, _ in rows)}
        if args.dco_table:
            ratio, band, fine = swing_ratio(read_curve(table), args.dco_table)
            figures["swing_ratio_min"] = ratio
            print(f"divider_sensitivity: least DCO swing over the divider's least input {ratio:.2f} "
                  f"(band {band}, fine {fine}), against {MARGIN:g}", file=sys.stderr)
    except (spice.SpiceError, edges.EdgeError, OSError) as exc:
        print(f"divider_sensitivity: {exc}", file=sys.stderr)
        return 1
    figures["cpu_s"] = spice.cpu_seconds()
    spice.say(figures)
    if "swing_ratio_min" in figures and figures["swing_ratio_min"] < MARGIN:
        print(f"divider_sensitivity: the DCO swing is less than {MARGIN:g} times the divider's least input",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
