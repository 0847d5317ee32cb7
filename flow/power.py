#!/usr/bin/env python3
"""Power of pll_logic in TRACK: Yosys map at the typical library, activity from the logic bench's locked cycles, OpenSTA."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import logic_bench  # noqa: E402
import sta  # noqa: E402

LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"
CASE = "track_activity"
VCD_SCOPE = "tb_logic/model/dut"
CLOCK_NS = 8.0

GROUP = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ANNOTATED = re.compile(r"^(vcd|unannotated|constant|input|clock|propagated)\b.*?(\d+)\s*$", re.I)
FIGURE = re.compile(r"^figure (\w+) (\S+)$")


class PowerError(Exception):
    pass


def activity(workdir):
    """Run the locked TRACK case with a VCD dump; the case must pass."""
    sources = [Path(path) for path in logic_bench.rtl_sources()] + [logic_bench.MODEL, logic_bench.TESTBENCH]
    image = logic_bench.compile_image(workdir, "tb_logic", sources, "tb_logic_cold", [("WarmStart", 0)])
    fit = workdir / logic_bench.NOMINAL_FIT.name
    fit.write_text(logic_bench.read_fit(logic_bench.NOMINAL_FIT))
    vcd = workdir / "track.vcd"
    returncode, text = logic_bench.simulate(workdir, image, CASE, [f"+case={CASE}", f"+model_fit={fit.name}",
                                                                   f"+vcd={vcd.name}"])
    if returncode != 0:
        raise PowerError(f"the activity run exited {returncode}; see {workdir / (CASE + '.log')}")
    # Icarus announces the dump file, a line the case reader does not know
    text = "\n".join(line for line in text.splitlines() if not line.startswith("VCD info: dumpfile "))
    checks, failed, errors = logic_bench.parse_case(text, CASE)
    if failed or errors:
        raise PowerError(f"the activity run failed {failed} of {checks} checks with {errors} assertion errors, "
                         f"so its cycles are not locked TRACK; see {workdir / (CASE + '.log')}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the activity run wrote no VCD")
    return vcd


VAR = re.compile(r"^\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s*\$end$")


def vcd_activity(text, scope, period_ns):
    """Per-bit toggles of every variable below scope, as (net name, transitions a clock period, duty).
    The net name is the variable's path below scope joined with dots, which is how the flat netlist
    names a register (u_filter.step_q[3])."""
    path = [name for name in scope.split("/") if name]
    stack, bits, header, unit_ns = [], {}, True, None
    time, first, values, high, toggles, since = 0, None, {}, {}, {}, {}
    lines = iter(text.splitlines())
    for line in lines:
        stripped = line.strip()
        if header:
            if stripped.startswith("$timescale"):
                scale = stripped[len("$timescale"):].replace("$end", "").strip() or next(lines).strip()
                found = re.match(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)$", scale)
                if not found:
                    raise PowerError(f"VCD time scale cannot be parsed: {scale!r}")
                unit_ns = int(found.group(1)) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3,
                                                  "fs": 1e-6}[found.group(2)]
            elif stripped.startswith("$scope"):
                stack.append(stripped.split()[2])
            elif stripped.startswith("$upscope"):
                if not stack:
                    raise PowerError("VCD closes a scope it never opened")
                stack.pop()
            elif stripped.startswith("$var"):
                found = VAR.match(stripped)
                if not found:
                    raise PowerError(f"VCD variable line cannot be parsed: {line!r}")
                kind, width, code, name = found.group(1), int(found.group(2)), found.group(3), found.group(4)
                if kind not in ("wire", "reg", "logic") or stack[:len(path)] != path:
                    continue
                net = ".".join(stack[len(path):] + [name])
                if width == 1 and found.group(5) is None:
                    names = [net]
                else:
                    top = int(found.group(5)) if found.group(5) is not None else width - 1
                    low = int(found.group(6)) if found.group(6) is not None else top
                    step = -1 if top >= low else 1
                    names = [f"{net}[{index}]" for index in range(top, low + step, step)]
                    if len(names) != width:
                        raise PowerError(f"VCD variable {net} is {width} bits wide but its range holds {len(names)}")
                bits.setdefault(code, []).append(names)
            elif stripped.startswith("$enddefinitions"):
                header = False
                if unit_ns is None:
                    raise PowerError("the VCD has no time scale")
            continue
        if not stripped or stripped.startswith("$"):
            continue
        if stripped[0] == "#":
            time = int(stripped[1:])
            if first is None:
                first = time
            continue
        if stripped[0] in "bB":
            value, code = stripped[1:].split()
        elif stripped[0] in "01xXzZ":
            value, code = stripped[0], stripped[1:]
        else:
            continue
        if code not in bits:
            continue
        width = len(bits[code][0])
        value = value.lower().replace("x", "0").replace("z", "0").rjust(width, "0")[-width:]
        old = values.get(code)
        for index in range(width):
            bit = value[index]
            key = (code, index)
            if old is None:
                since[key] = time
            elif old[index] != bit:
                toggles[key] = toggles.get(key, 0) + 1
                if old[index] == "1":
                    high[key] = high.get(key, 0) + time - since[key]
                since[key] = time
        values[code] = value
    if header:
        raise PowerError("the VCD has no end of definitions")
    if first is None or time <= first:
        raise PowerError("the VCD spans no time")
    span_ns = (time - first) * unit_ns
    cycles = span_ns / period_ns
    found = []
    for code, groups in bits.items():
        value = values.get(code)
        if value is None:
            continue
        for index in range(len(groups[0])):
            key = (code, index)
            on = high.get(key, 0) + (time - since[key] if value[index] == "1" else 0)
            for names in groups:
                found.append((names[index], toggles.get(key, 0) / cycles, on / (time - first)))
    return found, span_ns


def synthesise(workdir, library):
    """Flat map; the register nets keep their RTL names with the instance path in front."""
    files = sta.sources() + [sta.CELLS]
    script = workdir / "synth.ys"
    script.write_text("\n".join([
        f"read_slang -D SYNTHESIS {' '.join(str(path) for path in files)} --top {sta.TOP}",
        f"hierarchy -top {sta.TOP}",
        f"synth -top {sta.TOP} -flatten",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library} -D {CLOCK_NS * 1000:.0f}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "setundef -zero",
        "opt_clean -purge",
        f"tee -o stat.txt stat -liberty {library}",
        "write_verilog -noattr -noexpr mapped.v",
    ]) + "\n")
    sta.run([sta.tool("yosys"), "-q", "-l", "yosys.log", str(script)], workdir / "yosys.log", workdir)
    if not (workdir / "mapped.v").is_file():
        raise PowerError("Yosys wrote no netlist")


POWER = """\
read_liberty {library}
read_verilog mapped.v
link_design {top}
# Only div_clk runs as a clock here. sclk is idle in TRACK and done toggles once a
# cycle, and both take their activity from the VCD like any other input.
create_clock -name div_clk -period {period} [get_ports div_clk]

# Activity of the logic bench's TRACK cycles, set on the pin that drives each RTL net
# The gate's clock arc is disabled so that a gated clock takes the activity of its
# own net, which the VCD gives, instead of the full rate of div_clk.
set_disable_timing -from CLK -to GCLK [get_cells -quiet -filter "ref_name == sg13g2_slgcp_1"]
set annotated 0
set missing 0
proc annotate {{name rate duty}} {{
  global annotated missing
  set net [get_nets -quiet $name]
  if {{$net == ""}} {{
    set port [get_ports -quiet $name]
    if {{$port != "" && [get_property $port direction] == "input" && $name != "div_clk"}} {{
      set_power_activity -input_ports $port -activity $rate -duty $duty
      incr annotated
    }} else {{ incr missing }}
    return
  }}
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {{
    set_power_activity -pins $pin -activity $rate -duty $duty
    incr annotated
    return
  }}
  incr missing
}}
source activity.tcl
puts "figure annotated_pins $annotated"
puts "figure unmatched_nets $missing"
report_activity_annotation
report_power -digits 6
set flops 0
set gated 0
foreach cell [get_cells -filter "ref_name =~ sg13g2_*df*"] {{
  incr flops
}}
foreach cell [get_cells -filter "ref_name == sg13g2_slgcp_1"] {{
  set out [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
  foreach pin [get_pins -of_objects $out] {{
    if {{[get_property [get_cells -of_objects $pin] ref_name] != "sg13g2_slgcp_1"
        && [get_property $pin direction] == "input"}} {{ incr gated }}
  }}
}}
puts "figure flops $flops"
puts "figure gated_clock_pins $gated"
"""


def estimate(workdir, library):
    script = workdir / "power.tcl"
    script.write_text(POWER.format(library=library, top=sta.TOP, period=CLOCK_NS))
    log = workdir / "power.log"
    sta.run([sta.tool("sta"), "-no_splash", "-exit", str(script)], log, workdir)
    return parse_power(log.read_text())


def parse_power(text):
    """Power groups in mW, the flop counts and the annotation counts of the power report."""
    groups, figures, annotation = {}, {}, {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise PowerError(f"OpenSTA: {line}")
        found = GROUP.match(line)
        if found:
            try:
                groups[found.group(1).lower()] = 1e3 * float(found.group(5))
            except ValueError:
                raise PowerError(f"power line cannot be parsed: {line!r}") from None
            continue
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = int(found.group(2))
            except ValueError:
                raise PowerError(f"figure line cannot be parsed: {line!r}") from None
            continue
        found = ANNOTATED.match(line.strip())
        if found:
            annotation[found.group(1).lower()] = int(found.group(2))
    if "total" not in groups:
        raise PowerError("the power report gives no total")
    for name in ("flops", "gated_clock_pins", "annotated_pins", "unmatched_nets"):
        if name not in figures:
            raise PowerError(f"the power report gives no {name}")
    if figures["annotated_pins"] == 0:
        raise PowerError("no pin took its activity from the VCD")
    return groups, figures, annotation


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "power"), help="run folder")
    parser.add_argument("--rtl", help="by hand only: take the logic from this folder instead of rtl/, "
                                      "for a comparison with another version")
    args = parser.parse_args(argv)
    if args.rtl:
        sta.RTL = Path(args.rtl).resolve()
        logic_bench.rtl_sources = sta.sources
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        library = sta.kit_paths()["slow"].parent / LIBRARY
        if not library.is_file():
            raise PowerError(f"kit file missing: {library}")
        vcd = activity(workdir)
        nets, span_ns = vcd_activity(vcd.read_text(), VCD_SCOPE, CLOCK_NS)
        (workdir / "activity.tcl").write_text(
            "".join(f"annotate {{{name}}} {rate:.6g} {duty:.6g}\n" for name, rate, duty in nets))
        synthesise(workdir, library)
        groups, figures, annotation = estimate(workdir, library)
    except (PowerError, sta.FlowError, logic_bench.BenchError, OSError) as exc:
        print(f"power: {exc}", file=sys.stderr)
        return 1
    shown = ", ".join(f"{name} {value:.3f} mW" for name, value in groups.items() if name != "total")
    print(f"TRACK at {1e3 / CLOCK_NS:.0f} MHz, typical library, activity of {CASE} from the logic bench "
          f"(Yosys map, no clock tree, no wires): {shown}")
    print(f"{figures['annotated_pins']} driver pins took their activity from the VCD, "
          f"{figures['unmatched_nets']} VCD nets have no driver in the netlist (kept or renamed by synthesis); "
          "report_activity_annotation: " + ", ".join(f"{name} {count}" for name, count in annotation.items()))
    print(f"flops = {figures['flops']}")
    print(f"gated_clock_pins = {figures['gated_clock_pins']}")
    print(f"power_mw = {groups['total']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
