# nectar-vernier

nectar-vernier is a 4.0 GHz all-digital LC PLL for the forwarded clock of an 8 Gb/s die-to-die lane, on
IHP SG13G2 with 1.2 V CMOS devices only. An LC DCO with a 6-bit band bank and a 255-unit fine bank runs at
the output frequency. A CML divide-by-2 and a TSPC divide-by-16 (N = 32) give the 125 MHz divided clock,
which is both the TDC's Stop and the logic clock. A cyclic Vernier TDC measures the time from each
reference edge to the next divided-clock edge with two matched tristate rings, and the SystemVerilog logic
decodes it, subtracts the lock offset, filters it with a PI filter and writes the fine bank through a
first-order sigma-delta. Calibration
measures each ring buffer's incremental period by counting ring cycles and picks the slow and fast sets
whose difference is nearest 7.5 ps.

```
 ref 125 MHz --> Start +--------------+ coarse, fine, edge, +---------------+ fine[7:0]  +--------------+ 4.0 GHz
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

This is the third round of repairs to the first cut. Every block is a hand-written transistor subcircuit on
the kit's sg13_lv devices, cap_cmim and rppd, and the logic is real SystemVerilog co-simulated with ngspice
through `d_cosim` and Verilator. The TDC core (both rings and the edge detector) is drawn in Magic from the
kit's device generators, with clean DRC and a matching LVS. Its wiring is about twice the rings' own device
load, so the extracted rings run at about half the schematic's speed and miss the period window that
calibration needs at tt and slow. With its extraction in the whole TDC, conversions at tt and slow run past
the next reference edge, so Starts are lost, and readings near the lock point at tt come out saturated or a
slow period off. Rings three times wider reach the window, but they lose the first output edge in the whole
TDC, so the resize waits for the TDC's new back end and the PLL's benches still simulate the schematic core.
The TDC, model and loop figures below hold for the schematic core only.

The DCO meets its range and overlap rows at all three corners and at four crossings between them (`make
crossings`, see `doc/crossings.md`), where an off band switch still sees more than the kit's 1.65 V at fast and
at ff_wcs. The TDC calibrates itself on the transistor rings with the logic's own calibration at tt, slow and
fast, on the schematic core. Its control has a Start-seen flop, a time-out from a counter on the slow ring and a done delay built
from the counters' own stages, so every one of the bench's one-reading cases passes at tt and fast. At slow
the sat path and the done delay take about 2.4 ns after the twelfth fine edge, so a lock-point conversion ends
about 6.8 ns after Start, its clear lets go past the next Start, and every other Start is lost. The race table shows the catch that closes the fine gate, the cap and the counters' speed short of the
quarter margin.

The model, fitted at each corner by the `model` bench, meets relock, bandwidth and phase margin at all three
corners over 32 cold start phases. Lock time is judged over those 32 phases and 2048 cold starts alone across one
reference period: every start locks at every corner, tt and slow meet the row, and at fast one start of the 2048
locks in 3.169 us against 3 us (listed), as its band search parks two windows in the TDC's time-out zone, 3.8 ns
of the 8 ns period there. The model's TDC times out on a late Stop as the transistor TDC does, fitted from a
no-Stop conversion at each corner. A time-out reading carries no phase, so the logic flags it: ALIGN steps one
swallow on it, band search and GAIN have the sequencer swallow the phase past the time-out zone when a window finds
no measured reading, and calibration takes a window's result only in the cycle after its gap. A saturated reading
gives only the middle of its zone, so band search takes no step between two saturated readings of one zone as a
measured drift, and GAIN takes the coarse steps of saturated readings when a window has no unsaturated span. ACQ
goes back to band search if the fine code sits at an end of its range for 64 cycles. Calibration raises `cal_fail`
in none of the cold starts. The fine code goes through a first-order
sigma-delta with a dither bit, which keeps the locked wander under the 1.0 ps row at every corner (results table),
and the lock point sits on the step boundary between fine counts 6 and 7. Warm starts with the fine code 15 and 60 codes off the lock code, both signs, lock at
every corner, and the model holds lock with the band fixed through a temperature ramp from -40 to 125 C and back
in all eight cases of the `band_drift` row. The loop bench runs the model beside the transistors on the 20 ps
step, averaged over 32 trims across one TDC step, and they meet the 20 % row at tt. Three planted faults (a
fine-bank group, a band-bank group and a lock-detector slip, `tests/faults/`) are each caught by sign-off. The
closed loop on transistors locks and tracks at tt, its two-run form locks at slow and fast, and the tracking check
fails at slow. A fine-code step that toggles every bit settles in most of a reference cycle through the
bridge's 1 kOhm bit drivers (results table). The noise estimate, the stock flow and the extracted core in the
loop are still open. Every open item is listed in `signoff/pending`, which CI prints.

![Lock transient at tt](doc/img/lock_tt.png)

![DCO tuning at tt](doc/img/dco_tuning.png)

![TDC core layout: slow ring (upside down), edge detector, fast ring](doc/img/tdc_core_layout.png)

## Results

Every transistor figure of the PLL's rows comes from the schematic, with the TDC core as its schematic without
estimated wire loads. The drawn core's own rows (DRC, LVS, area) come from its layout, and its fine step from
its extraction. The figures marked CI come from
the clean-clone CI run of this round (`.ci/run` on commit 16b1849 with an empty HOME), which ended in SIGNOFF
OPEN with every miss on the pending list and the planted faults caught. The tdc
bench exits 1 at every corner and sample on a lost race, so signoff takes no value from it, and the TDC figures
below are the ones it printed before it exited. A mismatch sample now runs the calibration and the sweep up to
its last unsaturated point alone (see CI time below), and its fine step is measured as before.

| figure | value | limit | corner | source | run |
|---|---|---|---|---|---|
| lowest frequency the banks reach | 3.440 / 3.293 / 3.537 GHz | at most 3.90 GHz | tt / slow / fast | schematic | CI, bench `dco` |
| highest frequency the banks reach | 4.393 / 4.331 / 4.431 GHz | at least 4.10 GHz | tt / slow / fast | schematic | CI, bench `dco` |
| smallest overlap of adjacent bands | 92.1 / 83.6 / 103.3 MHz | at least 1 MHz | tt / slow / fast | schematic | CI, bench `dco` |
| highest frequency of any code | 4.393 / 4.331 / 4.431 GHz | at most 5.0 GHz | tt / slow / fast | schematic | CI, bench `dco` |
| largest voltage between two terminals of a DCO device | 1.647 / 1.548 / 1.720 V | kit: 1.65 V | tt / slow / fast | schematic | CI, bench `dco` (`device_v_max`) |
| model: lock from band search, worst of 2048 cold starts alone and 32 start phases | 2.821 / 2.718 / 3.169 us (fast listed: one start of 2048) | at most 3 us | tt / slow / fast | model | CI, bench `model` |
| model: cold starts that never lock, of the same 2080 | 0 / 0 / 0 | project row: 0 | tt / slow / fast | model | CI, bench `model` |
| model: relock after a 2 us loss, worst of 32 return phases | 416 / 448 / 448 ns | at most 800 ns | tt / slow / fast | model | CI, bench `model` |
| model: bandwidth at the calibrated TDC gain | 3.42 / 2.63 / 2.84 MHz | 2.1 to 3.9 MHz | tt / slow / fast | model | CI, bench `model` |
| model: phase margin | 61.3 / 61.0 / 61.2 deg | at least 50 deg | tt / slow / fast | model | CI, bench `model` |
| model: reference spur | -42.8 / -44.2 / -40.2 dBc | stretch: at most -45 dBc | tt / slow / fast | model | CI, bench `model` |
| model: locked wander, rms over 512 cycles, worst of 32 phases and the fine gain x0.8, x1, x1.2 | 0.68 / 0.54 / 0.76 ps | project row: at most 1.0 ps | tt / slow / fast | model | CI, bench `model` |
| model: cold starts raising `cal_fail`, 32 phases and the fine gain x0.8, x1, x1.2 | 0 / 0 / 0 of 96 | project row: 0 | tt / slow / fast | model | CI, bench `model` |
| logic bench: failed checks, cases, unknown outputs after reset | 0, 26, 0 | 0, at least 6, 0 | | model and RTL | CI, bench `logic` |
| TDC calibration, chosen words and step in their window | 0x5ce7 / 0x5cff, 7.90 ps; 0x7ed7 / 0x7edf, 4.97 ps; 0x1cc6 / 0x18ee, 7.42 ps | | tt / slow / fast | schematic | `tdc_bench.py`, `K_tdc_tt`, `K_tdc_slow`, `K_tdc_fast` |
| TDC fine step, Start-Stop sweep | 8.66 ps at tt, 7.17 ps at fast; slow gives no figure (lost Starts) | 5 to 10 ps | tt / slow / fast | schematic | CI, bench `tdc` |
| TDC conversion, saturated count at the sweep's high point | 5.06 ns | at most 6 ns | tt | schematic | CI, bench `tdc` |
| TDC offset at the lock point after the -8.5 ps trim, each count read from its bin's middle | +0.00 / -2.93 ps (raw -8.50 / -11.43 ps) | stretch: +-10 ps | tt / fast | schematic | CI, bench `tdc` |
| TDC fine step in the mismatch samples | 6.11, 6.80, 6.97, 5.65 and 7.09 ps in samples 1 and 5 to 8; samples 2, 3 and 4 stop before their sweep and give no figure | 5 to 10 ps in every sample | tt, 8 samples | schematic | CI, bench `tdc` |
| TDC one-reading cases (24 frames) | every frame passes at tt and fast; at slow every other Start is lost | each one reading of the right sign | tt / slow / fast | schematic | `K_tdc_tt`, `K_tdc_fast`, `K_tdc_slow` |
| TDC race margins | start_armed 60.9 %, catch_to_gate -12.7 %, window_gate -9.4 % at tt; catch_to_gate -18.9 %, window_gate -1.7 % at fast; window_gate -23.3 % at slow; cap_to_gate not closed before the thirteenth edge at tt and fast | at least 25 % | tt / slow / fast | schematic | CI, bench `tdc` |
| closed loop, largest error over the 16 held cycles | 7.23 / 10.25 / 1.65 ps | at most 20 ps | tt / slow / fast | schematic at tt; slow and fast from the settling run | CI, bench `loop` |
| closed loop, mean error over the 16 held cycles | -5.99 / -3.98 / +0.02 ps | | tt / slow / fast | as above | as above |
| closed loop, error at the first reference edge | 69.3 / 84.9 / 86.1 ps | at least 40 ps | tt / slow / fast | as above | as above |
| closed loop, counts and corrections after the step (tt) or in lock | `tracking_ok` 1 / 0 / 1 | 1 | tt / slow / fast | schematic (slow and fast: the tracking run on transistors alone) | as above |
| model against transistors after the 20 ps step, mean of 32 model trims over one TDC step | 13.84 % | at most 20 % | tt (slow and fast give no figure) | model and schematic | CI, bench `loop` |
| model: warm starts 15 and 60 codes off lock, both signs, 8 phases, runs never locked | 0 / 0 / 0 (worst lock 3.93 / 3.02 / 5.33 us) | 0 | tt / slow / fast | model | CI, bench `model` |
| model: temperature ramp -40 to 125 C and back with the band fixed, 8 cases, runs that clamp or lose lock | 0 (least headroom 9 codes, DCO drift 35.1 MHz at a fixed code) | 0 | tt | model, DCO on transistors | CI, bench `model` |
| supply power of the analog blocks, locked | 16.41 mW | at most 42 mW | tt | schematic | CI, bench `loop` |
| DCO settling after a fine-code step, 127 to 128 (every bit) and 129 to 128 | 5.47 / 4.20 / 6.48 ns and 0.72 / 0.21 / 0.96 ns, within a tenth of a code | well inside the 8 ns reference cycle | tt / slow / fast | schematic | CI, bench `dco` |
| TDC core layout: DRC errors, LVS, area | 0, match, 8631 um2 | 0, match | | layout | `signoff run signoff/tdc_core.toml` |
| TDC core: ring period with every buffer enabled | 396 / 572 ps extracted, 187 / 264 ps schematic | window 180 to 330 ps | tt / slow | extracted layout and schematic | scratch runs of the core alone, `signoff extract` |
| TDC core: fine step of the calibrated rings from one Start | fails at tt and slow on the extraction (the first calibration window gives too few edges), 6.79 ps at fast (Ts 327.1 ps); 7.81 / 4.94 / 7.25 ps on the schematic | 5 to 10 ps | tt / slow / fast | extracted layout; schematic | bench `core`, `signoff sim ... --schematic` |
| CPU time of the tt loop, and CI's wall time | 6705 s, 6023 s | | tt | | CI of e429090, `cpu_report.py` |

## Getting started

The project runs on a Debian machine with ngspice 45, Verilator 5, Icarus 13, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT`, and the `signoff` command on `PATH`. Two commands do the set-up and the work:

```
make setup loop      # installs the Python packages, runs the typical-corner closed loop, prints the lock
make setup check     # installs, runs the tests, then signoff on every configuration in signoff/
```

`make check` is the test command that CI runs (`.ci/run`). It runs the measurement tests (pytest), the RTL
testbenches (Icarus), draws the TDC core (`make layout`, into `build/layout/`) and then `signoff run` on every
configuration in `signoff/`. `make layout-plot` redraws the layout picture in `doc/img/`, and `make core
CORNER=tt` runs the drawn core's own bench on its extraction.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows in
`signoff/pll.limits.toml`, and the drawn TDC core (`signoff/tdc_core.toml`, kind analog) against its DRC,
LVS and fine-step row in `signoff/tdc_core.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, with its reason. While designing, one bench
at one corner runs with `signoff sim signoff/pll.toml BENCH --corner tt`.

### CI time

CI runs `make check` on 8 cores: the tests, then `signoff run` on the PLL, which starts every bench at every
corner and sample at once, with the drawn core's `signoff run` beside it. The cores are the limit, so each bench
takes a priority by the length of its chain of runs (`nvpll/spice.py`). The whole tt loop is the longest chain
(calibration with the two preset runs beside it, the preset-code run, the closed-loop transient, then the model
beside it) and keeps full priority, and the model bench's short runs come last. Where two benches run the same
deck at one corner, the run is made once in a sign-off and the other bench waits for it and takes a copy of its
files, lending the run its own priority (`shared_store` in `nvpll/spice.py`): the tdc and loop benches' calibration
windows at each corner, and the tt loop's model fit, which is the model bench's. A deck is matched by its text
without its title, comments and unused subcircuits, so a planted fault's run takes only the runs whose circuit it
leaves alone. A run of `.ci/run` past 120 minutes does not land, and the target is at most 60 minutes. The table
comes from the clean-clone run of 27617ed (the `cpu_report.py` lines of its log, and the run folders' times), on a
machine about twice as fast as that of the runs before it (the unchanged `dco` bench took 3.7 CPU minutes against
7.2 to 7.7).

| bench | runs | CPU minutes | ended, minutes into the sign-off |
|---|---|---|---|
| `tdc` | tt, slow, fast (25.4, 23.9, 26.7); 8 mismatch samples (8.5 to 14.8 each, 1.2 in sample 2, which stops in its first calibration windows) | 170.9 | 50.7 |
| `loop` | tt whole (55.1); slow and fast in the two-run form (43.3 and 49.8) | 148.2 | 52.1 |
| `model` | tt, slow, fast, 32 cold start phases and 2048 cold starts alone each | 52.6 | 33.6 |
| `dco` | tt, slow, fast, with the fine-code steps | 3.7 | 2.9 |
| `logic` | one, 26 cases | 0.1 | 0.1 |
| faults | three planted faults, their rows run again (149 s) | not reported | 54.6 |
| `core` (tdc_core.toml) | tt, slow, fast on the extraction; tt and slow stop early | 7.4 and more | 7.3 |
| in all | | 375.4 | wall time of `.ci/run` 3329 s |

The 2048 cold starts alone take about 9.5 CPU minutes a corner on this machine (the model bench with its block fits
read from a file: 793 CPU s at tt, against 221 s for the bench before them, scratch runs). Scaled to the machine
of the runs before, whose clean-clone run of 632e462 took 6135 s and 699.7 CPU minutes, they would add about 57 CPU
minutes, about 7 minutes on 8 cores, as its spec phase was bound both by the tt loop's chain (about 90 minutes) and
by the CPU of all its runs; that is an estimate, not a run. The
limit of each ngspice run is on its own CPU time, so a run niced behind the others has the same budget as a run
alone.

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
| `layout/` | the TDC core's Magic script and the script of its picture |
| `signoff/` | the sign-off configurations, the specification's rows and the pending list |
| `doc/` | design notes, block descriptions, the design review table, plots |
