* tdc_ring: three stages of five tristate inverters with a NAND2 start gate, gated output
.subckt tdc_ring start en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 osc vdd vss

* start gate
* While start is low the footer opens every stage-1 pull-down, so the NAND alone holds n1 high.
XS1P n1 start vdd vdd sg13_lv_pmos w=3.1u l=0.13u $ strong, keeps the stage-1 buffer step near 6 ps
XS2P n1 n3 vdd vdd sg13_lv_pmos w=3.1u l=0.13u
XS1N n1 n3 sn vss sg13_lv_nmos w=2.4u l=0.13u
XS2N sn start vss vss sg13_lv_nmos w=2.4u l=0.13u
XS3N foot start vss vss sg13_lv_nmos w=12u l=0.13u $ carries five stage-1 pull-downs, as wide as their enables

* Every ring device is at minimum length. At twice the length the ring ran near 700 ps, and a
* 240 ps period leaves no room, so we accept the extra flicker noise.
* The ring is self-loaded, so wider input pairs hardly speed it up. The enable devices are 24 times
* the input device instead, because their gates are static and their junctions sit inside the stack.

* stage 1
XE0P enb0 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ static enable inverter, minimum
XE0N enb0 en0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT0P1 tp0 enb0 vdd vdd sg13_lv_pmos w=14.4u l=0.13u $ enable pair, 24 times the input device
XT0P2 n1 n3 tp0 vdd sg13_lv_pmos w=0.6u l=0.13u $ input pair, 1.5:1 for equal edges
XT0N2 n1 n3 tn0 vss sg13_lv_nmos w=0.4u l=0.13u
XT0N1 tn0 en0 foot vss sg13_lv_nmos w=9.6u l=0.13u
XE1P enb1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE1N enb1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT1P1 tp1 enb1 vdd vdd sg13_lv_pmos w=14.4u l=0.13u
XT1P2 n1 n3 tp1 vdd sg13_lv_pmos w=0.6u l=0.13u
XT1N2 n1 n3 tn1 vss sg13_lv_nmos w=0.4u l=0.13u
XT1N1 tn1 en1 foot vss sg13_lv_nmos w=9.6u l=0.13u
XE2P enb2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE2N enb2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT2P1 tp2 enb2 vdd vdd sg13_lv_pmos w=14.4u l=0.13u
XT2P2 n1 n3 tp2 vdd sg13_lv_pmos w=0.6u l=0.13u
XT2N2 n1 n3 tn2 vss sg13_lv_nmos w=0.4u l=0.13u
XT2N1 tn2 en2 foot vss sg13_lv_nmos w=9.6u l=0.13u
XE3P enb3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE3N enb3 en3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT3P1 tp3 enb3 vdd vdd sg13_lv_pmos w=14.4u l=0.13u
XT3P2 n1 n3 tp3 vdd sg13_lv_pmos w=0.6u l=0.13u
XT3N2 n1 n3 tn3 vss sg13_lv_nmos w=0.4u l=0.13u
XT3N1 tn3 en3 foot vss sg13_lv_nmos w=9.6u l=0.13u
XE4P enb4 en4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE4N enb4 en4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT4P1 tp4 enb4 vdd vdd sg13_lv_pmos w=14.4u l=0.13u
XT4P2 n1 n3 tp4 vdd sg13_lv_pmos w=0.6u l=0.13u
XT4N2 n1 n3 tn4 vss sg13_lv_nmos w=0.4u l=0.13u
XT4N1 tn4 en4 foot vss sg13_lv_nmos w=9.6u l=0.13u

* stage 2
XE5P enb5 en5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE5N enb5 en5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT5P1 tp5 enb5 vdd vdd sg13_lv_pmos w=10.8u l=0.13u $ about 20 times the input device
XT5P2 n2 n1 tp5 vdd sg13_lv_pmos w=0.5u l=0.13u $ narrow, slowest stage on purpose
XT5N2 n2 n1 tn5 vss sg13_lv_nmos w=0.35u l=0.13u
XT5N1 tn5 en5 vss vss sg13_lv_nmos w=7.2u l=0.13u
XE6P enb6 en6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE6N enb6 en6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT6P1 tp6 enb6 vdd vdd sg13_lv_pmos w=10.8u l=0.13u
XT6P2 n2 n1 tp6 vdd sg13_lv_pmos w=0.5u l=0.13u
XT6N2 n2 n1 tn6 vss sg13_lv_nmos w=0.35u l=0.13u
XT6N1 tn6 en6 vss vss sg13_lv_nmos w=7.2u l=0.13u
XE7P enb7 en7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE7N enb7 en7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT7P1 tp7 enb7 vdd vdd sg13_lv_pmos w=10.8u l=0.13u
XT7P2 n2 n1 tp7 vdd sg13_lv_pmos w=0.5u l=0.13u
XT7N2 n2 n1 tn7 vss sg13_lv_nmos w=0.35u l=0.13u
XT7N1 tn7 en7 vss vss sg13_lv_nmos w=7.2u l=0.13u
XE8P enb8 en8 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE8N enb8 en8 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT8P1 tp8 enb8 vdd vdd sg13_lv_pmos w=10.8u l=0.13u
XT8P2 n2 n1 tp8 vdd sg13_lv_pmos w=0.5u l=0.13u
XT8N2 n2 n1 tn8 vss sg13_lv_nmos w=0.35u l=0.13u
XT8N1 tn8 en8 vss vss sg13_lv_nmos w=7.2u l=0.13u
XE9P enb9 en9 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE9N enb9 en9 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT9P1 tp9 enb9 vdd vdd sg13_lv_pmos w=10.8u l=0.13u
XT9P2 n2 n1 tp9 vdd sg13_lv_pmos w=0.5u l=0.13u
XT9N2 n2 n1 tn9 vss sg13_lv_nmos w=0.35u l=0.13u
XT9N1 tn9 en9 vss vss sg13_lv_nmos w=7.2u l=0.13u

* stage 3
XE10P enb10 en10 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE10N enb10 en10 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT10P1 tp10 enb10 vdd vdd sg13_lv_pmos w=18u l=0.13u $ 24 times the input device
XT10P2 n3 n2 tp10 vdd sg13_lv_pmos w=0.75u l=0.13u $ wide, drives stage 1 and the start gate
XT10N2 n3 n2 tn10 vss sg13_lv_nmos w=0.5u l=0.13u
XT10N1 tn10 en10 vss vss sg13_lv_nmos w=12u l=0.13u
XE11P enb11 en11 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE11N enb11 en11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT11P1 tp11 enb11 vdd vdd sg13_lv_pmos w=18u l=0.13u
XT11P2 n3 n2 tp11 vdd sg13_lv_pmos w=0.75u l=0.13u
XT11N2 n3 n2 tn11 vss sg13_lv_nmos w=0.5u l=0.13u
XT11N1 tn11 en11 vss vss sg13_lv_nmos w=12u l=0.13u
XE12P enb12 en12 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE12N enb12 en12 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT12P1 tp12 enb12 vdd vdd sg13_lv_pmos w=18u l=0.13u
XT12P2 n3 n2 tp12 vdd sg13_lv_pmos w=0.75u l=0.13u
XT12N2 n3 n2 tn12 vss sg13_lv_nmos w=0.5u l=0.13u
XT12N1 tn12 en12 vss vss sg13_lv_nmos w=12u l=0.13u
XE13P enb13 en13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE13N enb13 en13 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT13P1 tp13 enb13 vdd vdd sg13_lv_pmos w=18u l=0.13u
XT13P2 n3 n2 tp13 vdd sg13_lv_pmos w=0.75u l=0.13u
XT13N2 n3 n2 tn13 vss sg13_lv_nmos w=0.5u l=0.13u
XT13N1 tn13 en13 vss vss sg13_lv_nmos w=12u l=0.13u
XE14P enb14 en14 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XE14N enb14 en14 vss vss sg13_lv_nmos w=0.15u l=0.13u
XT14P1 tp14 enb14 vdd vdd sg13_lv_pmos w=18u l=0.13u
XT14P2 n3 n2 tp14 vdd sg13_lv_pmos w=0.75u l=0.13u
XT14N2 n3 n2 tn14 vss sg13_lv_nmos w=0.5u l=0.13u
XT14N1 tn14 en14 vss vss sg13_lv_nmos w=12u l=0.13u

* output gate
* osc is n1 gated by q, a copy of start delayed past the first fall of n1 and well ahead of its first
* rise. The ring therefore rests with osc low and gives its first rising edge one period after start,
* and start in the output NAND keeps a stopping ring from making a last rising edge.
XD1P d1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ ~100 ps in all
XD1N d1 start vss vss sg13_lv_nmos w=0.15u l=0.13u
XD2P d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD2N d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XD3P d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD3N d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XD4P q d3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XD4N q d3 vss vss sg13_lv_nmos w=0.6u l=0.13u
XN1P y n1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u $ small on n1
XN2P y q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN3P y start vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XN1N y n1 ya vss sg13_lv_nmos w=1.0u l=0.13u $ three in series, n1 at the output for speed and small on n1
XN2N ya q yb vss sg13_lv_nmos w=2.0u l=0.13u $ wide, keeps osc near 50 % high
XN3N yb start vss vss sg13_lv_nmos w=2.0u l=0.13u
XB1P osc y vdd vdd sg13_lv_pmos w=2.0u l=0.13u $ drives counters, control and detector, ~15 fF
XB1N osc y vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends tdc_ring
