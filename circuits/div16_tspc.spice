* div16_tspc: ripple of four TSPC toggle stages, retimed output, one-cycle swallow gate
.subckt div16_tspc clk swallow div_clk vdd vss

* clock gate
* holdb changes only after a falling edge of clk, so the NAND never cuts a high phase short.
XNib clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
XPib clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XNg1 gate clk mid vss sg13_lv_nmos w=2u l=0.13u $ stacked pair, twice the inverter width
XNg2 mid holdb vss vss sg13_lv_nmos w=2u l=0.13u
XPg1 gate clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPg2 gate holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XNgi clkg gate vss vss sg13_lv_nmos w=1.5u l=0.13u $ one TSPC clock input and wire
XPgi clkg gate vdd vdd sg13_lv_pmos w=3u l=0.13u

* swallow request, taken after div_clk falls
* d5 settles up to 300 ps after a clk edge at the slow corner, too late to gate directly, so
* the request window is built from two clk flip-flops behind it. The window opens one clk
* cycle after div_clk falls, half a div_clk period away from any change of swallow, so one
* 2 GHz pulse is removed for every div_clk cycle that swallow is high.
XNr1 rqb swallow r1 vss sg13_lv_nmos w=1.5u l=0.13u $ NAND3, stacked NMOS at three times unit
XNr2 r1 e6 r2 vss sg13_lv_nmos w=1.5u l=0.13u
XNr3 r2 e7 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPr1 rqb swallow vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr2 rqb e6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr3 rqb e7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* d5 one clk cycle late and inverted (e6), two cycles late (e7)
XPf61 f6a d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPf62 f6x clk f6a vdd sg13_lv_pmos w=1u l=0.13u
XNf61 f6x d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPf63 f6y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNf62 f6y f6x f6b vss sg13_lv_nmos w=2u l=0.13u
XNf63 f6b clk vss vss sg13_lv_nmos w=2u l=0.13u
XPf64 e6 f6y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNf64 e6 clk f6c vss sg13_lv_nmos w=1u l=0.13u
XNf65 f6c f6y vss vss sg13_lv_nmos w=1u l=0.13u
XPf71 f7a e6 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPf72 f7x clk f7a vdd sg13_lv_pmos w=1u l=0.13u
XNf71 f7x e6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPf73 f7y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNf72 f7y f7x f7b vss sg13_lv_nmos w=2u l=0.13u
XNf73 f7b clk vss vss sg13_lv_nmos w=2u l=0.13u
XPf74 e7 f7y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNf74 e7 clk f7c vss sg13_lv_nmos w=1u l=0.13u
XNf75 f7c f7y vss vss sg13_lv_nmos w=1u l=0.13u

* one-cycle pulse on clk, moved to the falling edge
XPfp1 fpa rqb vdd vdd sg13_lv_pmos w=1u l=0.13u $ same flip-flop as the toggle stages
XPfp2 fpx clk fpa vdd sg13_lv_pmos w=1u l=0.13u
XNfp1 fpx rqb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPfp3 fpy clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XNfp2 fpy fpx fpb vss sg13_lv_nmos w=2u l=0.13u
XNfp3 fpb clk vss vss sg13_lv_nmos w=2u l=0.13u
XPfp4 pulse fpy vdd vdd sg13_lv_pmos w=3u l=0.13u
XNfp4 pulse clk fpc vss sg13_lv_nmos w=1u l=0.13u
XNfp5 fpc fpy vss vss sg13_lv_nmos w=1u l=0.13u
XPfh1 fha pulse vdd vdd sg13_lv_pmos w=1u l=0.13u
XPfh2 fhx clkb fha vdd sg13_lv_pmos w=1u l=0.13u
XNfh1 fhx pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
XPfh3 fhy clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
XNfh2 fhy fhx fhb vss sg13_lv_nmos w=2u l=0.13u
XNfh3 fhb clkb vss vss sg13_lv_nmos w=2u l=0.13u
XPfh4 holdb fhy vdd vdd sg13_lv_pmos w=3u l=0.13u
XNfh4 holdb clkb fhc vss sg13_lv_nmos w=1u l=0.13u
XNfh5 fhc fhy vss vss sg13_lv_nmos w=1u l=0.13u

* toggle stages, each feeds its inverted output back to its own input
* There is no reset. Every state of the ripple counter is a valid count and the request
* flip-flops flush within four clk cycles, so the divider runs from whatever state it wakes in.
XPt11 t1a t1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum length throughout, 2 GHz with margin
XPt12 t1x clkg t1a vdd sg13_lv_pmos w=1u l=0.13u
XNt11 t1x t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPt13 t1y clkg vdd vdd sg13_lv_pmos w=1u l=0.13u
XNt12 t1y t1x t1b vss sg13_lv_nmos w=2u l=0.13u $ wide, y falls fast on the clock edge
XNt13 t1b clkg vss vss sg13_lv_nmos w=2u l=0.13u
XPt14 t1 t1y vdd vdd sg13_lv_pmos w=3u l=0.13u $ wide, the rising output sets the ripple delay
XNt14 t1 clkg t1c vss sg13_lv_nmos w=1u l=0.13u $ narrow, the falling output is off the ripple path
XNt15 t1c t1y vss vss sg13_lv_nmos w=1u l=0.13u
XPt21 t2a t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPt22 t2x t1 t2a vdd sg13_lv_pmos w=1u l=0.13u
XNt21 t2x t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPt23 t2y t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNt22 t2y t2x t2b vss sg13_lv_nmos w=2u l=0.13u
XNt23 t2b t1 vss vss sg13_lv_nmos w=2u l=0.13u
XPt24 t2 t2y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNt24 t2 t1 t2c vss sg13_lv_nmos w=1u l=0.13u
XNt25 t2c t2y vss vss sg13_lv_nmos w=1u l=0.13u
XPt31 t3a t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPt32 t3x t2 t3a vdd sg13_lv_pmos w=1u l=0.13u
XNt31 t3x t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPt33 t3y t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNt32 t3y t3x t3b vss sg13_lv_nmos w=2u l=0.13u
XNt33 t3b t2 vss vss sg13_lv_nmos w=2u l=0.13u
XPt34 t3 t3y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNt34 t3 t2 t3c vss sg13_lv_nmos w=1u l=0.13u
XNt35 t3c t3y vss vss sg13_lv_nmos w=1u l=0.13u
XPt41 t4a t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPt42 t4x t3 t4a vdd sg13_lv_pmos w=1u l=0.13u
XNt41 t4x t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPt43 t4y t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNt42 t4y t4x t4b vss sg13_lv_nmos w=2u l=0.13u
XNt43 t4b t3 vss vss sg13_lv_nmos w=2u l=0.13u
XPt44 t4 t4y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNt44 t4 t3 t4c vss sg13_lv_nmos w=1u l=0.13u
XNt45 t4c t4y vss vss sg13_lv_nmos w=1u l=0.13u

* retiming on t1
* t4 is taken on the next rising edge of t1, a full 1 GHz period after the ripple, so
* div_clk follows clk by one toggle stage, one flip-flop and the buffer.
XPr51 r5a t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPr52 r5x t1 r5a vdd sg13_lv_pmos w=1u l=0.13u
XNr51 r5x t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPr53 r5y t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNr52 r5y r5x r5b vss sg13_lv_nmos w=2u l=0.13u
XNr53 r5b t1 vss vss sg13_lv_nmos w=2u l=0.13u
XPr54 d5 r5y vdd vdd sg13_lv_pmos w=3u l=0.13u
XNr54 d5 t1 r5c vss sg13_lv_nmos w=1u l=0.13u
XNr55 r5c r5y vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer
XNo1 d5b d5 vss vss sg13_lv_nmos w=1u l=0.13u
XPo1 d5b d5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNo2 div_clk d5b vss vss sg13_lv_nmos w=3u l=0.13u $ 30 to 50 fF of clock wire and TDC input
XPo2 div_clk d5b vdd vdd sg13_lv_pmos w=6u l=0.13u

* wire load, estimated
Cwg clkg vss 3f $ about 20 um of Metal2 to the first toggle stage
Cwt4 t4 vss 1f
Cwd5 d5 vss 2f
Cwe6 e6 vss 1f
.ends div16_tspc
