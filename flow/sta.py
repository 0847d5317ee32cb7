#!/usr/bin/env python3
"""Static timing of pll_logic: Yosys map, OpenROAD buffering, OpenSTA at the slow and fast libraries."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SDC = ROOT / "flow" / "pll_logic.sdc"
CELLS = ROOT / "flow" / "sg13g2_cells.sv"
TOP = "pll_logic"

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
MAP_CORNER = "slow"
PERIOD_NS = 6.4

# Registers that end the loop path, by the nets their outputs drive
LOOP_ENDS = ["filter_fine*", "u_filter.step_q*", "u_filter.residue_q*", "filter_counts_q*"]

FIGURE = re.compile(r"^figure (\w+) (\S+)$")
PATH = re.compile(r"^path (\w+) slack (\S+) arrival (\S+) from (\S+) to (\S+)$")


class FlowError(Exception):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {corner: cells / "lib" / name for corner, name in LIBRARIES.items()}
    paths["tech_lef"] = cells / "lef" / "sg13g2_tech.lef"
    paths["cell_lef"] = cells / "lef" / "sg13g2_stdcell.lef"
    for path in paths.values():
        if not path.is_file():
            raise FlowError(f"kit file missing: {path}")
    return paths


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not on PATH")
    return found


def sources():
    files = sorted(RTL.glob("*.sv"))
    packages = [path for path in files if path.name.endswith("_pkg.sv")]
    if not files:
        raise FlowError(f"no sources in {RTL}")
    return packages + [path for path in files if path not in packages]


def run(command, log, workdir):
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=workdir, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with status {result.returncode}, see {log}")


def synthesise(workdir, kit):
    library = kit[MAP_CORNER]
    script = workdir / "synth.ys"
    script.write_text("\n".join([
        f"read_slang -D SYNTHESIS {' '.join(str(path) for path in sources() + [CELLS])} --top {TOP}",
        f"hierarchy -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library} -D {PERIOD_NS * 1000:.0f}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "setundef -zero",
        "splitnets -ports",
        "opt_clean -purge",
        f"tee -o stat.txt stat -liberty {library}",
        "write_verilog -noattr -noexpr mapped.v",
    ]) + "\n")
    run([tool("yosys"), "-q", "-l", "yosys.log", str(script)], workdir / "yosys.log", workdir)
    if not (workdir / "mapped.v").is_file():
        raise FlowError("Yosys wrote no netlist")
    return parse_stat((workdir / "stat.txt").read_text())


def parse_stat(text):
    """Cell and flop counts from a Yosys stat report."""
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if not cells:
        raise FlowError("the Yosys statistics hold no cell count")
    flops = sum(int(count) for count, _ in re.findall(r"^\s*(\d+)\s+\S+\s+(sg13g2_s?df\w+)$", text, re.M))
    if flops == 0:
        raise FlowError("the Yosys statistics hold no flop")
    return {"cells": int(cells.group(1)), "flops": flops}


def buffer(workdir, kit):
    """High-fanout nets buffered and slews repaired with no placement, as the flow's first step does."""
    script = workdir / "buffer.tcl"
    script.write_text("\n".join([
        f"read_lef {kit['tech_lef']}",
        f"read_lef {kit['cell_lef']}",
        f"read_liberty {kit[MAP_CORNER]}",
        "read_verilog mapped.v",
        f"link_design {TOP}",
        f"read_sdc {SDC}",
        "set_wire_rc -layer Metal2",
        "repair_design",
        "write_verilog buffered.v",
    ]) + "\n")
    run([tool("openroad"), "-no_splash", "-exit", str(script)], workdir / "buffer.log", workdir)
    if not (workdir / "buffered.v").is_file():
        raise FlowError("OpenROAD wrote no buffered netlist")


TIMING = """\
read_liberty {library}
read_verilog buffered.v
link_design {top}
read_sdc {sdc}

proc output_net {{pin}} {{
  set cell [get_cells -of_objects $pin]
  set outputs [get_pins -of_objects $cell -filter "direction == output"]
  if {{[llength $outputs] == 0}} {{ return [get_full_name $pin] }}
  return [get_full_name [get_nets -of_objects [lindex $outputs 0]]]
}}

proc data_pins {{patterns}} {{
  set pins {{}}
  foreach pattern $patterns {{
    foreach net [get_nets -quiet $pattern] {{
      foreach driver [get_pins -of_objects $net -filter "direction == output"] {{
        foreach pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "name == D"] {{
          lappend pins $pin
        }}
      }}
    }}
  }}
  return $pins
}}

proc say_path {{name path}} {{
  if {{$path == "" || $path == "NULL"}} {{ return }}
  set start [output_net [get_property $path startpoint]]
  set end [get_full_name [get_property $path endpoint]]
  set end_cell [get_cells -of_objects [get_property $path endpoint]]
  set end_net [output_net [get_pins -of_objects $end_cell -filter "name == D"]]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  puts "path $name slack [get_property $path slack] arrival $arrival from $start to $end_net"
}}

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
say_path setup [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
say_path hold [lindex [find_timing_paths -path_delay min -sort_by_slack] 0]
set loop_ends [data_pins {{{loop_ends}}}]
puts "figure loop_endpoints [llength $loop_ends]"
if {{[llength $loop_ends] > 0}} {{
  set loop [lindex [find_timing_paths -to $loop_ends -path_delay max -sort_by_slack] 0]
  puts "figure loop_slack_ns [get_property $loop slack]"
  say_path loop $loop
  report_checks -to $loop_ends -path_delay max -fields {{net fanout}} -digits 3 > loop_{corner}.rpt
}}
report_checks -path_delay max -fields {{net fanout}} -digits 3 > setup_{corner}.rpt
report_checks -path_delay min -fields {{net fanout}} -digits 3 > hold_{corner}.rpt
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -format end -digits 3 > setup_ends_{corner}.rpt
"""


def time_corner(workdir, kit, corner):
    script = workdir / f"sta_{corner}.tcl"
    script.write_text(TIMING.format(library=kit[corner], top=TOP, sdc=SDC, corner=corner,
                                    loop_ends=" ".join(LOOP_ENDS)))
    log = workdir / f"sta_{corner}.log"
    run([tool("sta"), "-no_splash", "-exit", str(script)], log, workdir)
    return parse_timing(log.read_text())


def parse_timing(text):
    """Figures and paths from the timing script's output; every figure it must print is required."""
    figures, paths = {}, {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise FlowError(f"figure line cannot be parsed: {line!r}") from None
            continue
        found = PATH.match(line)
        if found:
            try:
                slack, arrival = float(found.group(2)), float(found.group(3))
            except ValueError:
                raise FlowError(f"path line cannot be parsed: {line!r}") from None
            paths[found.group(1)] = {"slack": slack, "arrival": arrival,
                                     "from": found.group(4), "to": found.group(5)}
        elif line.startswith(("figure ", "path ")):
            raise FlowError(f"line cannot be parsed: {line!r}")
        elif line.startswith("Error"):
            raise FlowError(f"OpenSTA: {line}")
    for name in ("setup_slack_ns", "hold_slack_ns", "loop_endpoints"):
        if name not in figures:
            raise FlowError(f"the timing report gives no {name}")
    if figures["loop_endpoints"] == 0:
        raise FlowError("no loop-path register found in the netlist (names changed?)")
    for name in ("setup", "hold", "loop"):
        if name not in paths:
            raise FlowError(f"the timing report gives no worst {name} path")
    if "loop_slack_ns" not in figures:
        raise FlowError("the timing report gives no loop_slack_ns")
    return figures, paths


def worst_corner(results, figure, worst=min):
    """The corner and value of the worst figure over corners."""
    if not results:
        raise FlowError("no corner was timed")
    corner = worst(results, key=lambda name: results[name][0][figure])
    return corner, results[corner][0][figure]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sta"), help="run folder")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        kit = kit_paths()
        counts = synthesise(workdir, kit)
        print(f"mapped onto the {MAP_CORNER} library: {counts['cells']} cells, {counts['flops']} flops")
        buffer(workdir, kit)
        results = {corner: time_corner(workdir, kit, corner) for corner in LIBRARIES}
    except (FlowError, OSError) as exc:
        print(f"sta: {exc}", file=sys.stderr)
        return 1

    for corner, (figures, paths) in results.items():
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack "
              f"{figures['hold_slack_ns']:.3f} ns, loop path slack {figures['loop_slack_ns']:.3f} ns "
              f"at {PERIOD_NS} ns with a 5 % derate (Yosys map, no placement)")
        for name in ("setup", "hold", "loop"):
            path = paths[name]
            print(f"  worst {name} path: {path['from']} to {path['to']}, arrival {path['arrival']:.3f} ns, "
                  f"slack {path['slack']:.3f} ns")
        print(f"  reports: {workdir}/setup_{corner}.rpt, hold_{corner}.rpt, loop_{corner}.rpt")
    figures = {"flops": counts["flops"], "cells": counts["cells"]}
    for figure in ("setup_slack_ns", "hold_slack_ns", "loop_slack_ns"):
        corner, value = worst_corner(results, figure)
        figures[figure] = value
        print(f"worst {figure} at {corner}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0 if all(figures[name] >= 0 for name in ("setup_slack_ns", "hold_slack_ns")) else 1


if __name__ == "__main__":
    sys.exit(main())
