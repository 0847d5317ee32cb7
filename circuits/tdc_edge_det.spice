* tdc_edge_det: buffered inputs, TSPC sampler on the fast clock, valid delay, set-only level-seen latches, first-level latch
.subckt tdc_edge_det slow fast arm detect edge vdd vss

* input buffers
* Both inputs pass one identical inverter, so the rings see a light load and the sample keeps its timing.
XIP1 fb fast vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ drives the latch clocks, ~6 fF
XIN1 fb fast vss vss sg13_lv_nmos w=1.2u l=0.13u
XIP2 sbuf slow vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ same as fast
XIN2 sbuf slow vss vss sg13_lv_nmos w=1.2u l=0.13u

* clocks
XCP1 fr fb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ second clock phase
XCN1 fr fb vss vss sg13_lv_nmos w=1.2u l=0.13u

* sampler
* A TSPC flop on the rising fast edge with the buffered slow level as data, so the sample is taken
* within about one gate delay of the fast edge. Its output mb is the slow level sampled and holds
* while fast is low. Stage 2 is stronger than stage 3 so mb does not dip at the clock edge.
XS1P s1p sbuf vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ strong pull-up, short setup for a high level
XS2P sa fr s1p vdd sg13_lv_pmos w=1.6u l=0.13u
XS1N sa sbuf vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak, holds sa while stage 2 evaluates
XS3P sb fr vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge, light load on sb
XS4N sb sa s4n vss sg13_lv_nmos w=2.0u l=0.13u $ b falls before mb can dip
XS5N s4n fr vss vss sg13_lv_nmos w=2.0u l=0.13u
XS6P mb sb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives two sample buffers
XS7N mb fr s7n vss sg13_lv_nmos w=0.4u l=0.13u
XS8N s7n sb vss vss sg13_lv_nmos w=0.4u l=0.13u

* sample buffers
XM6P ms mb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ low sample, buffered
XM6N ms mb vss vss sg13_lv_nmos w=0.6u l=0.13u
XM7P ml mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM7N ml mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XM8P mh ml vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ high sample, buffered
XM8N mh ml vss vss sg13_lv_nmos w=0.6u l=0.13u

* first edge seen
XU1P u1b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clear, beats the weak keeper
XU2N u1b fr vss vss sg13_lv_nmos w=0.4u l=0.13u $ set stack, beats the weak keeper
XU8P uk u1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XU8N uk u1b vss vss sg13_lv_nmos w=0.3u l=0.13u
XU9P u1b uk vdd vdd sg13_lv_pmos w=0.15u l=0.26u $ weak keepers
XU9N u1b uk vss vss sg13_lv_nmos w=0.15u l=0.26u

* first sample settled, after fast falls again
XV1P u2b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XV2N u2b uk vn1 vss sg13_lv_nmos w=0.8u l=0.13u
XV3N vn1 fb vss vss sg13_lv_nmos w=0.8u l=0.13u
XV8P vk u2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XV8N vk u2b vss vss sg13_lv_nmos w=0.3u l=0.13u
XV9P u2b vk vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XV9N u2b vk vss vss sg13_lv_nmos w=0.15u l=0.26u
* sample valid
* The level latches may only be set once the first sample has reached mh and ms, which is after fast
* has fallen again, because the slave holds no defined value before the first edge.
XW1P ud1 vk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ valid delay
XW1N ud1 vk vss vss sg13_lv_nmos w=0.15u l=0.13u
XW2P ud ud1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives three set stacks
XW2N ud ud1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* high level seen
XH1P hib arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XH2N hib mh hn1 vss sg13_lv_nmos w=0.8u l=0.13u
XH3N hn1 ud vss vss sg13_lv_nmos w=0.8u l=0.13u
XH8P hk hib vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XH8N hk hib vss vss sg13_lv_nmos w=0.15u l=0.13u
XH9P hib hk vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XH9N hib hk vss vss sg13_lv_nmos w=0.15u l=0.26u

* low level seen
XL1P lob arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XL2N lob ms ln1 vss sg13_lv_nmos w=0.8u l=0.13u
XL3N ln1 ud vss vss sg13_lv_nmos w=0.8u l=0.13u
XL8P lk lob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL8N lk lob vss vss sg13_lv_nmos w=0.15u l=0.13u
XL9P lob lk vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XL9N lob lk vss vss sg13_lv_nmos w=0.15u l=0.26u

* first level high, set only while no low level was seen
XE1P firstb arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XE2N firstb mh en1 vss sg13_lv_nmos w=1.2u l=0.13u
XE3N en1 lob en2 vss sg13_lv_nmos w=1.2u l=0.13u
XE4N en2 ud vss vss sg13_lv_nmos w=1.2u l=0.13u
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
.ends tdc_edge_det
