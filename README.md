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

This is the second round of repairs to the first cut. Every block is a hand-written transistor subcircuit on
the kit's sg13_lv devices, cap_cmim and rppd, and the logic is real SystemVerilog co-simulated with ngspice
through `d_cosim` and Verilator. No layout is drawn yet.

The DCO meets its range and overlap rows at all three corners. The TDC calibrates itself on the transistor
rings with the logic's own calibration at tt, slow and fast. Its control now has a Start-seen flop, so a Stop
soon after Start is accepted at every corner, a time-out from a counter clocked by the slow ring, so every
Start gives exactly one reading, and a done delay built from the counters' own stages. At tt and fast every
one of the bench's one-reading cases passes (a Stop every 500 ps over a reference period, a Stop after a
swallow, no Stop, Stops with no Start). At slow the conversion still ends too late and every other Start is
lost. The tdc bench prints a table of the control's races with the margin of each. The catch that closes the
fine gate and the counters' speed are still short of the quarter margin, and the fast corner misreads its
high point.

The model, fitted at each corner by the `model` bench, now gives figures at slow too. Relock, bandwidth and
phase margin are met at all three corners, and lock time is met at tt and fast but not at slow. The logic's
integral step now lags the proportional one by a cycle and its slowly changing registers sit behind clock
gates, which brings the estimated logic power in TRACK to about 2.1 mW. Its loop path does not yet close at
the slow library. The closed loop on transistors locks at tt, and its two-run form locks at slow and fast.
The noise estimate, the stock flow, the 8-bit fine bank, the faults and the TDC layout are still open. Every
open item is listed in `signoff/pending`, which CI prints.

![Lock transient at tt](doc/img/lock_tt.png)

![DCO tuning at tt](doc/img/dco_tuning.png)

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an extracted
layout. No layout is drawn yet, so no figure comes from an extracted layout.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| lowest frequency the banks reach | 3.523 / 3.361 / 3.638 GHz | at most 3.90 GHz | tt / slow / fast | schematic | bench `dco` (`make dco CORNER=...`) |
| highest frequency the banks reach | 4.453 / 4.376 / 4.510 GHz | at least 4.10 GHz | tt / slow / fast | schematic | bench `dco` |
| smallest overlap of adjacent bands | 27.2 / 22.5 / 33.0 MHz | at least 1 MHz | tt / slow / fast | schematic | bench `dco` |
| highest frequency of any code | 4.453 / 4.376 / 4.510 GHz | at most 5.0 GHz | tt / slow / fast | schematic | bench `dco` |
| largest voltage between two terminals of a DCO device | 1.649 / 1.550 / 1.726 V | kit: 1.65 V | tt / slow / fast | schematic | bench `dco` (`device_v_max`) |
| divide-by-2 least input at 4 GHz, and DCO swing over that curve | 0.336 / 0.400 / 0.336 V, at least 5.07 / 3.27 / 5.77 times | swing at least 2 times | tt / slow / fast | schematic | `make divider-sensitivity` |
| TDC calibration, words and step in the chosen window | 0x5ce7 / 0x5cff, Ts 239.3 ps, 7.74 ps | | tt | schematic | bench `tdc` (`make tdc`) |
| TDC fine step, Start-Stop sweep with the calibrated words | 8.34 ps | 5 to 10 ps | tt | schematic | bench `tdc` |
| TDC conversion, saturated window | 4.78 ns, 0.96 ns of it after the twelfth fine clock edge | at most 6 ns | tt | schematic | bench `tdc` |
| TDC decoded interval less applied, at the lock point | -3.29 ps raw, -0.04 ps after the -3.25 ps trim | offset row: +-10 ps after the trim | tt | schematic | bench `tdc` |
| TDC at slow and fast | slow stops in a calibration window; fast calibrates (0x18c4 / 0x18cc, 6.29 ps) and its sweep stops on the high point | | slow / fast | schematic | bench `tdc` in CI |
| TDC fine step in the mismatch samples | 8.60, 7.01, 6.97 and 6.95 ps in samples 1, 6, 7 and 8; samples 2, 3, 4 and 5 fail | 5 to 10 ps in every sample | tt, 8 samples | schematic | bench `tdc` in CI |
| model: lock from band search, worst of 8 start phases | 2.548 us, 2.582 us | at most 3 us | tt, fast | model | bench `model` (`make model`) |
| model: relock after a 2 us loss, worst of 8 return phases | 376 ns, 384 ns | at most 800 ns | tt, fast | model | bench `model` |
| model: bandwidth and phase margin at the calibrated TDC gain | 3.35 MHz, 61.6 deg at tt; 2.89 MHz, 61.6 deg at fast | 2.1 to 3.9 MHz, at least 50 deg | tt, fast | model | bench `model` |
| model: reference spur | -33.7 dBc, -31.1 dBc | stretch: at most -45 dBc | tt, fast | model | bench `model` |
| model at slow | no figures: the block fits stop on the transistor TDC | | slow | model | bench `model` |
| logic bench: failed checks, cases, unknown outputs after reset | 0, 19, 0 | 0, at least 6, 0 | | model and RTL | bench `logic` (`make logic`) |
| divided clock period, and with a swallow | 8.000 ns, 8.500 ns | 8.0, 8.5 ns | tt / slow / fast | schematic | `make divider CORNER=...` |
| output buffer duty cycle, 4 GHz into 100 fF | 50.2 / 51.1 / 50.3 % | 45 to 55 % | tt / slow / fast | schematic | `make divider` |
| DCO core and its bias branch | 2.3 to 2.4 mW | | tt | schematic | bench `dco` |
| divide-by-2, 2 GHz buffer, divide-by-16, bias, output buffer | 4.13, 2.62, 0.35, 0.26, 4.55 mW | | tt | schematic | `make divider` |
| closed loop on behavioural blocks, error over the last 16 cycles | 13.0 ps | at most 20 ps | tt | behavioural DCO, dividers and TDC (not the fitted model) | `make loop-beh` |
| closed loop, largest error over the 16 held cycles | 9.07 ps on the previous cut; no figure on this tree (hung at 180.7 ns) | at most 20 ps | tt | schematic | bench `loop` (`make loop`), 3941 CPU s in the previous cut's CI run |
| closed loop, error at the first reference edge, previous cut | 69.6 ps | at least 40 ps | tt | schematic | bench `loop` |
| closed loop, counts and corrections after the step, previous cut | `tracking_ok` = 1 | 1 | tt | schematic | bench `loop` |
| supply power of the analog blocks, in the held cycles, previous cut | 16.2 mW | at most 42 mW | tt | schematic | bench `loop` |
| closed loop with a behavioural TDC, largest error over the held cycles | 17.3 ps | (at most 20 ps on transistors) | tt | schematic, behavioural TDC | `benches/loop_bench.py --tdc behavioural` with 10 settling cycles |
| RTL testbenches | 1870 checks, 0 failed, five listed misses in `tb_cal` | | | RTL | `make test-rtl` |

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
| `model/` | the real-number model of DCO, dividers and TDC around the logic |
| `cosim/` | the Verilator wrapper and bridge generator for `d_cosim` |
| `flow/` | static timing of the logic at the kit's slow and fast libraries (`make sta`) and its power in TRACK (`make power`), on a Yosys map with no placement |
| `benches/` | the DCO, TDC and closed-loop benches, block checks, plots |
| `nvpll/` | the measurement code the benches share (edges, phase error, power, lock criterion, ngspice runs) |
| `tests/` | known-answer tests of the measurements, RTL testbenches, the logic bench's testbench, test cases |
| `signoff/` | the sign-off configuration, the specification's rows and the pending list |
| `doc/` | design notes, block descriptions, the design review table, plots |
