* cml2cmos: pseudo-differential pre-amplifier, two AC-coupled self-biased inverters, inverter drivers
.subckt cml2cmos ip in out outb vdd vss

* input coupling
XCip ip gp cap_cmim w=8u l=8u $ 100 fF, ten times the pre-amplifier gate
XCin in gn cap_cmim w=8u l=8u
XRgp gp vpre vss rppd w=0.5u l=20u $ 10 kOhm, high-pass near 160 MHz
XRgn gn vpre vss rppd w=0.5u l=20u

* pre-amplifier bias
XRref vdd vpre vss rppd w=0.5u l=24u $ 12 kOhm, about 50 uA into the diode
XMref vpre vpre vss vss sg13_lv_nmos w=1u l=0.13u $ 1:8 to one input device
XCref vpre vss cap_cmim w=10u l=10u $ 150 fF against the clock kick

* pre-amplifier
XRLp vdd pn vss rppd w=1u l=4.4u $ 1.2 kOhm, gain near 5 at 0.4 mA
XRLn vdd pp vss rppd w=1u l=4.4u
XMAp pn gp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ 0.4 mA at rest
XMAn pp gn vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* first self-biased stage
* Two AC-coupled stages, each held at its own threshold by its feedback resistor, centre
* the signal for the drivers. The inverters behind them do not reach the rails at 4 GHz on
* a slow die, so any offset left there would move the duty cycle.
XCap pn an cap_cmim w=6u l=6u $ 55 fF, six times the inverter gate
XCan pp ap cap_cmim w=6u l=6u
XNsp bp an vss vss sg13_lv_nmos w=2u l=0.13u $ fan-out two into the second stage
XPsp bp an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ threshold near mid-supply
XRfp bp an vss rppd w=0.5u l=38u $ 20 kOhm
XNsn bn ap vss vss sg13_lv_nmos w=2u l=0.13u
XPsn bn ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRfn bn ap vss rppd w=0.5u l=38u

* second self-biased stage
XCbp bp bq cap_cmim w=6u l=6u $ 55 fF, three times the next gate
XCbn bn bm cap_cmim w=6u l=6u
XRbp cp bq vss rppd w=0.5u l=38u $ 20 kOhm
XRbn cn bm vss rppd w=0.5u l=38u
XNcp cp bq vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fan-out two, 4 GHz is only a few gate delays
XPcp cp bq vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XNcn cn bm vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPcn cn bm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* drivers
* Four inversions after the pre-amplifier, so out follows ip through the in side.
XNdp dp cp vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XPdp dp cp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XNdn dn cn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XPdn dn cn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XNop outb dp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ full swing into 100 fF at 4 GHz
XPop outb dp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
XNon out dn vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XPon out dn vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16

* wire load, estimated
Cwgp gp vss 2f $ about 15 um of Metal2
Cwgn gn vss 2f
Cwdp dp vss 3f $ about 20 um of Metal2 to the wide drivers
Cwdn dn vss 3f
.ends cml2cmos
