# Design notes

These notes keep the failures met while building the blocks and the loop, and the recorded attempts at the
sign-off rows. No layout is drawn yet, so every transistor-level figure comes from the schematic. Figures from
the RTL testbenches, the behavioural loop, the logic bench and the model bench come from models. A hybrid run
has the DCO, dividers and bias on transistors and a behavioural TDC.

## DCO

The core has a 240 um PMOS and a 64 um NMOS pair over a tail mirrored 1:40 (2 mA), and draws 1.84 to 1.98 mA
plus 50 uA (2.3 to 2.4 mW against 4.5 mW). 255 fine units of 1.11 by 0.13 um in eight binary groups give 115.1 MHz at tt
(0.451 MHz each near 4.0 GHz, `build/runs/B1_dco_tt_cf114`), the fixed tank capacitor is 11.4 um square, and
the off band plates sit at vdd through the band bits.

**Tail current did not flow.** The first core (PMOS 48 um, NMOS 16 um, mirror 1:75) drew 1.76 mA at tt against
3.75 mA (scratch transient), because with lv thresholds near 0.45 V two pairs and a tail barely fit in 1.2 V and
the swing's low peak pushed the tail into triode. At 1:40 the tail keeps 0.22 V or more (tt, band 36).

**Weak start at slow.** With 96 um PMOS and 16 um NMOS pairs slow swung 0.36 V in band 0 and 0.7 V near 4 GHz
(`benches/dco_bench.py --corner slow`). The NMOS pair sets the gain, and band 0 grew with a time constant of
about 11 ns at 240/32 um against about 2 ns with 64 um. Slow now swings 0.78 V in band 0 and 1.36 to 1.53 V in
the bands that meet 3.90 to 4.10 GHz.

**Tank swing above the dividers' range.** At tt those bands swing 1.74 to 1.86 V differential (1.57 to 2.01 V
over all bands, run not recorded) against the interface's 1.2 V. The core is supply-limited near 2 V, so the
dividers must take about 2.0 V differential (each node 0.25 to 1.25 V) or attenuate.

**Bench start and step.** A start from `.ic` left the off units' switch nodes near 1.02 V instead of 1.2 V,
relaxing through 21 kOhm over tens of ns, so the bench starts from the operating point with a 50 ps, 2 mA charge
pulse (1.22 V). Trap gave band 32 at 3.9499 GHz at a 5 ps step and 3.9547 GHz at 1 ps (scratch transients), so
the bench's 5 ps reads about 5 MHz low, far below the 23 MHz smallest band overlap.

**Fine bank of 8 bits.** The 7-bit bank (0.85 um units, 44.5 MHz) could not hold the DCO's drift over
temperature. Units of 1.09 um gave 0.439 MHz a code (`build/runs/B1_dco_tt_w109`) and 1.11 um gives 0.451, 0.431
and 0.495 MHz at tt, slow and fast, at least 101 MHz over every band that meets the window. The added bank pulled
the top band to 4.271 GHz at tt and 4.199 GHz at slow, and the fixed capacitor went from 12.4 to 11.4 um
(4.393, 4.331 and 4.431 GHz, `build/runs/B1_dco_*_cf114`). Bit 7 is about 1.7 units larger than bits 0 to 6
together at tt.

**Fine unit spreads past the plan.** Near 4.0 GHz the unit is 0.342 MHz a code at ss_cold and 0.525 at ff_wcs,
so ss_cold keeps 79.0 MHz at its lowest window band against 92 MHz, because the gate swings through the
threshold and the switched share of the oxide follows threshold and temperature (`build/runs/B1_crossings`).
Open (`fine_unit_spread`).

**Planted slips on the 8-bit bank.** The clean-clone CI run of 3c8b338 caught neither circuit fault: half of
bit 6's group stopped the model bench (two start phases never locked), and a doubled bit-5 band group stopped
band 0 oscillating at slow, so each row gave no value instead of a failing one. The fine slip is now bit 7's
unit at 1.01u (one ramp case unlocks at tt) and the band slip a 4.71u square unit (-9.8 MHz overlap at fast)
(`signoff sim` of the model and dco benches on fault copies).

**Fine range short.** Units of 0.5 by 0.13 um gave about 29 MHz at 4 GHz against 45 MHz (run not recorded),
because the MOS capacitor swings through its threshold.

**Off band switch over the oxide limit.** `device_v_max` read 1.649, 1.550 and 1.726 V at tt, slow and fast at
band 63, fine 127 on the 7-bit bank, and 1.647, 1.548 and 1.720 V on the 8-bit bank (`build/runs/B1_dco_*_cf114`) (`benches/dco_bench.py --corner CORNER --jobs 2`). The SG13G2 Process Specification (sections
2.1 and 2.2) allows a VGS of 1.65 V at 125 C on thin oxide, and drain to gate and drain to bulk are held to it,
so fast is 76 mV over. Open. The divided rail of attempt 2 was taken back, because the loop deck starts from
rest and its 38 kOhm had to charge the plates, so the DCO crept (build/scratch/creep).

| attempt | off plates | what it gave | run |
|---|---|---|---|
| 1 (kept) | at vdd through the band bits | 1.649, 1.550 and 1.726 V | build/runs/dco_stress/CORNER |
| 2 | from a 0.8 vdd rppd divider (about 5 uA, 600 fF) | 1.409, 1.322 and 1.470 V, but the tt loop missed | build/runs/dco_voff/CORNER |

**Fine step settling.** The logic's sigma-delta will move the fine code at every `div_clk` edge, so the dco
bench steps the code at the band nearest 4.0 GHz from 127 to 128 (every bit toggles) and from 129 to 128 (bit 0
alone). Each bit gets a 30 ps edge from 0 to vdd through 1 kOhm, as the loop bench's bridge drives it. The step
comes 10 ns after the start, because at slow a run at 127 and one at 128 still move apart by 80 kHz between 5
and 10 ns. Each cycle's frequency, from the tank's zero crossings, is read against a run held at 128 from the
start, which takes out the DCO's own drift of several MHz. We call a step settled once every later cycle stays
within a tenth of the band's mean code. A tenth of a code held for a whole 8 ns reference cycle moves the divided
edge by about 0.09 ps, against 0.9 ps for a code. The bench prints the worst settling (`fine_settle_ns`) and the
largest step (`fine_step_khz`), and it fails when a step is not resolved or has not settled 8 ns after its edge.
The three step runs took 7.1 to 11.7 CPU s a corner, as the machine's load varied, against 62 to 87 s for the
whole bench. Every figure below is from the schematic, in the runs `signoff sim signoff/pll.toml dco --corner
CORNER --out build/signoff/dco_CORNER`, whose `fine_steps.csv` gives `doc/img/dco_fine_steps.png` through
`benches/plot_fine_steps.py`.

| figure | tt | slow | fast |
|---|---|---|---|
| band | 43 | 49 | 38 |
| step, 127 to 128 | +235.2 kHz | +319.8 kHz | +412.3 kHz |
| step, 129 to 128 | -454.0 kHz | -442.0 kHz | -475.1 kHz |
| settling band, a tenth of the mean code | 45.1 kHz | 43.1 kHz | 49.5 kHz |
| settling, 127 to 128 | 5.47 ns | 4.20 ns | 6.48 ns |
| settling, 129 to 128 | 0.72 ns | 0.21 ns | 0.96 ns |

**The carry step settles late.** From 127 to 128 the DCO needs 4.2 to 6.5 ns (table above) of the 8 ns cycle.
The frequency jumps 4 to 10 MHz for one to three cycles, overshoots by up to 0.7 MHz and decays over about 1.5 ns.
The bit drivers set much of it, because the units' tank current moves the bit lines (fine7 settles 16 mV above
vdd through 1 kOhm at tt, `build/scratch/tt`). With 100 and 10 Ohm drivers the carry step settled in 1.72 and
1.97 ns at tt and 1.46 and 0.45 ns at fast, and its size moved to 439 and 830 kHz at tt (scratch runs,
`build/scratch/drv_CORNER_OHMS`). Open.

## Dividers, output buffer and bias

`div2_cml` has no tail and self-oscillates near 3.9 GHz with no input. `cml2cmos` AC-couples and self-biases its
second inverter. `div16_tspc` is a four-stage ripple retimed on the first stage's 1 GHz output, and its swallow
window, decoded from two flops on clk behind d5, lengthens the period in which `swallow` is high (8.5 ns,
standalone bench).

**Divide-by-2.** At tt, attempt 1 in a scratch testbench of `div2_cml` alone (0.6 V common mode, 4 GHz), no run
recorded for the others.

| attempt | what changed | what it gave |
|---|---|---|
| 1 | NMOS tail under the stack | no division at 0.8 Vpp, clock pair in triode (three devices do not fit) |
| 2 | no tail, clock pairs mirror the ibias diode, 330 Ohm loads | divides 3.5 to 5 GHz at 0.8 Vpp, fails at 0.4 Vpp (latch gain near one) |
| 3 (kept) | 450 Ohm loads, 24 um sense and 20 um latch pairs | divides 0.4 to 1.2 Vpp from 3.5 to 5 GHz at 3.0 to 3.9 mA |

**Output buffer duty cycle.** Gate delays are a large part of the 125 ps half period, and on a slow die
DC-coupled inverters miss the rails and pass on their offsets.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | self-biased inverter, then two inverters | never at the rails into 100 fF, 56 to 58 % | scratch testbench at tt |
| 2 | chain at fan-out two | 49.5 % at tt (4.8 mW), 42.9 % at slow | scratch at tt, `benches/divider_check.py --corner slow` |
| 3 (kept) | second inverter AC-coupled and self-biased, cross-coupled pair removed | 49.5 to 50.5 % at tt, slow and fast | the standalone bench |

**Swallow window.** The ripple took 454 ps at tt against the 500 ps clock and swallow had no effect (scratch
testbench). At slow a window decoded from d5 opened 50 ps before its sampling edge (7.998 ns,
`benches/divider_check.py --corner slow`).

**Set-up in simulation.** `div16_tspc` has no DC operating point (NaN on every node), so the benches start from
rest with a 1 ns supply ramp and `uic`. A symmetric `div2_cml` stayed balanced until about 17 ns, so it gets a
50 uA, 200 ps kick at 3 ns. The first full check had a 2 GHz clock only after 17 ns, and a 5 uA start-up
pull-up, a stronger switch and 150 fF bring the bias up within 4 ns.

**Feedback chain fails at 0.4 Vpp at slow.** `benches/divider_check.py --corner slow --vpp 0.4` gave 3 `div_clk`
edges after 20 ns and a 2 GHz clock with stray edges (4 GHz feedthrough suspected, not confirmed). It passes at
0.6 Vpp (slow) and 0.4 Vpp (tt), so the DCO must give at least 0.6 Vpp at slow. Open.

**Sensitivity against the DCO swing.** `benches/divider_sensitivity.py` bisects the least input that divides
(outputs at exactly half the input, every period within 2 %) from 3 to 5 GHz. At 4 GHz it is 0.336 V (tt), 0.400
V (slow) and 0.336 V (fast), and the smallest DCO swing in the window bands is 5.07, 3.28 and 5.77 times it
against 2 (`make divider-sensitivity` steps with `--jobs 1`, build/runs/divider_sensitivity/CORNER,
doc/img/divider_sensitivity.png).

## Crossings

**Band switch stress at ff_wcs.** The off band switch `xdco.xband.xs5` saw 1.725 V at band 63, fine 127, against
the kit's 1.65 V (`make crossings`, `build/crossings/ff_wcs/dco`), with the off plates at vdd and a tank swing
of about 2.1 V pp. On the bias block's 37.8 uA instead of 50 uA it is 1.694 V. Open (`dco_band_switch_stress`).

**Bias current follows temperature.** The bias block gives 37.0 to 37.7 uA at ss_cold and ff_wcs and 69 to 70.5
uA at ff_hot, against 48.8 to 56.3 uA at the signed corners (`make crossings`), where the DCO bench feeds an
ideal 50 uA. Scratch DCO decks on the block's current moved the frequency by about 1 % and the swing by 0.2 to
0.3 V, and no row failed. A DCO bench fed by the bias block would cover it.

## TDC rings and edge detector

Each ring has 15 buffers in three stages of different buffer width (0.4, 0.3 and 0.5 um inputs), every device at
minimum length. The output passes one NAND3 and one inverter, and q is a four-inverter delay of start. The edge
detector is one TSPC flop clocked by the buffered fast output with the buffered slow output as data, feeding
set-only latches (high seen, low seen, first high), each input through one identical inverter (3.6 um a ring).
The tdc bench runs each calibration window of the whole `tdc` at its corner and sample and replays
`rtl/ring_cal.sv` on the counts in Icarus (`benches/cal_replay.sv`).

**Ring speed and first period.** At 0.26 um the ring ran at 680 ps at tt, and at minimum length, enable devices
six times the input pair, the reset-default set ran at 241 ps. Four output gates put the first edge about 490 ps
after start, and a latch for q made the first period 215 ps against 244 ps. The four-inverter q brings it within
2.5 ps of the steady one (scratch runs of the ring alone). Wire capacitors of 0.3, 1 and 2 fF left two stages'
buffer increments at 20.9 and 21.0 ps (run not recorded), hence the widths.

**Edge detector.** A flop that must feed another within one fast cycle does not work at 4.2 GHz here. Clocked
straight from `fast`, the sampler's 12 um of gate left the ring swinging 0.27 to 1.22 V (scratch run of
`tdc_core`).

| form | what it gave | run |
|---|---|---|
| shift register of static flops | missed edges, clock to output 130 to 145 ps against a 115 ps high phase | scratch run of the detector |
| latch with a set window | window opened 80 ps after the fast edge, after the latch reopened (hold phase about 55 ps) | scratch run of `tdc_core` |
| master-slave sampler | catch 60 to 90 ps late, 30 ps dependence on the slow edge's direction, master at 0.96 V in the whole TDC, `detect` low | scratch runs of `tdc_core` at tt, debug deck of the TDC |
| TSPC flop (kept) | `detect` one gate delay after the catching edge | debug deck of the TDC |

**Sampler aperture hid half of the slow high phase.** A scratch sweep read high only for a slow edge 20 to 60 ps
before the fast edge, so rising catches near the window's top read as falling (`benches/tdc_bench.py --corner
tt`). A 1.6 um pull-up pair, a 0.15 um pull-down and a 2.0 um evaluate stack widen it to 85 ps, and the high
phase looks about 130 ps, near the Ts/2 the decode assumes.

**Default set outside 180 to 330 ps.** The old default (0x3DEF) ran at 174.6 ps at fast and 345.6 ps at slow
(`benches/tdc_rings.py`). Calibration first turns one buffer on or off in both rings at a time until the slow
ring crosses 240 ps, stopping at 14 enabled or at 6 (a floor of 3 let `tb_cal` go to 3 and 4 buffers).

**Rings short of 240 ps at slow.** All 15 buffers gave 298.7 ps (scratch runs of `tdc_rings.ring_run`), and the
ring is self-loaded, so devices 1.6 times wider gave only 286.9 ps. Enable devices four times wider give 259.8
ps with 15 and 268.4 ps with 14, so slow stops at 14 near 270 ps. Smaller output gates cut the high phase until
the fine counter stopped at 1, and were taken back.

**Calibration chose sets with an empty stage.** The first count search chose 0x7fe0, with no stage-1 buffer,
which does not oscillate (`build/runs/tdc/tt4`), because the increments group by stage (+5.7, +33 and +12.2 ps
around 0x5ce7). Calibration now keeps the base and its 15 single toggles of each ring as measured candidates,
searches all 256 pairs and skips sets with an empty stage. The six calibrating cases of `tb_cal` choose 7.04 to
7.95 ps.

## TDC core layout

`layout/tdc_core.tcl` draws the core in Magic from the kit's MOS generator. A block is a stack of device rows
with a channel between rows. Sources and drains leave on Metal2 into the channel on one side of their row, gates
into the other, a channel runs one Metal3 track a net, and a net in several channels is joined on Metal4. In a
ring the input devices and the start and output gates share the two middle rows, column by column, the
enable devices the rows either side and the enable inverters the outer rows. DRC is clean and LVS matches
(`signoff run signoff/tdc_core.toml`).

**Matching.** The ring is one cell placed twice, the slow copy upside down above the detector and the fast one
below it, so both rings and their output wires are mirror images, on the same layers with the same
neighbours. The detector is shifted so that its two inputs lie the same distance either side of the rings'
output line. Inside the detector the two inputs differ (15.8 and 14.8 fF on `slow` and `fast` in attempt 4).
Each stage keeps its own device widths, so the extraction adds to each stage's own load.

**Extracted rings at 0.47 of the schematic.** With the first cut's sizes the ring nodes carried 20 to 33 fF of
wiring, about twice the devices' own load. The extracted ring ran at 396 ps at tt with every buffer enabled,
against 187 ps on the schematic and 139.6 ps on the extraction with its wiring capacitors taken out, and at
572 ps at slow against 264 ps, so no enabled count reached the 180 to 330 ps window at tt or slow (scratch runs
of the core alone on `signoff extract`).

| attempt | change | ring at tt, 15 enabled |
|---|---|---|
| 1 | rows of 0.6 um gaps, enable inverters at the end of the input rows | 405.9 ps (0.46 of the schematic) |
| 2 | 0.32 um gaps, the output gate and delay chain beside the start gate | 399.5 ps (0.47) |
| 3 | enable inverters in rows of their own, a net split across a channel only where two lines block each other | 395.6 ps (0.47) |
| 4 | input and start gate devices in columns, each column's two gates joined by poly, ring-node drains into the channel between them | 390.5 ps (0.48); 7.6 fF now lies between ring nodes, and as capacitance to ground it gives 332.8 ps |
| 5 | attempt 4 with every device of the start gate and the stages three times wider | 199.6 ps (0.89 of the resized schematic, 176.7 ps) |

Attempt 4 cut each ring node's wiring by a quarter but moved the period little, because much of what is left
couples one ring node to the next, which switches the other way, and it is the drawing kept. Wider devices
were the remaining lever. At three times the width the extracted ring runs at 272.3, 388.4 and 192.2 ps with
the reset-default set (0x1ce7) at tt, slow and fast, and at 211.7, 302.7 and 150.4 ps with 14 enabled
(0x7eff), so calibration finds its period inside the window at every corner, and the core bench gives
6.25, 5.41 and 6.58 ps (`signoff run signoff/tdc_core.toml` on that drawing).

**The resized ring lost its first edge in the TDC.** On the extraction of the resized ring the delayed start
copy q rises 293 ps after start at tt, after n1's first rise at 166 ps, because the four minimum inverters
that make it carry their drawn wires, so the first osc pulse is gated away and the first edge comes at 495 ps
(scratch runs of the core alone). A calibration window of the tdc bench at slow then holds 6 edges, too few
to measure, and the model bench at slow stopped with the counters not released after done (clean-clone CI run
of e2890be, stopped by hand). The resize and the pll benches on the extraction were taken back, and q's chain
is to be sized with the back end. With the first three inverters of the chain four times wider, q rises 155,
224 and 111 ps after start at tt, slow and fast, 11 to 35 ps before n1's first rise, and the first edge comes
one period after start again (scratch runs of the core alone).

**Output stage for the drawn wire.** With the stages three times wider and the output NAND3 and inverter at
their first sizes, the ring output swung only 0.09 to 1.02 V on its 15 fF of drawn wire at tt, and the coarse
counter kept 7 of 11 slow edges in a calibration window (`signoff sim signoff/pll.toml tdc --corner tt`). A
NAND3 twice and an inverter 2.5 times wider gave a rail-to-rail output with a high phase of half the period,
and they went back with the resize.

**Calibration against the extraction.** The extraction of the drawing kept cannot calibrate at tt, so the
table comes from attempt 5, the rings three times wider, where both the schematic and the extraction do.
The core bench (`signoff run signoff/tdc_core.toml`, and `signoff sim signoff/tdc_core.toml core --corner tt
--schematic`) gives these incremental periods at tt, around each case's own base. The extraction adds a step of up to 1 ps across the positions of a stage (stage 3: +17.73 to +18.71
ps), which the schematic does not have, and lowers stages 2 and 3 against stage 1. Calibration chooses 0x1ce7
and 0x1cff (9 and 11 enabled, 6.95 ps) on the schematic and 0x5ea7 and 0x5aef (10 and 11 enabled,
6.25 ps) on the extraction, inside 5 to 10 ps in both. At slow and fast the extraction gives 5.41 and 6.58 ps.

| buffer | stage | schematic, slow / fast ring (base 0x1ce7 / 0x1cef) | extraction, slow / fast ring (base 0x5ee7 / 0x5eef) |
|---|---|---|---|
| 0 | 1 | on +4.75 / on +4.06 | on +6.10 / on +4.76 |
| 1 | 1 | on +4.75 / on +4.06 | on +6.10 / on +4.75 |
| 2 | 1 | on +4.75 / on +4.06 | on +6.13 / on +4.76 |
| 3 | 1 | off -4.02 / on +3.93 | off -4.95 / on +4.72 |
| 4 | 1 | off -4.04 / off -3.07 | off -4.75 / off -3.80 |
| 5 | 2 | on +33.76 / on +33.72 | on +20.40 / on +20.15 |
| 6 | 2 | on +33.71 / on +33.73 | on +20.62 / on +20.40 |
| 7 | 2 | on +33.71 / on +33.66 | on +20.83 / on +20.65 |
| 8 | 2 | off -18.20 / off -17.92 | off -12.65 / off -12.63 |
| 9 | 2 | off -18.20 / off -17.92 | on +20.77 / on +20.55 |
| 10 | 3 | on +28.43 / on +28.32 | on +17.73 / on +17.50 |
| 11 | 3 | on +28.32 / on +28.75 | on +18.22 / on +18.03 |
| 12 | 3 | on +28.32 / on +28.75 | on +18.63 / on +18.45 |
| 13 | 3 | off -15.94 / off -15.99 | off -11.83 / off -11.82 |
| 14 | 3 | off -16.28 / off -16.02 | on +18.71 / on +18.52 |

Each entry is the buffer's state in the base and the period change, in ps, when it alone is toggled. The model
bench now fits a term for each position from the all-on ring with one buffer off, since on that extraction a
table by count alone missed the upper positions by 0.61 ps.

**The drawn core fails in the TDC, not only in the ring window.** With the drawn core's extraction in the
whole TDC, driven and loaded as in `pll_analog`, conversions at tt with the reset-default words and at slow run
past the next reference edge, so Starts are lost, and at tt with 14- and 15-buffer words Stops near the lock
point read saturated or a slow period off, so the decoded phase is not monotonic. A Stop late in the period
times out with `done` well after it. The TDC, model and loop figures therefore hold for the schematic core
only, and the core stays out of the loop (`tdc_core_in_loop`). Not run again in this round.

## TDC counters and control

The counters are TSPC ripple counters behind balanced restorers, and stage 2 of every D flop is stronger than
stage 3. The fine cap is a thermometer of eleven set-only flops on its own clock chain from the fast ring. Start
reaches the slow ring through a skewed inverter pair, and the Stop flop samples a Start-seen flop clocked by the
Start pin. A `tdc_counter` on the slow ring ends a conversion with no Stop at its bit 4 as saturated, so every
Start gives one reading. The clear releases from its own copy of `finish`, and `done` comes from a replica of
the counter's carry. Conversions run at a 5 ps step and windows at 10 ps.

**Counter clocks lost the ring's short phase.** Only runs of the real `tdc_core` count, since a test with ideal
clock sources had hidden the ring at rest. `benches/tdc_bench.py --corner tt` stopped with "conversion at 65.0
ns gave 0 done toggles" (342 CPU s), from the later ring's restorers, the master-slave sampler and the aperture.
The cap flops set `sat` at a fine count of 3 (debug deck), as stage 3 discharged s before b fell.

| form | what it gave | run |
|---|---|---|
| NAND and inverter gate | coarse 8 for 18 slow edges | `tdc_periods` deck, first cut |
| two skewed restorers | 18 and 19 for 18 and 19 edges, first ring pulse missed | `tdc_periods` deck, debug decks |
| same restorers, later ring (110 ps high) | 40 ps pulse, no count | debug deck of the TDC |
| balanced restorers (kept) | every gated edge counted, 1 coarse and 8 fine at the lock delay | debug deck of the TDC |

**Fine cap past 12.** A ripple bit takes about 130 ps at tt, so a cap decoded from the count let it reach 17
(debug deck) and read 13 without `sat`, which later hung the tt loop. Attempts 2 to 5 ran in a scratch harness
of `tdc_ctrl` with ideal sources, `detect` over edges 9 to 13. With the kept cap (`build/runs/tdc/tt_cap`, 1035
CPU s) `sat` rose 109 ps after the 12th edge, saturated conversions read 12, the twelfth edge to `done` fell
from 1.18 to 0.94 ns and the raw offset moved from +4.13 to -3.28 ps.

| attempt | what changed | what it gave |
|---|---|---|
| 1 | Johnson counter on the gated fast clock | still 17 with `sat` (flops stepped on some edges only), `build/runs/tdc/tt3` |
| 2 | thermometer on the gated fine clock | precharge 0.72 V in the 100 ps low phase, 18 passed |
| 3 | `sat` node into the gate latch | 13, the gated clock lags the ring buffer by 90 ps |
| 4 | thermometer clock from the ring buffer | `sat` at 6 at slow; with a wider ring buffer the harness passed but a tdc bench window kept 11 for 13 edges |
| 5 (kept) | own four-stage chain from the fast ring, dummy load on the slow ring | never past 12 at 231, 180 and 300 ps, gate closed before the 13th edge |

**Start reached the slow ring early.** Start drove the slow ring directly while Stop passes its flop and the
fast ring gate, so the lock delay read fine 10 instead of 6. A pair adds about 50 ps whatever its width
(`benches/tdc_bench.py --corner tt`).

| attempt | what changed | what it gave |
|---|---|---|
| 1 | no pair | fine 12 at the lock delay |
| 2 | plain 0.6/0.3 and 1.2/0.6 um pair | fine about 4, at the edge of the saturated falling zone |
| 3 (kept) | both stages skewed, 0.6/1.2 and 2.4/0.4 um | rising catches fine 5 to 11 for 286 to 336 ps, decode within 3.8 ps, mean 10.8 ps high (237 CPU s) |
| 4 | stronger skew | lock error about 18 ps, taken back |

**Coarse count and its close.** The coarse count must hold exactly the slow edges before Stop.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | close straight from the Stop flop | coarse 0 at the lock delay | `tdc_sweep` deck |
| 2 | four inverters, two at L 0.3 um | coarse 1, until a heavier ring start gave coarse 0 up to 290 ps | `tdc_sweep` deck, `build/runs/tdc/tt3` |
| 3 | ring drivers 4.8/2.4 um | coarse 0 at 262 ps, 1 from 274 ps | `build/runs/tdc/tt5` |
| 4 | six inverters | coarse 1 from 274 to 340 ps, but coarse 2 from 360 to 420 ps, 225 to 253 ps high | `build/runs/tdc/tt6`, scratch sweep 240 to 516 ps |
| 5 (kept) | added pair at L 0.13 um | coarse 1 from 240 to 444 ps, within 46 ps except 384 ps (-129 ps) and 408 ps (-226 ps) | the same scratch sweep |

**Slow level read apart from the coarse gate.** Stops 250 to 272 ps after Start read coarse 1 with level 0, a
slow period high (scratch sweep at tt). A set-only latch cleared with the counters records a coarse pulse while
the close is requested, and 247.6 to 280.6 ps decode to 243 ps. It also records a pulse's tail before the close,
giving the two misreads above. Open.

**The fine count runs ahead.** `detect` comes about 380 ps after the catching edge, more than Tf, so a rising
catch read 4 to 12 at tt, never 0 to 3, and decoded 10.7 ps high (scratch sweep, before the thermometer cap).
The offset is trimmed (Logic), and the lock point (then Ts + 6.5 tres) left about 29 ps of linear reading either
side. Open.

**`done` before the count had settled.** A count of 8 went from 5.65 at `done` to 7.99 160 ps later
(`benches/tdc_bench.py --corner tt`), and two more long-channel done stages (about 150 ps) fixed it (scratch
rerun). A late catch at 353 ps left the fine code at 2.31 after `done`, likely a runt on the fine clock. Open.

**Transient cost and step.** The whole `tdc` (about 765 transistors) costs about 30 CPU s a conversion at a 10
ps step and five times that at 2 ps, so the sweep has nine conversions (a 1 ps sweep over two periods: about
four CPU hours). Halving 10 ps moved Ts by 0.89 ps and one Stop near a slow edge from saturated to fine 2 (tdc
bench at tt). At 5 ps, about 48 steps a ring cycle, halving again moved no decoded error by more than 0.22 ps
(`build/runs/E_tt5_step`, 413 CPU s), and the tt fine step read 7.74 ps against 8.34 ps at 10 ps.

**Counters lose edges of fast rings.** At tt the fine counter kept 1 for 12 edges at Tf about 225 ps (tdc bench
windows), as the gated clock's high phase misses the rail, so Ts has a floor near 220 ps at tt. At slow a window
at Tf about 270 ps kept 8 for 10 (`build/runs/tdc/slow4`), and a 4.0/2.6 um fine clock driver kept every edge
(scratch window run).

**Windows must run from rest.** Windows batched under running rings read up to 4 ps low
(`build/runs/tdc/slow2`), so each runs from rest.

**Windows ended inside a pulse or a carry.** At slow a window left 7.50 for 7 fast edges
(`build/runs/tdc/slow1`), so the fine gate closes on `cal_end` and the rings stop on a delayed mode. At fast one
left 14.50 for 15 (`build/runs/tdc/fast5`, and fast6 with a ring stop twice as long) while a carry rippled, so
the window end waits for it.

**Window runts from a slow ring start.** Rings started through the 0.15 um `mode_d` NMOS of the run gates (a 200
ps ramp) left a fine bit at mid level (16.53 for 16 edges at 0x7fff, 192 ps, scratch window run at tt). At 0.6
um 0x7fff kept 15 for 15.

**Done on a replica of the carry.** Long-channel done and window-end delays held at one corner only. Ten TSPC
stages at the counter's sizes, cleared with the counters and rippled by `finish`, give done after five stages in
a conversion and ten in a window, 1.51, 2.15 and 1.10 ns after a window end at tt, slow and fast (scratch window
runs). A 255 to 256 carry at fast had bit 8 at 98.5 % of the rail at done. The tt bench grew by 54 ps of
conversion and 31 % of CPU.

**Windows 4 ns apart cleared the next one.** At slow a window kept 8 coarse counts for 10 slow edges
(`tdc_slow_window_count`), as the clear before stayed high 1.3 ns into it. The logic holds mode low for a whole
`div_clk` cycle, so the bench leaves 8 ns between windows and races each clear against the next (48.8 % at
slow).

**Stop before the Start flop at slow.** With 0x7ef6/0x7efe a Stop 293 ps after Start gave no `done`
(`build/runs/tdc/slow5`), as `run_s` rose 327 ps after the Start pin. With the Start-seen flop a Stop is
accepted 61, 86 and 46 ps after the Start pin at tt, slow and fast (scratch harness), against three quarters of
Ts (about 180 to 225 ps). Its precharge has no series clear device, since one left it low after a late re-arm at
slow.

**Every Start gives one reading.** Without a time-out a late or missing Stop let the slow ring run on, and 17 of
24 frames failed (tdc bench cases at tt). The time-out counts 16 slow edges and the carry, 5.13, 6.59 and 4.83
ns at tt, slow and fast (harness), and every frame passes at tt. A first decode of 17 fired at 19 edges, as the
carry into bit 4 outlasts a slow period.

**Time-out readings and `sat`.** A time-out reading has fine 0 with `sat`, which the logic's assertion now
allows (found by reading `rtl/pll_logic.sv`). The timer's carry could end after a lock-point conversion at slow
and read a fine 11 as saturated (scratch harness), so `end_b` is in the `sat` stack.

**Clear reached past the next Start at slow.** The clear lasted 2.26 ns at slow. Wider drivers and a re-arm
delay of two long-channel stages give 0.52 ns at tt and 0.36 ns at fast (harness). One stage cleared the slow
level inside the bench's settle window (tt bench). A live reset device on the Start flop fought a Start 40 ps
after the clear (`run_s` 0.42 ns late), so it has an off device of the same size.

**The time-out cannot count fewer slow edges.** A reading with no Stop must freeze a coarse count at or past the
wrap count, 18 at tt (Ts 239 ps) and 14 at slow (Ts 318 ps), so a count that keeps tt wrapped fires 6.3 to 6.9
ns after Start at slow and the clear passes the next Start (scratch harness, a count-15 latch). Start's falling
edge would fit but ties the TDC to the reference's duty cycle, which is not specified. Open, so at slow every
other Start is lost, and a saturated conversion ended on `sat` was taken back (`conversion` below).

**A short coarse clock pulse at the window end at slow.** In the 0x7ed7/0x7edf window the coarse gate closed 5
ps after a coarse clock edge began to rise, the clock reached only 1.05 V for 110 ps, bit 0 hung near 1.0 V and
bit 1 toggled 1.5 ns later, turning 9 into 11 (counts_settled -28 %, `build/runs/A_slow1`). A one-gate `ended`
on `mode` broke calibration. The same pulse stops the slow sweep at its high point ("coarse not settled after
done"). Open.

**A sweep started without the kit's models.** In this round's clean-clone CI run the sweep at slow and in
mismatch samples 1, 5 and 8 stopped on "Unknown model type psp103va" (tdc bench, `tdc_sweep.log`), as runs
sharing a folder rewrote `.spiceinit` while another ngspice read it. It is now written aside and renamed, not
rerun in CI since.

**The fine gate closes on a tie with the next fast edge.** `detect` reaches the gate about 2.4 fast periods
after the catching edge, and the latch shuts `gf_xn` about 119 ps after the `fast_r` fall in a 121 ps low phase
(scratch sweep). At tt the enable crossed half supply 47 ps after the next edge (catch_to_gate -20 %), 80 ps
after it at a window end (tdc bench race table). At fast the count goes in pairs (3, 3, 5, 5, 7). Open
(`tdc_fine_lead`).

**Catch flops did not fix the close.** Catch flops on `th_clk`, a delayed `fast_r` and `fast_r` left the close
near the next edge or cut a clock edge, because the latch takes 120 to 150 ps to `gf_xn` (scratch conversions).
A clean close read the saturated Stop as 11, because the ripple counter misses the first pulse. At fast the ring
is high 103 of 203 ps, so a close against the nearer ring edge leads by 24.6 % at most. These `race_margin`
attempts are at tt.

| attempt | what it gave | run |
|---|---|---|
| catch flop on `th_clk` into the latch | `cf_s` idled at 0.47 V, catch_to_gate -8.8 % | scratch sweep |
| catch flop on `fast_r`, wider latch | 13.8 to 21.4 %, but the cap read 11 or passed a 13th pulse | scratch sweep |
| NMOS-stack latch, clocks from `fast_r` | 17.3 to 35.3 %, fast 21.2 to 23.4 %, but the load on `fast_r` lost the first window pulses and calibration stopped | `build/runs/B_tt1` |
| catch flop on `th_2`, latch on `th_3` from the thermometer chain | 5.3 to 15.6 % at every rising catch, calibrated, a 13th pulse at the cap, raw offset moved from -4.19 to -1.51 ps, stopped before its cases | `build/runs/B_tt2` |

**Dynamic nodes as latch inputs half-closed the gate.** The cap flop's `h_s` stalls at 0.41 V and a catch flop's
`cf_s` sagged to 0.3 V at each rising edge, so `gf_x` stopped at 0.75 V and `fine_clk` carried 0.6 V runts
(scratch sweeps at tt). Weak keepers delayed the close past the next edge. A latch stack cut off during the
clear is needed too, or `sat` lets go late and the next Stop reads fine 0.

**The first fast pulse is a runt on the fine clock.** It reaches `fine_clk` at 0.52 to 0.56 V in every tt sweep
conversion, so the ripple count starts at the second ring edge and the thermometer at the first. Open.

**The fine clock chain narrows a short ring high phase.** In mismatch sample 2 the fast ring is high 99 ps
against 108 ps nominal, the chain makes a 38 ps pulse reaching 0.76 V, and the fine counter kept 1 for 14 edges
at 223 ps (scratch window run). A skew that keeps sample 2's words breaks the high-heavy words (12 to 15
enabled), and a one-shot gate stopped after two or three pulses. Open (`tdc_counter_speed`).

**The high point at fast sits half a count from the cap.** A Stop at Ts + 13 tres (324 ps) read 11 without
`sat`, though the cap gives 12 with `sat` 80 to 84 ps after the twelfth edge. The lock point reads about 6 at tt
and fast, so lock + 6.5 tres lands near 12.5 counts (scratch conversions at fast). Open
(`tdc_high_point_short`).

**The loop read the TDC 4 to 6 ps higher than the bench.** The tt loop held at a mean of -10.2 ps against the
bench's residual of -0.04 ps. The divider's output buffer and wire on Stop read +5 ps and the logic's 1 kOhm
enable drivers -3 ps, while supply ripple (0.6 mV), output loads and the capture on `done` gave nothing (scratch
sweeps and the tracking run at tt). The loop parks in the bin below the lock point, which decodes at -8.4 ps.
The bench now drives the TDC as the loop does, and the trim was found again (-4.19 ps, tdc bench at tt).

With those drivers the tt calibration once kept 0x5ce5/0x5cee (6.0 ps) in place of 0x5ce7/0x5cff, so that choice
is marginal.

**Attempts at the TDC rows at slow, fast and the mismatch samples.** Every run is the tdc bench. `conversion` at
slow has no bench figure yet, because the sweep stops first.

| row | attempt | what it gave | run |
|---|---|---|---|
| `fine_step` slow | batched windows | 0x5ef7/0x3eff, 4.85 ps in its window, no `done` in the sweep | `build/runs/tdc/slow2` |
| `fine_step` slow | windows from rest | 0x7ef6/0x7efe, 6.06 ps in its window, no `done` | `build/runs/tdc/slow5` |
| `fine_step` slow | Start-seen flop, time-out, short clear (an earlier sizing) | calibrated, then the first `done` came 6.92 ns after Start, its count not cleared before the next | scratch, at slow |
| `fine_step` fast | first run, and ring stop twice as long | a fine bit at mid level after a window | `build/runs/tdc/fast5`, fast6 |
| `fine_step` fast | window end waits for the carry | 0x18c4/0x18cc, 6.29 ps in its window, sweep reached | clean-clone CI run |
| `fine_step` fast | replica done, ring start in windows | 0x18c4/0x18cc calibrated, high point read fine 11 without `sat` | scratch, at fast, twice |
| `fine_step_mismatch` | samples 1 and 2 | sample 1 7.74 ps in its window but a falling catch 34 ps high, sample 2 kept 3 for 13 fast edges, samples 3 to 8 not run | signoff run, sample 2 in `build/signoff/pll.sim.tdc/spec/tdc/tt_sample_2` |
| `fine_step_mismatch` | fine clock chain skews (six) | sample 2 kept every edge with one, but nominal high-heavy words lost up to 12 of 16 | scratch window runs |
| `conversion` slow | Start-seen flop, time-out, replica done (five stages) | lock-point conversion ends about 6.8 ns after Start (1.2 ns twelfth edge to `finish`, 1.2 ns to `done`) | scratch harness |
| `conversion` slow | saturated conversion ends on `sat`, done tap at four stages, direct Stop flop reset | 6.45 ns after Start, every sweep Start one reading, model slow lock 4.85 to 3.79 us, but at tt slope 1.28 and the loop's held mean -11.6 ps (`tracking_ok` 0), taken back | `build/runs/A_slow3`, `build/runs/M_tt_A`, `build/runs/N_loop_tt` (3680 CPU s) |
| `conversion` slow | time-out from a count-15 latch, and two wait flops | fired 1 ns sooner at slow but froze coarse near 18 at tt, the wrap count; the wait flops set `sat` twice | scratch harness |

## Logic

**Decode slips.** A Stop before the ring's first edge read as a missed edge and the loop settled with Stop 50 ps
after Start (Ts 330 ps), so the Nc + 1 correction needs a raw count above zero. A saturated falling catch read
positive 26 to 30 ps before lock (Ts 254 ps, tres 5 ps), so a saturated result is always far from its edge. Both
were found by `tests/rtl/tb_decode.sv` or `tb_loop`.

**Testbench and simulator slips.** The gain divider divided by the reset fine gain (16 codes instead of 4 for 30
ps in `tb_loop`) and now starts a cycle later. Icarus 13 read an enum compare in a port connection as constant,
so the lock detector's enable is a named assignment. A reset asserted from time zero gives no event, so
testbenches drop `rst_n` after it.

**Icarus took `$abs` of an int as unsigned** (`$abs(-1)` as 2^32 - 1), so the logic bench's 25-code HOLD drift
cases failed on a move one code short, inside their 4-code bound, which is now compared on a signed int.

**Offset trim.** The TDC's static offset shows as a phase error, so a signed trim (0x09, 1/16 ps) is added to the
offset, found once at tt, kept at every corner and cleared in the behavioural loops and RTL testbenches. A
trim that is not a whole step makes the dither about lock asymmetric (-6.9 and +0.7 ps either side at tt). Runs
are `benches/tdc_bench.py --corner tt`.

**Lock point on a step boundary.** A rising catch at count n means the residue lies between (n-1) and n tres
(`tb_decode` sweeps it), so with the lock point named Ts + 6.5 tres the error flipped sign at Ts + 6 tres and
the loop held half a step below its own lock point: -2.75 to -3.21 ps in the model at tt over its 8 phases
(clean-clone CI run of 9da23ba, records of the nominal-gain runs). The lock point is now Ts + 6 tres
(`LockHalfSteps` 12), the offset adds half a step so that a count is read from its bin's middle, and the
logic's arithmetic is unchanged. On the same fit the model holds -0.30 to +0.16 ps (`build/runs/model_tt` of
the bench with `--fit`, model). The tdc bench reads its sweep the same way, its points keep their delays, and
the trim becomes -8.5 ps: the raw offset of that run, -4.54 ps at tt, less half of its 7.91 ps stored step.

| reset value | raw offset it trims |
|---|---|
| 172 (10.75 ps) | first cut, residual -3.8 ps |
| 70 (4.375 ps) | 4.13 to 4.38 ps with the stronger rings |
| -52 (-3.25 ps) | -3.28 ps with the thermometer cap |
| -4.19 ps (kept) | found again with the bench driving the TDC as the loop does |

**GAIN.** In `tb_cold` GAIN gave code 96 and 0.54 ps a code against 87 and 0.70 ps, as a code reaches the fine
bank two edges after GAIN loads it. Two settle cycles give 85 and 0.78 ps, and cold lock falls from 3.79 to 3.26
us. With Stop more than about 2.8 ns after the reference edge the TDC converts every other cycle (Model), so
GAIN takes each drift between the first and last unsaturated readings of a 16-cycle window at codes 32 either
side and scales it by the cycles between them.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | drift between results taken as one cycle | 1.36 to 1.53 ps a code at fast against 0.76 | model bench |
| 2 | unsaturated readings at least 8 cycles apart | stored gain kept, code 64 against a matching 44 | `tb_cold` |
| 3 (kept) | at least 4 cycles apart | 0.688 ps a code, preset 44 | `tb_cold` |

**Integrator outside the fine window.** A reading there is often saturated, so the integrator moves by one Ki
step of a six-count error with the error's sign once the error has stayed outside for six results. "Scratch" is
an Icarus testbench around `tests/rtl/pll_harness.sv` (ideal TDC, start +70 ps), giving the largest error over
the 16 held cycles.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | frozen outside +-45 ps for 16 ACQ cycles | far presets locked after 135 to 209 cycles | `tb_loop` |
| 2 | sign step at once | 16.3 ps, 2 codes of wind-up in the fourth tt attempt | scratch, Closed loop |
| 3 | half the sign step | 12.8 ps, 60-code presets unlocked after 400 cycles | scratch |
| 4 | no integral step on linear ACQ readings | 12.1 ps, but ACQ is no longer a PI | scratch |
| 5 (kept) | sign steps after six results outside | 7.7 ps, 12.3 ps at worst from +45 ps, far presets in 169 to 278 cycles | scratch, `tb_loop` |

**Loop path far beyond one cycle.** Figures are from Yosys, OpenROAD (buffering, no placement) and OpenSTA at
the slow library (1.08 V, 125 C) and the fast one, against the 6.4 ns cycle with a 5 % derate (`make sta`). The
integral step is registered from the previous result and the decode's one-count correction is a term of the
product sum. Left are the decode, the six-term sum with 7-bit and 4-bit multiplies, the rounding and the clamp.
Changes to ALIGN alone, which the path does not cross, moved it between 16.3 and 18.5 ns at slow, so
figures within about 2 ns of each other are map noise (`build/runs/A_sta_*`). The rows below the table's
seventh come from `build/runs/A_sta_new3`, `B2_sta_after` and `B2_sta_round`. Open (`loop_path_timing`).

| form | slow library | fast library |
|---|---|---|
| first cut, chained multiplies | 13.0 ns decode, 12.6 ns filter | |
| one multiply-accumulate | 13.7 ns (slack -7.3 ns) | |
| precomputed products | 16.3 ns (slack -10.15 ns) | 6.96 ns |
| integral step one cycle late | 21.4 ns (slack -15.3 ns) | 9.17 ns |
| and the correction as a sum term (kept) | 16.4 ns (slack -10.2 ns) | 6.95 ns (slack -0.63 ns) |
| third latency cycle, gains 0.85, acquisition gear 1.5 | 16.7 ns | 7.14 ns |
| one carry chain for the fine code | 18.6 ns | 7.90 ns |
| 7-bit word with the bounded ALIGN wait (map only) | 18.1 ns | 7.82 ns |
| 8-bit word, widened only | 16.45 ns | 7.08 ns |
| 8-bit word, rounding half code added to the integrator ahead of the proportional step (kept) | 14.64 ns (slack -8.44 ns) | 6.19 ns (slack +0.13 ns) |

The third cycle's 1.5 gear needs an adder where two was a shift, costs five degrees (56.1 against 61.2 deg,
model bench at tt) and pulls in slower (a preset 60 codes low locked at cycle 416 against `tb_loop`'s 400), so
it is not built. The worst path is in `ring_cal` (77.0 ns at slow, about 815 failing endpoints, and about 70 ns on the map with the drift-aware ALIGN, where the loop path is 15.5 ns at slow and 6.65 ns at fast). Hold is +0.277
ns at slow and +0.118 ns at fast. The reset net (fanout 2189) is unbuffered, so its recovery reads -27 ns at
slow.

**Logic power.** With every clock free-running a map of 2349 flops gave 38.9 mW in TRACK at the typical library,
mostly loop terms rebuilt every four cycles (`make power`, 512 TRACK cycles of the logic bench). Band search,
calibration, the gain step and scaling and the loop terms are now behind the kit's `sg13g2_slgcp_1`, and the
terms stop once a set is committed: 2331 flops, 1916 (82 %) gated, 2.12 mW (1.69 mW in flops) without clock tree
or wires (about 0.12 mW more for the `div_clk` load).

**Activity on a flattened netlist.** OpenSTA's `read_vcd` matched only the 79 port bits, so the script sets each
register's activity on its driving pin. `tests/rtl/tb_gate.sv` checks gated flops against ungated ones in Icarus
and Verilator.

**Loop terms late after a warm start.** In `benches/loop_beh.py` ALIGN held +56 ps for 13 cycles, as the stored
Ts and tres reached the sequencer after BIAS and the terms needed a 16-cycle round. The stored set now passes
through during BIAS and the terms take three cycles.

**Spurious HOLD at the end of BIAS.** With the re-arm held through BIAS the monitor saw a loss, so it clears its
count during the re-arm, and `tb_loop` checks that no warm start visits HOLD.

**Stale results after a swallow.** With the two-cycle latency a swallow leaves three stale results, and a
`tb_loop` monitor flagged a swallow at -97 ps with a skip of two, so the skip is three valid results.

**ALIGN.** A swallow moves the error by +500 ps only. ALIGN works out from one reading the least number of
swallows that brings the error inside +-270 ps, gives them on consecutive cycles and skips three results. The
table below also holds the attempts at a warm start 60 codes below lock (rows marked -60).

**ALIGN never ended 60 codes below lock.** A warm start 60 codes below lock never left ALIGN in 8 start phases
at tt, slow or fast (model bench). The DCO ran about 21 MHz slow, so the phase gained about 41 ps a cycle, each
reading called for 14 or 15 swallows and the drift landed it past +270 ps again. The next run now counts in the
move the last one did not make, and a reading the drift alone will carry into the window calls for no swallow.
Every preset case then locks, within 2.34, 2.62 and 3.10 us at tt, slow and fast, with lock, relock, bandwidth
and margin unchanged (`build/runs/M_model_*_align`, 76 to 87 CPU s each).

**ALIGN's wait on a stale drift estimate.** ALIGN did not measure the drift again while it waited, so a phase
that stopped after the estimate was taken held it outside the window. In the logic bench case `align_wait_still`
(run lands at -397 ps with an estimate of 648 ps on the 7-bit word, -326 ps and 670 ps on the 8-bit word) the old sequencer waited 31 readings and never left ALIGN
(`build/runs/A_logic_oldseq`). A wait now drops the estimate when a reading moves less than 12 ps toward the
window, or after 32 cycles, and the next reading is aimed without drift. The case reaches ACQ in 30 cycles
(`build/runs/A_logic`; on the 8-bit word `build/runs/A2_unbounded_logic` and `A2_bounded_case`), and `tb_align` adds a still, a creeping (13 ps a cycle) and a steady phase.

**The still-phase case lost its hazard at 8 bits.** `align_wait_still` put the still phase at a fixed 240 ps aim,
and at -366 ps the saturated count read 18 ps low, an error that counts twice in the reading plus its drift
(-273.8 ps, one swallow, no wait). The set-up now puts the phase midway in the span where a reading lies outside
the window but its drifted value calls for no swallow, from the window and the swallow step
(`build/runs/A2_before`, `A2_bounded_case`).

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | one swallow, then three results | up to 48 cycles (384 ns) against 0.12 us, relock 1024 ns at tt | `benches/loop_beh.py`, model bench |
| 2 (kept) | all swallows from one reading | +300 ps in 15 swallows and 19 cycles to ACQ | `tb_loop` |
| 2 | reference lost mid-run | swallows ran into HOLD, now cleared at the loss | `tb_loop` |
| -60, 1 | none | -60 never leaves ALIGN; -25, -35, -45 align in 8, 2 and 0 of 8 phases at tt | model bench at tt |
| -60, 2 | the run's leftover drift counted into the next run | -60 locks in 8 of 8, but +60 stays in ALIGN in 4 of 8: a drift estimate inside the window asked for zero swallows, which the 4-bit count took as sixteen | `build/runs/M_model_tt_align` |
| -60, 3 | and no swallow when the drift alone will bring the reading in | all 32 runs lock at every corner | `build/runs/M_model_*_align` |
| still phase, 4 (kept) | a wait drops the estimate after a reading that moves less than 12 ps toward the window, or after 32 cycles | a still phase outside the window reaches ACQ in 30 cycles against never; model figures unchanged at every corner, the 11 waits of its runs at most 6 cycles, none dropped | logic bench `align_wait_still`, `tb_align`, `build/runs/A_model_*_final` |
| still phase, 4 (case set-up) | still phase midway in the hazard span, from the window and the swallow step | hazard built again at 8 bits: 2 waits and ACQ in 30 cycles; without the bound 31 waits and no exit from ALIGN | `build/runs/A2_bounded_case`, `A2_unbounded_logic` |

**Band search.** Each trial sums the drift inside an 8-cycle window, leaves out the largest step when it is more
than 400 ps against the others, and ends on the nearer band of its final pair. At fast the reset Ts is 1.37
times the ring's, so a window across the reference wrap sums a step about 2.4 ns off. One tt phase still ends on
the farther band (band 37, fine 91, quick model) and locks in 2.479 us, but a full band step is left, which the
temperature-drift case needs smaller. Open.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | ends on the last band tried | band 29 (8 MHz off) against 30 (7 MHz) | `tb_cold` |
| 2 | drift summed per result | 860 ns against 0.5 us | logic bench cold start |
| 3 (kept) | 8-cycle window, nearer band | band 30, 622 ns, lock 2.96 us after search | `tb_cold`, logic bench |
| 4 | the fast corner | 2 of 8 phases on band 23, no lock | quick model at fast |
| 5 (kept) | step above 400 ps left out | 8 of 8 on band 31, 48 of 48 `tb_band` cases | quick model, `tb_band` |
| 6 | highest and lowest step left out | ended on 29 against the nearer 30, taken back | `tb_cold` |
| 7 | saturated readings skipped | 4 of 8 tt phases never locked | quick model, `build/runs/quick_tt_v4` |

**Start-up with a late or lost reference.** BIAS waits for four results with no loss, a loss in BAND or GAIN
restarts band search with the integrator at the stored code (GAIN's low code had moved it to band 33 instead of
32), and HOLD is entered only from ALIGN, ACQ and TRACK. In the logic bench a late reference kept BIAS waiting
400 cycles and every loss started a second search with no HOLD.

**A rebuild in TRACK tripped the filter's check.** It asked for `gains_ready`, which falls while the shadow copy
is rebuilt, and now asks for the first complete set. A 3 ps trim in TRACK changed the terms in one step, the
phase within 5.1 ps of the new lock point (`gear_rebuild`, logic bench).

**Calibration took 1.9 us of a 3 us lock.** Sixteen 8-cycle toggle windows and a division wait after each count
gave a 3.21 us lock (model bench at tt). The count search now decides from 2-cycle counts, toggle windows count
4 cycles, only the chosen pair is counted over 128 ns, and the dividers take 4 cycles. Lock from band search is
2.548 us at tt (quick model), and `tb_cal` stores Ts and tres within 0.24 ps.

**Short toggle windows can pick a step near 5 ps.** A 32 ns window resolves a candidate to 1.25 ps at 283 ps,
and a replay on the model bench's ring fits (`build/runs/replay_fit_fast`) picked a pair of 5.20 ps at fast
where 8-cycle windows picked 6.66 ps. Open. Counting the best two or three pairs over 16 cycles would keep the
lock time.

**Fine code through a sigma-delta.** Each cycle the filter adds the integrator (8 integer and 12 fractional
bits), the proportional term and the residue in one sum, clamps the integer part to 0 to 255 and keeps the 12
fractional bits as the next residue. The residue has one more bit below them, where a bit of a 16-bit LFSR with
a fixed seed is added to break idle tones. The modulator runs in every state. BAND and GAIN still see exactly the integer codes they set, because every preset clears the residue and
the dither alone needs 8192 cycles to carry one code. ALIGN and HOLD run it on the integrator with no
proportional term, so the DCO keeps the integrator's fractional frequency on average, where a rounded code
could drift by half a code a cycle (114 ps over 2 us). In the logic bench case `hold_modulated` the phase
moves 5.1 ps over 2 us of HOLD with the integrator at 130.49, against 109.7 ps for the rounded code
(`build/runs/logic_sd`, model). A cycle without a result keeps the last proportional term, as the old filter
kept its code. The co-simulation's `dbg_integ` is now the same sum without the proportional term, so `fine`
less `dbg_integ` is still the proportional share of the code that the loop bench's sign check reads.

**Integer fine codes wandered across a TDC step.** The model bench, by hand with the fits of the last clean CI
run, put the locked wander (rms of the output's displacement over 512 locked cycles, worst over 8 start phases
and the fine gain forced 0.8, 1 and 1.2) at 2.43, 1.22 and 2.51 ps at tt, slow and fast, with the fine code on
three values. A 0.91 ps code against a 7.9 ps step lets the phase drift across most of a step before a reading
changes. The sigma-delta was the first attempt and meets 1.0 ps at every corner. The figures below are from the
model, `build/runs/model_before_*` against `build/runs/model_sd_final_*`.

| figure | tt | slow | fast |
|---|---|---|---|
| `wander_ps`, integer codes | 2.43 | 1.22 | 2.51 |
| `wander_ps`, sigma-delta | 0.64 | 0.55 | 0.98 |
| `spur_dbc` | -27.9 to -42.8 | -33.8 to -44.9 | -27.6 to -40.7 |
| `bandwidth_mhz` | 3.43 to 3.38 | 2.81 to none (7 of 8 phases) | 2.79 to 2.84 |
| `lock_us` | 2.517 to 2.517 | 4.414 to 4.422 | 2.599 to 2.599 |

**The slow bandwidth lost a phase to the TDC's low edge.** With the sigma-delta, cold phase 3 at slow had no
-3 dB point, because the 20 ps modulation at 3.29 MHz took the error to -28.3 ps. A Stop less than one 4.97 ps
step after the first slow edge leaves every sample low, so it read as a saturated falling catch, lost a count
and decoded to about -80 ps. With 32 phases the same reading held one phase's relock in a three-cycle limit
cycle in ACQ for 2.6 us (-25, +3 and +31 ps, `build/runs/model_m1_slow`, model). Such a reading has a high
level, which a real falling catch never has, so the decode now takes it as a rising catch at count 1, at the
first slow edge only, because a time-out reading has the same fields at its own coarse count. Slow then gives
3.19 MHz and 432 ns over 32 phases (`build/runs/model_dec_slow`, model), and `tb_decode` sweeps the case at
five ring settings.

**The saturated proportional term lengthened the loop path.** With the proportional term saturated at 256
codes either way ahead of a 22-bit modulator add, the loop path took 20.93 ns at the slow library, because the
saturation waits for the whole product sum and the add brings a second carry chain. Past 256 codes the clamp
gives the same end code anyway, so the kept form adds the unsaturated term in the product sum's own 36-bit
width and clamps that. The 22-bit add waits for gain digits that arrive in carry-save form. Figures are from
`make sta` (Yosys map, no placement, 6.4 ns with the 5 % derate).

| attempt | loop path, slow | fast | cells, flops | run |
|---|---|---|---|---|
| rounded code, before | 15.91 ns (slack -9.71 ns) | slack -0.44 ns | 37,033, 2380 | `flow/sta.py` on 3bdac60 |
| 1, saturated term and a 22-bit add | 20.93 ns (slack -14.74 ns) | slack -2.55 ns | 37,251, 2430 | `build/runs/sta_sd1.out` |
| 2 (kept), one 36-bit sum | 16.15 ns (slack -9.95 ns) | slack -0.58 ns | 37,234, 2409 | `build/sta` |

**A `tb_loop` check read one cycle's code.** Its steep-DCO case expected a 1.5-code proportional step to land
on one or two codes, and the modulator's carry gave three (127 to 130). The check now takes one to three codes
and compares the two proportional terms directly, within 16 LSB.

**The beat check is dropped.** Calibration still had a Beat state that took the count-based step as it stood,
because the TDC has no coincidence path, and the new back end would need a free-running mode with an 11-bit
count for one. GAIN measures the fine gain in TDC counts, so an error in the stored tres largely cancels in the
loop gain. The state is gone and tres is the step of the 128 ns count. With the fine gain forced 20 % either
side, the -3 dB point stays within 2.20 to 3.63 MHz over 32 cold phases at every corner (`build/runs/after_*`,
model).

**Calibration's search was one 62.7 ns path.** `make sta` put the worst setup path at the slow library through
the search of one slow candidate against all 16 fast ones (`build/sta_before`), which also took 16 cycles after
the last window. A running best now pairs each candidate as it lands, eight pairs a cycle through five register
stages, with ties on the lowest slow and then fast index as before. Its stages take at most 5.59 ns at the slow
library, and calibration's worst path is now its period dividers at 15.47 ns (`build/sta`). Calibration is 8
cycles shorter, and the chosen sets, bands, Ts and tres are those of the previous logic in `tb_cal` and in 32
cold phases of the model at every corner (`build/runs/head32_*` against `build/runs/after_*`).

## Co-simulation

**Outputs above 32 bits are lost in d_cosim.** The vlnggen shim builds masks as `1 << i` on a 32-bit int, so the
wrapper splits the 50 outputs into `out_control` (20) and `out_enables` (30).

**vlnggen needs a `.v` file and plain options.** A parameter list broke its unquoted shell command, so
`cosim/build.sh` passes every option through a Verilator `-f` file.

**Two d_cosim instances crashed ngspice** after "Duplicate value 1 in cm_irreversible()", so the Icarus one has
`irreversible=2`.

**A failed assertion hangs d_cosim.** Verilator waits on its own mutex inside an assertion's `$error`, and the
first CI loop on transistors used no CPU after 18 minutes, so the ngspice runner stops any run idle for two
minutes.

**Icarus model.** `band - 32` unsigned gave band 0 an enormous rate and `div_clk` toggled without end, so the
frequency is computed in real arithmetic. Icarus reports time reversals of up to 5.4 ps, as ngspice cuts back
steps, and the bench counts them. The model took `swallow` on the next rising `div_clk`, so each swallow was
followed by a second (no lock in 150 cycles, `benches/loop_beh.py`), and it now follows `div16_tspc`.

**Behavioural loop at tt.** `make loop-beh` gives 13.0 ps over the held cycles on the present logic. A preset 4
codes low leaves a PI tail at 6 to 17 ps for about Kp/Ki, 40 cycles.

**Names.** `edge` is a Verilog keyword, so `pll_logic` declares `\edge ` and every testbench connects `.\edge
(...)`. ngspice lowers the case of `sim_args`, so the benches copy the Icarus image into each run folder.

## Closed loop

The tt loop bench runs the whole transistor deck as one transient: a short BIAS, settling, 16 held cycles, the
20 ps step and 24 cycles. Its presets come from two runs of the deck held in reset at two fine codes, and the
reference is placed by interpolating their divided-clock edges. Away from tt it measures rings, band, fine gain
and divider at the corner, a settling run puts a behavioural DCO and dividers beside the transistor TDC and the
logic, and a tracking run of the whole transistor deck starts in lock and checks ten cycles (`tracking_ok`).

**Cost and step.** A 30 ns open-loop run of `pll_analog` at tt (about 950 transistors) ran at 5.8 s/ns at its
tail with a 10 ps step and KLU, about 6 CPU s a ns. ngspice sets the truncation tolerance to 1 in any deck with
an XSPICE device and ignores `.options trtol`, so the loop bench sets `xtrtol=7`, and the DCO then reads 0.29 %
lower at band 38, fine 49 (run not recorded). The TDC bench keeps `trtol=1`.

**Presets and ring words.** At fast the two preset runs' divided edges lay 4.63 ns apart, as the divide-by-16
woke in different states, so a third preset run gives the tracking run its edges. The ring words first came from
another search (0x3dff and 0x3de7 at tt, below the 220 ps where the counters lose edges) and now from the
calibration windows and `ring_cal`.

| attempt | what it gave | cause |
|---|---|---|
| band from the DCO alone | band 35 needed fine 223 in place (first loop run) | tank loads of 15 and 10 fF against 60 and 19 fF measured |
| reference from the open-loop run | first reference edge 2.08 ns late (first hybrid run) | the divide-by-2 starts in any state |
| frequency read 12 to 20 ns | preset about 13 codes low (second hybrid run) | the DCO still crept |
| in-place run on transistors | fine 56 where about 24 was needed (`--settle-ns 80`) | other time steps without an XSPICE device |

**Attempts at the tt lock row.** The row asks for 20 ps over the 16 held cycles. Runs are `benches/loop_bench.py
--corner tt` unless named, and CI is a clean-clone CI run. In attempt 1 the logic read the saturated -56 ps for
18 cycles, in 3 the PI answered phase and frequency errors of opposite sign, 4's tail was the integrator's
wind-up, and 8 read +299 to +336 ps in ALIGN with coarse 2. In 11 the pull-in began at cycle 11 and overshot to
-19.7 ps in the held window, and after the step the logic read -61 ps for three cycles at -24.5 ps, the short
linear range below the lock point of a 6 ps step.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | hybrid | 42.4 ps, overshoot to -42 ps | `make loop-hybrid`, 1306 CPU s |
| 2 | hybrid, 80 ns settling | 14.3 ps, `tracking_ok` 1 | `make loop-hybrid`, 1307 CPU s |
| 3 | all transistors, presets from the same deck | 29.6 ps, +200 ps misread after the step | 4049 CPU s |
| 4 | level latch, trim, lock at Ts + 6.5 tres | 22.1 ps, `tracking_ok` 0 | 4272 CPU s |
| 5 | sign steps wait six results | 28.6 ps, held cycles still in the pull-in | 4436 CPU s |
| 5 | 14 settling cycles | 9.07 ps, `tracking_ok` 1, 16.2 mW | CI, 3941 CPU s |
| 6 | off plates from a divided rail | 37.4 ps, `tracking_ok` 0 | `build/runs/loop_voff/tt`, 4067 CPU s |
| 7 | stronger rings, calibrated words | hung at 180.7 ns on a fine count above 12 without `sat` | CI, 2598 CPU s |
| 8 | thermometer cap, trim -3.25 ps | 1446.4 ps, ALIGN swallowed on a misread start | `signoff sim signoff/pll.toml loop --corner tt`, 5733 CPU s |
| 9 | coarse close pair at minimum length | 11.31 ps, `tracking_ok` 1, 16.3 mW | CI, 5449 CPU s |
| 10 | integral step one cycle late, lock point read from the logic | 9.44 ps, `tracking_ok` 1, held mean -8.21 ps, 16.3 mW | `build/runs/V_loop_tt`, 2226 CPU s |
| 11 | and clock gates, the correction as a sum term, enables behind 1 kOhm in calibration | 19.67 ps, `tracking_ok` 0, held mean -8.64 ps; calibration kept 0x5ce5/0x5cee (6.0 ps), and the -3.25 ps trim no longer fitted (+3.75 ps in the loop) | `build/runs/V2_loop_tt`, 2541 CPU s |
| 12 | Start-seen flop, time-out, replica done, windows 8 ns apart, ideal enables, trim -3.25 ps | 8.23 ps, `tracking_ok` 0 (two readings of -61 ps at -27 ps), held mean -7.00 ps | `build/runs/K2_loop_tt`, 3195 CPU s |
| 13 | the same with the bench's loop drive and the trim found again (-4.19 ps) | 8.93 ps, `tracking_ok` 1, held mean -5.63 ps, 16.4 mW | `build/runs/K_loop_tt`, 3541 CPU s |
| 14 | 8-bit fine bank and word | hung at 180.5 ns: the first reading was +301 ps, ALIGN swallowed the long way round and a Stop near the time-out gave `sat` below 12 counts, which stops the logic's assertion | `build/runs/B2_loop_tt`, 1856 CPU s |
| 15 (kept) | the reference placed from a run at the preset code itself | 8.44 ps, `tracking_ok` 1, held mean -4.57 ps, 16.5 mW, `model_error_pct` 33.96 % | `build/runs/L_loop_tt`, 3962 CPU s |

**The divided clock's start-up is not linear in the fine code.** On the 8-bit bank the first reading of the tt
loop was +301 ps against the +70 ps aimed at. The bench placed the reference by a line through the divided-clock
edges of the preset runs at codes 105 and 137, whose edges lay 1.29 ns apart at 75 ns against 0.27 ns from
their frequencies, and the loop's code of 144 landed 223 ps from the line. The bench now runs the preset deck
once more at the preset code and takes the edge from it (`build/runs/B2_loop_tt`, `L_loop_tt`).

**The model's step response moved on the 8-bit bank.** The model summed -318.6 against -237.8 ps on transistors
(33.96 %, clean-clone CI run of b3f9615) and -132.7 against -190.7 ps (30.45 %, CI run of 9da23ba), against 18.23 %
on the 7-bit bank. Cycle by cycle the logic answered alike in both (the fine code moves two results after the
step, with the same proportional and integral steps), but the model's TDC reads without noise, so its sum hangs
on where the stepped error falls between bin edges. In the run of 9da23ba six trims 0.25 ps apart held -3.1 to
-3.4 ps and summed -266.8 to -132.7 ps, while the transistor TDC read both 0 and -7 ps between -4.4 and -0.1
ps. The model's logic also held the DCO in place's fine gain (0.4765 MHz a code) against its own DCO's 0.441, so
its loop ran 8 % slow. The comparison now gives the model's logic its own DCO's gain and averages the step over 32
trims spread across one TDC step, each response taken from its own held mean and the mean placed on the
transistors' held mean. Runs are `--compare-only --reuse-fit` on copies of the two CI runs, and scratch runs in
`build/cmp` on the same saved fits, model against schematic.

| attempt | what changed | 9da23ba | b3f9615 | run |
|---|---|---|---|---|
| 1 | one trim, the one whose held mean comes nearest | 30.45 % | 33.96 % | the CI runs, and `build/cmp/old4_copied`, `old1_copied` |
| 2 | the model's own fine gain, one trim | 25.83 % | 36.19 % | `build/cmp/old4_own`, `old1_own` |
| 3 | the copied gain, the mean of 32 trims | 8.28 % | 15.28 % | `build/cmp/re_9da23ba`, `re_b3f9615` |
| 4 (kept) | the model's own gain and the mean of 32 trims | 5.91 % | 7.15 % | `build/runs/M_cmp_9da23ba`, `M_cmp_b3f9615`, and 5.91 % with the blocks fitted again (`M_cmp_9da23ba_refit`, 454 CPU s) |

With 16 or 64 trims, or the warm start moved to 1.1 or 5.3 ns, the kept form gave 4.42 to 9.05 % and 5.28 to
9.41 % (`build/cmp/robust`). Alone, the 32 responses of the run of 9da23ba sum -276.5 to -59.4 ps once placed, so
one step on a TDC without noise is not a measure of the model. The 7-bit tree of ff45eb0, run again on
transistors (`benches/loop_bench.py --corner tt --jobs 1`, 3404 CPU s), gave its 18.23 % again, and the kept form
gives 16.54 % on it (13.80 to 14.91 % with 16 or 64 trims, `build/runs/M_cmp7_ff45eb0`, `build/cmp/seven_16`,
`seven_64`). The model recovers slower in all three runs, because the transistor TDC reads one code over about
1.5 steps below the lock point (-8 ps from -13.8 to -2.3 ps on the 7-bit tree, -15 ps from -18.7 to -6.8 ps on
9da23ba), which the model's even bins do not follow. Open, as a fidelity limit of the model's TDC. The model's DCO moved onto the preset runs' line in
place gave 4.46 and 3.35 % (`build/cmp/ip4_scale`, `ip1_scale`) and was not kept, because it fits the model's DCO
to the transistor deck.

**The modulated loop on transistors holds below the lock point.** With the sigma-delta, the lock point on the
step boundary and the trim at -8.5 ps, the tt loop locks and tracks (`tracking_ok` 1, 7.23 ps over its 16 held
cycles, model match 11.12 %), but holds at a mean of -5.99 ps, more than a quarter of its 7.91 ps stored step,
where the model holds within 0.25 ps at every corner. The transistor TDC keeps one reading over about 1.5 steps
below the lock point (see the model match above), and the trim comes from a sweep with one point a step, so it
cannot centre that bin. Attempt 1 of the held mean, on the schematic (clean-clone CI run of 324275e, bench `loop` at
tt). Open (`loop_held_offset`). At slow and fast the settling runs hold -3.98 and
+0.02 ps, and the largest held error at slow fell from 20.92 to 10.25 ps.

**Two-run form at slow and fast.**

| corner | run | what it gave |
|---|---|---|
| slow | `--tdc behavioural`, build/runs/loop_two/slow_beh, 506 CPU s | 12.9 ps, `tracking_ok` 0 (the stand-in's edges are placed to a 10 ps step) |
| fast | build/runs/loop_two/fast, 1140 CPU s | settling run hung at 56 ns with no message |
| tt | settling run with the transistor TDC and a DCO model not from the bench's fits, build/runs/settle_tt_transistors | 1.80 ps from +85.6 ps |
| fast | CI run of attempt 9 | 5.24 ps from 86.0 ps, `tracking_ok` 0 |
| slow | CI run of attempt 9 | stopped in its calibration windows |
| slow | Start-seen flop, time-out, replica done, windows 8 ns apart, `build/runs/K_loop_slow`, 2747 CPU s | 6.51 ps from 85.4 ps, held mean +0.20 ps, `tracking_ok` 1 |
| fast | the same tree, `build/runs/K_loop_fast`, 3168 CPU s | 4.17 ps from 86.2 ps, held mean -0.81 ps, `tracking_ok` 0 (tracking run started 15.9 ps off) |
| slow | tracking run started at the lock point with the 20 ps step and the model beside it, release 48 ns, `build/runs/E_loop_slow` (branch not merged), 3486 CPU s | 6.51 ps from 85.4 ps; tracking run drifted to -15 ps, where the TDC read -78 ps for four cycles, `tracking_ok` 0; no `model_error_pct`, the model warm-started at fine 95 stayed in ACQ |
| fast | the same, `build/runs/E_loop_fast` (not merged), 4069 CPU s | 4.17 ps from 86.2 ps; tracking run drifted to +24 ps, `tracking_ok` 0; `model_error_pct` 43.4 % with the transistors at +24.2 ps before the step |
| slow | 8-bit fine bank, `build/runs/L_loop_slow`, 2976 CPU s | 5.49 ps from 85.4 ps, held mean +2.09 ps; tracking run from +14.0 ps drifted to -14.7 ps, where the TDC read -78 ps for four cycles, `tracking_ok` 0 |
| fast | 8-bit fine bank, `build/runs/L_loop_fast`, 3347 CPU s | 2.36 ps from 86.2 ps, held mean -0.07 ps, `tracking_ok` 1 |

**The DCO's creep outlasts the tracking run's 48 ns release.** The fast tracking run's 15 ps start is the bench's
own aim (`TRACK_START_ERROR`), and the rest is drift. Held in reset, the DCO moves 1.7 MHz at fast and 0.7 MHz at
slow after 40 to 48 ns, against about 0.3 MHz left at the tt loop's 80 ns, so the phase drifts 1.5 to 3 ps a
cycle during BIAS and ALIGN (`build/runs/E_creep_fast`, `E_creep_slow`, 140 ns preset decks). A release at 80 ns
is not run yet, and the step in the tracking run was not merged, as it cost 740 to 900 CPU s a corner and failed
its check at both corners.

## Model

**Calibration on the fitted rings left a stage empty.** The model at tt ended in `cal_fail` in all eight phases
with 0x3FE0 and 0x7FC1 (`signoff sim signoff/pll.toml model --corner tt`), as the rings are far from the
additive rings of the RTL testbenches. Calibration now searches measured sets (TDC rings).

**GAIN read twice the fine gain, and relock was slow.** In the cold runs at fast phase 0 had 28 results in 58
cycles, as with Stop more than about 2.8 ns after the reference the conversion and clear are not over by the
next edge. Bandwidth fell to 1.5 MHz at fast and 1.0 MHz at slow, and GAIN now scales by the cycles between
readings. Relock after the 2 us loss took up to 1.2 us (1208 ns at slow against 800 ns) with one swallow every
four cycles, and ALIGN now takes all its swallows from one reading.

**The tracking loop hunts over three codes.** Locked at tt (warm start) the fine code cycles 47, 48, 49 over
about 20 reference cycles, a line of -31 to -32 dBc near 5 MHz (warm runs -30.5 to -43.0 dBc) against the -45
dBc stretch limit. Open.

**Counts and done.** The model changed the counts and toggled `done` in one time step, so windows read
conversion results, and it now changes the counts 10 ps before `done`. Its full-window conversion of the
transistor TDC returned 1 with `sat` at slow, so the slow done delay (3777 ps) comes from a conversion that
ended early, as the bench's log says.

**The model beside the transistor loop.** Started at the transistor loop's integrator code, the model ran about
3 MHz off and summed -1018.8 ps after the 20 ps step against -265.8 ps on transistors, because the standalone
DCO bench reaches 4.0 GHz about 8 codes below the DCO in place. The model therefore locks on its own integrator,
with the trim of nine around a first estimate whose held mean comes nearest the transistors' (-21 gave -5.17 ps
against -5.63 ps, moving by TDC bins). The row then read 18.2 % (loop bench `--compare-only` on the saved tt run
`build/runs/D_loop_tt`, 255 CPU s), and 18.23 % from the whole bench in the clean-clone CI run of ff45eb0.

**Lock at slow takes 4.85 us in half the phases.** With the transistor TDC converting at slow the fits run there
for the first time. Relock 440 ns, bandwidth 2.46 MHz and margin 60.8 deg are met, but lock takes 4.39 to 4.85
us in four of eight cold-start phases against 3 us (model bench at slow, 224 CPU s). In those phases GAIN read
0.699 ps a code against the model's 0.66, and calibration kept rings near 305 to 316 ps, above the 240 ps aimed
at, which the ring buffers cannot reach at slow with 14 enabled. Open, first recorded attempt at the slow lock
row. On the 8-bit bank the slow lock takes 3.618 us and relock 432 ns, with bandwidth 3.42 MHz and margin
61.1 deg (`build/runs/L_model_slow`, 235 CPU s).
**GAIN fell back to the stored gain in three slow phases.** On the last CI run's fits, cold lock at slow took
4.28 to 4.41 us in phases 0, 2 and 5 of 8 and at most 2.67 us in the others (`build/runs/before_slow`, model).
There GAIN kept the reset gain of 0.898 ps a code and preset code 128 against a lock code of 111, and ACQ spent
1.2 us walking the integrator by sign steps while the proportional term held the phase 80 ps out. The low code
drifts only 13 ps a cycle at slow, so its 16-cycle window held one run of four unsaturated readings, three cycles
apart. A window now runs on until its readings span four cycles, up to 32, and `tb_gain` covers the case.

| row | attempt | what changed | what it gave | run |
|---|---|---|---|---|
| `lock_time` | 1 | GAIN windows run on to 32 cycles | slow 2.544 to 2.686 us over 8 phases | `build/runs/gainfix_slow` |
| `lock_time` | 2 (kept) | and the running best in calibration, no Beat state, 32 cold phases | worst of 32: 2.654 us slow (phase 9), 2.469 tt, 2.569 fast | `build/runs/after_slow`, `_tt`, `_fast` |

The previous logic gives 4.864, 2.572 and 2.662 us over the same 32 phases (`build/runs/head32_*`). Some states
still run over their budgets in the Logic section of the plan: BAND takes 0.63 us at every corner against 0.5,
CAL 1.23 us at slow and 1.19 at fast against 1.15, GAIN up to 0.41 against 0.3, and ALIGN up to 0.22 against
0.16 (`build/runs/after_*`, model).

**The DCO's temperature drift is far from linear.** At tt, band 38 at fine 64 moves 24.9 MHz from -40 to 27 C
and 14.8 MHz from 27 to 125 C (39.7 MHz in all), and the fine range is 0.937 and 1.081 of its 27 C value at the
two ends. The model's ramp therefore passes through the fit's 27 C rather than along a line between the ends
(`build/runs/C_model_tt`, DCO on transistors).

**The 7-bit bank cannot hold the drift.** All eight ramp cases (both directions, the search's own residue or
0.9 of half a band step on the drift's side, fine gain nominal or 20 % low) clamp the fine code between -12 and
50 C and lose lock a few degrees later, because 127 codes of 0.348 MHz give about +-22 MHz around the band
search's code against 39.7 MHz of drift and up to 7 MHz of residue (`build/runs/C_model_tt`, model). On the
8-bit bank every case holds (least headroom 9 codes, 125 to -40 C with the forced residue and a 20 % low gain),
where a calculation on the 7-bit fit had left two cases short. The DCO drifts 35.1 MHz at the 8-bit
bank's band against 39.7 MHz at band 38 (`build/runs/L_model_tt`).

| row | attempt | what changed | what it gave | run |
|---|---|---|---|---|
| `band_drift` | 1 | none (7-bit bank, 0.348 MHz) | 8 of 8 ramp cases clamp, -12 to 50 C, headroom 0 codes | `build/runs/C_model_tt` |
| `band_drift` | 2 (kept) | 8-bit bank, 0.451 MHz a code at tt | all 8 ramp cases hold lock without a clamp, least headroom 9 codes (125 to -40 C, forced residue, gain 0.8), largest error 14.0 ps | `build/runs/L_model_tt` |

**The model had no TDC time-out.** The model's TDC converted at the next `div_clk` edge however late it came,
where the transistor TDC ends a conversion with no Stop by its time-out (fine 0, `sat`, the coarse count
frozen), so no bench ever gave the logic a time-out reading. The model now times out as fitted from a no-Stop
conversion of the transistor TDC at each corner. With the committed logic it gave over 32 phases at tt / slow
/ fast 10 / 1 / 18 cold starts that never locked in 8 us, 6 / 1 / 17 returns that never relocked, and at fast
15 `cal_fail` and 24 assertions (`build/scratch/eval/orig`, model, fine gain x1). The causes: ALIGN aimed runs
and measured drift from the time-out's one decoded value; band search summed steps to and between time-out
readings, so a window parked in the zone read no drift and chose a wrong bit (band 40 for 43 at tt); GAIN found
no unsaturated reading in the zone and kept the stored gain; in CAL a conversion of a reference edge in the gap
timed out beside the window's result, the two `done` toggles cancelled in the capture, the window result was
lost and calibration failed; at fast the frozen count (21) lies below the wrap count, so the loop filter took a
time-out reading as a late Stop and drove the fine code to 255 (preset +60 case).

The fix: a time-out reading is flagged with the error. ALIGN steps one swallow on it and leaves its drift
estimate alone. Band search leaves time-out readings and the steps across them out, runs a window with no step
on to 28 cycles, and one still without a step asks the sequencer for a placement, runs of 8 swallows until a
measured reading, then runs again; GAIN asks for one and restarts a window that meets a time-out before it is
usable. The capture keeps the earlier of two results in one cycle, ring calibration takes a window's result only
in the cycle after its gap, and the decode and the filter's wrap treat every time-out reading as negative.

| row | attempt | what changed | worst lock of 32, tt / slow / fast | run |
|---|---|---|---|---|
| `lock_time` | 3 | time-out in the model, ALIGN stepping, CAL unchanged | 6.78 / 4.59 us / 12 phases never lock | `build/runs/fault_*` |
| `lock_time` | 4 | and capture, CAL, band search and GAIN placement, aimed at 2 ns | 10 phases never lock / 2.955 / 2.831 us | `build/runs/fix2_*` |
| `lock_time` | 5 | placement by runs of 8 swallows, a starved window placed at 8 cycles | 3.334 / 2.891 / 3.901 us | `build/scratch/eval/parked8` |
| `lock_time` | 6 | a starved window runs on to 20, 32 or 40 cycles before a placement | 2.829 / 2.891 / 3.637, 2.893 / 2.891 / 3.125, 2.998 / 2.891 / 3.547 us | `build/scratch/eval/cap20`, `cap32`, `cap40` |
| `lock_time` | 7 | after a placement the engines measure at once, window cap 28 (kept) | 2.877 / 2.827 / 3.021 us | `build/runs/final_*` |

Placing a window with no measured reading after 12 or 16 cycles, or runs of 7 swallows, gave 3.32 and 3.22 us
and 3.11 us at fast (`build/scratch/eval/parked12`, `parked16`, `p7c28`). At fast BAND still takes up to 1.11 us
against 0.63 us without the time-out, because the zone there is 3.8 ns of the 8 ns period and the band next to
the right one parks in it. Relock is 416 / 448 / 448 ns and the bandwidth 3.42 / 3.20 / 2.84 MHz
(`build/runs/final_*`, model).

## CI time

CI runs every bench at every corner and sample in one `signoff run` on 8 cores, and a run of `.ci/run` past
120 minutes does not land. The clean-clone run of 6572d97 took 4554 s of wall time and about 607 CPU minutes of
bench runs, 450 of them in the eleven tdc runs and 174 in the loop (`benches/cpu_report.py` in its log).

**The mismatch samples ran the whole TDC bench.** Each sample ran the one-reading cases, the counter speed run
and the whole sweep, about 42 CPU minutes a sample, though its row takes the fine step alone. By hand at tt the
whole bench took 1848 CPU s: cases 888, windows 476, sweep 291, counter speed 181 (`signoff sim signoff/pll.toml
tdc --corner tt --samples 2`, `build/signoff/A_tdc`). A sample now runs the calibration and the sweep up to its
last unsaturated point, and its race table holds the races of those transients. In the clean-clone CI run of
b3f9615 the six samples that reach their sweep took 15.3 to 15.6 CPU minutes each, 95 for all eight against
about 255 before, beside 35 to 37 for the whole bench at tt, slow and fast.

**A shorter sweep moved the samples' fine steps.** The first sample sweep also left out the saturated first
conversion, and in a clean-clone CI run samples 5, 6 and 8 read 6.85, 8.69 and 7.20 ps against 7.63, 7.10 and
6.63 ps before (sample 7 read 7.31 ps in both). The sweep's conversions follow one another in one transient,
so the first one changes the counts after it. The sample sweep now keeps it and leaves out only the high point,
which comes last. In the CI run of b3f9615 samples 5 to 8 read 7.63, 7.10, 7.31 and 6.63 ps again, and samples
1 and 3, which stopped before at their high point or their one-reading cases, print 7.04 and 8.67 ps.

**Runs went on past the last edge they read.** The tt loop ran 12 ns past the last reference edge that a figure
reads, and the two-run form's tracking and settling runs 20 and 12 ns. A first cut to 3 ns after that edge
lost the edge itself, because the reference source leaves out a pulse that does not fit whole, and every loop
run of that clean-clone CI run stopped on "no Stop was found for reference edge" (57 at tt, 33 in the settling
runs). Runs now end 4.5 ns after the edge, 7.5 ns sooner at tt and 15.5 ns sooner in the tracking run, about 30
and 60 CPU s at the 3.8 CPU s a ns that the tt closed loop took in TRACK in that run.

**The tt loop waited on work that needs none of its results.** The band search on the DCO alone waited for the
calibration windows, and the model's nine trim runs went one after another after the transient. The band search
now runs beside the calibration, whose toggle windows take three runs at once as in the tdc bench, and the trim
runs go three at a time. In the CI run of b3f9615 calibration and band search took about 4.7 minutes, the
closed-loop transient started 15 minutes in, and the whole tt loop took 49.4 minutes and 60.4 CPU minutes.

**The tt loop shared its core.** Sign-off starts all 21 bench runs at once, and only the tdc runs lowered their
priority. Every bench but the whole tt loop now does (tdc 10, the model, the DCO and the two-run loops 5), and in
CI the tt closed loop kept 99 % of a core while the load stood at 20 to 30.

**The tdc corners ended last.** In the CI run of b3f9615 the tt loop ended 49.4 minutes into the sign-off and
the tdc runs at tt and fast 53.2 minutes in, because their one-reading cases (15 to 17 CPU minutes each) run at
the same low priority as the eight samples. The run took 3393 s of wall time against the 60-minute target.

**CI past 120 minutes on a slower machine.** The clean-clone CI run of 16b1849 took 7588 s, with 745 CPU minutes
of bench runs against 355 in the run of 324275e. The `dco` bench, unchanged this round, took 7.0 CPU minutes
against 3.5, and 124 CPU s at tt run alone afterwards, so the machine ran about half as fast; the model bench
grew about 2.5 times, as its fits add the no-Stop conversion. Not run again on a faster machine.
