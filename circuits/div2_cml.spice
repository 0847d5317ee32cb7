* div2_cml: two CML latches in a master-slave loop, rppd loads, clock pairs as mirrored tails
.subckt div2_cml ip in op on ibias vdd vss

* clock pair bias
* A separate tail device does not fit under three stacked pairs at 1.14 V, so the clock pairs
* sit on vss and mirror the ibias diode through the gate resistors. Their current rises with
* the clock swing.
XMB ibias ibias vss vss sg13_lv_nmos w=1.4u l=0.13u $ 1:15 to one clock device
XCb ibias vss cap_cmim w=10u l=10u $ 150 fF, holds the bias against the clock kick

* clock coupling from the tank
XCcp ip gp cap_cmim w=14u l=14u $ about 290 fF, 90 % of the swing reaches the gate
XCcn in gn cap_cmim w=14u l=14u
XRgp gp ibias vss rppd w=0.5u l=10u $ 5.2 kOhm, high-pass near 100 MHz
XRgn gn ibias vss rppd w=0.5u l=10u

* master latch, tracks while ip is high
XRLmp vdd mp vss rppd w=4u l=6.6u $ 450 Ohm, 0.6 V swing
XRLmn vdd mn vss rppd w=4u l=6.6u
XMCm1 senm gp vss vss sg13_lv_nmos w=21u l=0.13u ng=10 $ 0.75 mA at rest
XMCm2 latm gn vss vss sg13_lv_nmos w=21u l=0.13u ng=10
XMSm1 mn on senm vss sg13_lv_nmos w=24u l=0.13u ng=12 $ switches fully on 0.3 V
XMSm2 mp op senm vss sg13_lv_nmos w=24u l=0.13u ng=12
XMLm1 mp mn latm vss sg13_lv_nmos w=20u l=0.13u ng=10 $ hold gain near 2
XMLm2 mn mp latm vss sg13_lv_nmos w=20u l=0.13u ng=10

* slave latch, tracks while in is high
XRLsp vdd op vss rppd w=4u l=6.6u
XRLsn vdd on vss rppd w=4u l=6.6u
XMCs1 sens gn vss vss sg13_lv_nmos w=21u l=0.13u ng=10
XMCs2 lats gp vss vss sg13_lv_nmos w=21u l=0.13u ng=10
XMSs1 on mp sens vss sg13_lv_nmos w=24u l=0.13u ng=12
XMSs2 op mn sens vss sg13_lv_nmos w=24u l=0.13u ng=12
XMLs1 op on lats vss sg13_lv_nmos w=20u l=0.13u ng=10
XMLs2 on op lats vss sg13_lv_nmos w=20u l=0.13u ng=10

* wire load, estimated
Cwgp gp vss 4f $ about 30 um of Metal3 to both clock pairs
Cwgn gn vss 4f
Cwmp mp vss 3f $ latch to latch, about 20 um of Metal2
Cwmn mn vss 3f
Cwop op vss 3f
Cwon on vss 3f
.ends div2_cml
