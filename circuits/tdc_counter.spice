* tdc_counter: ten-bit TSPC ripple counter with conflict-free asynchronous clear
.subckt tdc_counter clk clr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* Each bit is a TSPC toggle stage whose third-stage node s holds the inverted count bit.
* The next bit is clocked by s directly, so it toggles when this bit falls. Clear pulls b low
* while a series PMOS cuts the precharge path, so s goes high through MP4 with no contention.

* bit 0
XMP1_0 x0 s0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ series pair, sets a in a 50 ps low phase
XMP2_0 a0 clk x0 vdd sg13_lv_pmos w=1.6u l=0.13u
XMN1_0 a0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC_0 c0 clr vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ clear cut, in series with precharge
XMP3_0 b0 clk c0 vdd sg13_lv_pmos w=1.6u l=0.13u $ precharge in the short low phase
XMN2_0 b0 a0 y0 vss sg13_lv_nmos w=0.8u l=0.13u $ fast b, so s rises early
XMN3_0 y0 clk vss vss sg13_lv_nmos w=0.8u l=0.13u
XMNC_0 b0 clr vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP4_0 s0 b0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ equal rise and fall of the next bit clock
XMN4_0 s0 clk z0 vss sg13_lv_nmos w=1.0u l=0.13u $ discharges s in a 60 ps high phase
XMN5_0 z0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u
XMPO_0 q0 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ low bits feed the fine cap decode
XMNO_0 q0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 1
XMP1_1 x1 s1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_1 a1 s0 x1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_1 a1 s1 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_1 c1 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_1 b1 s0 c1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_1 b1 a1 y1 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_1 y1 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_1 b1 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_1 s1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_1 s1 s0 z1 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_1 z1 b1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_1 q1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNO_1 q1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 2
XMP1_2 x2 s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_2 a2 s1 x2 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_2 a2 s2 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_2 c2 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_2 b2 s1 c2 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_2 b2 a2 y2 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_2 y2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_2 b2 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_2 s2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_2 s2 s1 z2 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_2 z2 b2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_2 q2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNO_2 q2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 3
XMP1_3 x3 s3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_3 a3 s2 x3 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_3 a3 s3 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_3 c3 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_3 b3 s2 c3 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_3 b3 a3 y3 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_3 y3 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_3 b3 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_3 s3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_3 s3 s2 z3 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_3 z3 b3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_3 q3 s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNO_3 q3 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bit 4
XMP1_4 x4 s4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_4 a4 s3 x4 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_4 a4 s4 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_4 c4 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_4 b4 s3 c4 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_4 b4 a4 y4 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_4 y4 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_4 b4 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_4 s4 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_4 s4 s3 z4 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_4 z4 b4 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_4 q4 s4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ output buffer isolates s
XMNO_4 q4 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 5
XMP1_5 x5 s5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_5 a5 s4 x5 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_5 a5 s5 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_5 c5 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_5 b5 s4 c5 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_5 b5 a5 y5 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_5 y5 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_5 b5 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_5 s5 b5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_5 s5 s4 z5 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_5 z5 b5 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_5 q5 s5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNO_5 q5 s5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 6
XMP1_6 x6 s6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_6 a6 s5 x6 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_6 a6 s6 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_6 c6 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_6 b6 s5 c6 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_6 b6 a6 y6 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_6 y6 s5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_6 b6 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_6 s6 b6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_6 s6 s5 z6 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_6 z6 b6 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_6 q6 s6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNO_6 q6 s6 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 7
XMP1_7 x7 s7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_7 a7 s6 x7 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_7 a7 s7 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_7 c7 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_7 b7 s6 c7 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_7 b7 a7 y7 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_7 y7 s6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_7 b7 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_7 s7 b7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_7 s7 s6 z7 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_7 z7 b7 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_7 q7 s7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNO_7 q7 s7 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 8
XMP1_8 x8 s8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_8 a8 s7 x8 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_8 a8 s8 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_8 c8 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_8 b8 s7 c8 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_8 b8 a8 y8 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_8 y8 s7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_8 b8 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_8 s8 b8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_8 s8 s7 z8 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_8 z8 b8 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_8 q8 s8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNO_8 q8 s8 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 9
XMP1_9 x9 s9 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits only hold the count, smaller
XMP2_9 a9 s8 x9 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN1_9 a9 s9 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPC_9 c9 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3_9 b9 s8 c9 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2_9 b9 a9 y9 vss sg13_lv_nmos w=0.3u l=0.13u
XMN3_9 y9 s8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_9 b9 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP4_9 s9 b9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN4_9 s9 s8 z9 vss sg13_lv_nmos w=0.4u l=0.13u
XMN5_9 z9 b9 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPO_9 q9 s9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNO_9 q9 s9 vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire load, estimated
Cws0 s0 vss 1f $ about 6 um Metal1 to the next bit
Cws1 s1 vss 1f $ about 6 um Metal1 to the next bit
Cws2 s2 vss 1f $ about 6 um Metal1 to the next bit
Cws3 s3 vss 1f $ about 6 um Metal1 to the next bit
Cws4 s4 vss 1f $ about 6 um Metal1 to the next bit
Cws5 s5 vss 1f $ about 6 um Metal1 to the next bit
Cws6 s6 vss 1f $ about 6 um Metal1 to the next bit
Cws7 s7 vss 1f $ about 6 um Metal1 to the next bit
Cws8 s8 vss 1f $ about 6 um Metal1 to the next bit
Cws9 s9 vss 1f $ about 6 um Metal1 to the next bit
Cwq0 q0 vss 2f $ about 12 um Metal2 to the port
Cwq1 q1 vss 2f $ about 12 um Metal2 to the port
Cwq2 q2 vss 2f $ about 12 um Metal2 to the port
Cwq3 q3 vss 2f $ about 12 um Metal2 to the port
Cwq4 q4 vss 2f $ about 12 um Metal2 to the port
Cwq5 q5 vss 2f $ about 12 um Metal2 to the port
Cwq6 q6 vss 2f $ about 12 um Metal2 to the port
Cwq7 q7 vss 2f $ about 12 um Metal2 to the port
Cwq8 q8 vss 2f $ about 12 um Metal2 to the port
Cwq9 q9 vss 2f $ about 12 um Metal2 to the port
.ends
