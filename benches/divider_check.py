#!/usr/bin/env python3
"""Feedback divider and output buffer on transistors, driven by a tank-like source."""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nvpll import edges, spice  # noqa: E402

CELLS = ("bias", "div2_cml", "cml2cmos", "div16_tspc")
SUPPLIES = ("bias", "div2", "cml2cmos", "div16", "outbuf")
SETTLE = 20e-9
REQUEST = 30e-9
STOP = 60e-9
STEP = 5e-12

BENCH = """
* supplies, one a block, ramped so that every block starts from rest
Vbias vdd_bias 0 pwl(0 0 1n {vdd})
Vdiv2 vdd_div2 0 pwl(0 0 1n {vdd})
Vcml2cmos vdd_cml2cmos 0 pwl(0 0 1n {vdd})
Vdiv16 vdd_div16 0 pwl(0 0 1n {vdd})
Voutbuf vdd_outbuf 0 pwl(0 0 1n {vdd})

* tank-like source with its impedance
Vtp tps 0 sin({vcm} {amplitude} {frequency} 0 0 0)
Vtn tns 0 sin({vcm} {amplitude} {frequency} 0 0 180)
Rtp tps tp 50
Rtn tns tn 50

* bias, powered up from the start
Vpd pds 0 0
Rpd pds pd 1k
Xbias pd ibias_dco ibias_div ibias_buf vdd_bias 0 bias
XMdco {dco_diode} {dco_diode} 0 0 sg13_lv_nmos w=4u l=0.5u
{sense}
* feedback divider
Xdiv2 tp tn d2p d2n {div_bias} vdd_div2 0 div2_cml
Xbuf2g d2p d2n clk2g clk2gb vdd_cml2cmos 0 cml2cmos
Xdiv16 clk2g swallow div_clk vdd_div16 0 div16_tspc
Cclk2g clk2g 0 8f
Cdiv div_clk 0 35f

* output buffer
Xbufout tp tn clk_out clk_outb vdd_outbuf 0 cml2cmos
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* swallow from a logic flip-flop on div_clk, high for exactly one div_clk cycle
Vreq req 0 pwl(0 0 {request} 0 {request_on} {vdd} {request_off} {vdd} {request_end} 0)
Aadc [div_clk req] [div_clk_d req_d] adc_swallow
.model adc_swallow adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
Aflop req_d div_clk_d NULL NULL swallow_d NULL flop_swallow
.model flop_swallow d_dff(clk_delay=300p set_delay=1p reset_delay=1p)
Adac [swallow_d] [swallow_s] dac_swallow
.model dac_swallow dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
Rsw swallow_s swallow 1k

* The divide-by-2 is symmetric and a run has no noise, so a small kick picks its start state.
Ikick 0 d2p pulse(0 50u 3n 10p 10p 200p 1)

.tran {step} {stop} 0 {step} uic
.control
set num_threads=1
option method=trap
run
wrdata divider_check.txt v(div_clk) v(swallow) v(clk_out) v(clk2g) i(vbias) i(vdiv2) i(vcml2cmos) i(vdiv16) i(voutbuf){sense_vectors}
.endc
.end
"""

COLUMNS = ["div_clk", "swallow", "clk_out", "clk2g"] + [f"i_{name}" for name in SUPPLIES]
SENSE_COLUMNS = COLUMNS + ["i_bias_dco", "i_bias_div"]

# With --bias, zero-volt sources in the two bias outputs measure their currents. They are left
# out otherwise, so the loop and model benches that share this deck run it unchanged.
SENSE = """Vsense_dco ibias_dco ibias_dco_diode 0
Vsense_div ibias_div ibias_div_in 0
"""


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast (default: signoff's corner, else tt)")
    parser.add_argument("--frequency", type=float, default=4.0e9, help="tank frequency in Hz")
    parser.add_argument("--vcm", type=float, default=0.6, help="tank common mode in V")
    parser.add_argument("--vpp", type=float, default=0.8, help="tank swing, differential peak-to-peak, in V")
    parser.add_argument("--workdir", help="run folder")
    parser.add_argument("--bias", action="store_true", help="also measure the bias output currents")
    args = parser.parse_args()
    if not 1e9 <= args.frequency <= 6e9:
        parser.error("--frequency must lie between 1 and 6 GHz")
    if not 0.2 <= args.vcm <= 1.1:
        parser.error("--vcm must lie between 0.2 and 1.1 V")
    if not 0.1 <= args.vpp <= 2.0:
        parser.error("--vpp must lie between 0.1 and 2.0 V")
    return args


def deck(corner, args):
    window = 32 / args.frequency
    values = {
        "vdd": f"{corner.vdd:g}", "half": f"{corner.vdd / 2:g}",
        "vcm": f"{args.vcm:g}", "amplitude": f"{args.vpp / 4:g}", "frequency": f"{args.frequency:g}",
        "request": f"{REQUEST:g}", "request_on": f"{REQUEST + 10e-12:g}",
        "request_off": f"{REQUEST + window:g}", "request_end": f"{REQUEST + window + 10e-12:g}",
        "step": f"{STEP:g}", "stop": f"{STOP:g}",
    }
    sense = getattr(args, "bias", False)
    values.update({
        "dco_diode": "ibias_dco_diode" if sense else "ibias_dco",
        "div_bias": "ibias_div_in" if sense else "ibias_div",
        "sense": SENSE if sense else "",
        "sense_vectors": " i(vsense_dco) i(vsense_div)" if sense else "",
    })
    return "* divider_check\n" + corner.header + corner.cells(*CELLS) + BENCH.format(**values)


def mean_over(time, values, start, end):
    """Time average of a sampled waveform between start and end (trapezoids)."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right > left:
            total += 0.5 * (values[index - 1] + values[index]) * (right - left)
    return total / (end - start)


def figures(corner, data):
    half = corner.vdd / 2
    time = data["time"]
    rises = [edge for edge in edges.crossings(time, data["div_clk"], half) if edge > SETTLE]
    requests = edges.crossings(time, data["swallow"], half)
    if len(rises) < 4:
        raise spice.SpiceError(f"div_clk has {len(rises)} rising edges after {SETTLE * 1e9:g} ns")
    if not requests:
        raise spice.SpiceError("swallow never rose; the flip-flop on div_clk saw no edge")

    # The stretched period starts at the last div_clk edge before swallow rose.
    before = [index for index, edge in enumerate(rises) if edge < requests[0]]
    if not before or before[-1] + 1 >= len(rises):
        raise spice.SpiceError("no complete div_clk period around the swallow pulse")
    stretched = before[-1]
    periods = edges.periods(rises)
    normal = [period for index, period in enumerate(periods) if index != stretched]
    result = {
        "div_period_ns": statistics.median(normal) * 1e9,
        "swallow_period_ns": periods[stretched] * 1e9,
        "div_period_spread_ps": (max(normal) - min(normal)) * 1e12,
    }

    # Delay from the 2 GHz clock to div_clk, for the loop model.
    clocks = edges.crossings(time, data["clk2g"], half)
    if not clocks or clocks[0] > rises[0]:
        raise spice.SpiceError("the 2 GHz clock did not run before the first div_clk edge")
    delays = [rise - max(edge for edge in clocks if edge < rise) for rise in rises]
    result["clk_to_div_ps"] = statistics.median(delays) * 1e12

    # Power over whole div_clk periods before the swallow.
    start, end = rises[0], rises[stretched]
    for name in SUPPLIES:
        result[f"p_{name}_mw"] = -corner.vdd * mean_over(time, data[f"i_{name}"], start, end) * 1e3
    if "i_bias_dco" in data:
        for name in ("dco", "div"):
            result[f"ibias_{name}_ua"] = mean_over(time, data[f"i_bias_{name}"], start, end) * 1e6

    # Output buffer duty cycle, whole cycles only.
    out_rises = [edge for edge in edges.crossings(time, data["clk_out"], half) if edge > SETTLE]
    if len(out_rises) < 11:
        raise spice.SpiceError(f"clk_out rose only {len(out_rises)} times after {SETTLE * 1e9:g} ns")
    out_falls = [edge for edge in edges.crossings(time, data["clk_out"], half, rising=False)
                 if edge > out_rises[0]]
    cycles = min(len(out_rises) - 1, len(out_falls))
    if cycles < 10:
        raise spice.SpiceError(f"clk_out shows only {cycles} whole cycles")
    high = sum(out_falls[index] - out_rises[index] for index in range(cycles))
    result["duty_pct"] = 100 * high / (out_rises[cycles] - out_rises[0])
    result["f_out_ghz"] = cycles / (out_rises[cycles] - out_rises[0]) / 1e9
    return result


def main():
    args = parse()
    try:
        corner = spice.Corner(args.corner, workdir=args.workdir or None) if args.corner or args.workdir \
            else spice.Corner()
    except (spice.SpiceError, KeyError) as exc:
        print(f"divider_check: bad corner: {exc}", file=sys.stderr)
        return 2
    try:
        _, _, cpu = spice.run(deck(corner, args), corner.workdir, "divider_check")
        data = spice.read_wrdata(Path(corner.workdir) / "divider_check.txt", SENSE_COLUMNS if args.bias else COLUMNS)
        result = figures(corner, data)
    except (spice.SpiceError, edges.EdgeError, OSError) as exc:
        print(f"divider_check: {exc}", file=sys.stderr)
        return 1
    result["cpu_s"] = cpu
    spice.say(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
