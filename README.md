# nectar-vernier

nectar-vernier is a 4.0 GHz all-digital LC PLL for the forwarded clock of an 8 Gb/s die-to-die lane, on
IHP SG13G2 with 1.2 V CMOS devices only. An LC DCO with a 6-bit band bank and a 127-unit fine bank runs at
the output frequency. A CML divide-by-2 and a TSPC divide-by-16 (N = 32) give the 125 MHz divided clock,
which is both the TDC's Stop and the logic clock. A cyclic Vernier TDC measures the time from each
reference edge to the next divided-clock edge with two matched tristate rings, and the SystemVerilog logic
decodes it, subtracts the lock offset, filters it with a PI filter and writes the fine bank. Calibration
measures each ring buffer's incremental period by counting ring cycles and picks the slow and fast sets
whose difference is nearest 7.5 ps.

```
 ref 125 MHz --> Start +--------------+ coarse, fine, edge, +---------------+ fine[6:0]  +--------------+ 4.0 GHz
                       | cyclic       | sat, done           | logic (SV)    |----------->| LC DCO       |--+--> cml2cmos --> clk_out
                +----->| Vernier TDC  |-------------------->| sequencer, PI | band[5:0]  | band + fine  |  |
                | Stop +--------------+<--------------------| calibration,  |----------->| banks, coil  |  |
                |                       ring enables, mode  | lock, regs    |            +--------------+  |
                |                                           +---+-------^---+                              |
                |   div_clk 125 MHz                    swallow  |       | clk                              |
                +-------------+---------------------------------+-------+                                  |
                              +---- TSPC /16 <--------------------------+<-- cml2cmos <-- CML /2 <---------+
                                                         bias --> DCO tail, CML /2
```

## Status

This is the first cut. Every block is a hand-written transistor subcircuit on the kit's sg13_lv devices,
cap_cmim and rppd, and the logic is real SystemVerilog co-simulated with ngspice through `d_cosim` and
Verilator. The loop has been closed at the typical corner on behavioural blocks and with the DCO,
dividers, output buffer and bias on transistors. The transistor TDC does not convert correctly yet, so the
closed loop on transistors alone, the model, the noise estimate, the logic bench, the flow and the TDC
layout are still open. Every open item is listed in `signoff/pending`, which CI prints.

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an extracted
layout. No layout is drawn yet, so no figure comes from an extracted layout.

RESULTS_TABLE

## Getting started

The project runs on a Debian machine with ngspice 45, Verilator 5, Icarus 13, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT`, and the `signoff` command on `PATH`. Two commands do the set-up and the work:

```
make setup loop      # installs the Python packages, runs the typical-corner closed loop, prints the lock
make setup check     # installs, runs the tests, then signoff on every configuration in signoff/
```

`make check` is the test command that CI runs (`.ci/run`). It runs the measurement tests (pytest), the RTL
testbenches (Icarus) and then `signoff run` on every configuration in `signoff/`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows in
`signoff/pll.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, with its reason. While designing, one bench
at one corner runs with `signoff sim signoff/pll.toml BENCH --corner tt`.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels above them (`tdc_core`, `tdc`, `dco`, `pll_analog`) |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `cosim/` | the Verilator wrapper and bridge generator for `d_cosim` |
| `benches/` | the DCO, TDC and closed-loop benches, block checks, plots |
| `nvpll/` | the measurement code the benches share (edges, phase error, power, lock criterion, ngspice runs) |
| `tests/` | known-answer tests of the measurements, RTL testbenches, test cases |
| `signoff/` | the sign-off configuration, the specification's rows and the pending list |
| `doc/` | design notes, block descriptions, the design review table, plots |
