* dco_band_bank: 6-bit binary bank of differential cap_cmim units with NMOS switches, fixed tank capacitor
.subckt dco_band_bank tp tn band5 band4 band3 band2 band1 band0 vdd vss

* fixed capacitor
* Two capacitors face opposite ways, so each tank node sees the same plate parasitics.
XCF1 tp tn cap_cmim w=11.4u l=11.4u $ top band near 4.4 GHz at tt with the 8-bit fine bank
XCF2 tn tp cap_cmim w=11.4u l=11.4u

* A low bit turns its switch on and adds the unit. A high bit turns it off and biases both
* plates at vdd through the resistors, which reverse-biases the junctions and cuts the off
* capacitance. At the top band the off switch then sees up to 1.65 V from drain to gate,
* above the nominal 1.2 V, which the drawn block must check against the kit's oxide limit.

* bit 5
XCP5 tp a5 cap_cmim w=4.17u l=4.17u m=32 $ 27 fF a unit, about 15 MHz at 4 GHz
XCN5 b5 tn cap_cmim w=4.17u l=4.17u m=32
XS5 a5 g5 b5 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=32 $ unit Q about 40 at 4 GHz
XRA5 a5 band5 vss rppd w=0.5u l=40u $ about 21 kOhm, light load on the tank
XRB5 b5 band5 vss rppd w=0.5u l=40u
XIP5 g5 band5 vdd vdd sg13_lv_pmos w=1u l=0.13u $ slow edges are fine for a static code
XIN5 g5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 4
XCP4 tp a4 cap_cmim w=4.17u l=4.17u m=16
XCN4 b4 tn cap_cmim w=4.17u l=4.17u m=16
XS4 a4 g4 b4 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=16
XRA4 a4 band4 vss rppd w=0.5u l=40u
XRB4 b4 band4 vss rppd w=0.5u l=40u
XIP4 g4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN4 g4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 3
XCP3 tp a3 cap_cmim w=4.17u l=4.17u m=8
XCN3 b3 tn cap_cmim w=4.17u l=4.17u m=8
XS3 a3 g3 b3 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=8
XRA3 a3 band3 vss rppd w=0.5u l=40u
XRB3 b3 band3 vss rppd w=0.5u l=40u
XIP3 g3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN3 g3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2
XCP2 tp a2 cap_cmim w=4.17u l=4.17u m=4
XCN2 b2 tn cap_cmim w=4.17u l=4.17u m=4
XS2 a2 g2 b2 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=4
XRA2 a2 band2 vss rppd w=0.5u l=40u
XRB2 b2 band2 vss rppd w=0.5u l=40u
XIP2 g2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN2 g2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 1
XCP1 tp a1 cap_cmim w=4.17u l=4.17u m=2
XCN1 b1 tn cap_cmim w=4.17u l=4.17u m=2
XS1 a1 g1 b1 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=2
XRA1 a1 band1 vss rppd w=0.5u l=40u
XRB1 b1 band1 vss rppd w=0.5u l=40u
XIP1 g1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN1 g1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bit 0
XCP0 tp a0 cap_cmim w=4.17u l=4.17u
XCN0 b0 tn cap_cmim w=4.17u l=4.17u
XS0 a0 g0 b0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XRA0 a0 band0 vss rppd w=0.5u l=40u
XRB0 b0 band0 vss rppd w=0.5u l=40u
XIP0 g0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN0 g0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dco_band_bank
