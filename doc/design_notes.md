# Design notes

Failures met while building the blocks and the loop, each with what showed it, the cause and the fix.
Where a limit of the specification is involved, the note says which recorded attempt it was.

## DCO

**Tail current of 3.75 mA does not flow.** The first core (PMOS pair 48 um, NMOS pair 16 um, tail mirror 1:75) drew 1.76 mA at tt instead of 3.75 mA in a scratch transient of the DCO, and widening the PMOS pair to 96 and 200 um only brought it to 2.1 and 2.7 mA, with the tail at 0.07 to 0.14 V. With both lv thresholds near 0.45 V, the two pairs and the tail barely fit in 1.2 V, and once the swing reaches the supply its low peak squeezes the tail into triode. We set the mirror to 1:40 (2 mA), so the tail stays in saturation (0.22 V at its lowest at tt, band 36). The DCO now draws 1.84 to 1.98 mA at tt plus the 50 uA reference, 2.3 to 2.4 mW, inside the 4.5 mW budget.

**Weak start at the slow corner.** With a 96 um PMOS and a 16 um NMOS pair, the first cut reached only 0.36 V differential peak-to-peak in band 0 and 0.7 V near 4 GHz at the slow corner (ss, 1.14 V, 125 C), at 0.7 to 0.9 mA (`benches/dco_bench.py --corner slow`). The stack has little overdrive at 1.14 V, and the NMOS pair turned out to set the small-signal gain. With 240 um PMOS and 32 um NMOS, band 0 still grew with a time constant of about 11 ns, a 320 um PMOS pair only brought that to about 7 ns, and a 64 um NMOS pair cut it to about 2 ns. The core now has 240 um PMOS and 64 um NMOS pairs, and the slow corner swings 0.78 V in band 0 and 1.36 to 1.53 V in the bands that meet 3.90 to 4.10 GHz. The added device capacitance was taken out of the fixed capacitor (16 um down to 12.4 um squares).

**Tank swing above the dividers' stated input range.** At tt the tank swings 1.57 V (band 0) to 2.01 V (band 63) differential peak-to-peak, and 1.74 to 1.86 V in the bands that meet 3.90 to 4.10 GHz, around a common mode of 0.75 to 0.80 V. That is above the 1.2 V that the interface allows for the dividers and the output buffer. A complementary core at 1.2 V is supply-limited near 2 V peak-to-peak, so the swing cannot be trimmed much by current without losing the slow corner. The dividers must therefore take up to about 2.0 V differential (each node 0.25 to 1.25 V) or attenuate at their input.

**Large initial kick detunes the band bank.** Starting the transient from `.ic` at plus and minus 0.45 V around the common mode left the switch nodes of the off band units near 1.02 V instead of their 1.2 V bias at band 63 (scratch transient of the DCO). The step couples through the unit capacitors, and the nodes relax through the 21 kOhm bias resistors over tens of ns, which moves their junction capacitance and the frequency with them. The bench now starts the DCO from its own operating point with a 50 ps, 2 mA charge pulse across the tank, which keeps those nodes at their bias (1.22 V measured).

**Frequency reads low with trap.** At band 32, trap with a 5 ps step gave 3.9499 GHz against 3.9536 GHz at 2.5 ps and 3.9547 GHz at 1 ps (scratch transient of the DCO). Trap lengthens a resonator's simulated period by a share that grows with the square of the step, about 0.12 % at 50 steps a cycle, and the bench keeps 5 ps for CPU time, so its frequencies read about 5 MHz low at 4 GHz. The frequency also creeps up for about 10 ns after start-up along with the common mode, so the 3.0 to 5.5 ns window reads up to 2.6 MHz below the value at 13 ns (band 63). Both errors are far below the band margins and the 23 MHz smallest overlap.

**Fine range short on the first try.** Fine units of 0.5 um by 0.13 um gave 20 MHz over the whole bank at 3.5 GHz, about 29 MHz at 4 GHz against the 45 MHz wanted. The MOS capacitor swings through its threshold over the cycle, so only part of its oxide capacitance changes with the code. Units of 0.85 um by 0.13 um give 44.5 MHz at 4 GHz (0.35 MHz a unit).

**Off band switch over the oxide limit at the fast corner.** The DCO bench now prints the largest
voltage between any two terminals of any DCO device over its measured window (`device_v_max`, with
the device and code on stderr). With the off plates biased at vdd through the band bits, it read
1.649 V at tt, 1.550 V at slow and 1.726 V at fast, every time on an off band switch at band 63,
fine 127 (`benches/dco_bench.py --corner tt|slow|fast --jobs 2`, run folders
build/runs/dco_stress/CORNER, schematic). The SG13G2 Process Specification (sections 2.1 and 2.2)
allows VGS up to 1.65 V at 125 C on the thin-oxide devices, and we hold drain-to-gate and
drain-to-bulk to the same figure, so tt sits on the limit and fast is 76 mV over it. Not fixed yet.

**Divided rail for the off plates made the tank creep.** As a first attempt each bit biased its off
plates from `voff`, a rail at 0.8 vdd (rppd divider of 48 and 190 kOhm with 600 fF, about 5 uA),
through a small inverter on the switch gate. The DCO bench then read 1.409 V at tt, 1.322 V at slow
and 1.470 V at fast, and the bands moved by 2 to 4 MHz with overlaps of 27.5 MHz (tt) and 33.0 MHz
(fast) (build/runs/dco_voff/CORNER). The tt closed loop on transistors, however, missed its row:
`lock_error_ps` 37.4, `tracking_ok` 0, `end_error_ps` 42.4, 16.2 mW, 4067 CPU s
(`benches/loop_bench.py --corner tt`, run folder build/runs/loop_voff/tt). It pulled in from
+69.1 ps but overshot to -37 ps and then drifted by about -3 ps a cycle between -11 and -37 ps, where
the logic read the saturated -80 ps. The DCO bench starts from the operating point and never sees
this, but the loop deck starts from rest, and the rail's 38 kOhm source had to charge 600 fF and the
off plates' junctions through the 21 kOhm bias resistors. A scratch transient of the DCO alone from
rest (band 38, fine 78, tt) gave a creep from 80 to 120 ns of 0.96 MHz with that rail, 0.33 MHz with
a ten times stiffer divider (4.7 and 19 kOhm, 50 uA) and 0.074 MHz with the plates on the band bits
(build/scratch/creep). Since the tt loop could not be rerun in time, the band bank is back to the
plates on the band bits, which is the netlist of the 9.07 ps run. A bias for the off plates below
vdd must settle as fast as the band bits do, for example a low-impedance rail from a source
follower, or the tt lock must be shown again.

## Dividers, output buffer and bias

**Tail-biased CML latch did not divide at 1.2 V.** The first `div2_cml` had an NMOS tail under the clock, data and load stack, and with a tank-like source (0.6 V common mode, 0.8 Vpp differential, 4 GHz) both outputs sat still near 1.07 V in a scratch testbench of the divide-by-2 alone. The operating point showed the tail at 0.15 to 0.22 V and the clock pair in triode, because the lv NMOS needs about 0.6 V of gate drive at these densities and three stacked devices do not fit. We removed the tail and let the clock pairs mirror the ibias diode through their gate resistors, so the pairs themselves are the tails. The divider then divided from 3.5 to 5 GHz at 0.8 Vpp, drawing 3.4 mA.

**Divide-by-2 was deaf to a 0.4 Vpp tank.** With 330 Ohm loads and 16 um latch pairs the divider still failed at 0.4 Vpp differential at tt (outputs balanced near 0.97 V), because the latch loop gain at rest was close to one. Raising the loads to 450 Ohm and widening the sense and latch pairs (24 um, 20 um) made the loop regenerative, and it now self-oscillates near 3.9 GHz output with no input. It divides 0.4 to 1.2 Vpp from 3.5 to 5 GHz at tt, at 3.0 to 3.9 mA depending on the swing.

**Three-inverter driver too slow for 4 GHz.** The first `cml2cmos` (self-biased inverter, then 4/8 and 12/24 um inverters) gave sine-like outputs that never reached the rails into 100 fF in a scratch testbench at tt. Its duty cycle of 56 to 58 % swung to 35 % when one PMOS went from 8 to 12 um. Gate delays in this process are a large part of the 125 ps half period, so every stage must see a small fan-out. A chain at fan-out two (2/4, 4/8, 8/16, 16/32 um after the pre-amplifier) reached the rails with a 49.5 % duty cycle at tt, for 4.8 mW.

**Output duty cycle left the window at the slow corner.** With one self-biased stage the output buffer gave 49.5 % at tt but 42.9 % at slow (`benches/divider_check.py --corner slow`), and resizing the drivers moved it between 43 % and 54 %, so it was not a sizing problem. The DC-coupled inverters do not reach the rails at 4 GHz on a slow die, so each one passes on its threshold offset. Making the second inverter AC-coupled and self-biased as well, and removing the cross-coupled pair that latched at small swings, gave 49.5 to 50.5 % at tt, slow and fast in the standalone bench.

**Ripple delay ate the retiming margin in div16_tspc.** Retiming the fourth stage on the 2 GHz clock missed, because the four-stage ripple took 454 ps at tt against a 500 ps clock period, and the swallow window built from it was never sampled (a scratch testbench of the divider showed that swallow had no effect). Wider evaluate and output devices brought the ripple to 353 ps, still too long for the slow corner, so the output is now retimed on the first stage's 1 GHz output, a full nanosecond after the ripple. The divider then gave 8.000 ns periods and one 8.499 ns period for each div_clk cycle with swallow high.

**Swallow missed at the slow corner.** The request window was first decoded from d5 directly, and at slow d5 settled 300 ps after a clk edge, so the window opened 50 ps before the sampling edge and the swallow was lost (`benches/divider_check.py --corner slow` gave 7.998 ns for the swallow period). Decoding the window from two flip-flops on clk behind d5 (e6 and e7) moves it onto clk edges with half a cycle of setup. The standalone bench then gave 8.5 ns at slow.

**No DC operating point for the TSPC divider.** ngspice returned NaN on every node of `div16_tspc` at the operating point. The benches therefore start from rest with a 1 ns supply ramp and `uic`, which also exercises the bias start-up and the divider's start from an arbitrary state.

**Bias start-up took 15 ns.** With a 1 uA start-up pull-up and a 380 fF capacitor on the divider's bias node, the first full divider check only had a 2 GHz clock after 17 ns. A 5 uA pull-up, a stronger start-up switch and a 150 fF capacitor brought the bias up within 4 ns and the divider running by 5 ns.

**A symmetric divider never starts in simulation.** Started from rest with a perfectly symmetric source, `div2_cml` stayed balanced until numerical noise broke the tie at about 17 ns. The bench injects a 50 uA, 200 ps current kick into one divider output at 3 ns, which stands in for device noise.

**Feedback chain does not run at 0.4 Vpp at the slow corner.** With the tank-like source at 0.4 Vpp differential at the slow corner (`benches/divider_check.py --corner slow --vpp 0.4`), div_clk showed only 3 rising edges after 20 ns and the 2 GHz clock was erratic. The divide-by-2 free-runs near 4 GHz while its bias node charges its 0.3 pF coupling capacitors (about 15 ns at slow), and after that it divides, but the 2 GHz clock still has stray edges. We suspect the 4 GHz feedthrough on the divider output at this small swing, but that is not confirmed. The same bench passes at 0.6 Vpp (slow) and at 0.4 Vpp (tt), and the standalone divide-by-2 divides 0.4 Vpp at slow with an ideal bias. Not fixed yet, so the DCO must deliver at least 0.6 Vpp differential at the slow corner until the divider gets more gain or a smaller coupling capacitor.

**Divide-by-2 sensitivity against the DCO swing.** `benches/divider_sensitivity.py` finds the least
differential input that the divide-by-2 divides, by five geometric bisection steps between 0.1 and
1.6 V (9 % apart at the end) at 3, 3.5, 4, 4.5 and 5 GHz, with the real bias block and the first `cml2cmos` behind it. A
point divides when both the divider output and the 2 GHz CMOS clock run at exactly half the input
from 20 to 30 ns, every period within 2 %. The divide-by-16 is replaced by kit devices of its total
clock gate width (11 um NMOS, 10.5 um PMOS) to keep each point near 14 CPU s. The least input at
4 GHz came out 0.336 V at tt, 0.400 V at slow and 0.336 V at fast (0.26 to 0.52 V over 3 to 5 GHz),
and the smallest DCO swing in the bands that meet 3.90 to 4.10 GHz, at either end of the fine range,
was 5.07 (tt), 3.28 (slow) and 5.77 (fast) times that curve, against the factor of 2 required,
each time at fine code 0 of the lowest band that meets the window (schematic; the steps of
`make divider-sensitivity` run by hand with `--jobs 1`, run folders
build/runs/divider_sensitivity/CORNER and dco_CORNER; plot doc/img/divider_sensitivity.png). The
divider runs do not depend on the band bank, and the DCO tables are those of the band bank in use. No
change to the divider was needed. The slow-corner failure of the feedback chain at 0.4 Vpp recorded
above was with a 0.6 V common mode and the whole chain with swallow in `benches/divider_check.py`,
which this bench does not repeat, so that note stays open. At slow the DCO gives at least 1.37 V,
well above the 0.6 V that note asks for.

## TDC rings and edge detector

**Ring at twice minimum length ran at 680 ps.** The first ring, built with every device at 0.26 um, ran with a 680 ps period at tt in a scratch run of the ring alone, and a fanout-of-4 inverter on sg13_lv measures 45 to 56 ps. Three stages with five parallel tristate buffers each cannot reach 240 ps at that length, so every ring device now sits at minimum length and we accept the extra flicker noise. The enable devices were made six times wider than the input pair instead, because their gates are static and cost only junction capacitance. That brought the reset-default set to 241 ps.

**The first osc edge came 1.7 periods after start.** With osc taken from stage 3 through an inverter, a NOR gate and two more inverters, the first rising edge came about 490 ps after start with Ts = 290 ps (scratch run of the ring alone). The slow sg13_lv gates add about 45 ps each. The output is now taken from n1 through one NAND3 (n1, a delayed copy of start, start) and one inverter, so the first rising edge comes 1.1 periods after start.

**The first period was 30 ps short.** With q set by a latch at the first fall of n1, the first osc period came out 215 ps against 244 ps in steady state, so the detector's first sample was 30 ps off the ring's steady grid. A scratch run of the ring alone showed q still rising when n1 rose, and the NAND3 output started its first edge from the full rail, which it never reaches in steady state. q is now a four-inverter delay of start (about 100 ps, half way between the first fall and the first rise of n1), and the NAND3 pull-up is wider. The first period is now within 2.5 ps of the steady period.

**Wire loads alone did not make the stages unequal.** With per-stage wire capacitors of 0.3, 1 and 2 fF, the stage-2 and stage-3 buffer increments came out equal within 0.1 ps (20.9 and 21.0 ps), because the buffers' own gate and junction loads dominate. The stages now differ in buffer width (0.4, 0.3 and 0.5 um NMOS input devices). That gives three distinct step sizes per ring, and a strong NAND2 start gate in stage 1 sets the one-buffer step there to about 7.3 ps.

**Edge detector clock stuck high.** The first detector never clocked in a scratch run of the detector alone. A series PMOS in the clock gate had its source and bulk pins swapped (`ck det vdd ckp`), and the pin order was corrected.

**Static flip-flops too slow for a 4.2 GHz clock.** The shift-register detector (sample flop, previous-sample flop, two valid flops) missed clock edges in a scratch run of the detector alone. Clock-to-output was 130 to 145 ps against a fast-high phase of about 115 ps, so the clocked keeper closed before the output had switched and pulled it back, and a NAND-based edge flop had the same problem. The detector was rebuilt around one sampler with set-only latches (level high seen, level low seen, first level high), so no flop has to feed another flop within one fast cycle.

**Dynamic master disturbed by the slave.** With the master of the sampler left dynamic while the clock was high, its node rose from 0 to 0.45 V on every clock edge through the slave devices' gate capacitance. A weak clocked keeper was added and the data devices were moved to the rails.

**Detector loaded the fast ring until it lost its swing.** With the sampler clocked straight from `fast`, the detector put about 12 um of gate on the ring output, and `fast` swung only from 0.27 to 1.22 V in a scratch run of `tdc_core` (Stop 290 ps after Start). Both inputs now pass one identical inverter inside the detector, so each ring sees about 3.6 um of gate. The ring's output stage was resized (2.0/1.0 um) with a stronger NAND3 pull-up.

**Set window outside the hold phase.** A single sampling latch with a set window (fast high and a delayed copy of it) failed because the window opened 80 ps after the fast edge, after the latch's NMOS side had already reopened, so the level latches saw the live slow signal (scratch run of `tdc_core`). The hold phase of a latch clocked by one fast half-period is only about 55 ps wide once the two clock phases are skewed. This led to the master-slave sampler of the next note.

**Master-slave sampler too slow.** With the slave fed through an extra inverter, the slave needed 80 ps to switch with ideal 30 ps edges (scratch run of the sampler alone), longer than the 75 ps between the two clock phases, and in `tdc_core` the catch landed 60 to 90 ps late. With the slave taking the master node directly, a scratch run of `tdc_core` at tt returned edge = 1 at Nf = 3 for the rising case (Stop 289.5 ps after Start) and edge = 0 at Nf = 7 for the falling case (411.6 ps), with 7.5 ps a count between 330 and 360 ps. The sampling instant still depended on the slow edge direction by about 30 ps (about 4 counts), because the master needs about 90 ps from a slow edge to its node while the slave gates load it. The present netlist replaces this sampler with a TSPC flop on the buffered fast edge, which has no recorded result yet, so the detector is not fixed yet.

**Default set leaves the 180 to 330 ps window at both corners.** With the default set (0x3DEF), the ring runs at 174.6 ps at the fast corner and 345.6 ps at the slow corner (`benches/tdc_rings.py --corner fast` and `--corner slow`), a 1.98:1 spread against the 1.83:1 the window allows. The bench's set choice only looks for the step nearest 7.5 ps, so it returns 174.6 ps and 378.7 ps for Ts. The rings can reach the window, because all 15 buffers on gives about 300 ps at the slow corner and one stage-2 buffer off gives about 191 ps at the fast corner. The calibration has to change the enabled count when Ts is outside 180 to 330 ps, and the bench should do the same. Not fixed yet.

**Wider ring buffers hardly sped the ring up.** All 15 buffers gave 298.7 ps at the slow corner, and 240 ps with 13 or 14 enabled needs about 1.35 times the drive. Scaling every tristate device by 1.6 gave only 286.9 ps (scratch runs of `tdc_rings.ring_run` at slow), because the ring is self-loaded and each buffer's own gate and junction capacitance grows with it. The series enable devices were the lever. At four times their width (24 times the input device), with the stage-1 footer four times wider and the stage-2 pair widened to 0.5/0.35 um, all 15 buffers give 259.8 ps and 14 give 268.4 ps at slow. Smaller output-gate devices on n1 gained another 3 %, but they shortened the ring's high phase until the fine counter stopped at a count of 1 in a calibration window, so the output NAND keeps its width and its series NMOS are wider (2.4 um) to give back the high phase. The rings therefore reach 240 ps at slow only with more buffers than the ring has, and the count search stops at 14 of 15 with Ts near 270 ps, inside 180 to 330 ps. At fast, 6 enabled give 230.5 ps and 9 give 176.9 ps.

**Counters lose the ring's edges below about 220 ps at tt.** In calibration windows at tt the fine counter kept 1 for 12 fast edges at Tf about 225 ps and 6 for 14 edges at about 185 ps, and the coarse counter kept 0 for 14 slow edges at 183 ps (window runs of `benches/tdc_bench.py` at tt). The gated counter clock's high phase is the ring's low phase less the skew of the restoring inverters and the gate, and at these periods it no longer reaches the rail. The count search keeps the rings near 240 ps, so the windows it asks for stay above this, but the counters set a floor on Ts that the 180 ps end of the range sits below at tt.

**Calibration now sets the enabled count first.** `rtl/ring_cal.sv` counts the reset-default sets once and then switches one buffer on (slow ring above 240 ps) or off (below) in both rings together, one window at a time, in the order 0, 5, 10, 1, 6, 11, ... (off) and its reverse (on), so the three stages lose and regain buffers in turn. It stops where the slow period crosses 240 ps and keeps the nearer of the last two sets, or at 14 enabled, or at 6 enabled (two a stage). The increment windows then toggle one buffer at a time around that base. `tests/rtl/tb_cal.sv` has two new cases, the default sets at 174.6 and 345.6 ps (the fast and slow defaults of the first cut), and every case now checks that the chosen slow period lies within 180 to 330 ps with at most 14 buffers enabled. With a floor of 3 enabled the 180 ps case went down to 3 and 4 buffers, so the floor is 6 (two a stage).

**Consecutive sorted sets left a stage empty.** On the transistor rings at tt the first bench run with the count search (`build/runs/tdc/tt4`) chose the slow word 0x7fe0, which has no buffer in stage 1, and a ring with an empty stage does not oscillate. The increments group by stage (at tt around base 0x5ce7, removing a buffer gave +5.7, +33 and +12.2 ps in stages 1 to 3), so a window of consecutive sorted buffers shorter than 11 never covers all three stages, and the same testbench cases had chosen such sets before (0x0007, 0x03e4) without the ring model noticing. The additive prediction was also poor far from the base, because a ring's increments are not additive (at tt 0x7fa1 and 0x7fc9 were predicted at 7.5 ps, stored 8.38 ps and measured 7.84 ps, `build/runs/tdc/tt3`). `rtl/ring_cal.sv` now keeps every window's measured periods as 16 candidates per ring (the base and its 15 single toggles) and searches all 256 pairs, one slow candidate a cycle against the 16 fast ones, skipping any set with an empty stage. A pair outside the tolerance moves the two bases one buffer apart (slow ring slower and fast ring faster when the step is too small) and the toggle windows run once more, and a second miss raises `cal_fail`. All six calibrating cases of `tests/rtl/tb_cal.sv` now choose steps of 7.04 to 7.95 ps, and the former listed miss at 330 ps (4.84 ps) is gone. The testbench also checks that the count search ends within a buffer's step of 240 ps or at 6 or 14 buffers, and holds the stored values to the count resolution T^2/2W plus the divider's 1/16 ps truncation, printing UNMET beyond 0.5 ps (five cases, 0.54 to 0.80 ps).

**The tdc bench calibrates with the logic's own selection.** The bench measures both rings in calibration mode in the whole `tdc` deck at the corner and sample it is given, turns each pair's periods and first-edge latency into the counts of a 64 ns window, and runs `rtl/ring_cal.sv` on those counts in Icarus (`benches/cal_replay.sv`). The replay stops whenever a window needs a pair that has not been simulated, the bench simulates it (and, for the base of the increment windows, all 15 toggles with it) and the replay starts again, until calibration ends. The TDC is the first instance in every deck, so a mismatch sample draws the same devices in the calibration windows and in the conversions. The reset-default words come from `rtl/pll_logic.sv` (0x1CE7 and 0x1CEF). The sweep is then placed around Ts + 6.5 tres of the chosen sets, and the fine-step row is judged on those sets. Single windows check the counters against the ring edges. Windows batched in one transient switch the words while the rings run, which the logic never does, so their counts are not checked.

## TDC counters and control

**Ideal-clock unit test hid the ring at rest.** The first test of the control drove `slow` and `fast` from free-running pulse sources, and the fine counter counted while the TDC was idle (fine code 6.8 at 8 ns). The cause was the testbench, not the gate, because the fine clock gate stays open while idle and relies on the fast ring resting low. Later runs used the real `tdc_core`, and only those are used for the figures.

**Gated counter clock lost the short low phase of the ring output.** With the `tdc_ring` output (about 157 ps high and 84 ps low at tt) the NAND and inverter gate gave a counter clock whose low phase did not reach 0.3 V, and the coarse counter read 8 for 18 slow edges (`tdc_periods` deck of `benches/tdc_bench.py`, first cut). The TSPC first stage precharges in that low phase. Two skewed restoring inverters on each ring output, a stronger gate and wider precharge devices in bit 0 brought the calibration window counts to 18 and 19 for 18 and 19 edges. The margin stays thin and depends on the ring's duty cycle, so the ring output should give about 50 % duty.

**Coarse count closed one period early.** At the lock delay the coarse count was 0 instead of 1 (`tdc_sweep` deck of `benches/tdc_bench.py`). The rings give their first rising edge about 49 ps later than one period after their start input, and the slow edges reach the coarse gate about 100 ps late through the restoring inverters, while the close came straight from the Stop flop. A four-inverter delay (two of them at L = 0.3 um) now closes the coarse count after the fast ring's reference point, and the slow level is sampled by the same event, so the decode only corrects a falling caught edge with the slow level high (Nc - 1). The coarse count then read 1 at the lock delay.

**TSPC D flops glitched at the clock edge.** The fine-cap flops set `sat` at a fine count of 3 in a debug deck of the TDC. With D low, stage 3 discharged s for a moment before the evaluated b had fallen, and the glitch passed through the next flop. Stage 2 of every D flop (Stop, cap, slow level) was made stronger than stage 3, which removed the false `sat`.

**Fine cap was late because the counter ripple is slow.** The fine count passed 12 and reached 17 before `sat` closed the gate (debug deck of the TDC). A counter bit takes about 130 ps at tt, so bit 3 settles about 500 ps after the eighth edge, after the flop that should sample it. Decoding count 9 from bits 3 and 0 and shifting through two flops helped only partly, and sizing bits 1 to 3 like bit 0 made the ripple no faster (each bit then loaded the previous one's s node) and broke the count of the first ring pulse. Not fixed yet. A synchronous cap counter in the control (for example a six-flop Johnson counter on the gated fast clock) would remove the dependence on the ripple.

**First ring pulse too short to count.** The rings' first output pulse is about 110 ps wide at the ring output and 55 to 70 ps after the restoring inverters, and the fine counter missed it in several debug decks of the TDC. Wider stage-3 NMOS in bit 0 counted it at one sizing, but it was lost again after the last restorer change. The restorer widens the low phase at the cost of the high phase, so both limits cannot be met with the present ring output. Not fixed yet.

**Transient cost and time step.** The whole `tdc` (about 765 transistors) costs about 30 CPU seconds per 8 ns conversion with trap, `trtol=1` and a 10 ps maximum step, and about five times that with a 2 ps maximum step. The largest step on a slow-ring edge came out at 10 ps, so the 2 ps rule for ring edges is not met by the truncation-error control alone. A sweep of nine conversions fits the four-minute budget, while a 1 ps sweep over two slow periods (480 conversions) would take about four CPU hours.

**Last bench run at tt fails.** `python3 benches/tdc_bench.py --corner tt` (342 CPU seconds) exits 1 with "conversion at 65.0 ns gave 0 done toggles". Before that, the calibration window counted 4 slow and 1 fast cycles for 18 edges each, and every conversion returned a coarse count of 0 and a fine count of 1, so no figure of that run can be trusted. The ring and detector netlists changed twice while the restoring inverters were being tuned, and the cut that had counted 18 and 19 cycles correctly was not run again against them. Not fixed yet. The counting chain must be made insensitive to the ring's duty cycle before the bench figures mean anything. The three notes that follow found the causes, and the TDC converts at tt since.

**Restoring inverters cut the ring pulse to nothing.** With the present ring output (about 110 ps high and 150 ps low at tt) the skewed restoring inverters in `tdc_ctrl` gave a 40 ps pulse of 0.99 V, and the coarse and fine clocks never passed 0.42 V, so neither counter counted. The restorers had been skewed for an earlier ring whose output was low for only a third of a period. They are now balanced inverters, and the counter clocks swing rail to rail with the ring's duty (a debug deck of the TDC). The TSPC counters then counted every gated edge, 1 coarse and 8 fine at the lock delay (a debug deck of the TDC), with no change to the counter.

**Master-slave sampler never saw the slow ring high.** In a debug deck of the TDC the detector's master node reached only 0.96 V and moved once per conversion, so `detect` stayed low and every conversion ran to the fine cap. The master needs about 90 ps from a slow edge, longer than the part of the slow high phase it can see. It was replaced by one TSPC flop clocked by the buffered fast output with the buffered slow output as data, whose output feeds the existing level-seen latches. After that `detect` rose one gate delay after the catching fast edge and the conversion ended (a debug deck of the TDC).

**TSPC sampler aperture hid half of the slow high phase.** A standalone sweep of the sampler (a scratch run) showed a high sample only when the slow rising edge came 20 to 60 ps before the fast edge, so a 110 ps high phase looked 45 ps wide and conversions near the top of the rising window were taken as falling catches (`benches/tdc_bench.py --corner tt`). The first stage's pull-up was too weak to set its node before the edge and its pull-down too strong to hold it after the edge, while the second stage was slow to evaluate. With a 1.6 um pull-up pair, a 0.15 um pull-down and a 2.0 um evaluate stack the window grew to 85 ps, with the rising edge resolved about 8 ps before the fast edge and the falling edge about 12 ps after it. The high phase then looks about 130 ps wide, close to Ts/2, which the decode assumes for a falling catch.

**Start path reached the slow ring about 30 ps early.** Measured at the pins, the lock delay gave a fine count of 10 instead of 6 (`benches/tdc_bench.py --corner tt`). The Start flop drives the slow ring directly, while Stop passes the Stop flop's data stage and the fast ring gate. Two inverters now delay Start ahead of its flop. At a 0.3/0.15 um first stage they added about 53 ps (`benches/tdc_bench.py --corner tt`), so the pair was widened. Without the pair the lock delay gave a fine count of 12, at the top of the window (`benches/tdc_bench.py --corner tt`), and with a plain 0.6/0.3 and 1.2/0.6 um pair it gave about 4, with the lock point on the edge between a rising catch and a saturated falling one (`benches/tdc_bench.py --corner tt`). The pair delayed Start by 50 ps whatever its width, because each stage mostly drives its own junctions, and the sharper clock edge moved the flop as well. Both stages are now skewed for the rising Start edge to shorten the delay.

**Fine count left at a mid level after a late catch.** In one conversion well past the rising window (Stop 353 ps after Start, `benches/tdc_bench.py --corner tt`) the fine code read 2.31 and drifted to 2.37 over 300 ps after `done`, so one counter output sat between the rails. We take it for a runt pulse on the fine clock when the gate closed, which left a TSPC bit0 node half charged. Not fixed yet. The bench flags it as an unsettled count.

**Ring periods from a short run read the fine step low.** The bench first took Ts and Tf from every rising edge of each conversion's ring run and read tres between 6.9 and 7.8 ps in runs with the same rings (`benches/tdc_bench.py --corner tt`). The last cycle of each run is cut when the ring stops, and a fast run in a short conversion holds only four or five edges. The first edge and the last two of each run are now left out, which gives Ts 262.9 ps and Tf 255.3 ps (tres 7.63 ps) from `benches/tdc_bench.py --corner tt`, in line with the ring bench.

**Sweep at tt after the fixes.** With balanced ring buffers, the TSPC sampler and the skewed Start pair, nine back-to-back conversions every 8 ns in one transient (`benches/tdc_bench.py --corner tt`, 237 CPU seconds) gave coarse 1 throughout, a rising catch with fine codes 5 to 11 for Stop 286 to 336 ps after Start, a rising saturation (edge 1) at 363 ps and a falling saturation (edge 0) at 252 and 275 ps. The decode error stayed within 3.8 ps of its mean, and the mean sat 10.8 ps above the applied interval at the lock point, which shows as a locked phase error of the same size, since the loop's phase error is measured against the lock point.

**Stronger skew on the Start pair overshot.** With the first stage at 0.3/2.4 um and the second at 4.8/0.3 um the lock error rose to about 18 ps and the 363 ps case became a falling catch (`benches/tdc_bench.py --corner tt`), so the pair went back to 0.6/1.2 and 2.4/0.4 um. The remaining 10.8 ps is not fixed yet. A Start pair that tracks the Stop flop, rather than a skewed pair, would be the next step.

**Slow level read apart from the coarse gate's decision.** After the third attempt at the tt lock row, a Stop near the slow ring's rising edge came back as coarse 1, slow level 0 and a saturated falling catch, which decodes one slow period high. A probe of `tdc_ctrl` in one conversion (Stop 267 ps after Start, a scratch run) showed why. The close request (`count_c_b`) rose 46 ps before `slow_r` did, but the gate's p-latch, two 0.4 um PMOS in series, had not pulled its node up by then, and once `slow_r` was high the latch could no longer close, so the pulse passed and was counted. The level flop sampled `slow_r` at the request and read low. Any flop that samples the ring apart from the gate has such a window, so the flop is gone. A set-only latch, cleared with the counters, now records a coarse clock pulse while the close is requested, so the level says exactly whether the count holds a rising edge from the close on, and the latch's PMOS are twice as wide so the gate decides within a gate delay. A scratch sweep (the conversions of `benches/tdc_bench.py` at tt, Stop 247.6 to 280.6 ps in 3 ps steps) then gave coarse 1, level 1 and a saturated falling catch throughout, which decodes to 243 ps, on the right side of the lock point.

**The rising catch starts at a fine count of 4.** The same sweep gave its first rising catch at 283.6 ps with a fine count of 4, and no conversion read 0 to 3. The first sample must read high for the detector to take a rising catch, and `detect` comes about 380 ps after the catching fast edge, longer than Tf, so further fast edges pass the fine gate after the catch. At tt the decoded interval sits 10.7 ps above the applied one at every count from 5 to 11 (scratch sweep), which is this lead less the skew of the ring starts. The falling catch carries the same lead (Stop 378 ps gave a falling catch with fine 4, decoding 46.7 ps high, still of the right sign). With the lock point at Ts + 5.5 tres and no trim, the loop locked at count 5 to 6, one or two steps above the saturated falling zone, and every excursion of more than about 15 ps below lock read as -62 ps, which gave ACQ its overshoot in the third attempt (-62 ps read three times in a row at cycles 18 to 20 while the error was -12 to -25 ps). The offset is now trimmed with the logic's offset register (10.75 ps at tt, see the logic notes) and the lock point moved to Ts + 6.5 tres, so the residue sits at a count of about 7.9, in the middle of the 4 to 12 that the rising catch gives, with about 29 ps of linear reading on each side. The lead itself is not fixed. A detector that settles within one fast period would give back the counts below 4.

**`done` came before a count of 8 had settled.** With the lock point moved, the tt bench put a conversion at a fine count of 8 and stopped on "fine not settled after done" (`benches/tdc_bench.py --corner tt`). The count went from 5.65 at `done` to 7.99 160 ps later, because 7 to 8 ripples through four TSPC bits. Two more long-channel stages in the done delay fixed it in a scratch rerun of the counts 5, 7, 8 and 9. The conversion takes about 150 ps longer.

**Synchronous fine cap did not count every edge.** A six-flop Johnson counter on the gated fast clock, built from the control's TSPC D flop (the `near` flop's sizes) and decoded at state 000001 into the sticky cap flop, was tried in place of the count-9 decode and its two flops, with the fine clock driver widened to 4.0/2.6 um for the added load. In the tt sweep (`benches/tdc_bench.py --corner tt`, run folder `build/runs/tdc/tt3`) a saturated conversion still read a fine count of 17 with `sat`, and a debug transient of that conversion showed the Johnson flops stepping on some fine clock edges and not on others (18 edges gave one and a half turns of the counter). Each flop's D comes from the previous flop's output within about 100 ps of the edge, and the TSPC first stage, which samples D in the short low phase, does not settle in time. The change was taken back, so the fine cap still runs past 12 (pending `tdc_fine_cap_overrun`). A Johnson counter needs flops with a hold margin made for it, which no run has tried yet.

**Fine cap from a thermometer on the ring's own clock.** The count-9 decode could not close the cap at 12, because counter bit 3 settles about 500 ps after the eighth edge at tt, two fast periods late, and a scratch harness of `tdc_ctrl` and the fine counter with ideal ring and `detect` sources (Tf 231 ps at tt, `detect` swept from the 9th to the 13th edge in quarter periods) read 13 without `sat` for catches near the 12th edge and 15 when saturated, as the tt loop had. The cap is now counted apart from the ripple counter, and six attempts in that harness led there. (1) Eleven set-only TSPC flops on the gated fine clock, with the clear PMOS in series with the precharge, fell behind the count: the precharge reached only 0.72 V in the 100 ps low phase and a count of 18 passed. (2) With the clear moved to a PMOS on the third-stage node and the precharge on its own, `sat` came with the 12th edge, but the gate closed through `sat` and `go` too late for the 13th. (3) Taking the `sat` flop's node straight into the gate latch still read 13, because the gated clock lags the ring buffer by about 90 ps and the node fell after the buffer's low phase had begun. (4) A close flop on the ring buffer itself, with the thermometer on a clock from the buffer through one small inverter pair, set every thermometer flop at once at slow (sat at 6), because that clock swung only 0.57 to 0.76 V. (5) With that clock chain and the ring buffer widened the harness passed at all three corners, but in the tdc bench the first ring buffer no longer swung rail to rail under the wider second one, and a calibration window kept 11 for 13 fast edges (`benches/tdc_bench.py --corner tt`). (6) The thermometer clock now comes from the fast ring through its own four-stage tapered chain, a dummy inverter on the slow ring matches the load it adds, and the ring buffers are back at their old sizes. In the harness the count never passed 12 at tt (231 ps), fast (180 ps) or slow (300 ps), `sat` came exactly with a count of 12, and the gate closed before the 13th edge. In the tdc bench at tt (`benches/tdc_bench.py --corner tt`, run folder `build/runs/tdc/tt_cap`, 1035 CPU s, schematic) calibration kept the same words and the same stored Ts and tres, `sat` rose 109 ps after the 12th fine clock edge, every saturated conversion read 12 with `sat`, and the twelfth edge to `done` fell from 1.18 to 0.94 ns. Every rising catch now reads one count lower at the same Stop (fine 4 at 274.1 ps, against 5 at 274.2 ps before), because the gate closes one fast period sooner after `detect`, so the raw offset at the lock point moved from +4.13 to -3.28 ps. The offset trim was found again from this run, as the first one was, and its reset value is now -52 (-3.25 ps).

**A heavier ring start input moved the coarse count.** With the ring's start gate 2.5 times stronger and its stage-1 footer four times wider, `start` carries about 18 um of gate, and the 1.2/0.6 um driver of `run_slow` and `run_fast` gave slow start edges. The tt sweep (`build/runs/tdc/tt3`) then read coarse 0 up to a Stop 290 ps after Start (Ts 224 ps), because the first slow edge reached the coarse gate 308 ps after `run_slow` rose while the close delay was set for the old ring. Both ring drivers are now 4.8/2.4 um.

**The coarse count missed the first slow edge after the ring change.** With the stronger ring drivers the tt sweep (`build/runs/tdc/tt5`) still read coarse 0 for a Stop 262 ps after Start and coarse 1 from 274 ps (Ts 239 ps), so a rising catch with fine 4 decoded 231 ps low. Two more long-channel inverters in the coarse close delay (six in all) moved the close about 50 ps later, and the tt sweep (`build/runs/tdc/tt6`) then read coarse 1 through the whole rising-catch window (274 to 340 ps) with the decode within 3.7 ps of its mean.

**Windows with the words switched while the rings ran read low.** Batching several calibration windows in one transient with the enable words switched under running rings gave periods up to 4 ps below a window run from rest for sets with the same stage counts (slow corner, 0x6ef7 at 301.5 ps against 0x5ef7 at 305.8 ps, `build/runs/tdc/slow2`), and a single window's first two periods are 4 to 13 ps short. The slow calibration of that run chose a pair it predicted at 7.2 ps from counts that measured 4.85 ps in its own window. The bench now runs every window as the logic does, with mode pulsing once a pair and the words changing while the rings rest, takes the period after the first three edges, and checks each window's counts at its done toggle.

**The fine counter lost edges of the fastest candidate at slow.** With the windows run from rest, the slow calibration's toggle window 0x7ff7 and 0x7fff (all 15 fast buffers, Tf about 270 ps) kept 8 fine counts for 10 fast edges (`build/runs/tdc/slow4`). The fine clock carries the counter's first stage and three cap flops from a 2.4/1.6 um driver, and its pulses no longer reached the rail at that rate on a slow die, while the coarse clock, with less load, counted the slow ring of the same window. A 4.0/2.6 um driver kept all edges of that window (a scratch window run at slow, 275.3 and 270.7 ps).

**Calibration window ended inside a ring pulse.** At the slow corner the first calibration window left the fine count at 7.50 (a bit between the rails) for 7 fast edges (`benches/tdc_bench.py --corner slow`, `build/runs/tdc/slow1`). When mode fell, the rings stopped at once through `run_fast`, and the ring's output gate cut a high pulse short, while the fine clock gate, which only closes on `go`, was still open. The fine gate now also closes on `cal_end` (a third input of the `go` NOR), the coarse gate already closes on mode, and the rings stop on a copy of mode whose fall is delayed by six long-channel inverters, so both gates have closed in a low phase before the rings stop.

**No conversion at the lock point at slow: Stop comes before the Start flop is set.** With calibration at slow choosing 0x7ef6 and 0x7efe (window Ts 297.33 ps, Tf 291.27 ps, step 6.06 ps, logic stored 299.75 and 6.88 ps), the first sweep conversion (Stop 293 ps after Start at the pins, the low saturated case) gave no done toggle (`benches/tdc_bench.py --corner slow`, `build/runs/tdc/slow5`). `run_slow` rose 601 ps after the Start pin, against 290 ps at tt, and `run_fast` did not rise at all in that cycle, because the Stop flop samples the Start flop's output `run_s` on the Stop edge and `run_s` was still low. The slow ring then ran on until a later Stop, so the following conversions were lost as well. The same symptom ("0 done toggles") was the slow-corner failure before this work. The Start path (skewed Start pair, TSPC Start flop, run gate, ring driver) must be about 300 ps faster at slow, or the lock point must move past Ts + 6.5 tres by that much. A scratch conversion at slow (Stop 293 ps after Start) split the Start path as 41 ps to `start_d`, 133 ps to the fall of the Start flop's node `s_s`, 153 ps to `run_s` and 274 ps more to `run_slow`, so `run_s` rose 327 ps after the Start pin, 35 ps after Stop. Widening the Start and Stop flops' output inverters (2.4/1.2 um) and the run gates made `run_s` later still (472 ps), because the flop's third stage then drove three times the gate, and widening that stage as well (1.5 um series NMOS, 1.2 um PMOS) stopped the Start flop from setting at all in the same scratch run. Both were taken back. Not fixed yet, so the slow corner gives no fine step from the sweep and no conversion time.

**A calibration window at fast still left a fine bit between the rails.** At the fast corner the count search went from 0x1ce7 (182.9 ps) down to the floor of 6 buffers, 0x18c6 and 0x18ce (235.5 and 230.8 ps), and in the toggle windows the pair 0x19c6 and 0x19ce left the fine count at 14.50 for 15 fast edges at done (`benches/tdc_bench.py --corner fast --jobs 1`, `build/runs/tdc/fast5`). The delayed ring stop that cured the same fault at slow is six long-channel inverters. A copy of the tree with twelve (`build/runs/tdc/fast6`, run from a scratch copy, not committed) left 14.60 for 15 edges in the same window, so the ring stop is not the cause at fast, and no run has found the cause yet. Not fixed, so the fast corner gives no figures.

**The fast window's mid-level bit was a carry still rippling at done.** A probe of the failing window at fast (the batch `005_18c4_18cc` of `benches/tdc_bench.py --corner fast`, pair 0x18e6/0x18ee, rerun by hand with the counter nodes saved) showed a full last fine clock pulse and a count going from 15 to 16, with bits 0 to 3 falling one after another about 90 ps apart and bit 4 still rising when the bench sampled 100 ps after `done`. The window's `done` came 0.68 ns after the window end, and a carry through the upper bits, which only a window's count of 200 to 350 makes, takes longer. The end of a window now waits eight more long-channel stages on its rising edge only, so the clear still lets go as the next window opens. The same batch then settled every count by 100 ps after `done`, which came 1.5 ns after each window end, and in the clean-clone CI run of this tree the fast corner calibrated (0x18c4/0x18cc, window step 6.29 ps) and reached its Start-Stop sweep for the first time.

**Attempts at the TDC rows at slow, fast and the mismatch samples.**

- `fine_step` at slow. Attempt 1 (`build/runs/tdc/slow2`): calibration from windows whose words switched under running rings chose 0x5ef7 and 0x3eff, 4.85 ps measured in its own window, and the sweep lost its conversions (no done toggle). Attempt 2 (`build/runs/tdc/slow5`): windows from rest chose 0x7ef6 and 0x7efe at 6.06 ps in the window (inside 5 to 10 ps), but the sweep again lost its conversions because Stop reaches the Stop flop before `run_s` is set. Attempt 3 (scratch conversions at slow): wider Start and Stop flop outputs and run gates made `run_s` later, and a wider flop third stage stopped the Start flop, both taken back. Best figure: 6.06 ps from the calibration window, none from the sweep.
- `fine_step` at fast. Attempt 1 (`build/runs/tdc/fast5`) and attempt 2 with a twice longer ring-stop delay (`build/runs/tdc/fast6`), both stopped by a fine counter bit at mid level after the window of 0x19c6 and 0x19ce. No figure.
- `conversion` at slow. Attempts as for the slow fine step; no figure. From the tt split (4.76 ns, of which 1.18 ns after the twelfth edge) scaled by the slow ring (Tf 291 ps against 231 ps, 12 periods add about 0.7 ns) and slower gates, the slow conversion would be near 6 ns before extraction.
- `fine_step_mismatch`: tt sample 1 calibrated at 7.74 ps in its window, and its sweep failed on a falling catch at lock + 6.5 tres that decodes 34 ps high (the lead of `tdc_fine_lead`). In that sample the rising-catch zone ends about one step earlier than at nominal tt, so the bench's point above the zone lands on the falling edge instead of in the saturated rising zone. Sample 2 stopped in calibration: its toggle window 0x7ce7 and 0x7cef (a stage-3 buffer added, the fast ring near 224 ps) kept 3 fine counts for 13 fast edges, the counter speed limit of `tdc_counter_speed` reached at tt by mismatch (`build/signoff/pll.sim.tdc/spec/tdc/tt_sample_2`). The run was stopped there, and samples 3 to 8 were not run.

## Logic

**False lock from the ring's rest level.** In the warm-start loop testbench with Ts = 330 ps and tres = 9 ps (`tests/rtl/tb_loop.sv`), the loop settled with Stop about 50 ps after Start instead of 384 ps, with a decoded error near zero. The ring rests low until its first rising edge, so a Stop before that edge returns a low level together with a rising catch of the virtual edge at Start, and the level check took it for a missed edge and added a slow period. The Nc + 1 correction is now applied only when the raw count is above zero, and a whole-period sign sweep (dt from 0 to 8 ns at Ts = 180, 240 and 330 ps) was added to `tests/rtl/tb_decode.sv`. The loop then locks at the right point.

**Saturated falling catch decoded with the wrong sign.** The decode slope sweep at Ts = 254 ps and tres = 5 ps showed positive errors for Stops 26 to 30 ps before the lock point (`tests/rtl/tb_decode.sv`). The near-edge test compared the 12-count residue (60 ps) against Ts/4 (63.5 ps), so a saturated falling catch with a high level was treated as near its own edge and kept a count that had already taken the next rising edge. A saturated result is now always treated as far from its caught edge, and all five corner sweeps give the right sign.

**Loop gains scaled from a zero fine gain.** The first latency run gave 16 codes for a 30 ps step instead of 4 (`tests/rtl/tb_loop.sv`). The gain divider was started in the same cycle that loaded the stored fine gain, so it divided by the reset value 0 and the scale clamped at four times nominal. The start is now registered one cycle after the load, and the step gives 4 codes at nominal gain and 2 codes with twice the fine gain.

**Lock detector never enabled in Icarus.** In `tests/rtl/tb_loop.sv` the loop tracked within 8 ps for hundreds of cycles but `lock` stayed low, and the detector's enable read 0 in TRACK. Icarus 13 evaluated the port expression `state == StTrack && !ref_lost` (an enum compare written in the port connection) as constant. The enable is now a named continuous assignment, and the loop locks after 67 cycles from a 3 ns, 7-code start.

**Unknown sdo and an unreset frame counter.** The reset test (`tests/rtl/tb_reset.sv`) reported `sdo` unknown in reset and for every cycle after it. The frame logic was reset by `rst_n & ~cs_n`, which is low from time zero while the port idles, so a simulator never sees an edge and the flops stay unknown until the first frame ends. The frame start is now a toggle on the falling edge of `cs_n`, the frame flops reset on `rst_n` alone and `sdo` is held low while `cs_n` is high. The reset test passes with no unknown output.

**Registers kept their unknown state when reset was held from time zero.** With `rst_n` low from time zero and `sclk` idle, the serial-clocked registers never saw a reset edge in Icarus and the warm-start bit read unknown. Every testbench now starts `rst_n` high and drops it after time zero. A co-simulation wrapper must do the same, because an asynchronous reset that is asserted from the first instant gives no event.

**Stored tres misses 0.5 ps at Ts = 330 ps.** The calibration testbench (`tests/rtl/tb_cal.sv`) stores Ts within 0.15 ps at 180, 240, 254 and 330 ps, but tres is off by 1.08 ps at 330 ps against the 0.5 ps limit. A single 64 ns count resolves each ring's period only to T^2/2W (0.85 ps at 330 ps), and the step is the difference of two such periods. The beat measurement that would reach 0.5 ps needs a coincidence output from the TDC that does not exist yet, so the testbench holds the step to the count resolution and prints the unmet 0.5 ps case. Not fixed yet. The 128 ns final window of the shorter calibration (note on calibration length below) replaces these figures.

**Gain step measured the old code.** In the cold-start testbench (`tests/rtl/tb_cold.sv`) the first fine gain measurement returned a preset of code 96 and 0.54 ps per code, against 87 and 0.70 ps in the model DCO. The code reaches the fine bank two edges after the measurement loads it (load pulse, then the filter register), so the first drift difference of each phase still belonged to the previous code. The settle time is now two cycles, and the measurement gives code 85 and 0.78 ps per code, which brings ACQ down from 500 ns to 120 ns and the cold lock from 3.79 us to 3.26 us.

**Loop path far beyond one cycle.** A Yosys map of the first cut onto the kit's slow library (1.08 V, 125 C) with OpenSTA gave 13.0 ns through the decode and 12.6 ns through the loop filter (8.4 ns and 8.1 ns at the typical library) between one div_clk edge and the next, against the 6.4 ns cycle. The decode and the filter chained several multiplies, adds, rounding and clamping in the one cycle that the two-cycle latency allows. The filter now forms gain times error in one multiply-accumulate from coefficients that a background block computes one product a cycle, and the sequencer, band search, gain step and lock detector use a registered error. After OpenROAD buffering and sizing (no placement) the loop path is still about 13.7 ns at the slow library and 8.9 ns at the typical one (worst slack -7.3 ns and -2.45 ns). Not fixed yet, and the next step could be narrower coefficients with an 8 ns constraint on the loop path (it only runs at 125 MHz) or a fine register on the falling edge.

**Integrator frozen outside the fine window.** The first cut froze the integrator in ACQ while the error was outside +-45 ps, for the first 16 ACQ cycles only. Outside the window a reading is often saturated, and a saturated reading decodes to the middle of its zone whatever the true error, so it tells the sign and little else. The integrator now moves by one Ki step of a six-count error (45 ps at tt, doubled in ACQ) with the error's sign whenever the error is outside the window, with no cycle limit. In `tests/rtl/tb_loop.sv`, presets 34 and 60 codes off with both signs, started in the saturated zone, lock after 163, 163, 250 and 283 cycles. The 16-cycle freeze locked the same cases after 135 to 209 cycles in that testbench, so the sign step is slower there, but its step no longer depends on how a saturated reading happens to decode.

**Serial testbench read the previous frame.** The first version of the serial testbench without timed subroutines returned each read one frame late. The testbench waited on a done flag that was still set from the previous frame, because the master process that clears it had not run yet in the same time step. The flag is now cleared before the frame request, and all seven register checks pass.

**Loop terms ready long after a warm start.** In the behavioural loop (`benches/loop_beh.py`, BiasCycles 8) ALIGN held a +56 ps error for 13 cycles before ACQ, because the stored Ts and tres reached the sequencer only at the end of BIAS and `loop_terms` then needed a whole 16-cycle round. The sequencer now passes the stored set straight through during BIAS and starts the gain scaling on its first cycle, `loop_terms` forms three products a cycle and commits a round as soon as it is complete (three cycles), and the gain divider skips the five quotient bits that are always zero above the clamp (three cycles). With BiasCycles 4 in `tests/rtl/tb_loop.sv` the gains are ready on the first ALIGN cycle at nominal fine gain and ACQ follows one cycle later. A non-nominal stored gain changes Kp and costs one more round (four cycles).

**Normalised gains one cycle behind the loop terms.** The first version of that check failed with `gains_ready` rising one cycle after BIAS, because `gain_normalizer` registered Kp and Ki a cycle after the quotient was final. The gains are now handed on in the cycle the divider reports valid, through one multiply from the quotient register, and the check passes.

**Spurious HOLD at the end of BIAS.** The sequencer held `tdc_rearm` through BIAS, so no `done` toggled and `ref_monitor` reached its four quiet cycles at the end of BIAS. The monitor now clears its quiet count while the logic holds the re-arm, and the sequencer releases the re-arm three cycles before BIAS ends (the first cycle is always held), so the first error is already registered when ALIGN starts. The behavioural loop no longer passes through HOLD and swallows on the first ALIGN cycle, and `tests/rtl/tb_loop.sv` checks that no warm start visits HOLD.

**Harness skipped one result too few after a swallow.** A new monitor in `tests/rtl/tb_loop.sv` that flags any swallow decided while the phase was already inside the window found one at -97 ps in the 3 ns closed-loop start, with the harness skip at two results. With the two-cycle result latency, the Stops up to the one that opens the swallowed period give three stale results, in the harness as in the behavioural TDC. The skip is now three valid results everywhere, and the monitor reports none.

**Result counting costs two cycles when Stop comes before Start.** In the behavioural warm start (error -460 ps) the TDC returned a result only every other cycle, so just one stale result followed the swallow and waiting for three results delayed ACQ by two cycles (bench cycle 21). This is the price of counting results rather than cycles, and it only applies while Stop comes before Start.

**Relock after a gap locks, but the judged value was fresh.** In the relock variant of the behavioural loop (reference gap, return at +263 ps) ALIGN went round the period and locked 840 ns after the return, where the earlier run did not lock in 360 cycles. The reading of -256 ps that the old sequencer swallowed on came two edges after the swallowed period, so it belonged to a Stop after the swallow and was the saturated reading of a phase near -249 ps. Result counting only avoided it by waiting for the next result. An ALIGN window slightly wider than half the swallow step (for example 270 ps) would remove the case at its cause, and it has not been widened yet.

**The offset register gets a trim.** The transistor TDC decodes about 10.7 ps above the applied interval at tt (previous note in the TDC section), and the loop locks where the decoded interval meets the offset, so the whole offset showed as a locked phase error. A signed trim register (address 0x09, 1/16 ps) is now added to the default offset Ts + 6.5 tres. Its reset value is 172 (10.75 ps), the static offset at the lock point that the tdc bench at tt read on the first cut, as a production test at one corner would, and it is kept at every corner. The bench prints the residual against it (-3.8 ps in `benches/tdc_bench.py --corner tt`, where the two conversions nearest the lock point fell either side of a count). A manual offset takes no trim. The behavioural loops and the RTL testbenches clear it, because their TDC models have no static offset. A trim that is not a whole number of steps moves zero error off the middle of the raw count's bin (at tt the two readings either side of lock are -6.9 and +0.7 ps), so the dither about the lock point is no longer symmetric, and the quantised wander that the jitter budget needs (listed) must take the trim into account. With the stronger rings of the next round (TDC notes) the raw offset at the lock point came out 4.13 to 4.38 ps at tt (`signoff sim signoff/pll.toml tdc --corner tt` and `benches/tdc_bench.py --corner tt`), so the reset value became 70 (4.375 ps). The thermometer fine cap closes the fine gate one fast period sooner after `detect`, the raw offset at tt came out -3.28 ps (`benches/tdc_bench.py --corner tt`), and the reset value is now -52 (-3.25 ps).

**Sign steps wound the integrator up on a phase step.** With the TDC reading linearly on both sides of lock, the fourth attempt at the tt lock row (notes under Closed loop) pulled in from +70 ps without overshoot but then sat at -15 to -22 ps, with the integrator 2 codes above the code that matched the reference. About 1.2 codes came from five sign steps taken while the reading was saturated and the proportional term was already pulling the phase in, and about 0.5 codes from the linear ACQ cycles. At Ki that excess takes some 50 cycles to unwind. A scratch Icarus testbench around `tests/rtl/pll_harness.sv` (ideal TDC with Ts 262.9 ps and tres 7.64 ps, DCO 0.69 ps a code a cycle, preset 0.43 codes fast, start +70 ps) showed the same course, with the largest error 16.3 ps over the 16 cycles that the loop bench holds. Halving the sign step gave 12.8 ps but left the 60-code presets of `tests/rtl/tb_loop.sv` unlocked after 400 cycles. Taking no integral step on linear readings in ACQ as well gave 12.1 ps, but ACQ would then no longer be a PI with twice the tracking gains. What was kept is a wait: the sign steps begin once the error has stayed outside the fine window for six results, which a phase error with the right frequency does not, because the proportional term brings it in within a few cycles. The scratch testbench then gave 7.7, 8.0, 10.4 and 12.3 ps for starts of +70, +50, +100 and +45 ps, and 6.0, 6.1 and 3.6 ps for -70, -50 and -150 ps, and the far presets of `tb_loop` lock in 169, 171, 254 and 278 cycles (162 to 272 before). The rest of the tail (12.3 ps from +45 ps) is the integration of the linear ACQ readings themselves, which a PI with these gains cannot avoid.

**ALIGN now takes all its swallows from one reading.** ALIGN used to swallow once and wait three results,
so an error just above +250 ps needed 16 rounds, about 48 cycles. It now works out from one reading the
least number of 500 ps swallows that brings the error inside +-270 ps (modulo the 16 swallows of a
reference period), issues them on consecutive cycles and then skips the three stale results. A window
wider than half a swallow step leaves no reading near the edge that calls for one swallow too many (the
relock case of the earlier note). In `tests/rtl/tb_loop.sv` a start at +300 ps took 15 swallows in one run
and 19 cycles from ALIGN to ACQ, and the 3 ns closed-loop start needed 10 swallows with none decided inside
the window.

**Band search ended a band step away.** The search used to end on the last band it tried. It now measures
the band of the final neighbouring pair that it has not tried and keeps the one whose drift is smaller. In
`tests/rtl/tb_cold.sv`, where 4.0 GHz lies 8 MHz above band 29 and 7 MHz below band 30, the search now ends
on band 30 (29 before), with the integrator preset at 44 against a matching code of 44, and the cold start
locks at 3.24 us (3.26 us before).

**GAIN from unsaturated readings, first try fell back to the stored gain.** GAIN now takes each drift
between the first and the last unsaturated reading of a 16-cycle window, at codes 32 either side of the
stored code, and scales it to the whole window with a table of 16/n. The first version asked for at least
8 cycles between the two readings. In `tb_cold` the TDC returned a result only every other cycle (Stop
before Start, error near -2.1 ns) and the low code's readings were saturated for the first 7 cycles, so the
span was 6 cycles and GAIN kept the stored gain and code 64 (matching code 44). With a minimum of 4 cycles
the same run measured 0.688 ps per code and preset code 44.

**Rules for a reference that starts late or drops during start-up.** A cold start now leaves BIAS only
after four results with no loss, a loss in BAND waits and then starts the search again from the top, and a
loss in GAIN goes back to BAND. In CAL the TDC counts the rings and takes no reference edge, so a loss there
is found when GAIN starts: the reference monitor starts its quiet count again at that point, because the
calibration windows would otherwise read as a loss. HOLD is entered only from ALIGN, ACQ and TRACK, which
an assertion checks. A warm start keeps its old BIAS exit, since ALIGN already goes to HOLD while the
reference is missing. In the logic bench the late reference kept BIAS waiting for 400 cycles, and a loss in
BAND, in GAIN and across the end of CAL each started a second band search with no HOLD before GAIN.

**A band search restarted from GAIN ran at GAIN's low code.** In the first run of the logic bench case
`loss_into_gain` the restarted search ended on band 33 instead of 32, because the fine bank still held
GAIN's low code (32) while the search ran. The integrator is now preset to the stored code on the way back
to BAND as well as at the end of BIAS, and the case then found band 32 again.

**A rebuild of the loop terms in TRACK tripped the filter's check.** The terms already sat in a shadow
copy and were committed whole, and ACQ already doubled the filter's sum, so the gear shift changed no
entry. But the filter's assertion asked for `gains_ready`, which falls while a new offset is being built.
The check now asks for the first complete set. In `tb_loop` and in the logic bench (`gear_rebuild`), a 3 ps
trim written in TRACK changed the terms in use in exactly one committed step, lock held, and the phase
stayed within 6.9 ps (harness) and 5.1 ps (model) of the new lock point.

**A lost reference in the middle of a run of swallows.** Reading the new ALIGN showed that a loss
during a run let the remaining swallows go on for one cycle into HOLD, which the sequencer's assertion
("swallow outside alignment") forbids. A `tb_loop` case that drops the reference after the fifth of 15
swallows failed with 13 swallows issued and the assertion firing. ALIGN now clears the run as soon as the
reference is lost, and the case stops the run and relocks once the reference returns.

**Integrator check read the reset.** Guarding the integrator's range assertion with `rst_n` made
Verilator's lint report the reset as used both synchronously and asynchronously. It now skips an unknown
integrator instead. In the model bench the same assertion had fired once at 1 ns, before the first reset.

**Band search counted results, not cycles, and overran its budget.** With the search on the model (the
logic bench's cold start), bands whose phase put Stop ahead of Start gave a result only every other cycle,
so eight drifts took about 18 cycles and the search 860 ns against 0.5 us, and the cold start locked
3.26 us after the search began. Each trial now sums the drift of the readings inside a window of 8 cycles,
and the final pair is compared by drift a cycle. The search then took 622 ns, including the extra
measurement of the final pair, and the cold start locked 2.96 us after the search began (limit 3 us, with
little margin; CAL took 1.58 us of it). GAIN then took 440 ns against 0.3 us, 112 ns of it in the
division for the preset, which worked out 28 quotient bits where at most 8 are used. It now works out the
low eight and clamps a larger offset by one compare, GAIN takes 360 ns, and the cold start on the model
locks 2.90 us after the band search began (`tb_cold`: 3.07 us from reset, preset 44 against 44).

**Loop path still 2.5 cycles long at the slow library.** With the terms as precomputed products, a Yosys map of `rtl/` (read_slang, flattened, abc on the kit's slow library at 1.08 V and 125 C) followed by OpenROAD buffering and sizing with Metal2 wire loads and no placement gave 16.3 ns from `u_capture.result_q` to `u_filter.integrator_q` against 6.4 ns (slack -10.15 ns), and 6.96 ns at the fast library (slack -0.65 ns, worst of all paths -1.08 ns). These were scratch scripts, not the stock flow. Replacing both multiplies of the filter with small look-ups (a timing experiment with wrong arithmetic) saved only about 2 ns, because the rest of the path is the decode (level check, near count, wrap compare), the six-term sum, the sign step chosen from that sum's sign, the integrator add and its clamp, all in series. A split that keeps the two-cycle latency would apply each integral step one cycle later and add the registered step into the fine code's sum, which takes the sign and clamp chain off the loop path. That changes the loop and needs its own review, so it is not built, and the loop path stays open (listed). GAIN's drift scaling and the new ALIGN and band comparisons grew the cell area by 8.4 %.

**The behavioural loop's figure was misquoted.** `make loop-beh` gives 13.0 ps over the held cycles (19.1 ps at the largest held error after the step, 42 settling cycles) on the code of the last landing and on the present logic alike, and the two cycle tables are the same line for line. The 5.3 ps quoted before came from an earlier run and is withdrawn. The run had also stopped at once with "no Start edge" from a folder whose path holds a capital letter, because ngspice lowers the case of `sim_args`, and the bench now names the Icarus image relative to the run folder.

**Calibration took 1.9 us of a 3 us lock.** The model bench gave lock 3.21 us at tt from band search (worst of 8 phases), and the logic bench's cold start 3.29 us, because the count search and 16 toggle windows of 8 cycles each, with a division wait after every count window, made CAL about 1.9 us long at tt (2.19 us at fast in the quick model). The toggle windows only rank candidate sets, so they now count 4 cycles (each candidate period to T^2/2W = 0.9 ps at 240 ps), and the chosen pair is counted once over 16 cycles for the stored Ts and tres (0.23 ps). The count search needs only the sign of the period error, so it counts 2 cycles and decides each step from the count itself, and only the final crossing waits for the divided periods. The dividers skip quotient bits that are zero for any ring below 4 ns and finish in 4 cycles. CAL is now 1.18 us at tt and 1.25 us at fast in the quick model. Lock from band search is 2.548 us at tt and 2.582 us at fast (quick model, worst of 8 phases), and the logic bench's cold start locks 2.53 us after band search begins, with no failed check in 19 cases.

**The stored step now meets 0.5 ps in tb_cal.** With the final pair counted over 128 ns, every case of `tests/rtl/tb_cal.sv` stores Ts within 0.23 ps and tres within 0.24 ps, so the five UNMET lines of 0.54 to 0.80 ps are gone. The testbench now holds both to the 128 ns count resolution. The chosen steps are 6.90 to 8.68 ps, all inside 5 to 10 ps, and calibration takes 148 to 162 cycles (1.18 to 1.30 us) against 158 to 197 with 4-cycle count windows and up to 400 before.

**Shorter toggle windows can choose a step near the edge of 5 to 10 ps.** The calibration replay was run by hand on ring periods from the model bench's own ring fits (transistors, schematic) with a first-edge latency of 550 ps in every window (554 ps was measured at tt, the fast figure is an assumption), through `tdc_bench.replay` (`build/runs/replay_fit_tt`, `replay_fit_fast`). At tt both the new calibration and the previous one choose 0x5ce7/0x5cff (true tres 7.93 ps, stored 8.19 ps now and 7.81 ps before). At fast the count search ends on 0x18c6 (231.9 ps, 6 buffers, the floor) in both, but from the 4-cycle toggle windows the new search picks 0x10c6/0x10ce (Ts 283.4 ps, true tres 5.20 ps, stored 5.56 ps), where the 8-cycle windows picked 0x18c4/0x18cc (Ts 238.6 ps, 6.66 ps, stored 7.00 ps). A 32 ns window resolves each candidate to T^2/2W, 1.25 ps at 283 ps, so a pair's estimated step can be 2.5 ps off while the stored step, from the 128 ns window, stays within 0.4 ps. The chosen step still lies inside 5 to 10 ps in every case run here (tb_cal 6.90 to 8.68 ps, the model at tt and fast 7.93 and 8.37 ps), but with little room at fast in this replay. The latency also biases the stored Ts high by about (L - T/2) T / W, 0.7 ps at 128 ns here (1.4 ps with the old 64 ns window). Not fixed. A fix that keeps the lock time is to count the two or three best pairs of the search once each over 16 cycles and keep the one nearest 7.5 ps (about 0.27 us more at most), or to search again around a chosen step that the final window puts outside 6 to 9 ps.

**Band search ended on band 23 at fast.** In two of eight cold-start phases of the model at fast (quick model, phases 4 and 5) the search dropped bit 3 at band 24 and ended on band 23, GAIN then read 0.51 ps a code, and the loop never locked. During BAND the decode still uses the reset Ts of 240 ps while the reset ring set runs at about 175 ps at fast, so the decoded interval spans 1.37 reference periods. When the divided clock crosses the reference wrap inside a drift window, that one step is off by (k - 1) x 8 ns, about -2.4 ns here, and it outweighed seven steps of +240 ps. The search now leaves the largest step of a window out when it exceeds 400 ps against the sign of the others. All eight phases at fast end on band 31 and lock (quick model). The new RTL testbench `tests/rtl/tb_band.sv` reads a drifting clock through ratios of 1.37, 1.0 and 0.69 from 16 start phases each. The previous search failed 5 of its 48 cases (bands 23, 24, 24, 28 and 30 at 1.37), the new one passes all 48.

**A symmetric trim of each drift window was tried and taken back.** Leaving out both the highest and the lowest step of every window (and the farther one of a three-step window) also removed the fast corner's wrap step, but it threw away the catch-up steps of a quantised reading. In `tests/rtl/tb_cold.sv` band 29 read steps of 15, 15, 75 and 15 ps, and trimmed to 30 ps it looked as near as band 30, so the search ended on 29 against the nearer 30. The rule that drops only a step above 400 ps against the rest keeps `tb_cold` on band 30.

**Skipping saturated readings in band search was tried and taken back.** In the tt phase that ends on the farther band (below), the band-37 window read -184 ps four cycles running while the true error moved from -190 to -96 ps, which looks like a saturated zone. Band search was given the logic's `error_saturated` and skipped those readings, as GAIN does. In the quick model at tt (`build/runs/quick_tt_v4`) four of eight phases then never locked, ending on bands 32, 24, 30 and 1, because a step over several skipped cycles can pass half a reference period and wrap the wrong way, and near the right band a window can hold almost no unsaturated reading. The change was not committed.

**One tt phase now ends on the farther band of its pair.** At tt, phase 5 of the quick model ends on band 37 (fine 91 at lock) where the other seven phases end on 38 (fine 48). Its band-37 window crosses the reference wrap with the reset Ts about 0.92 of the ring's, the wrap step of +680 ps is left out, but the readings next to it (Stop a few ps after Start) are off as well, and the remaining drift has the wrong sign. The previous search kept band 37 by the sign of the whole sum and then chose 38. Lock is not affected (2.479 us), but the residue is a full band step instead of half of one, which matters for the temperature-drift case (`band_drift_row`). Not fixed. A search that skips the readings of the two cycles around a wrap, or a count search run before BAND so that the decode uses a Ts within a buffer step of the ring's, would remove the cause.

## Co-simulation

**Outputs wider than 32 bits are lost in d_cosim.** A first wrapper with one 40-bit output vector never moved bit 39 in ngspice (scratch deck with a trivial wrapper). The vlnggen shim builds its bit masks as `1 << i` on a 32-bit int, so bits 32 and up read or write the wrong bit. The wrapper therefore keeps one 29-bit input vector and splits the 50 outputs into `out_control` (20 bits) and `out_enables` (30 bits), and `cosim/bridges.py` reads the order of the vectors from the build's `ports.txt` instead of assuming it.

**vlnggen needs a `.v` file and plain options.** Given only `.sv` files, vlnggen named the library `.so` and its folder `_obj_dir`. A parameter list such as `+define+PRESETS=#(.A(5))` on its command line broke the unquoted shell command that vlnggen builds ("sh: Syntax error: "(" unexpected"). `cosim/build.sh` copies the wrapper to `pll_logic_cosim.v` and passes every other option through a Verilator `-f` file, including the reset presets as `PLL_LOGIC_PRESETS`. A preset build was checked by reading the constant back from the generated C++.

**Two d_cosim instances crashed ngspice.** The behavioural loop with the logic (Verilator) and the stand-ins (Icarus) in one deck ended in a segmentation fault right after "Duplicate value 1 in cm_irreversible()". Each instance must have its own `irreversible` place, so the Icarus instance gets `irreversible=2`. With that the deck runs, and each instance alone was already fine.

**An unsigned subtraction hung the Icarus model.** With the two instances running, ngspice sat at 100 % CPU with the vvp thread busy (seen under gdb). In the DCO model `band - 32` was evaluated unsigned, so band 0 at start-up gave an enormous rate and the edge loop toggled `div_clk` without end at one time point. The frequency is now computed in real arithmetic and unknown codes keep the old rate, and a scratch Verilog testbench with X and changing codes runs clean.

**Icarus reports time reversals of a few ps.** The loop run stopped on "Error: time reversal (1.7e-07->1.699946e-07) in Icarus Shim VPI!", which `nvpll.spice.run` treats as fatal. ngspice had cut back a step that Icarus had already run through, and the reversal is 5.4 ps at most in every run so far. The reference and `div_clk` edges are made inside Icarus, so Start and Stop are exact and only code changes reach the models up to 5 ps late. The bench passes `may_fail=("time reversal",)` and prints the count and the largest reversal.

**The divider model first lengthened the wrong period.** With an earlier cut of the logic (error registered, a skip of two cycles after a swallow) the loop stopped locking in `benches/loop_beh.py` (no lock in 150 cycles), because every swallow was followed by a second one decided on an error from before the first had taken effect. The model took `swallow` at the next rising edge of `div_clk`, so the cycle came out one period late, while `div16_tspc` takes the request after `div_clk` falls and lengthens the period in which `swallow` is high. The model now samples on the falling edge, and the loop locks with one swallow. The logic's skip count depends on this timing, so the interface must state that the div_clk period in which `swallow` is high is the one that lasts 8.5 ns.

**adc_bridge timing is kept out of the measurement.** An adc_bridge reports a crossing at the first time point after it, so a Start or Stop through a bridge would carry up to a time step of error. The behavioural reference, DCO and TDC share one Icarus instance, where Start and Stop are exact, and the analog `ref` and `div_clk` come from dac_bridge ramps whose corners are breakpoints, so their crossings interpolate exactly. The logic still sees every input through an adc_bridge as it will in the transistor loop.

**The behavioural loop locks at tt.** The RTL in Verilator, the behavioural DCO (4.0 GHz + (fine - 64) x 0.35 MHz) and the TDC (Ts 240 ps, tres 7.5 ps) start 498 ps early with the integrator 4 codes low (`benches/loop_beh.py`). One swallow in ALIGN, then ACQ and TRACK hold |error| < 20 ps for 16 cycles from cycle 39, and after the 20 ps reference step the error stays within 10.6 ps, so `lock_error_ps` = 10.5 over the last 16 cycles. Both runs together take 3 to 5 s of CPU after a 17 to 25 s Verilator build. A 400-cycle run settles at -1.7 ps, inside the [-7.5, 0) ps band where this TDC model reads Nf = 6.

**Slow PI tail after a warm start with a frequency error.** With the integrator preset 4 codes (1.4 MHz) low, ACQ ends on 8 cycles within 40 ps while the integrator is still about 2 codes short (`benches/loop_beh.py`). The proportional term then holds the error at 6 to 17 ps for tens of cycles, and it decays with Kp/Ki, about 40 cycles. The lock criterion is met, with little margin. This follows from the gains, not from an RTL fault.

**ALIGN takes three cycles a swallow.** A swallow moves the error by +500 ps only, so an error just above +250 ps needs 16 swallows to come round, about 48 cycles (384 ns), against the 0.12 us that the lock-time budget gives ALIGN. A start 0.5 ns early, as in `benches/loop_beh.py`, needs one swallow. Not fixed yet.

**The port `edge` needs an escaped identifier.** `edge` is a Verilog keyword, so `pll_logic` declares `\edge `. The wrapper `cosim/pll_logic_cosim.sv` connects it as `.\edge (...)`, and any other testbench must do the same.

**ngspice lowered the case of the behavioural TDC's path.** A hybrid run from a folder with a capital letter in its path stopped at once with "tdc_beh_top.vvp: Unable to open input file", under a lower-case copy of the path, and the runner then reported the co-simulation as hung. ngspice lowers the case of the strings in a `.model` line's `sim_args`, though not of the quoted library path of the logic's `d_cosim`. The loop bench now copies the image into each run folder and names it there, and a hybrid run from a folder named with capitals gave the same figures as one from a lower-case folder (`benches/loop_bench.py --tdc behavioural`).

## Closed loop

**The transistor loop deck costs about 6 CPU seconds a nanosecond.** A 30 ns open-loop run of `pll_analog` at tt with about 950 transistors took 160 CPU s, and the tail of it ran at 5.8 s/ns with a 10 ps step and KLU. The same 10 ns start-up took 77 s with the default solver at 5 ps, 54 s at 10 ps and 43 s with KLU at 10 ps. PSP evaluation dominates, at about 55 ms a time point, so a loop of 50 reference cycles costs about 40 CPU minutes. The loop bench therefore uses KLU at 10 ps, keeps the warm start short (4 BIAS cycles) and runs a fixed schedule of 10 settling cycles, 16 held cycles and 24 cycles after the step.

**Band preset missed by two bands.** The first loop run picked band 35 from the DCO alone and then found in place that 4.0 GHz needed fine code 223. The DCO bench loaded each tank node with 15 fF for the divide-by-2 and 10 fF for the output buffer, while a small-signal run of those blocks gave 60 fF and 19 fF, and the loop's 10 ps step reads the frequency lower than the bench's 5 ps. The DCO bench now uses the measured input capacitances, and the loop bench moves the band by the measured residue and repeats its in-place run, up to three times.

**Reference placed 2 ns off the divided clock.** In the first hybrid run the first reference edge came 2.08 ns late instead of 70 ps, and ALIGN needed a dozen swallows that the run did not have time for. The divider's first edges came at 8.70 and 15.66 ns in the open-loop run but at 9.68 and 17.66 ns in the closed loop, because the divide-by-2 starts from whatever state the start-up leaves and the two decks differed before their first reference edge. The bench now runs the closed-loop deck itself up to the reset release with no reference, takes the divided clock's edges from it, and places the reference against them in a second run that is identical up to that point.

**VCD reader took the initial values for an error.** The loop bench's reader stopped on "a value before the first time" in the co-simulation's VCD, because ngspice writes the initial values in a `$dumpvars` block before the first time mark. The reader now takes them at time zero, and a known-answer case in `tests/cases/logic_debug.vcd` covers it.

**Preset frequency read before the DCO had settled.** The second hybrid run (transistor DCO, dividers and bias with the behavioural TDC, `make loop-hybrid`) drifted from +66 ps to -105 ps at 12.5 ps a cycle before the filter acted, and then sat near -100 ps under the proportional term alone. The in-place run had read the frequency between 12 and 20 ns, while the DCO still crept up by about 1.5e-3 as the bias nodes of the tail mirror and band switches settled, so the integrator preset came out about 13 codes low. The in-place run now holds each code for 32 ns and reads the frequency over its last 8 ns, and the reset is released at 32 ns; the start-up run then read a divided period of 7.9994 ns at the preset code.

**Loop does not settle within its schedule (first attempt at the tt lock row).** With the better preset the hybrid run (`make loop-hybrid`, 1306 CPU s) started at +68 ps, reached ACQ after 10 cycles and crossed zero at cycle 13, but overshot to -42 ps and was still at -25 ps after the 20 ps step and 24 more cycles, so `lock_error_ps` was 42.4 against 20. Two causes showed in the logic's debug output. The integrator had to move about 5 codes below its preset, because the DCO still crept up after the reset release, and at Ki that takes tens of cycles. And for 18 cycles the logic read -56 ps, the saturated falling-catch value, while the measured error moved from -42 to -28 ps: when Stop lies less than one step after a slow rising edge, the first fast edge already leads the next slow rising edge, the first sample reads low and the conversion saturates as a falling catch, and the lock point sits only 41 ps above that edge. The sign stays right, but the loop then moves at the pace of the integrator. Not fixed yet: the next attempts are a preset read after the creep has ended and a lock point further from the slow rising edge, both checked in the behavioural loop first.

**Transistor loop hung on a logic assertion.** The first CI run of the loop bench on transistors stopped using CPU after 18 minutes and never ended. A debugger on ngspice showed Verilator inside an SV assertion's `$error`, waiting on its own context mutex, so a failed assertion in `d_cosim` hangs the simulator instead of stopping it. The assertion was the logic's check that a saturated conversion reads exactly 12 counts, while the transistor TDC lets a saturated count run a few past 12 because its cap closes after the ripple counter settles (the decode already treats any count of 12 or more as saturated). The check now asks for 12 or more with `sat`, and at most 12 without it, and the ngspice runner stops and reports any run that uses no CPU for two minutes, so a hang fails a bench in minutes rather than at CI's time limit.

**Second attempt at the tt lock row: a longer settling time.** With the DCO given 80 ns to settle before its preset is read and the reset is released (`make loop-hybrid`, which passes `--settle-ns 80`, 1307 CPU s), the hybrid loop drifted only 0.6 ps a cycle before ACQ, settled from +70 ps within 14 cycles and held -8.7 to -12.0 ps over the 16 held cycles, so `lock_error_ps` was 14.3 against 20, with `tracking_ok` = 1 and 15.6 mW without the TDC. After the 20 ps step the error peaked at -34 ps and came back to -10 ps in 24 cycles. The same setting on transistors adds about 10 CPU minutes to a run of about 60, and that run has not been made yet, so the loop bench keeps its 32 ns default until it has.

**The in-place preset came from a deck with other time steps.** With 80 ns of settling on transistors the old flow still preset fine code 56 at band 38, where the closed-loop deck needed about 24. At band 38 and fine 49 the in-place run read 3997.5 MHz and the closed-loop deck ran at 4008.8 MHz (`benches/loop_bench.py --settle-ns 80`, runs of the old and the new flow). The in-place run held its codes through sources and had no XSPICE device, so it ran with ngspice's default truncation tolerance and 10 ps steps, while the closed-loop deck, with the logic in d_cosim, ran with the tolerance of 1 that ngspice forces on XSPICE decks and about 5 ps steps, and trap reads a resonator's frequency lower the longer the step (next note). The 11.3 MHz difference is 32 codes, the size of the miss in the first CI run of the transistor loop. The fine code read 2 to 10 ns after a code switch also carried the fine bank's own settling (4009.1 MHz falling to 4008.6 MHz over 8 ns). The bench now takes its presets from the closed-loop deck itself. Two runs with the logic held in reset, one at each of two fine codes held from the start, go side by side up to the reset release, and each gives the frequency over the last reference period and the divided clock's edges. The closed-loop run at the preset code is the same deck up to the release but for the code, so its divided clock lies between the two runs' and the reference is placed by interpolating their edges (`nvpll.edges.edge_at_code`). This also drops the separate start-up run. The first run of this flow with the behavioural TDC (`make loop-hybrid`) started 69.0 ps from the lock point against the 70 ps aimed at.

**XSPICE devices halved the loop deck's time step.** The closed-loop deck ran at 10 to 13 CPU seconds a nanosecond against 5.3 for the same transistors with the codes held by sources. Scratch runs of the first 16 ns of the deck showed 185 time points a nanosecond against 103, and one adc_bridge alone was enough to cause it, while the d_cosim and adc_bridge delays, an explicit `trtol=7` and an explicit maximum step changed nothing. ngspice lowers the truncation tolerance to 1 in any deck that holds an XSPICE device and ignores `.options trtol`, and only the control variable `xtrtol` sets it. The loop bench now sets `xtrtol=7`, the analog default, so the deck's steps return to the 10 ps maximum (25 a DCO cycle) that the bench was written for. The DCO then reads 3997.05 MHz at band 38 and fine 49 against 4008.82 MHz with the forced tolerance, 0.29 % lower, which the presets take along because they come from the same deck. With these steps the frequency also stops creeping after about 48 ns (3997.03 to 3997.07 MHz from 40 to 80 ns), where the finer steps still showed 0.5 MHz of creep. The TDC bench keeps its own `trtol=1`, so the TDC's rows still come from the finer steps.

**Third attempt at the tt lock row: every block on transistors, presets from the same deck.** With the presets taken from the closed-loop deck, the sign step in ACQ and `xtrtol=7`, the transistor loop (`benches/loop_bench.py --corner tt`, 4049 CPU s) started 67.9 ps from the lock point with fine code 57 at band 38, drifted 0.9 ps a cycle through BIAS and ALIGN, crossed zero at cycle 15 and overshot to -29.6 ps at cycle 21. It came back to -0.9 ps at cycle 24 and was drifting down again at about 4 ps a cycle when the 20 ps step came, so `lock_error_ps` was 29.6 against 20 and the row is still missed. The same deck with the forced tolerance of 1 (8278 CPU s) gave 28.4 ps. It followed the same course, within 4 ps of the first run up to cycle 21 with the same overshoot to -28 ps, parted from it by up to 18 ps in cycles 22 to 29, and misread in the same way after the step, so the coarser steps do not change what fails. The 0.9 ps drift says that the DCO runs about 1.3 codes faster in the loop than in the preset runs, and ACQ, which pulls in from 60 ps with twice the gains, charges the integrator the wrong way while doing it, so the overshoot is the PI's answer to a phase and a frequency error of opposite signs. After the step a second failure took over. With the error near -41 ps, Stop lands within a step of the slow ring's rising edge at Ts, and the logic read +200 ps instead of about -42 ps, which decodes as a saturated falling catch with that rising edge counted (one coarse count, plus Ts/2, plus the zone's middle). The tracking check (`tracking_ok` = 0) caught the wrong sign, and the loop ran away to -165 ps. A scratch sweep of the TDC alone at tt (the conversions of `benches/tdc_bench.py` with Stop 250 to 286 ps after Start, Ts = 262.9 ps) confirmed it. From 250 to 272 ps every conversion returned coarse 1, slow level 0, edge 0 and `sat`, which the decode can only read as Ts + Ts/2 + the zone's middle. The coarse count already takes the rising edge at Ts when Stop comes 13 ps before it, while the level sample still reads low 9 ps after it, so the two see the ring's edge at least 22 ps apart, and the drop rule of the decode never fires in that band. It reaches from 33 ps below the lock point to at least 55 ps below (the sweep went no lower). The level reads high from 277 ps, and at 285.6 ps the conversion was a rising catch with coarse 1 and fine 5. Reading `tdc_ctrl` suggests why, though no run has checked it yet: the coarse clock gate lets a slow pulse that has begun finish after the close, while the level flop on the same close event needs a setup time, so a rising edge that arrives inside that window is counted but sampled low. The behavioural TDC reads the same phase as a saturated falling catch with the right count (-56 ps), and the loop with it (`make loop-hybrid`, 856 CPU s) stayed between +9.9 and -24.3 ps over the held cycles, `lock_error_ps` 24.3. Both causes are open: the level sample in `tdc_ctrl` must take the slow ring at the instant the coarse count closes, and an ACQ that does not overshoot from a preset off by one or two codes (for example the integrator preset from the drift over the ALIGN cycles, as GAIN does on a cold start).

**Fourth attempt at the tt lock row: the TDC's level and offset mended.** With the level latch, the offset trim and the lock point at Ts + 6.5 tres (notes under TDC counters and control), the transistor loop (`benches/loop_bench.py --corner tt`, 4272 CPU s, a run of the work tree before the done delay was lengthened) started at +70.0 ps, pulled in with no reading of the saturated falling zone and no overshoot past -22 ps, and read the 20 ps step without a wrong sign. But it settled at -15 to -22 ps, so `lock_error_ps` was 22.1 against 20, still missed. A run with the lock point left at Ts + 5.5 tres and the same trim gave 21.6 ps (4201 CPU s). `tracking_ok` was 0 in both, because the saturated readings of -80 and -72 ps in the first cycles after the step lie further than a step from the measured -43 and -39 ps. The tail came from the integrator, which ACQ had wound 2 codes up (note on sign steps under Logic).

**Fifth attempt at the tt lock row: the hold began before the pull-in ended.** With the sign steps waiting six results (note under Logic), the transistor loop (`benches/loop_bench.py --corner tt`, 4436 CPU s, the work tree of this cut with 10 settling cycles) pulled in from +69.6 ps with no overshoot and held -4 to -9 ps from cycle 18 to the step at cycle 30, with the integrator within a code of its preset and the logic's readings alternating between -7 and +1 ps. `lock_error_ps` still came out 28.6, because the 16 held cycles began at cycle 14, when the error was 29 ps and still falling, so the figure measured the pull-in and not the lock. Without the sign steps the integrator no longer speeds the pull-in, and the proportional term alone takes until cycle 18. The bench now waits 14 cycles after BIAS instead of 10, so the held cycles run from 18 to 33. Up to the old step at cycle 30 that run is the same transient, because the reference is the same up to there, and CPU time grows by about 5 minutes. After the step of that run the error went to -30 ps, just past the linear reading, and the first reading was the saturated -80 ps, so `tracking_ok` was 0. The clean-clone CI run of this cut (bench `loop` at tt under `signoff run`, 3941 CPU s) followed the same course to cycle 29, held -8 to -9 ps over cycles 18 to 33, and met the row with `lock_error_ps` 9.07 ps. Its step took the error from -8 to -28 ps, which the logic read as -22 ps, inside the linear reading, and the loop came back to -7 ps in 20 cycles, with `tracking_ok` 1, 69.6 ps at the first edge and 16.2 mW.

**Two-run form at slow and fast.** `benches/loop_bench.py` now runs the two-run form at any corner
other than tt (`--form two-run` forces it at tt, `--jobs 1` keeps it to one ngspice process). It
measures at the corner itself, with nothing carried from tt: the ring sets (`tdc_rings`), the band
whose fine code 64 lies nearest 4.0 GHz and the fine gain from fine codes 32 and 96 of the DCO alone,
and the feedback divider (`benches/divider_check.py` driven at the fitted frequency, the DCO's own
swing and common mode), which gives the divide ratio and the swallow step. The settling run puts the
behavioural DCO and dividers (`dco_div_beh`, centre frequency, fine gain, preset code and swallow
step from those fits) beside the transistor TDC and the logic in d_cosim. The divided clock leaves
the model through a driver and the divide-by-16's output buffer of kit devices, whose delay into the
TDC's Stop input is measured in a short deck first, so the reference lands +70 ps from the lock
point. It runs BIAS, 14 settling cycles and 16 held cycles and gives `lock_error_ps` (the last 16
cycles), `start_error_ps` and `settle_cycles`. The tracking run is the whole transistor deck started
in lock (+15 ps, inside the lock window and above the deadband): two preset runs at the fitted code
and 32 codes away give the fine code and the divided clock's edges in place, and from the first
cycle in ACQ or TRACK ten cycles are checked for counts within one step of the measured interval
and corrections of the error's sign (`tracking_ok`). Both runs go side by side. Each figure's run is
printed on stderr and written to loop_log.json. With `--tdc behavioural` both runs use the
behavioural TDC with the corner's measured Ts and tres, a stand-in that is never signed off.

**Two-run form: first runs at slow and fast.** At slow the transistor TDC does not convert yet, so
the form was run with `--tdc behavioural --jobs 1` (build/runs/loop_two/slow_beh, 506 CPU s, 9 min).
The fits at slow gave band 45, 4008.2 MHz at fine 64, 0.331 MHz a code, preset 39, a divide ratio of
31.9995 and a swallow of 1.0001 cycles of the 2 GHz clock at the DCO's 1.46 V swing, and the rings
Ts 378.7 ps and tres 8.18 ps. The settling run (behavioural DCO, dividers and TDC, the logic in
d_cosim) started at +85.7 ps, pulled in from cycle 11, undershot to -12.9 ps and held within 13 ps,
so `lock_error_ps` read 12.9 with `settle_cycles` 14. The tracking run (transistor DCO and
dividers, behavioural TDC) gave `tracking_ok` 0: every correction had the error's sign, but the
logic read -4 or -20 ps while the measured error went from -11.5 to -19.6 ps, which is more than one
step from the measured interval. The behavioural TDC takes Start and Stop through adc_bridges, which
place an edge only to within a time step (10 ps here), so its counts cannot be held to one step.
This is a limit of the stand-in, and the row needs the transistor TDC at slow.

At fast, with the transistor TDC (`benches/loop_bench.py --corner fast --jobs 1`,
build/runs/loop_two/fast, 1140 CPU s before it stopped), the fits and the preset runs went through
and the settling run stopped at 56 ns of simulated time (five reference cycles after the release)
with "ngspice used no CPU for 120 s (a hung co-simulation)". The log shows no assertion message.
That run has the Icarus model of the DCO and dividers and the Verilator logic in one deck with the
transistor TDC. Not fixed yet. The fits at fast gave band 31, 4001.5 MHz at fine 64 (DCO alone),
0.382 MHz a code, preset 60, a divide ratio of 32.0003 and a swallow of 0.9999 cycles at a 2.04 V
swing, and the rings Ts 174.6 ps (below the 180 to 330 ps window) and tres 7.93 ps.

The same settling run with the transistor TDC at tt, started by hand with the tt ring sets of the
whole-loop run and a DCO model of 3992.5 MHz at fine 64 and 0.352 MHz a code (not from the bench's
own fits), did not hang: it started at +85.6 ps, pulled in from cycle 11 and held within 1.8 ps from
cycle 14 on (`lock_error_ps` 1.80, `settle_cycles` 14, build/runs/settle_tt_transistors, about
17 minutes). So the mechanics of the settling run work with a TDC that converts, and the hang at fast
lies with the TDC or the logic at fast rather than with the bridges. The whole two-run form has not
been run at tt.

**Preset edges did not pair at fast.** The tracking run first placed its reference by interpolating
the divided clock's edges between the preset runs at fine 60 and 92, as the tt loop does. At fast
the two runs' edges near 44 ns lay 4.63 ns apart (`edges.edge_at_code` refused them), because the
divide-by-16 woke in a different state in each run. The in-place frequencies were 4008.4 and
4021.0 MHz, 7 MHz above the DCO alone, so the tracking code moved to 39. A third preset run at the
chosen code now gives the tracking run's own edges. With it (fine 39, a scratch driver that reused
the fast fits and preset runs, build/runs/loop_two/fast/track), the tracking run on transistors alone
also stopped with a hung co-simulation, at 94.9 ns, about six reference cycles after its 48 ns
release. That deck has no Icarus model at all, only the Verilator logic beside the transistor
blocks, so both fast hangs come from the logic in d_cosim fed by the transistor TDC at fast. A failed
assertion in the logic is the likely cause (the rings run at Ts 174.6 ps there, outside the window
the logic is built for), but ngspice's log does not show the message. Not fixed yet. Rerunning the
logic's own testbench with the fast ring figures, or the co-simulation with assertions reporting to
a file, is the next step.


**The loop bench's ring words came from a search the logic never makes.** The loop bench chose its ring words with `tdc_rings.choose_sets`, single toggles around 0x3def, while the logic calibrates with the count search and the search over measured sets. With the stronger rings that choice gave 0x3dff and 0x3de7 at tt (Ts 219.6 ps and Tf 211.6 ps in the bench's own ring runs), below the 220 ps at which the counters start to lose edges (TDC notes). The bench now runs the calibration windows of the transistor TDC at the corner and the logic's `ring_cal` on their counts, exactly as the tdc bench does, and warm-starts the logic with the words and the stored Ts and tres that calibration leaves (0x5ce7 and 0x5cff at tt, stored 240.12 and 7.88 ps). The first tt run of a tree with the stronger rings and the old choice was stopped at 130 ns of its closed loop to free the machine, so it gave no figure.

**The tt loop hung after this round of repairs.** A clean-clone CI run of the tree with the stronger TDC rings, the calibrated ring words in the loop bench, the trim of 4.375 ps and the new start-up logic (`.ci/run`, 57 min wall, exit 2) stopped the tt closed loop at 180.7 ns with "ngspice used no CPU for 120 s (a hung co-simulation)", after 2598 CPU s in all. The calibration in the bench kept 0x5ce7 and 0x5cff (stored Ts 240.12 ps, tres 7.88 ps), as the tdc bench does. The ngspice log holds no message from the logic. The fast co-simulation hangs of the two-run form (above) look the same, and a logic assertion that stops the Verilator model is the likely cause, since the present logic carries new ones (HOLD before GAIN, filter running before the first set of terms). The rows `loop_lock_typical` and `power`, met by the previous cut, therefore give no value on this tree, and CI fails. In the same run the two-run form at slow gave a start error of 86.1 ps but no lock (`lock_error_ps` 1411.9, the settling run on the transistor TDC, which converts nothing at slow) and `tracking_ok` 0, and at fast it stopped in the calibration windows on a fine counter bit between the rails. The same closed-loop deck, run again by hand with unbuffered output up to 195 ns, stopped at the same 180.69 ns and printed the message that the CI log had lost: `pll_logic.sv:447: Assertion failed ... unsaturated count beyond the 12-count window`. The transistor TDC returned a fine count above 12 without `sat`. The tdc bench at tt had already shown such a conversion (a saturated window that ended on `detect` at a count of 13 with `sat` low), because a catch near the twelfth fast edge ends the conversion through the detector, whose output comes about 380 ps after the catching edge, before the count-9 decode and its two flops have set `sat`. The logic reads such a count as saturated (it cannot come from an unsaturated catch), but its assertion stops the Verilator model, and with it the co-simulation. The fix belongs in the TDC, a fine cap that closes at exactly 12, and it is now made by a thermometer on the fast ring's own clock (note on the fine cap under TDC counters and control).

**With the cap at 12 the tt loop ran through but swallowed on a misread start.** The same bench on the tree with the thermometer cap and the trim of -3.25 ps (`signoff sim signoff/pll.toml loop --corner tt`, 5733 CPU s, schematic) no longer stopped, and it drew 16.4 mW, but it missed the lock row at 1446.4 ps. It started 70.1 ps from the lock point, and in ALIGN the logic read +299 to +336 ps, so ALIGN issued its run of 15 swallows for a reading above +270 ps and moved the phase by a whole reference period less 500 ps. ACQ then pulled in from -450 ps without a wrong step and reached +5 to +10 ps at 505 ns, too late for the 16 held cycles before the 20 ps step. A sweep of the TDC alone at tt over one slow period (the conversions of `benches/tdc_bench.py` with Stop 240 to 516 ps after Start in 12 ps steps, scratch runs) showed the misread. From 360 to 420 ps, 70 to 130 ps past the lock point, the coarse count read 2 instead of 1 on a saturated rising catch or a falling catch near its edge, which the decode's drop rule leaves alone below a residue of Ts/4, so those conversions decoded 225 to 253 ps high. The six-inverter coarse close (note on the missed first slow edge above) lets the slow ring's next rising edge in when Stop comes less than about 120 ps before it, and the level latch also records the tail of the pulse before the close, so the level cannot tell the two apart. The previous landing's loop started at the same +70 ps without a swallow.

**Coarse close delay shortened by its added pair.** With the two added inverters of the coarse close at minimum length (0.13 um instead of 0.3 um), the same sweep read coarse 1 from 240 to 444 ps, and the whole range from 50 ps below to 150 ps past the lock point decoded within 46 ps except two conversions: a falling catch at fine 8 (408 ps) that the drop rule now takes one count too far (-226 ps), and a spurious rising catch at fine 2 (384 ps, -129 ps). The points around the lock point decoded as before (-5.5 to -13.8 ps at 276 to 300 ps in 12 ps steps, against -5.5 to -13.8 ps with the long pair). The loop's start at +70 ps now falls in a region that reads right. The misreads from 117 ps past the lock point are listed (`tdc_far_zone`), and a level latch that records only a rising edge after the close, with the drop rule made to match, is the fix that remains. The tt closed loop on this tree (bench `loop` in a clean-clone CI run, 5449 CPU s, schematic) then started 69.7 ps off without a swallow, settled in 9 cycles, held 11.31 ps over the 16 cycles before the step against 20 ps, read the step with `tracking_ok` 1, and drew 16.3 mW. The two-run form at fast in the same run met the lock row at 5.24 ps from 86.0 ps, but its tracking run on transistors alone gave `tracking_ok` 0, and at slow it stopped in its calibration windows.

## Model

The first model runs below used the logic before the changes to ALIGN, band search and GAIN recorded under Logic, and the ring calibration before the count search and the search over measured sets recorded under TDC rings.

**Ring calibration leaves a ring stage empty on the fitted rings.** With ring tables fitted to
the transistor rings, the model at tt (`signoff sim signoff/pll.toml model --corner tt`) ended
calibration with `cal_fail` in all eight start phases and kept the sets 0x3FE0 and 0x7FC1, which
leave stage 1 of the slow ring without a buffer, so the real ring would not run, the step came
out 0 and no phase locked. At fast every phase raised `cal_fail` and kept 0x730F and 0x731F
(6.15 ps), and at slow calibration passed with the same sets, whose slow ring runs at 465 ps,
outside the 180 to 330 ps window, so a saturated conversion ends after the next div_clk edge
(3221 model assertions). Calibration sums per-position increments measured around the default
sets and takes sets of consecutive sorted buffers, but the transistor rings are far from
additive. At tt the second to fifth buffer of stage 2 shorten the period by 105, 43, 25 and
16 ps, neighbouring stages couple (1.7e-3 per ps), and the five buffers of a stage are the same
devices, so the sort has ties and nothing keeps a buffer in every stage. The RTL testbenches use
additive rings with no stages, which hides this. Not fixed, because the fix is in the logic:
calibration must keep at least one buffer a stage and choose only among sets it has measured
or can predict from single toggles (for example the default set and the default with one
position toggled in each ring, as `benches/tdc_rings.py` does).

**GAIN reads twice the fine gain when the TDC converts every other cycle.** In the cold runs the
logic's fine gain came out 1.36 to 1.53 ps a code in six of eight phases at fast against 0.76
in the fit, and 0.71 and 0.81 in the other two, and 1.13 to 1.90 at slow against 0.66. The
normalised gains are then half what they should be, and the bandwidth falls to 1.5 MHz at fast
and 1.0 MHz at slow. A count of the logic's results in the GAIN state (fast, phase 0) showed 28
results in 58 cycles, against 40 in 41 in phase 4, which read the gain right. When Stop lands
more than about 2.8 ns after the reference edge, the conversion (up to 12 Tf plus 1.36 ns) and
the clear (1.06 ns) are not over when the next reference edge comes, so that edge is lost and the
TDC converts every other cycle, while GAIN takes the drift between results as the drift of one
cycle. The done and clear delays come from the transistor TDC at each corner. Not fixed (logic):
GAIN, and the band search, which sums drift the same way, must divide by the cycles between
results.

**Relock takes up to 1.2 us because ALIGN swallows once every four cycles.** With the loop
calibrated (warm starts), relock after the 2 us loss grows by about 128 ns for every ns of return
phase, to 1024 ns (tt), 1208 ns (slow) and 976 ns (fast) against 800 ns. A record at tt (return
+7.37 ns) shows ALIGN issuing one 500 ps swallow every four cycles, from +640 ps through the
wrap to +145 ps, 15 swallows in 480 ns. The plan's ALIGN issues every swallow from one reading on
consecutive cycles, about 15 cycles here, which the logic does not do yet. Because a swallow
only delays div_clk, an error just above the window needs almost a whole period of swallows.
Not fixed (logic).

**The tracking loop hunts over three codes.** Locked (warm, tt) the fine code cycles 47, 48, 49
with a period of about 20 reference cycles and the error moves between -1.4 and -5.4 ps. With
the bench-fitted code steps that is a line of -31 to -32 dBc near 5 MHz. The cold runs give
-37.9 dBc (slow) and -38.2 dBc (fast), and the warm ones -30.5 to -43.0 dBc, against the
-45 dBc stretch limit. Not fixed.

**Counts read from the wrong conversion in the first model runs.** The first model runs failed
calibration with window counts of 4 and 6, which were conversion results. The model changed the
counts and toggled done in the same time step, so the logic's result register, loaded on the
done edges, could take the old counts, and a conversion that a window cancelled left the TDC
marked busy for good. The model now changes the counts 10 ps before done, cancels a conversion
when a window opens or re-arm rises, and decides a Stop 1 ps after the edge, so a window that
opens at that edge takes the rings. A logic assertion (`integrator beyond the fine range`) that
fired once a run came from the model's first div_clk edge falling on the reset edge, and the
model's DCO now starts 1 ns after the bias comes up.

**The transistor TDC raised sat after one count at slow.** The bench's full-window conversion
(both rings at the same set, Stop a quarter period after a slow rising edge) saturated at 14
counts at tt and fast, but at slow it returned fine count 1 with `sat` high and `done` 4.1 ns
after Stop. The model's done delay at slow (3777 ps) therefore comes from a conversion that ended
early, and the bench says so in its log. The TDC at slow is already listed as not converting.
