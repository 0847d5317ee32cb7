* bias: constant-gm reference on rppd, PMOS output mirrors, start-up and power-down
.subckt bias pd ibias_dco ibias_div ibias_buf vdd vss

* power-down inverter
XNpd pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XPpd pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* core, 4:1 NMOS pair with the resistor under the wide side
XM1 ng ng vss vss sg13_lv_nmos w=4u l=1u $ long, keeps the current law close to square
XM2 pg ng src vss sg13_lv_nmos w=4u l=1u m=4 $ ratio 4 halves the gate drive difference
XRs src vss vss rppd w=1u l=9.4u $ 2.4 kOhm, sets 50 uA at tt
XP1 ng pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ same device as every output mirror
XP2 pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XCpg pg vdd cap_cmim w=10u l=10u $ 150 fF, steadies the mirror gate

* outputs
XPdco ibias_dco pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XPdiv ibias_div pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XPbuf ibias_buf pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* power-down
XPoff pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ shuts every PMOS
XNoff ng pd vss vss sg13_lv_nmos w=1u l=0.13u

* start-up
* A weak pull-up holds st high while the core is off, so XNst pulls the PMOS gates down
* until the NMOS side conducts and XNsn clears st again.
XPsu st pd vdd vdd sg13_lv_pmos w=0.5u l=2u $ about 5 uA, only lifts st
XNsn st ng vss vss sg13_lv_nmos w=2u l=0.5u $ overrides the pull-up once ng is up
XNsc st pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ no start-up kick while powered down
XNst pg st vss vss sg13_lv_nmos w=1u l=0.13u $ pulls pg down within a few ns

* wire load, estimated
Cwpg pg vss 10f $ about 80 um of Metal2 along the mirror row
.ends bias
