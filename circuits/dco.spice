* dco: LC tank oscillator, coil with core, band bank and fine bank
.subckt dco tp tn band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vdd vss
Xcoil tp tn coil
Xcore tp tn ibias vdd vss dco_core
Xband tp tn band5 band4 band3 band2 band1 band0 vdd vss dco_band_bank
Xfine tp tn fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_fine_bank

* wire load, estimated
Cw1 tp vss 20f $ about 150 um of TopMetal1 tank bus, coil to banks
Cw2 tn vss 20f
.ends dco
