# Blocks

The analog part of the PLL is an LC oscillator with two switched capacitor banks, a feedback divider (CML divide-by-2, a CML to CMOS converter and a TSPC divide-by-16), an output buffer, a common bias and a cyclic Vernier TDC. Every block is one subcircuit in `circuits/NAME.spice`, and apart from the coil model it is built from the kit's lv MOS devices, MIM capacitors and rppd resistors at 1.2 V. The sizes below are first-cut sizes for the typical corner, and the reason for each is the one written beside the device in the netlist. Wire loads in the netlists are estimates, not extracted values.

Measured figures quoted here come from schematic simulation, and each one names the bench or run that made it.

## DCO

### coil

The tank inductor is a differential pi model of 1.1 nH with Q of about 15 at 4 GHz. The winding is split at the centre tap into two 0.55 nH halves, each with 0.9 Ohm in series, and each port has 20 fF of oxide capacitance to a 400 Ohm substrate resistor returning to the centre tap. The inductance is scaled by the corner parameter `coil_l_factor` and the resistance by `coil_r_factor`. The series resistance also follows the metal tempco of 0.39 %/K referred to 27 C.

| port | direction | function |
|---|---|---|
| p | inout | tank node |
| n | inout | tank node |

### dco_core

The core is a complementary cross-coupled pair (PMOS pair to vdd, NMOS pair to a common tail) with the tail current mirrored from `ibias`. The tail carries 2 mA rather than the 3.75 mA budget, because above about 2 mA the swing is limited by the supply and the extra current only pushes the tail into triode.

| port | direction | function |
|---|---|---|
| tp, tn | inout | tank nodes |
| ibias | in | 50 uA reference, diode-connected here |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| PMOS pair | 240 um / 0.13 um, 48 fingers | the stack must still carry the current at 1.14 V and ss, and it sets the tank common mode near 0.78 V |
| NMOS pair | 64 um / 0.13 um, 32 fingers | sets the small-signal gain, for a quick start in band 0 at ss |
| tail mirror | 4 um / 0.5 um, 1:40 | 2 mA from 50 uA, wide for a low saturation voltage |

At tt the DCO bench (`benches/dco_bench.py`, schematic) gives a tank swing of 1.74 to 1.86 V differential peak-to-peak in the bands that cover 3.90 to 4.10 GHz, around a common mode of 0.75 to 0.80 V. At the slow corner (`benches/dco_bench.py --corner slow`, schematic) the same bands swing 1.36 to 1.53 V.

### dco_band_bank

The band bank is a fixed MIM capacitor plus six binary-weighted differential units (32, 16, 8, 4, 2 and 1 unit), each made of two MIM capacitors with an NMOS switch between them. A low bit turns the switch on and adds the unit, so a higher code gives a higher frequency. A high bit turns the switch off and pulls both plates to vdd through the bias resistors, which reverse-biases the junctions and cuts the off capacitance. Note that at the top band the off switch sees up to 1.65 V from drain to gate, above the nominal 1.2 V, and the drawn block must check this against the kit's oxide limit.

| port | direction | function |
|---|---|---|
| tp, tn | inout | tank nodes |
| band5 ... band0 | in | band code, MSB first, higher code gives higher frequency |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| fixed capacitor | two 11.4 um squares, facing opposite ways | sets the top band near 4.4 GHz at tt beside the 8-bit fine bank, and each tank node sees the same plate parasitics |
| unit capacitor | 4.17 um square | 27 fF a unit, about 15 MHz at 4 GHz |
| unit switch | 8 um / 0.13 um, 2 fingers | unit Q of about 40 at 4 GHz |
| bias resistors | rppd 0.5 um by 40 um | about 21 kOhm, a light load on the tank |
| code inverter | 1 um / 0.5 um | slow edges are fine for a static code |

### dco_fine_bank

The fine bank holds 255 unit MOS capacitors in eight binary groups. Each unit is an NMOS with its gate on a tank node and its source and drain on the code bit, so a high bit depletes the channel and removes capacitance, and a higher code gives a higher frequency. The two halves of a group draw opposite currents from the bit line, so the logic driver sees little of the tank.

| port | direction | function |
|---|---|---|
| tp, tn | inout | tank nodes |
| fine7 ... fine0 | in | fine code, MSB first, higher code gives higher frequency |
| vdd, vss | supply | |

The unit is 1.11 um by 0.13 um, sized for 0.45 MHz a unit near 4.0 GHz at tt, so the bank spans about 115 MHz there. That range holds the DCO's drift at a fixed code over temperature plus half a band step in either direction, because tracking never changes the band. The MOS capacitor swings through its threshold over the cycle, and only part of its oxide capacitance follows the code, so the unit moves with process and temperature. The dco bench gives 0.451, 0.431 and 0.495 MHz a code near 4.0 GHz at tt, slow and fast, and the crossings 0.342 MHz at ss_cold and 0.525 MHz at ff_wcs (schematic). The bank's added capacitance lowered every band, and the fixed capacitor was made smaller to bring the top band back up.

### dco

The DCO level contains `coil`, `dco_core`, `dco_band_bank` and `dco_fine_bank` on one tank, plus 20 fF on each tank node for about 150 um of TopMetal1 bus from the coil to the banks.

| port | direction | function |
|---|---|---|
| tp, tn | out | tank nodes, to the divide-by-2 and the output buffer |
| band5 ... band0 | in | band code |
| fine7 ... fine0 | in | fine code |
| ibias | in | 50 uA reference from `bias` |
| vdd, vss | supply | |

## Dividers and bias

### div2_cml

The divide-by-2 is a master-slave pair of CML latches with rppd loads, closed in a loop. There is no tail device, because a tail does not fit under three stacked pairs at 1.14 V. The clock pairs sit on vss instead and mirror the `ibias` diode through their gate resistors, with the tank AC-coupled onto their gates, so their current rises with the clock swing.

| port | direction | function |
|---|---|---|
| ip, in | in | tank, connected directly |
| op, on | out | 2 GHz differential output |
| ibias | in | 50 uA reference, diode-connected here |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| bias diode | 1.4 um / 0.13 um | 1:15 to one clock device |
| bias capacitor | 150 fF | holds the bias against the clock kick |
| clock coupling | about 290 fF | 90 % of the swing reaches the gate |
| gate resistors | 5.2 kOhm | high-pass near 100 MHz |
| loads | 450 Ohm | 0.6 V swing |
| clock devices | 21 um / 0.13 um | 0.75 mA at rest |
| sense pair | 24 um / 0.13 um | switches fully on 0.3 V |
| latch pair | 20 um / 0.13 um | hold gain near 2 |

The latch loop is regenerative. In a scratch testbench of the divide-by-2 alone (schematic) it self-oscillates near 3.9 GHz output with no input, and it divides 0.4 to 1.2 Vpp from 3.5 to 5 GHz at tt, at 3.0 to 3.9 mA. The feedback chain does not yet run at 0.4 Vpp at the slow corner (`benches/divider_check.py --corner slow --vpp 0.4`), so the DCO must deliver at least 0.6 Vpp differential there.

### cml2cmos

The converter is a resistively loaded pseudo-differential pre-amplifier, followed on each side by two AC-coupled self-biased inverters and two inverter drivers at fan-out two. The input is AC-coupled onto the pre-amplifier gates. Each self-biased stage is held at its own threshold by its feedback resistor, because on a slow die the inverters do not reach the rails at 4 GHz and any offset left there would move the duty cycle. There are four inversions after the pre-amplifier, so `out` follows `ip`. The block is used twice, once after the divide-by-2 and once as the output buffer on the tank.

| port | direction | function |
|---|---|---|
| ip, in | in | differential input |
| out, outb | out | CMOS outputs |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| input coupling | 100 fF | ten times the pre-amplifier gate |
| gate resistors | 10 kOhm | high-pass near 160 MHz |
| bias resistor and diode | 12 kOhm, 1 um / 0.13 um | about 50 uA into the diode, 1:8 to one input device |
| pre-amplifier loads | 1.2 kOhm | gain near 5 at 0.4 mA |
| pre-amplifier inputs | 8 um / 0.13 um | 0.4 mA at rest |
| stage coupling | 55 fF | six and three times the next inverter gate |
| feedback resistors | 20 kOhm | |
| self-biased inverters | 2/4 um, then 4/8 um | fan-out two, because 4 GHz is only a few gate delays |
| drivers | 8/16 um, then 16/32 um | full swing into 100 fF at 4 GHz |

The output duty cycle was 49.5 to 50.5 % at tt, slow and fast in `benches/divider_check.py` (schematic).

### div16_tspc

The divide-by-16 is a ripple of four TSPC toggle stages clocked from the 2 GHz CMOS clock through a clock gate. The fourth stage is retimed on the next rising edge of the first stage's output, a full 1 GHz period after the ripple, so `div_clk` follows `clk` by one toggle stage, one flip-flop and the buffer. A swallow request is taken after `div_clk` falls. Two flip-flops on `clk` behind the retimed output build the request window, and a one-cycle pulse, moved to the falling edge of `clk`, gates exactly one 2 GHz pulse away, so the `div_clk` period in which `swallow` is high lasts 8.5 ns instead of 8 ns. The clock gate only changes after a falling edge of `clk`, so it cannot cut a high phase short.

There is no reset. Every state of the ripple counter is a valid count and the request flip-flops flush within four clock cycles, so the divider runs from whatever state it wakes in. ngspice finds no DC operating point for this block, and benches start it from rest with a supply ramp and `uic`.

| port | direction | function |
|---|---|---|
| clk | in | 2 GHz CMOS clock from the first `cml2cmos` |
| swallow | in | logic request, synchronous to `div_clk` |
| div_clk | out | 125 MHz feedback clock (TDC Stop and logic clock) |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| every device | 0.13 um length | 2 GHz with margin |
| toggle evaluate NMOS | 2 um | the internal node falls fast on the clock edge |
| toggle output PMOS | 3 um | the rising output sets the ripple delay |
| toggle output NMOS | 1 um | the falling output is off the ripple path |
| output buffer | 3/6 um | 30 to 50 fF of clock wire and TDC input |

`benches/divider_check.py` (schematic) gave 8.000 ns periods at tt with one 8.499 ns period for each `div_clk` cycle with `swallow` high, and 8.5 ns for the swallowed period at the slow corner.

### bias

The bias is a constant-gm reference with a 4:1 NMOS pair, an rppd resistor under the wide side and PMOS output mirrors. Every output mirror is the same device as the core PMOS, so each `ibias_*` port sources 50 uA at tt into a diode-connected NMOS in the receiving block. A weak pull-up holds the start-up node high while the core is off, so a start-up NMOS pulls the PMOS gates down until the NMOS side conducts. Asserting `pd` shuts every PMOS and grounds the NMOS gates. `ibias_buf` is left open in `pll_analog`, because both `cml2cmos` copies bias themselves.

| port | direction | function |
|---|---|---|
| pd | in | high powers everything down |
| ibias_dco | out | 50 uA to `dco_core` |
| ibias_div | out | 50 uA to `div2_cml` |
| ibias_buf | out | 50 uA, unused in this cut |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| NMOS pair | 4 um / 1 um, ratio 1:4 | long devices keep the current law close to square, and the ratio of 4 halves the gate drive difference |
| resistor | 2.4 kOhm | sets 50 uA at tt |
| PMOS mirrors | 8 um / 1 um, 2 fingers | the same device in the core and every output |
| mirror gate capacitor | 150 fF | steadies the mirror gate |
| start-up pull-up | 0.5 um / 2 um | about 5 uA, only lifts the start-up node |

In `benches/divider_check.py` (schematic) the bias comes up within 4 ns of the supply ramp and the divider runs by 5 ns.

## TDC

### tdc_ring

The ring has three inverting stages, each made of five tristate inverters in parallel, so the period is trimmed by enabling buffers. A NAND2 start gate drives the stage-1 node `n1` beside the stage-1 tristates, and a footer under stage 1 opens while `start` is low, so the ring rests with `n1` high. The output `osc` is `n1` gated in a NAND3 with `start` and `q`, a copy of `start` delayed by four inverters (about 100 ps), then inverted. The ring therefore rests with `osc` low and gives its first rising edge about one period after `start` rises, and `start` in the NAND3 keeps a stopping ring from making a last rising edge. The stages differ in buffer width, which gives three distinct step sizes per ring. The block is used twice, as the slow ring and the fast ring.

| port | direction | function |
|---|---|---|
| start | in | low holds the ring at rest with `osc` low |
| en14 ... en0 | in | buffer enables, high enables (stage 1 = en0 to en4, stage 2 = en5 to en9, stage 3 = en10 to en14) |
| osc | out | ring output |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| every ring device | 0.13 um length | at twice the length the ring ran near 700 ps, so we accept the extra flicker noise |
| stage 1 input pair | 0.4 um NMOS, 0.6 um PMOS | 1.5:1 for equal edges |
| stage 2 input pair | 0.35 um NMOS, 0.5 um PMOS | narrow, the slowest stage on purpose |
| stage 3 input pair | 0.5 um NMOS, 0.75 um PMOS | drives stage 1 and the start gate |
| enable pairs | 24 times the input device | their gates are static and their junctions sit inside the stack |
| start gate | 3.1 um PMOS, 2.4 um NMOS | strong, keeps the stage-1 buffer step small |
| stage 1 footer | 12 um | carries five stage-1 pull-downs |
| output inverter | 2.0/1.0 um | drives the counters, control and detector |

With the reset enable words 0x1CE7 and 0x1CEF (9 and 10 buffers) the tdc bench's first calibration window measures the slow ring at 356.5 ps at the slow corner and the fast ring at 177.2 ps at the fast corner (clean-clone CI run of 4b89d25, schematic core), outside the 180 to 330 ps window, so the calibration must change the number of enabled buffers at the corners.

### tdc_edge_det

The edge detector buffers both ring outputs through one identical inverter each, so each ring sees a light load and the sample keeps its timing. A TSPC flop samples the buffered slow level on each rising fast edge. Set-only latches then record a high level seen, a low level seen and a first level high. `detect` is high once both levels have been seen, and `edge` is the first level (1 means the caught slow edge is rising). The level latches may only be set after the first sample has settled, which is after `fast` has fallen again. `arm` low clears every latch. In a standalone sweep at tt the sampler resolves a rising slow edge about 8 ps before the fast edge and a falling one about 12 ps after it, so the slow high phase looks about 130 ps wide, close to Ts/2.

| port | direction | function |
|---|---|---|
| slow | in | slow ring output |
| fast | in | fast ring output, the sampling clock |
| arm | in | low clears, high samples `slow` on rising edges of `fast` |
| detect | out | rises at the first sample that differs from the first one |
| edge | out | first sample (1 = rising slow edge caught) |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| input inverters | 2.4/1.2 um | drive the sampler clocks, about 6 fF, and load each ring with about 3.6 um of gate |
| sampler stage 2 NMOS | 1.2 um | stronger than stage 3, so the sampled node does not dip at the clock edge |
| latch keepers | 0.15 um / 0.26 um | weak, so the clear and set stacks win |
| detect driver | 1.8 um PMOS | drives about 10 fF |

### tdc_core

The core contains the slow and the fast `tdc_ring` with `tdc_edge_det` between them, and it is the one drawn block (`layout/tdc_core.tcl`, `make layout`). The ring is drawn once and placed twice, the slow copy upside down above the detector and the fast one below it, so both rings and their output wires are mirror images.

| port | direction | function |
|---|---|---|
| start_slow | in | slow ring start |
| start_fast | in | fast ring start |
| es14 ... es0 | in | slow ring enables |
| ef14 ... ef0 | in | fast ring enables |
| arm | in | detector arm |
| slow, fast | out | ring outputs, to the counters and control |
| detect, edge | out | detector outputs |
| vdd, vss | supply | |

### tdc_counter

The counter is a ten-bit ripple of TSPC toggle stages. The third-stage node `s` of each bit holds the inverted count bit and clocks the next bit directly, so a bit toggles when the one below it falls. `clr` pulls the internal node `b` low while a series PMOS cuts the precharge path, so `s` rises with no contention. The counters count every gated ring edge at tt since the ring outputs pass balanced buffers in the control (`benches/tdc_bench.py --corner tt`).

| port | direction | function |
|---|---|---|
| clk | in | counts rising edges |
| clr | in | high clears to 0 asynchronously |
| q9 ... q0 | out | count, MSB first |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| bit 0 precharge pair | 1.0 and 1.6 um PMOS | sets the first node in a 50 ps low phase |
| bit 0 discharge | 1.0 um NMOS | discharges `s` in a 60 ps high phase |
| bit 0 output PMOS | 1.6 um | equal rise and fall of the next bit clock |
| bits 1 to 9 | 0.2 to 0.6 um | the upper bits only hold the count |
| output inverters | 0.6/0.3 um (bits 0 to 3), 0.3/0.15 um above | the low bits feed the fine cap decode |

### tdc_ctrl

The control is built from TSPC flops, latches and gates with inverter delay lines. Start passes a skewed inverter pair (0.6/1.2 and 2.4/0.4 um) to a Start flop (D tied high, weak keeper, because it may wait a whole reference cycle) that starts the slow ring. A lightly loaded copy of that flop, clocked by the pin itself, is the Start-seen flop, and the Stop flop samples it, so a Stop that comes before the slow ring has started is still accepted; the Stop flop starts the fast ring. A latch-based clock gate on each restored ring output (two balanced inverters, 0.8/0.4 and 1.6/0.8 um) forms `coarse_clk` and `fine_clk`, and it only passes a closing enable while the ring output is low, so a pulse in progress is finished. The coarse count closes six inverter delays after the Stop flop, so it always closes late and never early. A set-only latch, cleared with the counters, records a `coarse_clk` pulse while the close is requested, so `slow_level` says whether the count holds a rising edge from the close on, exactly as the gate decided. The fine cap is a thermometer of eleven set-only TSPC flops on a clock taken from the fast ring through its own tapered buffer, apart from the ripple counter, whose upper bits settle about two fast periods after the edge. The `sat` flop takes the eleventh on the 12th gated fine clock edge, and a close flop takes it on the ring buffer's 12th edge, about 90 ps sooner than the gated clock, and is meant to shut the fine gate before the 13th edge, so that `sat` is high exactly when the 12th edge was counted. In the tdc bench the gate is still open at the 13th edge in one of the one-reading cases, Stop 3.0 ns after Start at tt and 0.0 ns at fast (race cap_to_gate, clean-clone CI run of 4b89d25, listed in `signoff/pending`). A time-out, a replica of the coarse counter on the slow ring's falling edges from Start, sets `sat` and then the Stop flop when its bit 4 rises, so a conversion with no Stop ends as saturated with its coarse count frozen. When `detect` or `sat` ends the conversion, both rings stop and a replica of the counters' carry chain, made of the counter's own TSPC stages, ripples before `done` toggles: five stages for a conversion, all ten for a calibration window, so `done` tracks the counters' settling over corners and samples. A four-stage delay then holds the counts about 200 ps past `done` before the clear rises, and the clear lets go as soon as the Stop flop has reset and the conversion's end has fallen. `rearm` high forces and holds that clear, and `mode` high opens a calibration window in which both rings run and both counters count; at its end the gates close and the rings run on for a few hundred ps behind a delayed copy of `mode`, so no ring stops inside a counted pulse. At tt the control converts back to back every 8 ns on the schematic core (`benches/tdc_bench.py --corner tt`).

| port | direction | function |
|---|---|---|
| start | in | reference edge |
| stop | in | `div_clk` edge |
| mode | in | high opens the calibration count window |
| rearm | in | high forces and holds the clear |
| slow, fast | in | ring outputs |
| detect | in | detector output |
| run_slow, run_fast | out | ring starts |
| arm | out | detector arm |
| coarse_clk, fine_clk | out | gated counter clocks |
| clr | out | counter clear |
| slow_level | out | a coarse clock pulse passed at or after the close of the coarse count |
| sat | out | the 12th fine clock edge was counted |
| done | out | toggles once the outputs have settled |
| vdd, vss | supply | |

| device | size | reason |
|---|---|---|
| flop stage 2 NMOS | 0.6 to 0.8 um, against 0.4 to 0.5 um in stage 3 | the internal node falls before the output can droop |
| flop keepers | 0.15 um / 0.5 um | weak, hold the state between conversions |
| coarse close delay | six inverters, two at 0.3 um length | closes after the first slow edge near Ts, before the next one for a Stop up to about 150 ps past the lock point |
| done delay | ten counter stages, bit 0 as the counter's bit 0, 0.2 to 0.6 um above | the replica carry settles as the counters do at every corner |
| re-arm delay | four inverters, the middle two at 0.5 um length | hold the counts about 200 ps past `done` before the clear |
| Start-seen flop output | 0.4/0.2 um | lightly loaded, so it sets before a Stop at the lock point |
| time-out | a `tdc_counter` on a 1.2/0.6 and 2.4/1.6 um clock buffer, bit 4 | 16 slow edges, tracks the rings and counters over corners |
| ring output buffers | 0.8/0.4 um, then 1.6/0.8 um | balanced, to keep the ring duty cycle |
| thermometer clock | 0.6/0.3 to 4.0/2.0 um, four stages from the fast ring | eleven flops, about 16 um of gate, kept off the gate and the counter; a 0.6/0.3 um dummy on the slow ring matches its load |
| thermometer flops | 0.3 um unclocked NMOS sets the first stage, 0.4 um precharge PMOS | D only rises during a conversion, so the set path needs no clock phase |
| fine clock driver | 4.0/2.6 um | counter first stage and the `sat` flop, full swing at 270 ps |
| clear driver | 3.6/1.8 um | twenty counter bits |

### tdc

The TDC level contains `tdc_core`, two `tdc_counter` instances (coarse on `coarse_clk`, fine on `fine_clk`, both cleared by `clr`) and `tdc_ctrl`. The control feeds `run_slow` and `run_fast` to the ring starts and `arm` to the detector. `edge` comes straight from the detector.

| port | direction | function |
|---|---|---|
| start | in | reference |
| stop | in | `div_clk` |
| en_slow14 ... en_slow0 | in | slow ring enables |
| en_fast14 ... en_fast0 | in | fast ring enables |
| mode | in | high for the calibration count window |
| rearm | in | high forces and holds the re-arm |
| coarse9 ... coarse0 | out | slow cycles counted |
| slow_level | out | a coarse clock pulse passed at or after the close of the coarse count |
| fine9 ... fine0 | out | fast cycles counted |
| edge | out | 1 when the caught slow edge is rising |
| sat | out | the 12th fine clock edge was counted |
| done | out | toggles when a result is valid |
| vdd, vss | supply | |

At tt the logic's calibration, run on window counts of the transistor rings, keeps the words 0x5ce7 and 0x5cff (10 and 12 buffers, window Ts 235.7 ps, Tf 228.0 ps), and the tdc bench's sweep gives a fine step of 8.66 ps and a saturated conversion that ends 5.06 ns after Start (clean-clone CI run of 4b89d25, schematic core). A rising catch starts at a fine count of 3, and the raw offset at the lock point, -8.50 ps, is taken out by the offset trim's reset value of -8.5 ps. At fast the calibration keeps 0x18c4 and 0x18cc and the fine step is 7.17 ps. The bench exits 1 at every corner: at tt and fast the fine gate is not closed before the thirteenth fast edge (race cap_to_gate), and at slow a conversion's clear lets go past the next Start, so every other Start is lost (all listed in `signoff/pending`).

## pll_analog

The analog top contains `bias`, `dco`, the feedback divider (`div2_cml`, one `cml2cmos`, `div16_tspc`), a second `cml2cmos` on the tank as the output buffer and `tdc`. The reference drives the TDC Start and `div_clk` drives its Stop. The estimated wires are 8 fF on the 2 GHz clock, 25 fF on `div_clk` (about 200 um of Metal3 to the TDC and the logic clock root) and 10 fF on `ref`.

| port | direction | function |
|---|---|---|
| ref | in | 125 MHz reference |
| pd | in | bias power-down |
| band5 ... band0 | in | DCO band code |
| fine7 ... fine0 | in | DCO fine code |
| swallow | in | divider swallow request |
| en_slow14 ... en_slow0, en_fast14 ... en_fast0 | in | ring enables |
| tdc_mode, tdc_rearm | in | TDC mode and re-arm |
| coarse9 ... coarse0, fine_count9 ... fine_count0 | out | TDC counts |
| slow_level, edge, sat, done | out | TDC flags and handshake |
| div_clk | out | feedback clock, also the logic clock |
| clk_out, clk_outb | out | 4 GHz CMOS outputs |
| vdd, vss | supply | |
