* pll_analog: every analog block of the PLL, wired as in the block diagram
.subckt pll_analog ref pd band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 swallow en_slow14 en_slow13 en_slow12 en_slow11 en_slow10 en_slow9 en_slow8 en_slow7
+ en_slow6 en_slow5 en_slow4 en_slow3 en_slow2 en_slow1 en_slow0 en_fast14 en_fast13 en_fast12
+ en_fast11 en_fast10 en_fast9 en_fast8 en_fast7 en_fast6 en_fast5 en_fast4 en_fast3 en_fast2
+ en_fast1 en_fast0 tdc_mode tdc_rearm coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3
+ coarse2 coarse1 coarse0 slow_level fine_count9 fine_count8 fine_count7 fine_count6 fine_count5
+ fine_count4 fine_count3 fine_count2 fine_count1 fine_count0 edge sat done div_clk clk_out clk_outb
+ vdd vss

* bias
Xbias pd ibias_dco ibias_div ibias_buf vdd vss bias

* oscillator
Xdco tp tn band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias_dco
+ vdd vss dco

* feedback divider
Xdiv2 tp tn d2p d2n ibias_div vdd vss div2_cml
Xbuf2g d2p d2n clk2g clk2gb vdd vss cml2cmos
Xdiv16 clk2g swallow div_clk vdd vss div16_tspc

* output buffer
Xbufout tp tn clk_out clk_outb vdd vss cml2cmos

* phase detector
Xtdc ref div_clk en_slow14 en_slow13 en_slow12 en_slow11 en_slow10 en_slow9 en_slow8 en_slow7
+ en_slow6 en_slow5 en_slow4 en_slow3 en_slow2 en_slow1 en_slow0 en_fast14 en_fast13 en_fast12
+ en_fast11 en_fast10 en_fast9 en_fast8 en_fast7 en_fast6 en_fast5 en_fast4 en_fast3 en_fast2
+ en_fast1 en_fast0 tdc_mode tdc_rearm coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3
+ coarse2 coarse1 coarse0 slow_level fine_count9 fine_count8 fine_count7 fine_count6 fine_count5
+ fine_count4 fine_count3 fine_count2 fine_count1 fine_count0 edge sat done vdd vss tdc

* wire load, estimated
Cw_clk2g clk2g vss 8f $ about 60 um of Metal2 from the 2 GHz buffer to the divider
Cw_div div_clk vss 25f $ about 200 um of Metal3 to the TDC Stop input and the logic clock root
Cw_ref ref vss 10f $ about 80 um of Metal3 from the reference pin to the TDC Start input
.ends
