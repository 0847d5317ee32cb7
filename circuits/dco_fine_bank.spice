* dco_fine_bank: 255 MOS-switched unit capacitors in 8 binary groups
.subckt dco_fine_bank tp tn fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* Each unit is an NMOS capacitor with its gate on a tank node and its source and drain on
* the code bit. A high bit depletes the channel and removes capacitance. The two halves of
* a group draw opposite currents from the bit line, so the driver sees little of the tank.

* bit 7
* Near 4.0 GHz the unit moves the DCO by 0.451 MHz at tt, 0.431 MHz at slow and 0.495 MHz at
* fast (schematic, dco bench). It must stay under 0.5 MHz at fast, because it sets the fine
* quantisation and the reference spur.
XP7 fine7 tp fine7 vss sg13_lv_nmos w=1.11u l=0.13u m=128 $ 115 MHz over the bank at tt
XN7 fine7 tn fine7 vss sg13_lv_nmos w=1.11u l=0.13u m=128

* bit 6
XP6 fine6 tp fine6 vss sg13_lv_nmos w=1.11u l=0.13u m=64
XN6 fine6 tn fine6 vss sg13_lv_nmos w=1.11u l=0.13u m=64

* bit 5
XP5 fine5 tp fine5 vss sg13_lv_nmos w=1.11u l=0.13u m=32
XN5 fine5 tn fine5 vss sg13_lv_nmos w=1.11u l=0.13u m=32

* bit 4
XP4 fine4 tp fine4 vss sg13_lv_nmos w=1.11u l=0.13u m=16
XN4 fine4 tn fine4 vss sg13_lv_nmos w=1.11u l=0.13u m=16

* bit 3
XP3 fine3 tp fine3 vss sg13_lv_nmos w=1.11u l=0.13u m=8
XN3 fine3 tn fine3 vss sg13_lv_nmos w=1.11u l=0.13u m=8

* bit 2
XP2 fine2 tp fine2 vss sg13_lv_nmos w=1.11u l=0.13u m=4
XN2 fine2 tn fine2 vss sg13_lv_nmos w=1.11u l=0.13u m=4

* bit 1
XP1 fine1 tp fine1 vss sg13_lv_nmos w=1.11u l=0.13u m=2
XN1 fine1 tn fine1 vss sg13_lv_nmos w=1.11u l=0.13u m=2

* bit 0
XP0 fine0 tp fine0 vss sg13_lv_nmos w=1.11u l=0.13u
XN0 fine0 tn fine0 vss sg13_lv_nmos w=1.11u l=0.13u
.ends dco_fine_bank
