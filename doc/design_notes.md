# Design notes

Each note gives a failure, its cause, the fix and the run that showed it, and the tables keep the attempts at
sign-off rows. Transistor figures are from the schematic unless a note names the extraction. The RTL testbenches,
the behavioural loop and the logic and model benches give model figures. A hybrid run has the DCO, dividers and
bias on transistors and a behavioural TDC.

## DCO

**Tail current did not flow.** The first core (PMOS 48 um, NMOS 16 um, mirror 1:75) drew 1.76 mA at tt against 3.75
mA (scratch transient), its tail in triode at the swing's low peak. With 240/64 um pairs and a 1:40 mirror the tail
keeps 0.22 V or more (tt, band 36), and the core draws 1.84 to 1.98 mA plus 50 uA (2.3 to 2.4 mW against 4.5 mW).

**Weak start at slow.** 96/16 um pairs swung 0.36 V in band 0 and 0.7 V near 4 GHz
(`benches/dco_bench.py --corner slow`). At 240/64 um band 0 grows with a time constant of about 2 ns and swings
0.78 V (1.36 to 1.53 V in the window bands).

**Tank swing above the dividers' range.** At tt the window bands (3.90 to 4.10 GHz) swing 1.74 to 1.86 V
differential (1.57 to 2.01 V over all bands, run not recorded) against the interface's 1.2 V. The supply limits it
near 2 V, so the dividers must take about 2.0 V (0.25 to 1.25 V a node) or attenuate.

**Bench start and step.** From `.ic` the off units' switch nodes relaxed for tens of ns, so the bench starts from
the operating point with a charge pulse. Band 32 read 3.9499 GHz with the 5 ps step and 3.9547 GHz with 1 ps
(scratch transients), so the 5 ps step reads about 5 MHz low, far below the 23 MHz least band overlap.

**Fine bank of 8 bits.** The 7-bit bank (0.85 um units, 44.5 MHz) could not hold the temperature drift (Model).
Units of 1.11 by 0.13 um give 0.451, 0.431 and 0.495 MHz a code at tt, slow and fast, at least 101 MHz over every
window band (115.1 MHz at tt). The bank pulled the top band to 4.271 GHz at tt, and a fixed capacitor cut from 12.4
to 11.4 um gives 4.393, 4.331 and 4.431 GHz (`build/runs/B1_dco_*_cf114`). Bit 7 is about 1.7 units above bits 0 to
6 together at tt.

**Fine range short, and the unit spreads past the plan.** The MOS capacitor swings through its threshold, so only
part of its oxide switches, and that part follows threshold and temperature. Units of 0.5 by 0.13 um gave about 29
MHz at 4 GHz against 45 MHz (run not recorded). Near 4.0 GHz the unit is 0.342 MHz at ss_cold and 0.525 MHz at
ff_wcs, and ss_cold keeps 79.0 MHz at its lowest window band against 92 MHz (`build/runs/B1_crossings`). Open
(`fine_unit_spread`).

**Planted slips on the 8-bit bank.** The clean-clone CI run of 3c8b338 caught neither fault, as half of bit 6's
group stopped the model bench (two start phases never locked) and a doubled bit-5 band group stopped band 0
oscillating at slow, so each row gave no value. The slips are now bit 7's unit at 1.01u (one ramp case unlocks at
tt) and a 4.71u square band unit (-9.8 MHz overlap at fast) (`signoff sim` on fault copies).

**Off band switch over the oxide limit.** At band 63, fine 127 `device_v_max` reads 1.647, 1.548 and 1.720 V at tt,
slow and fast on the 8-bit bank (`build/runs/B1_dco_*_cf114`), and the 7-bit figures are attempt 1 below. The kit
allows 1.65 V VGS at 125 C on thin oxide, so fast is 70 mV over. Open. Attempt 2 was taken back, as its 38 kOhm
charged the plates slowly from rest and the DCO crept (build/scratch/creep).

| attempt | off plates | what it gave | run |
|---|---|---|---|
| 1 (kept) | at vdd through the band bits | 1.649, 1.550 and 1.726 V | build/runs/dco_stress/CORNER |
| 2 | 0.8 vdd rppd divider (5 uA, 600 fF) | 1.409, 1.322 and 1.470 V, tt loop missed | build/runs/dco_voff/CORNER |

**Fine step settling.** At the band nearest 4.0 GHz the dco bench steps the fine code 10 ns in from 127 to 128
(every bit) and from 129 to 128 (bit 0), each bit a 30 ps edge through 1 kOhm, and reads each cycle against a run
held at 128. A step has settled once every later cycle stays within a tenth of the mean code, and the bench fails a
step not resolved or not settled 8 ns after its edge (`fine_settle_ns`, `fine_step_khz`,
`build/signoff/dco_CORNER`).

| figure | tt | slow | fast |
|---|---|---|---|
| band | 43 | 49 | 38 |
| step, 127 to 128 | +235.2 kHz | +319.8 kHz | +412.3 kHz |
| step, 129 to 128 | -454.0 kHz | -442.0 kHz | -475.1 kHz |
| settling band, a tenth of the mean code | 45.1 kHz | 43.1 kHz | 49.5 kHz |
| settling, 127 to 128 | 5.47 ns | 4.20 ns | 6.48 ns |
| settling, 129 to 128 | 0.72 ns | 0.21 ns | 0.96 ns |

**The carry step settles late.** From 127 to 128 the frequency jumps 4 to 10 MHz for one to three cycles,
overshoots by up to 0.7 MHz and decays over about 1.5 ns, much of it set by the bit drivers, as the units' tank
current moves the bit lines (fine7 settles 16 mV above vdd through 1 kOhm at tt, `build/scratch/tt`). 100 and 10
Ohm drivers settled it in 1.72 and 1.97 ns at tt and 1.46 and 0.45 ns at fast, at 439 and 830 kHz at tt
(`build/scratch/drv_CORNER_OHMS`). Open.

## Dividers, output buffer and bias

**Divide-by-2.** An NMOS tail under the stack left the clock pair in triode (no division at 0.8 Vpp, scratch
testbench of `div2_cml` at tt), and 330 Ohm loads without a tail failed at 0.4 Vpp (latch gain near one). With 450
Ohm loads and 24 um sense and 20 um latch pairs it divides 0.4 to 1.2 Vpp from 3.5 to 5 GHz at 3.0 to 3.9 mA (no
run recorded).

**Output buffer duty cycle.** On a slow die DC-coupled inverters miss the rails and pass on their offsets. A
self-biased inverter never reached the rails into 100 fF (56 to 58 %, scratch at tt), and a chain at fan-out two
gave 49.5 % at tt but 42.9 % at slow (`benches/divider_check.py --corner slow`). With the second inverter
AC-coupled and self-biased the duty cycle is 49.5 to 50.5 % at every corner (standalone bench).

**Swallow window.** The ripple took 454 ps at tt against the 500 ps clock, and swallow had no effect (scratch
testbench). At slow a window decoded from d5 opened 50 ps before its sampling edge (7.998 ns,
`benches/divider_check.py --corner slow`). Decoded from two flops on clk behind d5, the window lengthens the period
with `swallow` high to 8.5 ns (standalone bench).

**Set-up in simulation.** `div16_tspc` has no DC operating point, so benches start from rest with a supply ramp and
`uic`. A symmetric `div2_cml` stayed balanced until about 17 ns and gets a kick at 3 ns, and a start-up pull-up
brings the bias up within 4 ns.

**Feedback chain fails at 0.4 Vpp at slow.** `benches/divider_check.py --corner slow --vpp 0.4` gave 3 `div_clk`
edges after 20 ns and a 2 GHz clock with stray edges (4 GHz feedthrough suspected). It passes at 0.6 Vpp at slow
and 0.4 Vpp at tt, so the DCO must give at least 0.6 Vpp at slow. Open.

**Sensitivity against the DCO swing.** At 4 GHz the least input that divides (outputs at exactly half the input,
every period within 2 %) is 0.336, 0.400 and 0.336 V at tt, slow and fast, and the least window-band DCO swing is
5.07, 3.28 and 5.77 times it against 2 (`make divider-sensitivity`, build/runs/divider_sensitivity/CORNER).

## Crossings

**Band switch stress at ff_wcs.** The off band switch `xdco.xband.xs5` saw 1.725 V at band 63, fine 127 against the
kit's 1.65 V, with about 2.1 V pp of tank swing (`make crossings`, `build/crossings/ff_wcs/dco`), and 1.694 V on
the bias block's 37.8 uA instead of 50 uA. Open (`dco_band_switch_stress`).

**Bias current follows temperature.** The bias block gives 37.0 to 37.7 uA at ss_cold and ff_wcs and 69 to 70.5 uA
at ff_hot, against 48.8 to 56.3 uA at the signed corners (`make crossings`), where the DCO bench feeds an ideal 50
uA. Scratch DCO decks on the block's current moved the frequency by about 1 % and the swing by 0.2 to 0.3 V, and no
row failed.

## TDC rings and edge detector

**Ring speed and first period.** At 0.26 um length the ring ran at 680 ps at tt, and at minimum length the
reset-default set ran at 241 ps. Four output gates put the first edge about 490 ps after start, and a four-inverter
q brings the first period within 2.5 ps of the steady one (scratch runs of the ring alone). Wire capacitors of 0.3,
1 and 2 fF left two stages' buffer increments at 20.9 and 21.0 ps (run not recorded), so the stages differ in width
(0.4, 0.3 and 0.5 um inputs).

**Edge detector.** Clocked straight from `fast`, the sampler's 12 um of gate left the ring swinging 0.27 to 1.22 V
(scratch run of `tdc_core`). Static flops (clock to output 130 to 145 ps against a 115 ps high phase), a set-window
latch and a master-slave sampler (60 to 90 ps late) failed in scratch runs, and a TSPC flop gives `detect` one gate
delay after the catching edge (TDC debug deck).

**Sampler aperture hid half of the slow high phase.** A scratch sweep read high only for a slow edge 20 to 60 ps
before the fast edge, so rising catches near the window's top read as falling (`benches/tdc_bench.py --corner tt`).
A wider pull-up pair and evaluate stack widen it to 85 ps.

**Default set outside 180 to 330 ps.** The old default (0x3DEF) ran at 174.6 ps at fast and 345.6 ps at slow
(`benches/tdc_rings.py`). Calibration first toggles one buffer in both rings at a time until the slow ring crosses
240 ps, stopping at 14 or 6 enabled.

**Rings short of 240 ps at slow.** All 15 buffers gave 298.7 ps (scratch runs of `tdc_rings.ring_run`), and devices
1.6 times wider on the self-loaded ring gave only 286.9 ps. Enable devices four times wider give 268.4 ps with 14,
where slow stops. Smaller output gates cut the high phase until the fine counter stopped at 1, and were taken back.

**Calibration chose sets with an empty stage.** The first count search chose 0x7fe0, with no stage-1 buffer, which
does not oscillate (`build/runs/tdc/tt4`), as the increments group by stage. Calibration now searches all 256 pairs
and skips sets with an empty stage. The six calibrating cases of `tb_cal` choose 7.04 to 7.95 ps.

## TDC core layout

The drawn core is DRC clean and LVS matched (`signoff run signoff/tdc_core.toml`). The ring cell is placed twice,
mirrored about the detector, whose inputs still differ (15.8 and 14.8 fF on `slow` and `fast` in attempt 4).

**Extracted rings at 0.47 of the schematic.** The first cut's ring nodes carried 20 to 33 fF of wiring, about twice
the devices' own load, and with every buffer enabled the ring ran at 396 ps at tt and 572 ps at slow against 187
and 264 ps on the schematic, outside the 180 to 330 ps window (scratch runs of the core alone on
`signoff extract`). Attempt 4 cut each node's wiring by a quarter but moved the period little, as much of the rest
couples neighbouring ring nodes, which switch the other way.

| attempt | change | ring at tt, 15 enabled |
|---|---|---|
| 1 | 0.6 um row gaps | 405.9 ps (0.46 of the schematic) |
| 2 | 0.32 um gaps, output gate and delay chain beside the start gate | 399.5 ps (0.47) |
| 3 | enable inverters in own rows, fewer split nets | 395.6 ps (0.47) |
| 4 (kept) | devices in poly-joined column pairs, ring-node drains in the channel between | 390.5 ps (0.48), 7.6 fF between ring nodes (332.8 ps if to ground) |
| 5 | attempt 4, start gate and stages three times wider | 199.6 ps (0.89 of the resized schematic, 176.7 ps) |

Attempt 5 sits inside the window at every corner and the core bench gives 6.25, 5.41 and 6.58 ps at tt, slow and
fast (`signoff run signoff/tdc_core.toml` on that drawing), but the resize was taken back.

**The resized ring lost its first edge in the TDC.** On the resized extraction q's minimum inverters carry their
drawn wires, and q rises 293 ps after start at tt, after n1's first rise at 166 ps, so the first edge comes at 495
ps (scratch runs). The model bench at slow then stopped with the counters not released after done (clean-clone CI
run of e2890be), and the resize was taken back. With q's first three inverters four times wider q rises 11 to 35 ps
before n1 at every corner (scratch runs), and the chain waits for the back end.

**Output stage for the drawn wire.** On the resized stages the first output gates swung only 0.09 to 1.02 V on 15
fF of drawn wire at tt, and the coarse counter kept 7 of 11 slow edges
(`signoff sim signoff/pll.toml tdc --corner tt`). Wider gates gave a rail-to-rail output and went back with the
resize.

**Calibration against the extraction.** The kept drawing's extraction cannot calibrate at tt. On attempt 5 at tt
calibration chooses 0x1ce7 and 0x1cff (6.95 ps) on the schematic and 0x5ea7 and 0x5aef (6.25 ps) on the extraction
(`signoff run signoff/tdc_core.toml`), and the extraction adds a step of up to 1 ps across a stage's positions. A
table by count alone missed the upper positions by 0.61 ps, so the model bench fits a term for each position.

**The drawn core fails in the TDC, not only in the ring window.** In the whole TDC, driven and loaded as in
`pll_analog`, the extraction runs conversions at tt with the reset-default words and at slow past the next
reference edge, and Starts are lost. At tt with 14- and 15-buffer words Stops near the lock point read saturated or
a slow period off, so the decoded phase is not monotonic. The TDC, model and loop figures hold for the schematic
core only, and the core stays out of the loop (`tdc_core_in_loop`).

## TDC counters and control

Conversions run at a 5 ps step and windows at 10 ps.

**Counter clocks lost the ring's short phase.** Ideal clock sources had hidden the ring at rest, and
`benches/tdc_bench.py --corner tt` stopped on "conversion at 65.0 ns gave 0 done toggles". A NAND gate counted 8 of
18 slow edges, and skewed restorers missed the first ring pulse or, on a later ring, made a 40 ps pulse that did
not count. Balanced restorers count every gated edge, 1 coarse and 8 fine at the lock delay (`tdc_periods` and TDC
debug decks).

**Fine cap past 12.** With about 130 ps a ripple bit at tt, a cap decoded from the count let it reach 17 (debug
deck) and read 13 without `sat`, which later hung the tt loop. Attempts 2 to 5 ran in a scratch harness of
`tdc_ctrl`. With the kept cap saturated conversions read 12 and the raw offset moved from +4.13 to -3.28 ps
(`build/runs/tdc/tt_cap`).

| attempt | what changed | what it gave |
|---|---|---|
| 1 | Johnson counter on the gated fast clock | still 17 with `sat`, `build/runs/tdc/tt3` |
| 2 | thermometer on the gated fine clock | precharge 0.72 V in the 100 ps low phase, 18 passed |
| 3 | `sat` node into the gate latch | 13, gated clock 90 ps behind the ring buffer |
| 4 | thermometer clock from the ring buffer | `sat` at 6 at slow, wider buffer kept 11 for 13 edges |
| 5 (kept) | own four-stage chain from the fast ring | never past 12 at 231, 180 and 300 ps |

**Start reached the slow ring early.** Start drove the slow ring directly while Stop passes its flop and the fast
ring gate, so the lock delay read fine 10 instead of 6. A pair adds about 50 ps whatever its width
(`benches/tdc_bench.py --corner tt`).

| attempt | what changed | what it gave |
|---|---|---|
| 1 | no pair | fine 12 at the lock delay |
| 2 | plain 0.6/0.3 and 1.2/0.6 um pair | fine about 4, at the saturated falling zone |
| 3 (kept) | both stages skewed, 0.6/1.2 and 2.4/0.4 um | fine 5 to 11 for 286 to 336 ps, mean 10.8 ps high |
| 4 | stronger skew | lock error about 18 ps, taken back |

**Coarse count and its close.** The coarse count must hold exactly the slow edges before Stop.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | close straight from the Stop flop | coarse 0 at the lock delay | `tdc_sweep` deck |
| 2 | four inverters, two at L 0.3 um | coarse 1, then 0 up to 290 ps with a heavier ring start | `tdc_sweep` deck, `build/runs/tdc/tt3` |
| 3 | ring drivers 4.8/2.4 um | coarse 0 at 262 ps, 1 from 274 ps | `build/runs/tdc/tt5` |
| 4 | six inverters | coarse 2 from 360 to 420 ps, 225 to 253 ps high | `build/runs/tdc/tt6`, scratch sweep 240 to 516 ps |
| 5 (kept) | added pair at L 0.13 um | coarse 1 from 240 to 444 ps, within 46 ps but -129 ps at 384 ps and -226 ps at 408 ps | the same sweep |

**Slow level read apart from the coarse gate.** Stops 250 to 272 ps after Start read coarse 1 with level 0, a slow
period high (scratch sweep at tt). A latch now records a coarse pulse during the close, and 247.6 to 280.6 ps
decode to 243 ps, but a pulse's tail before the close also sets it (the two misreads above). Open.

**The fine count runs ahead.** `detect` comes about 380 ps after the catching edge, more than Tf, so a rising catch
read 4 to 12 at tt, never 0 to 3, and decoded 10.7 ps high (scratch sweep, before the thermometer cap). The offset
is trimmed (Logic), and the lock point (then Ts + 6.5 tres) left about 29 ps of linear reading either side. Open.

**`done` before the count had settled.** A count of 8 read 5.65 at `done` and 7.99 160 ps later
(`benches/tdc_bench.py --corner tt`), and two more done stages (about 150 ps) fixed it (scratch rerun). A late
catch at 353 ps left fine 2.31 after `done`, likely a runt on the fine clock. Open.

**Transient cost and step.** The whole `tdc` costs about 30 CPU s a conversion at a 10 ps step, so the sweep has
nine conversions. Halving 10 ps moved one Stop near a slow edge from saturated to fine 2 (tdc bench at tt), and
halving 5 ps moved no decoded error by more than 0.22 ps and the tt fine step from 8.34 to 7.74 ps
(`build/runs/E_tt5_step`).

**Counters lose edges of fast rings.** The gated clock's high phase misses the rail. At tt the fine counter kept 1
for 12 edges at Tf about 225 ps (tdc bench windows), a floor near 220 ps on Ts. At slow a window at Tf about 270 ps
kept 8 for 10 (`build/runs/tdc/slow4`), and a 4.0/2.6 um fine clock driver keeps every edge (scratch window run).

**Calibration windows.** Batched under running rings windows read up to 4 ps low (`build/runs/tdc/slow2`), so each
runs from rest. One left 7.50 for 7 fast edges at slow (`build/runs/tdc/slow1`) and one 14.50 for 15 in a carry at
fast (`build/runs/tdc/fast5`), so the fine gate closes on `cal_end` and the end waits for the carry. A 0.6 um
`mode_d` ring start keeps 15 for 15 at 0x7fff, where 0.15 um left 16.53 for 16 (scratch window run at tt).

**Done on a replica of the carry.** Long-channel delays held at one corner only. A TSPC replica of the counter
gives done 1.51, 2.15 and 1.10 ns after a window end at tt, slow and fast (scratch window runs).

**Windows 4 ns apart cleared the next one.** At slow the clear ran 1.3 ns into the next window, which kept 8 coarse
counts for 10 slow edges (`tdc_slow_window_count`). Windows are now 8 ns apart, and the bench races each clear
against the next (48.8 % at slow).

**Stop before the Start flop at slow.** `run_s` rose 327 ps after the Start pin, and a Stop at 293 ps gave no
`done` (`build/runs/tdc/slow5`). A Start-seen flop takes a Stop from 61, 86 and 46 ps at tt, slow and fast (scratch
harness).

**Every Start gives one reading.** Without a time-out a late or missing Stop let the slow ring run on, and 17 of 24
frames failed (tdc bench cases at tt). A counter on the slow ring ends the conversion at 16 slow edges, 5.13, 6.59
and 4.83 ns at tt, slow and fast (harness), and every frame passes at tt.

**Time-out readings and `sat`.** A time-out reading has fine 0 with `sat`, which the logic's assertion allows. At
slow the timer's carry could end after a lock-point conversion and read fine 11 as saturated (scratch harness), so
`end_b` is in the `sat` stack.

**Clear reached past the next Start at slow.** The clear lasted 2.26 ns at slow, and its own copy of `finish` and
wider drivers give 0.52 ns at tt and 0.36 ns at fast (harness). A live reset device on the Start flop fought a
Start 40 ps after the clear (`run_s` 0.42 ns late), and it is now an off device.

**The time-out cannot count fewer slow edges.** With no Stop the coarse count must freeze at or past the wrap
count, 18 at tt (Ts 239 ps) and 14 at slow (Ts 318 ps). A count that keeps tt wrapped fires 6.3 to 6.9 ns after
Start at slow, past the next Start once cleared (scratch harness, a count-15 latch). Start's falling edge would fit
but ties the TDC to the reference's duty cycle, which is not specified. Open, and at slow every other Start is
lost. Ending a saturated conversion on `sat` was taken back (`conversion` below).

**A short coarse clock pulse at the window end at slow.** In the 0x7ed7/0x7edf window the coarse gate closed 5 ps
into a coarse clock edge, which reached only 1.05 V for 110 ps. Bit 0 hung near 1.0 V and bit 1 toggled 1.5 ns
later, turning 9 into 11 (counts_settled -28 %, `build/runs/A_slow1`). A one-gate `ended` on `mode` broke
calibration. The same pulse stops the slow sweep at its high point ("coarse not settled after done"). Open.

**A sweep started without the kit's models.** In a clean-clone CI run sweeps stopped on "Unknown model type
psp103va", as runs sharing a folder rewrote `.spiceinit` while another ngspice read it. It is now written aside and
renamed, not rerun in CI.

**The fine gate closes on a tie with the next fast edge.** The latch shuts `gf_xn` about 119 ps after the `fast_r`
fall in a 121 ps low phase (scratch sweep). At tt the enable crossed half supply 47 ps after the next edge
(catch_to_gate -20 %), 80 ps after it at a window end (tdc bench race table), and at fast the count goes in pairs
(3, 3, 5, 5, 7). Open (`tdc_fine_lead`).

**Catch flops did not fix the close.** The latch takes 120 to 150 ps to `gf_xn`, so catch flops left the close near
the next edge or cut a clock edge (scratch conversions), and a clean close read the saturated Stop as 11. At fast
the ring is high 103 of 203 ps, so a close against the nearer ring edge leads by 24.6 % at most. These
`race_margin` attempts are at tt.

| attempt | what it gave | run |
|---|---|---|
| catch flop on `th_clk` into the latch | `cf_s` idled at 0.47 V, catch_to_gate -8.8 % | scratch sweep |
| catch flop on `fast_r`, wider latch | 13.8 to 21.4 %, but the cap read 11 or passed a 13th pulse | scratch sweep |
| NMOS-stack latch, clocks from `fast_r` | 17.3 to 35.3 %, fast 21.2 to 23.4 %, but first window pulses lost and calibration stopped | `build/runs/B_tt1` |
| catch flop on `th_2`, latch on `th_3` | 5.3 to 15.6 % at every rising catch, calibrated, a 13th pulse at the cap, raw offset -4.19 to -1.51 ps, stopped before its cases | `build/runs/B_tt2` |

**Dynamic nodes as latch inputs half-closed the gate.** The cap flop's `h_s` stalls at 0.41 V and a catch flop's
`cf_s` sagged to 0.3 V at each rising edge, so `gf_x` stopped at 0.75 V and `fine_clk` carried 0.6 V runts (scratch
sweeps at tt). Weak keepers delayed the close past the next edge.

**The first fast pulse is a runt on the fine clock.** It reaches `fine_clk` at 0.52 to 0.56 V in every tt sweep
conversion, so the ripple count starts at the second ring edge and the thermometer at the first. Open.

**The fine clock chain narrows a short ring high phase.** In mismatch sample 2 the fast ring is high 99 ps against
108 ps nominal, the chain makes a 38 ps pulse reaching 0.76 V, and the fine counter kept 1 for 14 edges at 223 ps
(scratch window run). A skew that keeps sample 2's words breaks the high-heavy words (12 to 15 enabled), and a
one-shot gate stopped after two or three pulses. Open (`tdc_counter_speed`).

**The high point at fast sits half a count from the cap.** A Stop at Ts + 13 tres (324 ps) read 11 without `sat`,
though the cap gives 12 with `sat` 80 to 84 ps after the twelfth edge. The lock point reads about 6 at tt and fast,
so lock + 6.5 tres lands near 12.5 counts (scratch conversions at fast). Open (`tdc_high_point_short`).

**The loop read the TDC 4 to 6 ps higher than the bench.** The tt loop held at a mean of -10.2 ps, in the bin below
the lock point, against the bench's residual of -0.04 ps. The divider's output buffer and wire on Stop read +5 ps
and the logic's 1 kOhm enable drivers -3 ps, while supply ripple, output loads and the capture on `done` gave
nothing (scratch sweeps and the tracking run at tt). The bench now drives the TDC as the loop does, and the trim
was found again (-4.19 ps, tdc bench at tt).

**Attempts at the TDC rows at slow, fast and the mismatch samples.** Every run is the tdc bench. `conversion` at
slow has no bench figure yet, because the sweep stops first.

| row | attempt | what it gave | run |
|---|---|---|---|
| `fine_step` slow | batched windows | 0x5ef7/0x3eff, 4.85 ps in its window, no `done` in the sweep | `build/runs/tdc/slow2` |
| `fine_step` slow | windows from rest | 0x7ef6/0x7efe, 6.06 ps in its window, no `done` | `build/runs/tdc/slow5` |
| `fine_step` slow | Start-seen flop, time-out, short clear (earlier sizing) | first `done` 6.92 ns after Start, not cleared before the next | scratch, at slow |
| `fine_step` fast | first run, and ring stop twice as long | a fine bit at mid level after a window | `build/runs/tdc/fast5`, fast6 |
| `fine_step` fast | window end waits for the carry | 0x18c4/0x18cc, 6.29 ps in its window, sweep reached | clean-clone CI run |
| `fine_step` fast | replica done, ring start in windows | 0x18c4/0x18cc, high point read fine 11 without `sat` | scratch, at fast, twice |
| `fine_step_mismatch` | samples 1 and 2 | sample 1 7.74 ps but a falling catch 34 ps high, sample 2 kept 3 for 13 fast edges | signoff run, `build/signoff/pll.sim.tdc/spec/tdc/tt_sample_2` |
| `fine_step_mismatch` | fine clock chain skews (six) | sample 2 kept every edge with one, but nominal high-heavy words lost up to 12 of 16 | scratch window runs |
| `conversion` slow | Start-seen flop, time-out, replica done (five stages) | lock-point conversion ends about 6.8 ns after Start | scratch harness |
| `conversion` slow | saturated conversion ends on `sat`, done tap at four stages, direct Stop flop reset | 6.45 ns, model slow lock 4.85 to 3.79 us, but tt slope 1.28 and loop held mean -11.6 ps (`tracking_ok` 0), taken back | `build/runs/A_slow3`, `build/runs/M_tt_A`, `build/runs/N_loop_tt` |
| `conversion` slow | time-out from a count-15 latch, and two wait flops | 1 ns sooner at slow but coarse froze near 18 at tt, the wrap count, and the wait flops set `sat` twice | scratch harness |

## Logic

**Decode slips.** A Stop before the ring's first edge read as a missed edge, and the loop settled with Stop 50 ps
after Start, so the Nc + 1 correction needs a raw count above zero. A saturated falling catch read positive 26 to
30 ps before lock, so a saturated result is taken as far from its edge (`tests/rtl/tb_decode.sv`, `tb_loop`).

**Testbench and simulator slips.** The gain divider used the reset fine gain (16 codes instead of 4 in `tb_loop`)
and now starts a cycle later. Icarus 13 took an enum compare in a port connection as constant and `$abs` of an int
as unsigned, so the lock detector's enable is a named assignment and the HOLD drift bound is compared on a signed
int.

**Offset trim.** A signed trim (0x09, 1/16 ps) found once at tt takes out the TDC's static offset at every corner.
A trim off a whole step makes the dither about lock asymmetric (-6.9 and +0.7 ps either side at tt). Runs are
`benches/tdc_bench.py --corner tt`.

**Lock point on a step boundary.** A rising catch at count n puts the residue between (n-1) and n tres, so with the
lock point at Ts + 6.5 tres the loop held half a step low, -2.75 to -3.21 ps in the model at tt (clean-clone CI run
of 9da23ba). At Ts + 6 tres (`LockHalfSteps` 12) with half a step added to the offset the model holds -0.30 to
+0.16 ps (`build/runs/model_tt`), and the trim becomes -8.5 ps, the raw offset of -4.54 ps at tt less half the 7.91
ps stored step.

| reset value | raw offset it trims |
|---|---|
| 172 (10.75 ps) | first cut, residual -3.8 ps |
| 70 (4.375 ps) | 4.13 to 4.38 ps, stronger rings |
| -52 (-3.25 ps) | -3.28 ps, thermometer cap |
| -4.19 ps (kept) | found again with the bench driving the TDC as the loop does |

**GAIN.** A code reaches the fine bank two edges after GAIN loads it, so in `tb_cold` GAIN gave code 96 and 0.54 ps
a code against 87 and 0.70 ps, and two settle cycles give 85 and 0.78 ps. Taking the drift between results as one
cycle read 1.36 to 1.53 ps a code at fast against 0.76 (model bench), and readings at least 8 cycles apart kept the
stored gain, so GAIN scales by the cycles between unsaturated readings at least 4 cycles apart (0.688 ps a code,
`tb_cold`).

**Integrator outside the fine window.** Readings there are often saturated. "Scratch" is an Icarus testbench around
`tests/rtl/pll_harness.sv` (ideal TDC, start +70 ps) giving the largest error over the 16 held cycles.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | frozen outside +-45 ps for 16 cycles | far presets locked after 135 to 209 cycles | `tb_loop` |
| 2 | sign step at once | 16.3 ps, 2 codes of wind-up in tt attempt 4 | scratch, Closed loop |
| 3 | half the sign step | 12.8 ps, 60-code presets unlocked after 400 cycles | scratch |
| 4 | no integral step on linear ACQ readings | 12.1 ps, but ACQ no longer a PI | scratch |
| 5 (kept) | sign steps after six results outside | 7.7 ps, 12.3 ps at worst from +45 ps, far presets in 169 to 278 cycles | scratch, `tb_loop` |

**Loop path far beyond one cycle.** `make sta` (Yosys map, no placement, OpenSTA) times the slow (1.08 V, 125 C)
and fast libraries against the 6.4 ns cycle with a 5 % derate. Changes to ALIGN alone moved the path between 16.3
and 18.5 ns at slow, so figures within about 2 ns are map noise (`build/runs/A_sta_*`). The last three rows are
from `build/runs/A_sta_new3`, `B2_sta_after` and `B2_sta_round`. Open (`loop_path_timing`).

| form | slow library | fast library |
|---|---|---|
| first cut, chained multiplies | 13.0 ns decode, 12.6 ns filter | |
| one multiply-accumulate | 13.7 ns (slack -7.3 ns) | |
| precomputed products | 16.3 ns (slack -10.15 ns) | 6.96 ns |
| integral step one cycle late | 21.4 ns (slack -15.3 ns) | 9.17 ns |
| and the correction as a sum term (kept) | 16.4 ns (slack -10.2 ns) | 6.95 ns (slack -0.63 ns) |
| third latency cycle, gains 0.85, gear 1.5 | 16.7 ns | 7.14 ns |
| one carry chain for the fine code | 18.6 ns | 7.90 ns |
| 7-bit word, bounded ALIGN wait (map only) | 18.1 ns | 7.82 ns |
| 8-bit word, widened only | 16.45 ns | 7.08 ns |
| 8-bit word, rounding half code added to the integrator (kept) | 14.64 ns (slack -8.44 ns) | 6.19 ns (slack +0.13 ns) |

The third cycle is not built, as its 1.5 gear needs an adder and it costs five degrees (56.1 against 61.2 deg,
model bench at tt). Hold is +0.277 ns at slow and +0.118 ns at fast. The reset net (fanout 2189) is unbuffered, and
its recovery reads -27 ns at slow.

**Logic power.** With every clock free-running the logic took 38.9 mW in TRACK at the typical library, mostly loop
terms rebuilt every four cycles (`make power`, 512 TRACK cycles of the logic bench). With 1916 of 2331 flops (82 %)
behind the kit's `sg13g2_slgcp_1` it takes 2.12 mW without clock tree or wires.

**Activity on a flattened netlist.** OpenSTA's `read_vcd` matched only the 79 port bits, so the script sets each
register's activity on its driving pin.

**Loop terms late after a warm start.** In `benches/loop_beh.py` ALIGN held +56 ps for 13 cycles, as the stored Ts
and tres arrived after BIAS and the terms needed a 16-cycle round. The stored set now passes through during BIAS,
and the terms take three cycles.

**Spurious HOLD at the end of BIAS.** The monitor saw a loss in the re-arm held through BIAS, and now clears its
count during the re-arm.

**Stale results after a swallow.** At the two-cycle latency a swallow leaves three stale results, and a `tb_loop`
monitor flagged a swallow at -97 ps with a skip of two, so three valid results are skipped.

**ALIGN never ended 60 codes below lock.** Such a start stayed in ALIGN in 8 start phases at tt, slow and fast
(model bench). The DCO ran about 21 MHz slow and the phase gained about 41 ps a cycle, so each reading's 14 or 15
swallows left it past +270 ps again. The next run now adds the move the last one did not make, and a reading the
drift alone will carry into the window calls for no swallow. Every preset case then locks, within 2.34, 2.62 and
3.10 us at tt, slow and fast (`build/runs/M_model_*_align`).

**ALIGN's wait on a stale drift estimate.** A phase that stopped after the estimate stayed outside the window, and
in the logic bench case `align_wait_still` the old sequencer waited 31 readings and never left ALIGN
(`build/runs/A_logic_oldseq`). A wait now drops the estimate after a reading that moves less than 12 ps toward the
window, or after 32 cycles (`build/runs/A_logic`).

**The still-phase case lost its hazard at 8 bits.** At a fixed 240 ps aim the still phase sat at -366 ps, where the
saturated count read 18 ps low, counted twice in the reading plus its drift (-273.8 ps, one swallow, no wait), so
it is now set midway in the span where a reading lies outside the window but its drifted value calls for no swallow
(`build/runs/A2_before`). Rows marked -60 start warm 60 codes below lock.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | one swallow, then three results | up to 48 cycles (384 ns) against 0.12 us, relock 1024 ns at tt | `benches/loop_beh.py`, model bench |
| 2 (kept) | all swallows from one reading | +300 ps in 15 swallows and 19 cycles to ACQ | `tb_loop` |
| 2 | reference lost mid-run | swallows ran into HOLD, now cleared | `tb_loop` |
| -60, 1 | none | -60 never leaves ALIGN, -25, -35, -45 align in 8, 2 and 0 of 8 phases at tt | model bench at tt |
| -60, 2 | leftover drift counted into the next run | -60 locks in 8 of 8, +60 stays in ALIGN in 4 of 8 (zero swallows read as sixteen by the 4-bit count) | `build/runs/M_model_tt_align` |
| -60, 3 | and no swallow when the drift alone brings the reading in | all 32 runs lock at every corner | `build/runs/M_model_*_align` |
| still phase, 4 (kept) | estimate dropped on a still reading or after 32 cycles | ACQ in 30 cycles against never, model unchanged | `align_wait_still`, `tb_align`, `build/runs/A_model_*_final` |
| still phase, 4 (case set-up) | phase midway in the hazard span | 2 waits, ACQ in 30 cycles, without the bound 31 waits and no exit | `build/runs/A2_bounded_case`, `A2_unbounded_logic` |

**Band search.** At fast the reset Ts is 1.37 times the ring's, and a window across the reference wrap sums a step
about 2.4 ns off. One tt phase still ends on the farther band (band 37, fine 91, quick model) and locks in 2.479
us, but with a full band step left, which the temperature-drift case needs smaller. Open.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | ends on the last band tried | band 29 (8 MHz off) against 30 (7 MHz) | `tb_cold` |
| 2 | drift summed per result | 860 ns against 0.5 us | logic bench cold start |
| 3 (kept) | 8-cycle window, nearer band of the final pair | band 30, 622 ns, lock 2.96 us after search | `tb_cold`, logic bench |
| 4 | the fast corner | 2 of 8 phases on band 23, no lock | quick model at fast |
| 5 (kept) | step above 400 ps left out | 8 of 8 on band 31, 48 of 48 `tb_band` cases | quick model, `tb_band` |
| 6 | highest and lowest step left out | ended on 29 against the nearer 30, taken back | `tb_cold` |
| 7 | saturated readings skipped | 4 of 8 tt phases never locked | quick model, `build/runs/quick_tt_v4` |

**Start-up with a late or lost reference.** In the logic bench a late reference kept BIAS waiting 400 cycles, and
every loss started a second search with no HOLD. BIAS now waits for four results with no loss, and HOLD is entered
only from ALIGN, ACQ and TRACK.

**A rebuild in TRACK tripped the filter's check.** The check asked for `gains_ready`, which falls while the shadow
copy is rebuilt, and now asks for the first complete set (`gear_rebuild`, logic bench).

**Calibration took 1.9 us of a 3 us lock.** Sixteen 8-cycle toggle windows and a division wait after each count
gave a 3.21 us lock (model bench at tt). Toggle windows now count 4 cycles and only the chosen pair is counted over
128 ns, and lock from band search is 2.548 us at tt (quick model), with Ts and tres within 0.24 ps (`tb_cal`).

**Short toggle windows can pick a step near 5 ps.** A 32 ns window resolves a candidate to 1.25 ps at 283 ps, and a
replay on the model bench's ring fits picked a 5.20 ps pair at fast where 8-cycle windows picked 6.66 ps
(`build/runs/replay_fit_fast`). Open.

**Fine code through a sigma-delta.** A rounded code could drift by half a code a cycle (114 ps over 2 us), so ALIGN
and HOLD modulate the integrator alone through the dithered sigma-delta. In the logic bench case `hold_modulated`
the phase moves 5.1 ps over 2 us of HOLD at an integrator of 130.49, against 109.7 ps for the rounded code
(`build/runs/logic_sd`, model).

**Integer fine codes wandered across a TDC step.** Integer codes sat on three values, as a 0.91 ps code lets the
phase drift across most of a 7.9 ps step before a reading changes. The sigma-delta, the first attempt, meets 1.0 ps
of locked wander (rms over 512 locked cycles, worst of 8 phases and fine gains of 0.8, 1 and 1.2) at every corner
(model bench on the last clean CI run's fits, `build/runs/model_before_*` against `build/runs/model_sd_final_*`).

| figure | tt | slow | fast |
|---|---|---|---|
| `wander_ps`, integer codes | 2.43 | 1.22 | 2.51 |
| `wander_ps`, sigma-delta | 0.64 | 0.55 | 0.98 |

**The slow bandwidth lost a phase to the TDC's low edge.** With the sigma-delta, cold phase 3 at slow had no -3 dB
point, as the 20 ps modulation took the error to -28.3 ps, where a Stop within one step after the first slow edge
leaves every sample low, read as a saturated falling catch that decoded to about -80 ps
(`build/runs/model_m1_slow`, model). Such a reading has a high level, so the decode now takes it as a rising catch
at count 1. Slow then gives 3.19 MHz and 432 ns over 32 phases (`build/runs/model_dec_slow`, model).

**The saturated proportional term lengthened the loop path.** Saturating the term ahead of a 22-bit modulator add
took the path to 20.93 ns at the slow library, as the saturation waits for the whole product sum and the add brings
a second carry chain. The kept form adds the unsaturated term in the product sum's 36-bit width and clamps that,
which gives the same end code (`make sta`).

| attempt | loop path, slow | fast | cells, flops | run |
|---|---|---|---|---|
| rounded code, before | 15.91 ns (slack -9.71 ns) | slack -0.44 ns | 37,033, 2380 | `flow/sta.py` on 3bdac60 |
| 1, saturated term, 22-bit add | 20.93 ns (slack -14.74 ns) | slack -2.55 ns | 37,251, 2430 | `build/runs/sta_sd1.out` |
| 2 (kept), one 36-bit sum | 16.15 ns (slack -9.95 ns) | slack -0.58 ns | 37,234, 2409 | `build/sta` |

**A `tb_loop` check read one cycle's code.** The steep-DCO case expected a 1.5-code step on one or two codes, and
the modulator's carry gave three (127 to 130), so the check takes one to three codes.

**The beat check is dropped.** The TDC has no coincidence path, and the new back end would need a free-running mode
with an 11-bit count for one. GAIN measures the fine gain in TDC counts, so an error in tres largely cancels in the
loop gain. With the fine gain forced 20 % either side the -3 dB point stays within 2.20 to 3.63 MHz over 32 cold
phases at every corner (`build/runs/after_*`, model).

**Calibration's search was one 62.7 ns path.** The worst setup path at the slow library ran through the search of
one slow candidate against all 16 fast ones (`make sta`, `build/sta_before`). A running best now pairs each
candidate as it lands (5.59 ns), and calibration's worst path is its period dividers at 15.47 ns (`build/sta`). It
chooses the same sets, bands, Ts and tres in `tb_cal` and in 32 cold phases of the model at every corner
(`build/runs/head32_*` against `build/runs/after_*`).

## Co-simulation

**Outputs above 32 bits are lost in d_cosim.** The vlnggen shim builds masks as `1 << i` on a 32-bit int, so the
wrapper splits the 50 outputs into `out_control` (20) and `out_enables` (30).

**vlnggen needs a `.v` file and plain options.** A parameter list broke its unquoted shell command, so options go
through a Verilator `-f` file.

**Two d_cosim instances crashed ngspice** after "Duplicate value 1 in cm_irreversible()", so the Icarus one has
`irreversible=2`.

**A failed assertion hangs d_cosim.** Verilator waits on its own mutex inside an assertion's `$error` (the first CI
loop on transistors used no CPU after 18 minutes), so the ngspice runner stops any run idle for two minutes.

**Icarus model.** `band - 32` unsigned gave band 0 an enormous rate, so the frequency is computed in real
arithmetic. The model took `swallow` on the next rising `div_clk`, so each swallow was followed by a second (no
lock in 150 cycles, `benches/loop_beh.py`), and it now follows `div16_tspc`.

**Behavioural loop at tt.** `make loop-beh` gives 13.0 ps over the held cycles on the present logic.

**Names.** `edge` is a Verilog keyword, so `pll_logic` declares `\edge `. ngspice lowers the case of `sim_args`, so
the benches copy the Icarus image into each run folder.

## Closed loop

The tt loop bench runs the whole transistor deck in one transient (short BIAS, settling, 16 held cycles, the 20 ps
step, 24 cycles). Away from tt a settling run puts a behavioural DCO and dividers beside the transistor TDC and
logic, and a tracking run of the whole deck starts in lock and checks ten cycles (`tracking_ok`).

**Cost and step.** An open-loop run of `pll_analog` at tt costs about 6 CPU s a ns with a 10 ps step and KLU. With
an XSPICE device ngspice fixes the truncation tolerance at 1 and ignores `.options trtol`, so the loop bench sets
`xtrtol=7`, and the DCO reads 0.29 % lower at band 38, fine 49 (run not recorded).

**Presets and ring words.** At fast the divide-by-16 woke in different states and the two preset runs' divided
edges lay 4.63 ns apart, so a third preset run gives the tracking run its edges.

| attempt | what it gave | cause |
|---|---|---|
| band from the DCO alone | band 35 needed fine 223 in place (first loop run) | tank loads of 15 and 10 fF against 60 and 19 fF |
| reference from the open-loop run | first reference edge 2.08 ns late (first hybrid run) | the divide-by-2 starts in any state |
| frequency read 12 to 20 ns | preset about 13 codes low (second hybrid run) | the DCO still crept |
| in-place run on transistors | fine 56 where about 24 was needed (`--settle-ns 80`) | other time steps without an XSPICE device |

**Attempts at the tt lock row.** The row asks for 20 ps over the 16 held cycles. Runs are
`benches/loop_bench.py --corner tt` unless named, and CI is a clean-clone CI run. In 3 the PI answered phase and
frequency errors of opposite sign, and 4's tail was the integrator's wind-up.

| attempt | what changed | what it gave | run |
|---|---|---|---|
| 1 | hybrid | 42.4 ps, overshoot to -42 ps, saturated -56 ps for 18 cycles | `make loop-hybrid`, 1306 CPU s |
| 2 | hybrid, 80 ns settling | 14.3 ps, `tracking_ok` 1 | `make loop-hybrid`, 1307 CPU s |
| 3 | all transistors, presets from the same deck | 29.6 ps, +200 ps misread after the step | 4049 CPU s |
| 4 | level latch, trim, lock at Ts + 6.5 tres | 22.1 ps, `tracking_ok` 0 | 4272 CPU s |
| 5 | sign steps wait six results | 28.6 ps, held cycles still in the pull-in | 4436 CPU s |
| 5 | 14 settling cycles | 9.07 ps, `tracking_ok` 1, 16.2 mW | CI, 3941 CPU s |
| 6 | off plates from a divided rail | 37.4 ps, `tracking_ok` 0 | `build/runs/loop_voff/tt` |
| 7 | stronger rings, calibrated words | hung at 180.7 ns on a fine count above 12 without `sat` | CI, 2598 CPU s |
| 8 | thermometer cap, trim -3.25 ps | 1446.4 ps, ALIGN swallowed on a misread start (+299 to +336 ps, coarse 2) | `signoff sim signoff/pll.toml loop --corner tt` |
| 9 | coarse close pair at minimum length | 11.31 ps, `tracking_ok` 1, 16.3 mW | CI, 5449 CPU s |
| 10 | integral step one cycle late, lock point from the logic | 9.44 ps, `tracking_ok` 1, held mean -8.21 ps, 16.3 mW | `build/runs/V_loop_tt` |
| 11 | and clock gates, correction as a sum term, enables behind 1 kOhm | 19.67 ps, `tracking_ok` 0 (overshoot to -19.7 ps, -61 ps read after the step), held mean -8.64 ps, words 0x5ce5/0x5cee (6.0 ps), trim off by +3.75 ps | `build/runs/V2_loop_tt` |
| 12 | Start-seen flop, time-out, replica done, windows 8 ns apart, ideal enables, trim -3.25 ps | 8.23 ps, `tracking_ok` 0 (two readings of -61 ps at -27 ps), held mean -7.00 ps | `build/runs/K2_loop_tt` |
| 13 | the same with the bench's loop drive and the trim found again (-4.19 ps) | 8.93 ps, `tracking_ok` 1, held mean -5.63 ps, 16.4 mW | `build/runs/K_loop_tt` |
| 14 | 8-bit fine bank and word | hung at 180.5 ns, first reading +301 ps, `sat` below 12 counts near the time-out | `build/runs/B2_loop_tt` |
| 15 (kept) | reference placed from a run at the preset code | 8.44 ps, `tracking_ok` 1, held mean -4.57 ps, 16.5 mW, `model_error_pct` 33.96 % | `build/runs/L_loop_tt` |

**The divided clock's start-up is not linear in the fine code.** On the 8-bit bank the tt loop's first reading was
+301 ps against +70 ps, as its code of 144 landed 223 ps off the line through the preset runs at 105 and 137. The
bench now runs the preset deck once more at the preset code (`build/runs/B2_loop_tt`, `L_loop_tt`).

**The model's step response moved on the 8-bit bank.** `model_error_pct` read 33.96 % in the clean-clone CI run of
b3f9615 and 30.45 % in the CI run of 9da23ba, after 18.23 % on the 7-bit bank. The model's TDC reads without noise,
so its sum hangs on where the stepped error falls between bin edges, and its logic had the in-place DCO's gain
(0.4765 MHz a code, its own DCO 0.441). It now gets its own DCO's gain, and the step is averaged over 32 trims
across one TDC step (`--compare-only --reuse-fit` on copies of the two CI runs).

| attempt | what changed | 9da23ba | b3f9615 | run |
|---|---|---|---|---|
| 1 | one trim, held mean nearest | 30.45 % | 33.96 % | the CI runs, `build/cmp/old4_copied`, `old1_copied` |
| 2 | own fine gain, one trim | 25.83 % | 36.19 % | `build/cmp/old4_own`, `old1_own` |
| 3 | copied gain, mean of 32 trims | 8.28 % | 15.28 % | `build/cmp/re_9da23ba`, `re_b3f9615` |
| 4 (kept) | own gain, mean of 32 trims | 5.91 % | 7.15 % | `build/runs/M_cmp_9da23ba`, `M_cmp_b3f9615`, 5.91 % refitted (`M_cmp_9da23ba_refit`) |

With 16 or 64 trims, or the warm start at 1.1 or 5.3 ns, the kept form gave 4.42 to 9.41 % (`build/cmp/robust`).
The 7-bit tree of ff45eb0 gave 16.54 % in the kept form (`build/runs/M_cmp7_ff45eb0`). The model recovers slower in
all three runs, as the transistor TDC reads one code over about 1.5 steps below the lock point, unlike the model's
even bins. Open, as a fidelity limit of the model's TDC. Moving the model's DCO onto the preset runs' line gave
4.46 and 3.35 % (`build/cmp/ip4_scale`, `ip1_scale`) but fits it to the transistor deck, and was not kept.

**The modulated loop on transistors holds below the lock point.** With the sigma-delta and the trim at -8.5 ps, the
tt loop locks and tracks (`tracking_ok` 1, 7.23 ps over its 16 held cycles, model match 11.12 %) but holds at a
mean of -5.99 ps, over a quarter of its 7.91 ps stored step, where the model holds within 0.25 ps at every corner.
A trim from a sweep with one point a step cannot centre the transistor TDC's wide bin below the lock point. This is
attempt 1 at the held mean (clean-clone CI run of 324275e, bench `loop` at tt). Open (`loop_held_offset`). At slow
and fast the settling runs hold -3.98 and +0.02 ps.

**Two-run form at slow and fast.**

| corner | run | what it gave |
|---|---|---|
| slow | `--tdc behavioural`, build/runs/loop_two/slow_beh | 12.9 ps, `tracking_ok` 0 (stand-in's edges placed to a 10 ps step) |
| fast | build/runs/loop_two/fast | settling run hung at 56 ns with no message |
| tt | settling run, transistor TDC, DCO model not from the bench's fits, build/runs/settle_tt_transistors | 1.80 ps from +85.6 ps |
| fast | CI run of attempt 9 | 5.24 ps from 86.0 ps, `tracking_ok` 0 |
| slow | CI run of attempt 9 | stopped in its calibration windows |
| slow | Start-seen flop, time-out, replica done, windows 8 ns apart, `build/runs/K_loop_slow` | 6.51 ps from 85.4 ps, held mean +0.20 ps, `tracking_ok` 1 |
| fast | the same tree, `build/runs/K_loop_fast` | 4.17 ps from 86.2 ps, held mean -0.81 ps, `tracking_ok` 0 (tracking run started 15.9 ps off) |
| slow | tracking run with the 20 ps step and the model, release 48 ns, `build/runs/E_loop_slow` (not merged) | drifted to -15 ps, read -78 ps, `tracking_ok` 0, model stayed in ACQ |
| fast | the same, `build/runs/E_loop_fast` (not merged) | drifted to +24 ps, `tracking_ok` 0, `model_error_pct` 43.4 % |
| slow | 8-bit fine bank, `build/runs/L_loop_slow` | 5.49 ps from 85.4 ps, held mean +2.09 ps, tracking run drifted to -14.7 ps, read -78 ps, `tracking_ok` 0 |
| fast | 8-bit fine bank, `build/runs/L_loop_fast` | 2.36 ps from 86.2 ps, held mean -0.07 ps, `tracking_ok` 1 |

**The DCO's creep outlasts the tracking run's 48 ns release.** Held in reset, the DCO still moves 1.7 MHz at fast
and 0.7 MHz at slow after 40 to 48 ns, against about 0.3 MHz at the tt loop's 80 ns, so the phase drifts 1.5 to 3
ps a cycle in BIAS and ALIGN (`build/runs/E_creep_fast`, `E_creep_slow`). A release at 80 ns is not run yet.

## Model

**Calibration on the fitted rings left a stage empty.** At tt the model ended in `cal_fail` in all eight phases
with 0x3FE0 and 0x7FC1 (`signoff sim signoff/pll.toml model --corner tt`). Calibration now searches measured sets
(TDC rings).

**GAIN read twice the fine gain, and relock was slow.** With Stop more than about 2.8 ns after the reference, the
conversion and clear outlast the cycle (28 results in 58 cycles in cold phase 0 at fast), and bandwidth fell to 1.5
MHz at fast and 1.0 MHz at slow until GAIN scaled by the cycles between readings (Logic). Relock after the 2 us
loss took up to 1208 ns at slow against 800 ns at one swallow every four cycles (ALIGN).

**The tracking loop hunts over three codes.** Locked at tt (warm start) the fine code cycles 47, 48, 49 over about
20 reference cycles, a line of -31 to -32 dBc near 5 MHz against the -45 dBc stretch limit. Open.

**Counts and done.** The model changed the counts and `done` in one time step, so windows read conversion results,
and it now changes the counts 10 ps before `done`. The slow done delay (3777 ps) comes from a conversion that ended
early, as the transistor TDC's full-window conversion returned 1 with `sat`.

**The model beside the transistor loop.** Started at the transistor loop's integrator code, the model ran about 3
MHz off and summed -1018.8 ps after the 20 ps step against -265.8 ps, as the standalone DCO reaches 4.0 GHz about 8
codes below the DCO in place. It now locks on its own integrator (`model_error_pct` 18.23 %, clean-clone CI run of
ff45eb0).

**Lock at slow takes 4.85 us in half the phases.** With the transistor TDC converting at slow, lock took 4.39 to
4.85 us in four of eight cold phases against 3 us (model bench at slow), as GAIN read 0.699 ps a code against 0.66
and calibration kept rings near 305 to 316 ps, above the 240 ps aim. Open, the first recorded attempt at the slow
lock row. On the 8-bit bank slow lock takes 3.618 us (`build/runs/L_model_slow`).

**GAIN fell back to the stored gain in three slow phases.** Cold lock at slow took 4.28 to 4.41 us in phases 0, 2
and 5 of 8 (`build/runs/before_slow`, model), as GAIN kept the reset gain and preset 128 against a lock code of
111, and ACQ spent 1.2 us walking the integrator. Drifting 13 ps a cycle, the low code gave one run of four
unsaturated readings three cycles apart in 16 cycles. A window now runs on, up to 32 cycles, until its readings
span four cycles (`tb_gain`).

| row | attempt | what changed | what it gave | run |
|---|---|---|---|---|
| `lock_time` | 1 | GAIN windows run on to 32 cycles | slow 2.544 to 2.686 us over 8 phases | `build/runs/gainfix_slow` |
| `lock_time` | 2 (kept) | and the running best in calibration, no Beat state, 32 cold phases | worst of 32: 2.654 us slow, 2.469 tt, 2.569 fast | `build/runs/after_slow`, `_tt`, `_fast` |

The previous logic gives 4.864, 2.572 and 2.662 us over the same 32 phases (`build/runs/head32_*`). BAND takes 0.63
us at every corner against 0.5, CAL up to 1.23 us against 1.15, GAIN up to 0.41 against 0.3, and ALIGN up to 0.22
against 0.16 (`build/runs/after_*`, model).

**The DCO's temperature drift is far from linear.** At tt band 38 moves 24.9 MHz from -40 to 27 C and 14.8 MHz from
27 to 125 C, so the model's ramp passes through the fit's 27 C (`build/runs/C_model_tt`, DCO on transistors).

**The 7-bit bank cannot hold the drift.** All eight ramp cases clamp and lose lock a few degrees later, as 127
codes of 0.348 MHz give about +-22 MHz against 39.7 MHz of drift and up to 7 MHz of residue (model).

| row | attempt | what changed | what it gave | run |
|---|---|---|---|---|
| `band_drift` | 1 | none (7-bit bank, 0.348 MHz) | 8 of 8 ramp cases clamp, -12 to 50 C, headroom 0 codes | `build/runs/C_model_tt` |
| `band_drift` | 2 (kept) | 8-bit bank, 0.451 MHz a code at tt | all 8 hold lock without a clamp, least headroom 9 codes, largest error 14.0 ps | `build/runs/L_model_tt` |

**The model had no TDC time-out.** With a time-out fitted into the model, the logic of that day gave over 32 phases
at tt / slow / fast 10 / 1 / 18 cold starts that never locked in 8 us, and 15 `cal_fail` at fast
(`build/scratch/eval/orig`, model): ALIGN aimed from the time-out's one value, band search summed steps to it, GAIN
kept the stored gain, two CAL toggles in one cycle cancelled in the capture, and at fast the filter took the frozen
count as a late Stop. Time-out readings are now flagged, left out of band search and GAIN, read as negative, and a
window starved of measured readings ends in a placement by runs of 8 swallows.

**Cold starts between the 32 phases.** Over 512 cold starts alone across one period (model), 5 at fast never locked, 4 at
slow took over 7 us and 2 at tt over 3 us (attempt 7 below). At fast band search decided bit 5 from one step
between two saturated readings of one zone (both -63.75 ps) and ended on band 32, which cannot reach 4 GHz. At slow
GAIN's high-code window held saturated readings alone, as the phase moved half a slow period between results, and
GAIN kept the stored code, 56 codes off. ACQ now also returns to band search from a fine code held at an end of its
range (no start of the dense runs needed it). Scratch runs are `model_bench.run_dense` on `measure_blocks` fits;
the kept figures match the model bench with `--fit`.

| row | attempt | what changed | worst lock, tt / slow / fast | run |
|---|---|---|---|---|
| `lock_time` | 3 | time-out in the model, ALIGN stepping | 6.78 / 4.59 us / 12 of 32 never lock | `build/runs/fault_*` |
| `lock_time` | 4 | and capture, CAL, band search and GAIN placement, aimed at 2 ns | 10 never lock / 2.955 / 2.831 us | `build/runs/fix2_*` |
| `lock_time` | 5 | placement by runs of 8 swallows, starved window placed at 8 cycles | 3.334 / 2.891 / 3.901 us | `build/scratch/eval/parked8` |
| `lock_time` | 6 | starved window runs on to 20, 32 or 40 cycles | best at fast 3.125 us (32) | `build/scratch/eval/cap*` |
| `lock_time` | 7 | engines measure at once after a placement, window cap 28 | 2.877 / 2.827 / 3.021 us; 512 starts: 3.341 us / 4 and 5 never lock in 8 us | `build/runs/final_*`, scratch |
| `lock_time` | 8 | no step from a same-zone saturated pair; GAIN's coarse drift over 16 cycles | 512 starts: 3.341 / 2.883 / 3.085 us, all lock | scratch |
| `lock_time` | 9 | a GAIN window ended by a time-out keeps 8 or more cycles of readings | 512 starts: 2.885 / 2.842 / 3.085 us (67 over 3 us) | scratch |
| `lock_time` | 10 (kept) | bits 5 to 2 on 4-cycle windows holding two steps or one unsaturated step | 2048 starts: 2.821 / 2.718 / 3.169 us (1 over) | scratch; CI run of 27617ed |

Placement after 12 or 16 cycles, or runs of 7 swallows, gave 3.32, 3.22 and 3.11 us at fast
(`build/scratch/eval/parked12`, `parked16`, `p7c28`). Variants of attempt 10 over 2048 starts, fast / slow: plain
4-cycle windows 3.169 / 5.228 us (bit 2 misjudged, band 52, the ACQ clamp restarted the search), steps covering 4
or 3 cycles 3.021 / 2.972 and 3.225 / 2.764 us; 6- and 5-cycle windows 3.013 and 3.029 us at fast over 512. Two
steps alone left `tb_cold` on band 29 for 30, a near tie (8 against 7 MHz off).

## CI time

CI runs every bench at every corner and sample in one `signoff run` on 8 cores, and a run of `.ci/run` past 120
minutes does not land.

**The mismatch samples ran the whole TDC bench.** Each sample took about 42 CPU minutes for a row that takes the
fine step alone (`build/signoff/A_tdc`), and now runs the calibration and the sweep up to its last unsaturated
point. In the clean-clone CI run of b3f9615 the eight samples took 95 CPU minutes against about 255 before.

**A shorter sweep moved the samples' fine steps.** The first sample sweep also left out the saturated first
conversion, which changes the counts of the later conversions in the same transient, and samples 5, 6 and 8 read
6.85, 8.69 and 7.20 ps against 7.63, 7.10 and 6.63 ps. The sample sweep now leaves out only the high point, and in
the CI run of b3f9615 samples 5 to 8 read 7.63, 7.10, 7.31 and 6.63 ps again.

**Runs went on past the last edge they read.** A cut to 3 ns after the last edge a figure reads lost the edge
itself, as the reference source leaves out a pulse that does not fit whole, and every loop run of that clean-clone
CI run stopped on "no Stop was found for reference edge". Runs now end 4.5 ns after the edge, 7.5 ns sooner at tt
and 15.5 ns sooner in the tracking run.

**The tt loop waited on work that needs none of its results.** The band search on the DCO alone now runs beside the
calibration, and the model's trim runs go three at a time. In the CI run of b3f9615 the whole tt loop took 49.4
minutes and 60.4 CPU minutes.

**The tt loop shared its core.** Every bench but the whole tt loop now runs at a lower priority, so in CI the tt
closed loop kept 99 % of a core at a load of 20 to 30.

**The tdc corners ended last.** In the CI run of b3f9615 the tdc runs at tt and fast ended 53.2 minutes in, as
their one-reading cases run at the same low priority as the eight samples, and the run took 3393 s against the
60-minute target.

**CI past 120 minutes on a slower machine.** The clean-clone CI run of 16b1849 took 7588 s on a machine about half
as fast (`dco`: 7.0 CPU minutes against 3.5): the tt loop's preset runs waited on its calibration, the faults ran
the model bench two runs at a time and the drawn core was signed off after the PLL. These now run beside or 8 at a
time, 6031 s in the run of 4b89d25 with the same figures. KLU and `bypass=1` were not taken.

**A wall-clock run limit stopped the tdc cases.** In the clean-clone CI run of 5409c5a (6934 s, 807 CPU minutes
against 699 for the same runs of 4b89d25) the one-reading case decks at tt and fast, niced behind the loop, hit
the 3600 s limit of their ngspice run after about 1750 s of CPU, so their cases and race rows were lost. The
limit of every ngspice run is now on its own CPU time; the stall check (no CPU for 120 s) stays.

**CI past 120 minutes again, and runs made twice.** The project's CI stopped the run of d762488 at 7200 s (6883 s
and 816 CPU minutes here). The tdc and loop benches ran the same calibration windows at each corner, the tt loop
ran the model bench's fit again, and the ring decks ran past their last edge. A run is now made once a sign-off
and copied (`shared_store`), and ring decks stop at their last edge (`autostop`): 6023 s and 719 CPU minutes for
e429090 with every figure unchanged, and 6135 s for 632e462, with the samples above the model bench, on a machine
about 6 % slower.