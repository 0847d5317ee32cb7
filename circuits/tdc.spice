* tdc: cyclic Vernier TDC, ring core, coarse and fine counters, control
.subckt tdc start stop en_slow14 en_slow13 en_slow12 en_slow11 en_slow10 en_slow9 en_slow8 en_slow7 en_slow6 en_slow5 en_slow4 en_slow3 en_slow2 en_slow1 en_slow0
+ en_fast14 en_fast13 en_fast12 en_fast11 en_fast10 en_fast9 en_fast8 en_fast7 en_fast6 en_fast5 en_fast4 en_fast3 en_fast2 en_fast1 en_fast0
+ mode rearm coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 slow_level
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 edge sat done vdd vss

Xcore run_slow run_fast en_slow14 en_slow13 en_slow12 en_slow11 en_slow10 en_slow9 en_slow8 en_slow7 en_slow6 en_slow5 en_slow4 en_slow3 en_slow2 en_slow1 en_slow0
+ en_fast14 en_fast13 en_fast12 en_fast11 en_fast10 en_fast9 en_fast8 en_fast7 en_fast6 en_fast5 en_fast4 en_fast3 en_fast2 en_fast1 en_fast0 arm slow fast detect edge vdd vss tdc_core

Xcoarse coarse_clk clr coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss tdc_counter
Xfine fine_clk clr fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss tdc_counter

Xctrl start stop mode rearm slow fast detect run_slow run_fast arm
+ coarse_clk fine_clk clr slow_level sat done vdd vss tdc_ctrl

* wire load, estimated
Cw1 slow vss 1f $ about 8 um Metal2 from the slow ring to the control
Cw2 fast vss 1f $ about 8 um Metal2 from the fast ring to the control
Cw3 detect vss 1f $ about 8 um Metal2
.ends
