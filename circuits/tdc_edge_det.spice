* tdc_edge_det: clocked-inverter sampling latch on the fast clock, input buffers, set window from the buffered clock, set-only level-seen latches, first-level latch
.subckt tdc_edge_det slow fast arm detect edge vdd vss

* input buffers
* Both inputs pass one identical inverter, so the rings see a light load and the sample keeps its timing.
XIP1 fb fast vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ drives the latch clocks, ~6 fF
XIN1 fb fast vss vss sg13_lv_nmos w=1.2u l=0.13u
XIP2 sbuf slow vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ same as fast
XIN2 sbuf slow vss vss sg13_lv_nmos w=1.2u l=0.13u
Cw1 fb vss 1f $ ~8 um Metal2
Cw2 sbuf vss 1f $ ~8 um Metal2

* clock and set window
* The sampling latch is transparent while fast is low and holds from its rising edge. The level latches
* are set only while both fr and frd are high, which opens two stages after fr rises, once the held
* sample has settled, and closes with fr, two stages before the buffered sample can move again.
XCP1 fr fb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ latch and window clock
XCN1 fr fb vss vss sg13_lv_nmos w=1.2u l=0.13u
XCP3 frd1 fr vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ window opening delay, ~45 ps
XCN3 frd1 fr vss vss sg13_lv_nmos w=0.5u l=0.13u
XCP4 frd frd1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XCN4 frd frd1 vss vss sg13_lv_nmos w=1.2u l=0.13u
Cw3 fr vss 1f $ ~8 um Metal2

* sampling latch
XS1P s1p sbuf vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ data at the rails, sized for equal setup on both edges
XS2P sl fr s1p vdd sg13_lv_pmos w=2.0u l=0.13u
XS2N sl fb s1n vss sg13_lv_nmos w=1.6u l=0.13u
XS1N s1n sbuf vss vss sg13_lv_nmos w=1.6u l=0.13u
XK1P slb sl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light, keeps sl fast
XK1N slb sl vss vss sg13_lv_nmos w=0.3u l=0.13u
XK2P k2p slb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clocked keeper, off while transparent
XK3P sl fb k2p vdd sg13_lv_pmos w=0.6u l=0.13u
XK3N sl fr k2n vss sg13_lv_nmos w=0.3u l=0.13u
XK2N k2n slb vss vss sg13_lv_nmos w=0.3u l=0.13u
XK4P sh slb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ high sample
XK4N sh slb vss vss sg13_lv_nmos w=0.6u l=0.13u
XK5P sn sh vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ low sample
XK5N sn sh vss vss sg13_lv_nmos w=0.6u l=0.13u

* high level seen
XH1P hib arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clear, beats the weak keeper
XH2N hib sh hn1 vss sg13_lv_nmos w=1.2u l=0.13u $ set stack, beats the weak keeper
XH3N hn1 frd hn2 vss sg13_lv_nmos w=1.2u l=0.13u
XH4N hn2 fr vss vss sg13_lv_nmos w=1.2u l=0.13u
XH8P hk hib vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XH8N hk hib vss vss sg13_lv_nmos w=0.15u l=0.13u
XH9P hib hk vdd vdd sg13_lv_pmos w=0.15u l=0.26u $ weak keepers
XH9N hib hk vss vss sg13_lv_nmos w=0.15u l=0.26u

* low level seen
XL1P lob arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XL2N lob sn ln1 vss sg13_lv_nmos w=1.2u l=0.13u
XL3N ln1 frd ln2 vss sg13_lv_nmos w=1.2u l=0.13u
XL4N ln2 fr vss vss sg13_lv_nmos w=1.2u l=0.13u
XL8P lk lob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL8N lk lob vss vss sg13_lv_nmos w=0.15u l=0.13u
XL9P lob lk vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XL9N lob lk vss vss sg13_lv_nmos w=0.15u l=0.26u

* first level high, set only while no low level was seen
XE1P firstb arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE2N firstb sh en1 vss sg13_lv_nmos w=1.6u l=0.13u
XE3N en1 lob en2 vss sg13_lv_nmos w=1.6u l=0.13u
XE4N en2 frd en3 vss sg13_lv_nmos w=1.6u l=0.13u
XE5N en3 fr vss vss sg13_lv_nmos w=1.6u l=0.13u
XE8P ek firstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XE8N ek firstb vss vss sg13_lv_nmos w=0.15u l=0.13u
XE9P firstb ek vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XE9N firstb ek vss vss sg13_lv_nmos w=0.15u l=0.26u

* outputs
XO1P op1 hib vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ detect is both levels seen, drives ~10 fF
XO2P detect lob op1 vdd sg13_lv_pmos w=1.8u l=0.13u
XO1N detect hib vss vss sg13_lv_nmos w=0.45u l=0.13u
XO2N detect lob vss vss sg13_lv_nmos w=0.45u l=0.13u
XO3P edge firstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XO3N edge firstb vss vss sg13_lv_nmos w=0.6u l=0.13u
Cw4 detect vss 3f $ ~25 um Metal2 to the control
Cw5 edge vss 3f $ ~25 um Metal2 to the control
.ends tdc_edge_det
