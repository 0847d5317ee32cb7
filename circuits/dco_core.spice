* dco_core: NMOS and PMOS cross-coupled pairs, NMOS tail mirrored from ibias
.subckt dco_core tp tn ibias vdd vss

* cross-coupled pairs
* The PMOS pair is wide because the stack of both pairs and the tail must still carry
* the current at 1.14 V and ss, where the PMOS threshold leaves little overdrive.
XMP1 tp tn vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 $ tank common mode near 0.78 V
XMP2 tn tp vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
XMN1 tp tn tail vss sg13_lv_nmos w=64u l=0.13u ng=32 $ quick start in band 0 at ss
XMN2 tn tp tail vss sg13_lv_nmos w=64u l=0.13u ng=32

* tail mirror
* We set 2 mA rather than the 3.75 mA budget. Above about 2 mA the swing is limited by the
* supply, and the extra current only drives the tail into triode.
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u $ wide for a low tail saturation voltage
XMT tail ibias vss vss sg13_lv_nmos w=4u l=0.5u m=40 $ 2 mA from 50 uA

* wire load, estimated
Cw1 tail vss 10f $ tail strap under the pairs
.ends dco_core
