* two-level netlist for the device stress walk, with a continuation line and ground inside
.subckt leaf a b vdd vss
XM1 a b mid vss sg13_lv_nmos w=1u l=0.13u $ comment
XM2 mid b vdd
+ vdd sg13_lv_pmos w=2u l=0.13u
XR1 a mid vss rppd w=0.5u l=4u
C1 a 0 1f
.ends leaf
.subckt dco tp tn vdd vss
Xleft tp tn vdd vss leaf
Xright tn tp vdd vss leaf
XMT tp tn 0 vss sg13_lv_nmos w=4u l=0.13u
.ends dco
