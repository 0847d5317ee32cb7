* tdc_ctrl: TSPC Start and Stop flops, latch-based ring clock gates, set-only slow-level latch on the gated clock,
* fine cap at 12, done toggle, self-timed re-arm
.subckt tdc_ctrl start stop mode rearm slow fast detect fine3 fine0 run_slow run_fast arm
+ coarse_clk fine_clk clr slow_level sat done vdd vss

* Start delay
* Start passes two inverters ahead of its flop, because the slow ring otherwise starts about
* 40 ps early against the fast ring and the lock point lands at the top of the fine window.
* Both stages are skewed for the rising Start edge, which sets a shorter delay than a plain pair.
XMPSD_1 start_b start vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNSD_1 start_b start vss vss sg13_lv_nmos w=1.2u l=0.13u $ fast fall of start_b
XMPSD_2 start_d start_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ fast rise at the flop clock
XMNSD_2 start_d start_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* Start flop
* With D tied high the TSPC flop reduces to its precharge and output stages. A weak keeper
* holds s_s while start is low, because the flop waits up to a whole reference cycle.
XMPS_C s_c rst_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear cuts precharge
XMPS_3 s_b start_d s_c vdd sg13_lv_pmos w=0.3u l=0.13u
XMNS_C s_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPS_4 s_s s_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNS_4 s_s start_d s_z vss sg13_lv_nmos w=0.5u l=0.13u $ same as Stop flop, matched start paths
XMNS_5 s_z s_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPS_Q run_s s_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ Stop flop, ring and gate logic
XMNS_Q run_s s_s vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPS_K s_s run_s vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
XMNS_K s_s run_s vss vss sg13_lv_nmos w=0.15u l=0.5u

* Stop flop, samples the Start flop
XMPP_1 p_x run_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPP_2 p_a stop p_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNP_1 p_a run_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPP_C p_c rst_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPP_3 p_b stop p_c vdd sg13_lv_pmos w=0.3u l=0.13u
XMNP_2 p_b p_a p_y vss sg13_lv_nmos w=0.8u l=0.13u $ b falls before s can droop
XMNP_3 p_y stop vss vss sg13_lv_nmos w=0.8u l=0.13u
XMNP_C p_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPP_4 p_s p_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNP_4 p_s stop p_z vss sg13_lv_nmos w=0.5u l=0.13u
XMNP_5 p_z p_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPP_Q run_p p_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMNP_Q run_p p_s vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPP_K p_s run_p vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
XMNP_K p_s run_p vss vss sg13_lv_nmos w=0.15u l=0.5u

* calibration window latch
XMPW_1A w_1_p clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPW_1B win win_b w_1_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNW_1A win clr vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNW_1B win win_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPW_2A w_2_p mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPW_2B win_b win w_2_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNW_2A win_b mode vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNW_2B win_b win vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPW_3A w_3_p win_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPW_3B cal_end mode w_3_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNW_3A cal_end win_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNW_3B cal_end mode vss vss sg13_lv_nmos w=0.15u l=0.13u

* fine cap at 12
* Count 9 is decoded from bits 3 and 0 and shifted through two flops on the gated fast edges, so
* the flag registered on the 12th edge has a whole fast period to close the gate before the 13th.
* Bit 3 must settle within two fast periods of the eighth edge for this to hold.
XMPC_1A pre_b fine3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPC_1B pre_b fine0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNC_1A pre_b fine3 c_1_n vss sg13_lv_nmos w=0.6u l=0.13u
XMNC_1B c_1_n fine0 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPC_2 pre pre_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNC_2 pre pre_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPN_1 n_x pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPN_2 n_a fine_clk n_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNN_1 n_a pre vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPN_C n_c rst_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPN_3 n_b fine_clk n_c vdd sg13_lv_pmos w=0.3u l=0.13u
XMNN_2 n_b n_a n_y vss sg13_lv_nmos w=0.8u l=0.13u $ b falls before s can droop
XMNN_3 n_y fine_clk vss vss sg13_lv_nmos w=0.8u l=0.13u
XMNN_C n_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPN_4 n_s n_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNN_4 n_s fine_clk n_z vss sg13_lv_nmos w=0.4u l=0.13u
XMNN_5 n_z n_b vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPN_Q near n_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNN_Q near n_s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPM_1 m_x near vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPM_2 m_a fine_clk m_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNM_1 m_a near vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPM_C m_c rst_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPM_3 m_b fine_clk m_c vdd sg13_lv_pmos w=0.3u l=0.13u
XMNM_2 m_b m_a m_y vss sg13_lv_nmos w=0.8u l=0.13u
XMNM_3 m_y fine_clk vss vss sg13_lv_nmos w=0.8u l=0.13u
XMNM_C m_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPM_4 m_s m_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNM_4 m_s fine_clk m_z vss sg13_lv_nmos w=0.4u l=0.13u
XMNM_5 m_z m_b vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPC_3A cnt11 m_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ sticky once set
XMPC_3B cnt11 c_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC_3A cnt11 m_s c_3_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_3B c_3_n c_s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC_3 c_x cnt11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPC_4 c_a fine_clk c_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC_3 c_a cnt11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPC_C c_c rst_hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPC_5 c_b fine_clk c_c vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC_4 c_b c_a c_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNC_5 c_y fine_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNC_C c_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC_6 c_s c_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNC_6 c_s fine_clk c_z vss sg13_lv_nmos w=0.4u l=0.13u
XMNC_7 c_z c_b vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPC_Q sat c_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the port
XMNC_Q sat c_s vss vss sg13_lv_nmos w=0.3u l=0.13u

* calibration window end
* The clock gates close when a window ends, and the rings run on for a few hundred ps behind a
* delayed copy of mode, so no ring stops inside a counted pulse. A ring cut short in its high
* phase left a fine counter bit between the rails after a window at the slow corner.
XMPMD1 md1 mode vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long channel for delay
XMNMD1 md1 mode vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD2 md2 md1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNMD2 md2 md1 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD3 md3 md2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNMD3 md3 md2 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD4 md4 md3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNMD4 md4 md3 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD5 md5 md4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNMD5 md5 md4 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD6 md6 md5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNMD6 md6 md5 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPMD_A m_d_p mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mode or its delayed copy, falls late
XMPMD_B mode_d_b md6 m_d_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNMD_A mode_d_b mode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNMD_B mode_d_b md6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPMD_O mode_d mode_d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNMD_O mode_d mode_d_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* conversion end and ring run
XMPE_1A e_1_p detect vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ high while converting, closes the fine gate
XMPE_1B e_1_q sat e_1_p vdd sg13_lv_pmos w=1.2u l=0.13u
XMPE_1C go cal_end e_1_q vdd sg13_lv_pmos w=1.2u l=0.13u $ and at the end of a window
XMNE_1A go detect vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_1B go sat vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_1C go cal_end vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPE_2 stopped go vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNE_2 stopped go vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPE_3A slow_go run_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPE_3B slow_go stopped vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNE_3A slow_go run_p e_3_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_3B e_3_n stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR_SA r_s_p run_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ fast start path
XMPR_SB r_s_p slow_go vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPR_SC run_s_b mode_d r_s_p vdd sg13_lv_pmos w=0.8u l=0.13u
XMNR_SA run_s_b run_s r_s_n vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_SB r_s_n slow_go vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_SC run_s_b mode_d vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPR_SO run_slow run_s_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ ring start gate, footer and delay, ~18 um of gate
XMNR_SO run_slow run_s_b vss vss sg13_lv_nmos w=2.4u l=0.13u
XMPR_FA r_f_p run_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPR_FB r_f_p go vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPR_FC run_f_b mode_d r_f_p vdd sg13_lv_pmos w=0.8u l=0.13u
XMNR_FA run_f_b run_p r_f_n vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_FB r_f_n go vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_FC run_f_b mode_d vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPR_FO run_fast run_f_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ same as slow, matched
XMNR_FO run_fast run_f_b vss vss sg13_lv_nmos w=2.4u l=0.13u
XMPE_4A e_4_p run_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPE_4B e_4_p stopped vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPE_4C end_b cal_end e_4_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNE_4A end_b run_p e_4_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_4B e_4_n stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_4C end_b cal_end vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPE_5 finish end_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNE_5 finish end_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* coarse close delay
* The rings reach their first rising edge a little more than one period after start, and the
* slow edges reach the coarse gate through the restoring inverters. The coarse count therefore
* closes a few gate delays after Stop, so that it always closes late and never early. The slow
* level latch watches the gated clock from the same event, which lets the decode spot a rising
* edge in between.
XMPDC0 dc0 p_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDC0 dc0 p_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDC1 dc1 dc0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDC1 dc1 dc0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDC2 dc2 dc1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ long channel for delay
XMNDC2 dc2 dc1 vss vss sg13_lv_nmos w=0.15u l=0.3u
XMPDC3 dc3 dc2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMNDC3 dc3 dc2 vss vss sg13_lv_nmos w=0.15u l=0.3u
XMPDC4 dc4 dc3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ two more since the rings start faster
XMNDC4 dc4 dc3 vss vss sg13_lv_nmos w=0.15u l=0.3u
XMPDC5 dc5 dc4 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMNDC5 dc5 dc4 vss vss sg13_lv_nmos w=0.15u l=0.3u

* coarse count enable and edge detector arm
XMPG_CA g_c_p run_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPG_CB g_c_p dc5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPG_CC count_c_b mode g_c_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNG_CA count_c_b run_s g_c_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNG_CB g_c_n dc5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNG_CC count_c_b mode vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPG_CO count_c count_c_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNG_CO count_c count_c_b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPA_1 arm_b run_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNA_1 arm_b run_p vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPA_2 arm arm_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the detector reset
XMNA_2 arm arm_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* ring output buffers
XMPSR_1 slow_b slow vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ balanced, keeps the ring duty
XMNSR_1 slow_b slow vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPSR_2 slow_r slow_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the gate and level flop
XMNSR_2 slow_r slow_b vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPFR_1 fast_b fast vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMNFR_1 fast_b fast vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPFR_2 fast_r fast_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNFR_2 fast_r fast_b vss vss sg13_lv_nmos w=0.8u l=0.13u

* coarse clock gate
* The p-stage latch passes a closing enable only while the ring output is low, so a Stop during the
* high phase lets the pulse finish. Opening happens with the ring at rest.
XMPGS_1 gs_x1 count_c vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ decides within a gate delay of the close
XMPGS_2 gs_x slow_r gs_x1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMNGS_1 gs_x count_c vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPGS_I gs_xn gs_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNGS_I gs_xn gs_x vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPGS_3A gs_nd slow_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ balanced, keeps the duty
XMPGS_3B gs_nd gs_xn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNGS_3A gs_nd slow_r gs_3_n vss sg13_lv_nmos w=1.6u l=0.13u
XMNGS_3B gs_3_n gs_xn vss vss sg13_lv_nmos w=1.6u l=0.13u
XMPGS_4 coarse_clk gs_nd vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ balanced, counter first stage
XMNGS_4 coarse_clk gs_nd vss vss sg13_lv_nmos w=1.6u l=0.13u

* fine clock gate
XMPGF_1 gf_x1 go vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPGF_2 gf_x fast_r gf_x1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNGF_1 gf_x go vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPGF_I gf_xn gf_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNGF_I gf_xn gf_x vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPGF_3A gf_nd fast_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMPGF_3B gf_nd gf_xn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNGF_3A gf_nd fast_r gf_3_n vss sg13_lv_nmos w=1.6u l=0.13u
XMNGF_3B gf_3_n gf_xn vss vss sg13_lv_nmos w=1.6u l=0.13u
XMPGF_4 fine_clk gf_nd vdd vdd sg13_lv_pmos w=4.0u l=0.13u $ counter and three flops, full swing at 270 ps
XMNGF_4 fine_clk gf_nd vss vss sg13_lv_nmos w=2.6u l=0.13u

* slow level as the coarse count saw it
* A set-only latch, cleared with the counters, records a coarse clock pulse while the count is
* closing. The gate lets a pulse that has begun finish, and it can still pass an edge that
* reaches it just after the close, so the level is taken from the gated clock itself rather
* than sampled from the ring: it is high exactly when the count holds a rising edge that came at
* or after the close. A flop sampling the ring at the close once read low while the gate let
* such an edge through.
XMPL_R lv_b clr_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clear, beats the weak keeper
XMNL_1 lv_b count_c_b l_n vss sg13_lv_nmos w=0.8u l=0.13u $ set stack, beats the weak keeper
XMNL_2 l_n coarse_clk vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPL_Q slow_level lv_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the port
XMNL_Q slow_level lv_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPL_K lv_b slow_level vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
XMNL_K lv_b slow_level vss vss sg13_lv_nmos w=0.15u l=0.5u

* done delay, rising edge only
* The delay lets the fine count and the flags settle before done toggles. A count of 8 once
* settled 160 ps after a four-stage delay, so the chain has six.
XMPDA0 da0 finish vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDA0 da0 finish vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDA1 da1 da0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDA1 da1 da0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDA2 da2 da1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long channel for delay
XMNDA2 da2 da1 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDA3 da3 da2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNDA3 da3 da2 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDA4 da4 da3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ count 8 ripples through four bits
XMNDA4 da4 da3 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDA5 da5 da4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNDA5 da5 da4 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDA_NA dclk_b finish vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPDA_NB dclk_b da5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDA_NA dclk_b finish da_n_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNDA_NB da_n_n da5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPDA_O dclk dclk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNDA_O dclk dclk_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* done toggle
XMPT_1 t_x t_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT_2 t_a dclk t_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT_1 t_a t_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT_3 t_b dclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT_2 t_b t_a t_y vss sg13_lv_nmos w=0.3u l=0.13u
XMNT_3 t_y dclk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT_4 t_s t_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT_4 t_s dclk t_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT_5 t_z t_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT_Q done t_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the port
XMNT_Q done t_s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT_K t_s done vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, done held between conversions
XMNT_K t_s done vss vss sg13_lv_nmos w=0.15u l=0.5u

* re-arm delay and clear
XMPDB0 db0 dclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDB0 db0 dclk vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDB1 db1 db0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long channel for delay
XMNDB1 db1 db0 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDB2 db2 db1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNDB2 db2 db1 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDB3 db3 db2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNDB3 db3 db2 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPK_1A k_1_p rearm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPK_1B clr_b db3 k_1_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK_1A clr_b rearm vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNK_1B clr_b db3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPK_2 clr clr_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twenty counter bits
XMNK_2 clr clr_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPK_3A k_p1 rearm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPK_3B k_p2 db3 k_p1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMPK_3C rst_hold_b mode k_p2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK_3A rst_hold_b rearm vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNK_3B rst_hold_b db3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNK_3C rst_hold_b mode vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPK_4 rst_hold rst_hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNK_4 rst_hold rst_hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire load, estimated
Cw1 run_slow vss 3f $ about 20 um Metal2 to the slow ring
Cw2 run_fast vss 3f $ about 20 um Metal2 to the fast ring
Cw3 coarse_clk vss 2f $ about 12 um Metal2 to the counter
Cw4 fine_clk vss 2f $ about 12 um Metal2 to the counter
Cw5 clr vss 4f $ about 30 um Metal2 along both counters
Cw6 arm vss 2f $ about 12 um Metal2 to the detector
Cw7 done vss 2f $ about 12 um Metal2 to the port
.ends
