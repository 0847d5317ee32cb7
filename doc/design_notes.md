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

## Logic

**False lock from the ring's rest level.** In the warm-start loop testbench with Ts = 330 ps and tres = 9 ps (`tests/rtl/tb_loop.sv`), the loop settled with Stop about 50 ps after Start instead of 384 ps, with a decoded error near zero. The ring rests low until its first rising edge, so a Stop before that edge returns a low level together with a rising catch of the virtual edge at Start, and the level check took it for a missed edge and added a slow period. The Nc + 1 correction is now applied only when the raw count is above zero, and a whole-period sign sweep (dt from 0 to 8 ns at Ts = 180, 240 and 330 ps) was added to `tests/rtl/tb_decode.sv`. The loop then locks at the right point.

**Saturated falling catch decoded with the wrong sign.** The decode slope sweep at Ts = 254 ps and tres = 5 ps showed positive errors for Stops 26 to 30 ps before the lock point (`tests/rtl/tb_decode.sv`). The near-edge test compared the 12-count residue (60 ps) against Ts/4 (63.5 ps), so a saturated falling catch with a high level was treated as near its own edge and kept a count that had already taken the next rising edge. A saturated result is now always treated as far from its caught edge, and all five corner sweeps give the right sign.

**Loop gains scaled from a zero fine gain.** The first latency run gave 16 codes for a 30 ps step instead of 4 (`tests/rtl/tb_loop.sv`). The gain divider was started in the same cycle that loaded the stored fine gain, so it divided by the reset value 0 and the scale clamped at four times nominal. The start is now registered one cycle after the load, and the step gives 4 codes at nominal gain and 2 codes with twice the fine gain.

**Lock detector never enabled in Icarus.** In `tests/rtl/tb_loop.sv` the loop tracked within 8 ps for hundreds of cycles but `lock` stayed low, and the detector's enable read 0 in TRACK. Icarus 13 evaluated the port expression `state == StTrack && !ref_lost` (an enum compare written in the port connection) as constant. The enable is now a named continuous assignment, and the loop locks after 67 cycles from a 3 ns, 7-code start.

**Unknown sdo and an unreset frame counter.** The reset test (`tests/rtl/tb_reset.sv`) reported `sdo` unknown in reset and for every cycle after it. The frame logic was reset by `rst_n & ~cs_n`, which is low from time zero while the port idles, so a simulator never sees an edge and the flops stay unknown until the first frame ends. The frame start is now a toggle on the falling edge of `cs_n`, the frame flops reset on `rst_n` alone and `sdo` is held low while `cs_n` is high. The reset test passes with no unknown output.

**Registers kept their unknown state when reset was held from time zero.** With `rst_n` low from time zero and `sclk` idle, the serial-clocked registers never saw a reset edge in Icarus and the warm-start bit read unknown. Every testbench now starts `rst_n` high and drops it after time zero. A co-simulation wrapper must do the same, because an asynchronous reset that is asserted from the first instant gives no event.

**Stored tres misses 0.5 ps at Ts = 330 ps.** The calibration testbench (`tests/rtl/tb_cal.sv`) stores Ts within 0.15 ps at 180, 240, 254 and 330 ps, but tres is off by 1.08 ps at 330 ps against the 0.5 ps limit. A single 64 ns count resolves each ring's period only to T^2/2W (0.85 ps at 330 ps), and the step is the difference of two such periods. The beat measurement that would reach 0.5 ps needs a coincidence output from the TDC that does not exist yet, so the testbench holds the step to the count resolution and prints the unmet 0.5 ps case. Not fixed yet.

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

**The offset register gets a trim.** The transistor TDC decodes about 10.7 ps above the applied interval at tt (previous note in the TDC section), and the loop locks where the decoded interval meets the offset, so the whole offset showed as a locked phase error. A signed trim register (address 0x09, 1/16 ps) is now added to the default offset Ts + 6.5 tres. Its reset value is 172 (10.75 ps), the static offset at the lock point that the tdc bench at tt read on the first cut, as a production test at one corner would, and it is kept at every corner. The bench prints the residual against it (-3.8 ps in `benches/tdc_bench.py --corner tt`, where the two conversions nearest the lock point fell either side of a count). A manual offset takes no trim. The behavioural loops and the RTL testbenches clear it, because their TDC models have no static offset. A trim that is not a whole number of steps moves zero error off the middle of the raw count's bin (at tt the two readings either side of lock are -6.9 and +0.7 ps), so the dither about the lock point is no longer symmetric, and the quantised wander that the jitter budget needs (listed) must take the trim into account.

**Sign steps wound the integrator up on a phase step.** With the TDC reading linearly on both sides of lock, the fourth attempt at the tt lock row (notes under Closed loop) pulled in from +70 ps without overshoot but then sat at -15 to -22 ps, with the integrator 2 codes above the code that matched the reference. About 1.2 codes came from five sign steps taken while the reading was saturated and the proportional term was already pulling the phase in, and about 0.5 codes from the linear ACQ cycles. At Ki that excess takes some 50 cycles to unwind. A scratch Icarus testbench around `tests/rtl/pll_harness.sv` (ideal TDC with Ts 262.9 ps and tres 7.64 ps, DCO 0.69 ps a code a cycle, preset 0.43 codes fast, start +70 ps) showed the same course, with the largest error 16.3 ps over the 16 cycles that the loop bench holds. Halving the sign step gave 12.8 ps but left the 60-code presets of `tests/rtl/tb_loop.sv` unlocked after 400 cycles. Taking no integral step on linear readings in ACQ as well gave 12.1 ps, but ACQ would then no longer be a PI with twice the tracking gains. What was kept is a wait: the sign steps begin once the error has stayed outside the fine window for six results, which a phase error with the right frequency does not, because the proportional term brings it in within a few cycles. The scratch testbench then gave 7.7, 8.0, 10.4 and 12.3 ps for starts of +70, +50, +100 and +45 ps, and 6.0, 6.1 and 3.6 ps for -70, -50 and -150 ps, and the far presets of `tb_loop` lock in 169, 171, 254 and 278 cycles (162 to 272 before). The rest of the tail (12.3 ps from +45 ps) is the integration of the linear ACQ readings themselves, which a PI with these gains cannot avoid.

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
