* tdc_ctrl: TSPC Start, Start-seen and Stop flops, latch-based ring clock gates, set-only slow-level latch on the
* gated clock, fine cap at 12, time-out on a replica counter, done on a replica of the counters' carry, done
* toggle, self-timed re-arm
.subckt tdc_ctrl start stop mode rearm slow fast detect run_slow run_fast arm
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
XMPS_C s_c rst_hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge completes while rst_hold still falls
XMPS_3 s_b start_d s_c vdd sg13_lv_pmos w=0.6u l=0.13u
XMNS_C s_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPS_4 s_s s_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNS_4 s_s start_d s_z vss sg13_lv_nmos w=0.5u l=0.13u $ same as Stop flop, matched start paths
XMNS_5 s_z s_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPS_Q run_s s_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ Stop flop, ring and gate logic
XMNS_Q run_s s_s vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPS_K s_s run_s vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
XMNS_K s_s run_s vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPS_D run_s_dummy run_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ the Stop flop's old D load, keeps the Start path
XMNS_D run_s_dummy run_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPS_E s_s_dummy s_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ matches the clear inverter on p_s
XMNS_E s_s_dummy s_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNS_T s_s vss vss vss sg13_lv_nmos w=0.3u l=0.13u $ off, matches the time-out device on p_s

* Start-seen flop
* The Stop flop takes its D from this copy of the Start flop, clocked by the pin itself and
* lightly loaded, so a Stop that comes before run_s is accepted. run_s rises about 330 ps
* after the Start pin at slow, later than a Stop at the lock point.
* Its precharge has no clear device in series, so it is ready as soon as re-arm lets go. The
* clear pulls n_s up directly and discharges n_b only while Start is high, which keeps the
* flop edge-triggered when a clear ends inside a Start pulse.
XMPN_3 n_b start vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNN_C n_b rst_hold n_c vss sg13_lv_nmos w=0.6u l=0.13u
XMNN_C2 n_c start vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPN_R n_s rst_hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clear
XMPN_4 n_s n_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNN_4 n_s start n_z vss sg13_lv_nmos w=0.5u l=0.13u
XMNN_5 n_z n_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPN_Q seen n_s vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNN_Q seen n_s vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPN_K n_s seen vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
XMNN_K n_s seen vss vss sg13_lv_nmos w=0.15u l=0.5u

* Stop flop, samples the Start-seen flop
XMPP_1 p_x seen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPP_2 p_a stop p_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNP_1 p_a seen vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPP_C p_c rst_hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as the Start flop
XMPP_3 p_b stop p_c vdd sg13_lv_pmos w=0.6u l=0.13u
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
XMNP_T p_s timeout p_t1 vss sg13_lv_nmos w=0.3u l=0.13u $ time-out sets the flop once the fine gate is shut, small on p_s
XMNP_T2 p_t1 stopped p_t2 vss sg13_lv_nmos w=0.6u l=0.13u
XMNP_T3 p_t2 rst_hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u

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
* A thermometer of eleven set-only TSPC flops counts the fast ring's edges apart from the
* ripple counter, whose upper bits settle two fast periods late. The ring starts from rest and
* the gate stays open until a catch or the cap closes it, so the k-th ring edge is the k-th
* fine count while the count runs. The sat flop takes the eleventh flop on the 12th gated
* edge, and the close flop takes it on the 12th ring edge and shuts the gate. Each
* flop's D only rises during a conversion, through the unclocked NMOS of its first stage, so
* the short low phase of the clock bounds only the precharge of b, which has one PMOS to
* itself. Clear pulls s high while the rings rest and the clock is low, so no clear device
* sits in a clocked path. The next flop's D rises about 70 ps after the edge (third stage
* and output inverter), after its own second stage has evaluated, which is the hold margin.
* The lines repeat per flop.
XMPT1_1 t1_x clr_s_b vdd vdd sg13_lv_pmos w=0.22u l=0.13u $ D pull-up acts only at rest, least size
XMPT1_2 t1_a th_clk t1_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT1_1 t1_a clr_s_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ the setting path, unclocked; D low while cleared
XMPT1_3 t1_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ full precharge in a 100 ps low phase
XMNT1_2 t1_b t1_a t1_y vss sg13_lv_nmos w=0.6u l=0.13u $ b falls before s can droop
XMNT1_3 t1_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT1_4 t1_s t1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT1_4 t1_s th_clk t1_z vss sg13_lv_nmos w=0.3u l=0.13u $ small, the least clock load
XMNT1_5 t1_z t1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT1_R t1_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear
XMPT1_Q t1 t1_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one flop's D
XMNT1_Q t1 t1_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT2_1 t2_x t1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT2_2 t2_a th_clk t2_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT2_1 t2_a t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT2_3 t2_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT2_2 t2_b t2_a t2_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT2_3 t2_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT2_4 t2_s t2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT2_4 t2_s th_clk t2_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT2_5 t2_z t2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT2_R t2_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT2_Q t2 t2_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT2_Q t2 t2_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT3_1 t3_x t2 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT3_2 t3_a th_clk t3_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT3_1 t3_a t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT3_3 t3_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT3_2 t3_b t3_a t3_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT3_3 t3_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT3_4 t3_s t3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT3_4 t3_s th_clk t3_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT3_5 t3_z t3_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT3_R t3_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT3_Q t3 t3_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT3_Q t3 t3_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT4_1 t4_x t3 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT4_2 t4_a th_clk t4_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT4_1 t4_a t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT4_3 t4_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT4_2 t4_b t4_a t4_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT4_3 t4_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT4_4 t4_s t4_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT4_4 t4_s th_clk t4_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT4_5 t4_z t4_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT4_R t4_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT4_Q t4 t4_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT4_Q t4 t4_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT5_1 t5_x t4 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT5_2 t5_a th_clk t5_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT5_1 t5_a t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT5_3 t5_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT5_2 t5_b t5_a t5_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT5_3 t5_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT5_4 t5_s t5_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT5_4 t5_s th_clk t5_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT5_5 t5_z t5_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT5_R t5_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT5_Q t5 t5_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT5_Q t5 t5_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT6_1 t6_x t5 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT6_2 t6_a th_clk t6_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT6_1 t6_a t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT6_3 t6_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT6_2 t6_b t6_a t6_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT6_3 t6_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT6_4 t6_s t6_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT6_4 t6_s th_clk t6_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT6_5 t6_z t6_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT6_R t6_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT6_Q t6 t6_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT6_Q t6 t6_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT7_1 t7_x t6 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT7_2 t7_a th_clk t7_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT7_1 t7_a t6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT7_3 t7_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT7_2 t7_b t7_a t7_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT7_3 t7_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT7_4 t7_s t7_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT7_4 t7_s th_clk t7_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT7_5 t7_z t7_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT7_R t7_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT7_Q t7 t7_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT7_Q t7 t7_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT8_1 t8_x t7 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT8_2 t8_a th_clk t8_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT8_1 t8_a t7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT8_3 t8_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT8_2 t8_b t8_a t8_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT8_3 t8_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT8_4 t8_s t8_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT8_4 t8_s th_clk t8_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT8_5 t8_z t8_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT8_R t8_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT8_Q t8 t8_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT8_Q t8 t8_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT9_1 t9_x t8 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT9_2 t9_a th_clk t9_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT9_1 t9_a t8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT9_3 t9_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT9_2 t9_b t9_a t9_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT9_3 t9_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT9_4 t9_s t9_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT9_4 t9_s th_clk t9_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT9_5 t9_z t9_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT9_R t9_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT9_Q t9 t9_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT9_Q t9 t9_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT10_1 t10_x t9 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT10_2 t10_a th_clk t10_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT10_1 t10_a t9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT10_3 t10_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT10_2 t10_b t10_a t10_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT10_3 t10_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT10_4 t10_s t10_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT10_4 t10_s th_clk t10_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT10_5 t10_z t10_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT10_R t10_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT10_Q t10 t10_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT10_Q t10 t10_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPT11_1 t11_x t10 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPT11_2 t11_a th_clk t11_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNT11_1 t11_a t10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT11_3 t11_b th_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNT11_2 t11_b t11_a t11_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNT11_3 t11_y th_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT11_4 t11_s t11_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT11_4 t11_s th_clk t11_z vss sg13_lv_nmos w=0.3u l=0.13u
XMNT11_5 t11_z t11_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT11_R t11_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPT11_Q t11 t11_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNT11_Q t11 t11_s vss vss sg13_lv_nmos w=0.15u l=0.13u
* close flop on the ring's own edges
* The gated clock lags the ring buffer by about 90 ps at tt, so the sat flop's output comes
* too late in the fast period to close the gate before the 13th edge. This flop takes the
* eleventh thermometer flop on the ring buffer's 12th edge, the same edge about 90 ps sooner,
* and only closes the gate. sat stays with the flop on the gated clock, so a gate that detect
* has closed after 11 edges, while the ring runs on, never reads as saturated.
XMPH_1 h_x t11 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XMPH_2 h_a fast_r h_x vdd sg13_lv_pmos w=0.22u l=0.13u
XMNH_1 h_a t11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPH_3 h_b fast_r vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNH_5 h_b h_a h_y vss sg13_lv_nmos w=0.8u l=0.13u $ b falls before s can droop
XMNH_6 h_y fast_r vss vss sg13_lv_nmos w=0.8u l=0.13u
XMPH_4 h_s h_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNH_7 h_s fast_r h_z vss sg13_lv_nmos w=0.3u l=0.13u $ drives the gate latch
XMNH_8 h_z h_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPH_R h_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear
XMPT_B1 th_1 fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ thermometer clock from the ring, tapered
XMNT_B1 th_1 fast vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPT_B2 th_2 th_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNT_B2 th_2 th_1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPT_B3 th_3 th_2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMNT_B3 th_3 th_2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMPT_B4 th_clk th_3 vdd vdd sg13_lv_pmos w=4.0u l=0.13u $ eleven flops, about 16 um of gate
XMNT_B4 th_clk th_3 vss vss sg13_lv_nmos w=2.0u l=0.13u
XMPT_CB clr_s_b rst_hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ thirteen clear gates
XMNT_CB clr_s_b rst_hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC_3A cnt11 t11_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ sticky once set
XMPC_3B cnt11 c_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC_3A cnt11 t11_s c_3_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNC_3B c_3_n c_s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPC_3 c_x cnt11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPC_4 c_a fine_clk c_x vdd sg13_lv_pmos w=0.3u l=0.13u
XMNC_3 c_a cnt11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPC_5 c_b fine_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge as in the thermometer
XMNC_4 c_b c_a c_y vss sg13_lv_nmos w=0.6u l=0.13u
XMNC_5 c_y fine_clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPC_6 c_s c_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNC_6 c_s fine_clk c_z vss sg13_lv_nmos w=0.4u l=0.13u
XMNC_7 c_z c_b vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPC_R c_s clr_s_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear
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
XMNR_SC run_s_b mode_d vss vss sg13_lv_nmos w=0.6u l=0.13u $ ring start in a window as sharp as in a conversion
XMPR_SO run_slow run_s_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ ring start gate, footer and delay, ~18 um of gate
XMNR_SO run_slow run_s_b vss vss sg13_lv_nmos w=2.4u l=0.13u
XMPR_FA r_f_p run_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPR_FB r_f_p go vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPR_FC run_f_b mode_d r_f_p vdd sg13_lv_pmos w=0.8u l=0.13u
XMNR_FA run_f_b run_p r_f_n vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_FB r_f_n go vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNR_FC run_f_b mode_d vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPR_FO run_fast run_f_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ same as slow, matched
XMNR_FO run_fast run_f_b vss vss sg13_lv_nmos w=2.4u l=0.13u
XMPE_4A e_4_p run_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPE_4B e_4_p stopped vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPE_4C end_b cal_end e_4_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNE_4A end_b run_p e_4_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_4B e_4_n stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNE_4C end_b cal_end vss vss sg13_lv_nmos w=0.3u l=0.13u $ window end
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
XMPDC4 dc4 dc3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ at 0.3 um length this pair counted the next slow edge 70 ps past lock
XMNDC4 dc4 dc3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDC5 dc5 dc4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDC5 dc5 dc4 vss vss sg13_lv_nmos w=0.15u l=0.13u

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
XMPSR_D slow_d slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ matches the thermometer clock's load on the fast ring
XMNSR_D slow_d slow vss vss sg13_lv_nmos w=0.3u l=0.13u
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
* The close flop's s closes the gate directly, sooner than sat through go, so the 13th edge is
* held back within the low phase after the 12th.
XMPGF_1 gf_x1 go vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPGF_1C gf_x1 h_s vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ cap at 12
XMPGF_2 gf_x fast_r gf_x1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNGF_1 gf_x go gf_1_n vss sg13_lv_nmos w=0.3u l=0.13u $ opens only with go and no cap
XMNGF_1C gf_1_n h_s vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPGF_I gf_xn gf_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNGF_I gf_xn gf_x vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPGF_3A gf_nd fast_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMPGF_3B gf_nd gf_xn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNGF_3A gf_nd fast_r gf_3_n vss sg13_lv_nmos w=1.6u l=0.13u
XMNGF_3B gf_3_n gf_xn vss vss sg13_lv_nmos w=1.6u l=0.13u
XMPGF_4 fine_clk gf_nd vdd vdd sg13_lv_pmos w=4.0u l=0.13u $ counter and the sat flop, full swing at 270 ps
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

* done delay, a replica of the counters' carry
* A chain of the counter's own TSPC stages, cleared with the counters, ripples once when finish
* rises, each stage clocked by the previous one's output, so done tracks the counters' carry over
* corners and samples. A counter's carry is each bit falling to 0, and a replica stage rising
* from its cleared 0 passes the same two device stages. A conversion waits five stages, which
* covers a coarse count up to 31 and the fine count's carries. A calibration window waits all
* ten, because its counts carry through nine bits. The chain stays at its end until the clear.
XMPR1_0 rx0 rs0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u $ bit 0 of the counter
XMPR2_0 ra0 finish rx0 vdd sg13_lv_pmos w=1.6u l=0.13u
XMNR1_0 ra0 rs0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPRC_0 rc0 clr vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMPR3_0 rb0 finish rc0 vdd sg13_lv_pmos w=1.6u l=0.13u
XMNR2_0 rb0 ra0 ry0 vss sg13_lv_nmos w=0.8u l=0.13u
XMNR3_0 ry0 finish vss vss sg13_lv_nmos w=0.8u l=0.13u
XMNRC_0 rb0 clr vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR4_0 rs0 rb0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMNR4_0 rs0 finish rz0 vss sg13_lv_nmos w=1.0u l=0.13u
XMNR5_0 rz0 rb0 vss vss sg13_lv_nmos w=1.0u l=0.13u
XMPRO_0 r0 rs0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_0 r0 rs0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_1 rx1 rs1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ the upper bits
XMPR2_1 ra1 r0 rx1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_1 ra1 rs1 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_1 rc1 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_1 rb1 r0 rc1 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_1 rb1 ra1 ry1 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_1 ry1 r0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_1 rb1 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_1 rs1 rb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_1 rs1 r0 rz1 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_1 rz1 rb1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_1 r1 rs1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_1 r1 rs1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_2 rx2 rs2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_2 ra2 r1 rx2 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_2 ra2 rs2 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_2 rc2 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_2 rb2 r1 rc2 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_2 rb2 ra2 ry2 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_2 ry2 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_2 rb2 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_2 rs2 rb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_2 rs2 r1 rz2 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_2 rz2 rb2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_2 r2 rs2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_2 r2 rs2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_3 rx3 rs3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_3 ra3 r2 rx3 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_3 ra3 rs3 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_3 rc3 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_3 rb3 r2 rc3 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_3 rb3 ra3 ry3 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_3 ry3 r2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_3 rb3 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_3 rs3 rb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_3 rs3 r2 rz3 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_3 rz3 rb3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_3 r3 rs3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_3 r3 rs3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_4 rx4 rs4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_4 ra4 r3 rx4 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_4 ra4 rs4 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_4 rc4 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_4 rb4 r3 rc4 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_4 rb4 ra4 ry4 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_4 ry4 r3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_4 rb4 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_4 rs4 rb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_4 rs4 r3 rz4 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_4 rz4 rb4 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_4 r4 rs4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_4 r4 rs4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_5 rx5 rs5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_5 ra5 r4 rx5 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_5 ra5 rs5 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_5 rc5 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_5 rb5 r4 rc5 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_5 rb5 ra5 ry5 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_5 ry5 r4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_5 rb5 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_5 rs5 rb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_5 rs5 r4 rz5 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_5 rz5 rb5 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_5 r5 rs5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_5 r5 rs5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_6 rx6 rs6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_6 ra6 r5 rx6 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_6 ra6 rs6 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_6 rc6 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_6 rb6 r5 rc6 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_6 rb6 ra6 ry6 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_6 ry6 r5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_6 rb6 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_6 rs6 rb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_6 rs6 r5 rz6 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_6 rz6 rb6 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_6 r6 rs6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_6 r6 rs6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_7 rx7 rs7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_7 ra7 r6 rx7 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_7 ra7 rs7 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_7 rc7 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_7 rb7 r6 rc7 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_7 rb7 ra7 ry7 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_7 ry7 r6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_7 rb7 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_7 rs7 rb7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_7 rs7 r6 rz7 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_7 rz7 rb7 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_7 r7 rs7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_7 r7 rs7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_8 rx8 rs8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_8 ra8 r7 rx8 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_8 ra8 rs8 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_8 rc8 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_8 rb8 r7 rc8 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_8 rb8 ra8 ry8 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_8 ry8 r7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_8 rb8 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_8 rs8 rb8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_8 rs8 r7 rz8 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_8 rz8 rb8 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_8 r8 rs8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_8 r8 rs8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPR1_9 rx9 rs9 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR2_9 ra9 r8 rx9 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR1_9 ra9 rs9 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPRC_9 rc9 clr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMPR3_9 rb9 r8 rc9 vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR2_9 rb9 ra9 ry9 vss sg13_lv_nmos w=0.3u l=0.13u
XMNR3_9 ry9 r8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNRC_9 rb9 clr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR4_9 rs9 rb9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNR4_9 rs9 r8 rz9 vss sg13_lv_nmos w=0.4u l=0.13u
XMNR5_9 rz9 rb9 vss vss sg13_lv_nmos w=0.4u l=0.13u
XMPRO_9 r9 rs9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNRO_9 r9 rs9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPDS_1 d_s_p win vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ tap: five stages in a conversion, ten in a window
XMPDS_2 d_s_p r9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPDS_3 dsel_b win_b d_s_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMPDS_4 dsel_b r4 d_s_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMNDS_1 dsel_b win d_s_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNDS_2 d_s_n r9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNDS_3 dsel_b win_b d_s_m vss sg13_lv_nmos w=0.3u l=0.13u
XMNDS_4 d_s_m r4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPDS_O dsel dsel_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDS_O dsel dsel_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Cwr0 rs0 vss 1f $ wire loads as in the counter
Cwr1 rs1 vss 1f
Cwr2 rs2 vss 1f
Cwr3 rs3 vss 1f
Cwr4 rs4 vss 1f
Cwr5 rs5 vss 1f
Cwr6 rs6 vss 1f
Cwr7 rs7 vss 1f
Cwr8 rs8 vss 1f
Cwr9 rs9 vss 1f
XMPDA_NA dclk_b finish vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPDA_NB dclk_b dsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDA_NA dclk_b finish da_n_n vss sg13_lv_nmos w=0.3u l=0.13u
XMNDA_NB da_n_n dsel vss vss sg13_lv_nmos w=0.3u l=0.13u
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

* time-out
* A replica of the coarse counter counts the slow ring's falling edges from Start. When its
* bit 4 rises, 16 edges and a four-bit carry later, the time-out sets sat and then the Stop
* flop, so a conversion without a Stop ends as saturated with its coarse count frozen. The
* count and its carry track the rings and counters over corners. Bit 4 is used alone, because
* the carry into it outlasts a slow period and a decode with bit 0 would miss its count.
XMPM_1 tm_b slow_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ also matches the thermometer clock's second stage
XMNM_1 tm_b slow_d vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPM_2 tm_clk tm_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ as the coarse clock driver
XMNM_2 tm_clk tm_b vss vss sg13_lv_nmos w=1.6u l=0.13u
XMPM_C tm_clr rst_hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ ten clear gates, held through calibration
XMNM_C tm_clr rst_hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xtimer tm_clk tm_clr tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1 tm0 vdd vss tdc_counter
XMPM_A timeout_b tm4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNM_A timeout_b tm4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPM_O timeout timeout_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNM_O timeout timeout_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNM_S c_s timeout m_s_n vss sg13_lv_nmos w=1.0u l=0.13u $ sets sat, which shuts the fine gate first
XMNM_S2 m_s_n end_b m_s_m vss sg13_lv_nmos w=1.0u l=0.13u $ not once a conversion has ended
XMNM_S3 m_s_m rst_hold_b vss vss sg13_lv_nmos w=1.0u l=0.13u

* re-arm delay and clear
* The delay holds the counts for the logic after done, and only the rise of the clear waits
* for it. The clear lets go as soon as the Stop flop has reset and finish has fallen, so it
* ends well ahead of the next Start. clr_b clears the slow level latch, so the delay keeps
* two long-channel stages to hold the outputs 200 ps past done.
XMPDB0 db0 dclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNDB0 db0 dclk vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPDB1 db1 db0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long channel for delay
XMNDB1 db1 db0 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDB2 db2 db1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMNDB2 db2 db1 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMPDB3 db3 db2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ sharp edge into the clear gates
XMNDB3 db3 db2 vss vss sg13_lv_nmos w=0.4u l=0.13u
* ended is finish, cut short once the Stop flop has reset in a conversion, for the clear gates
XMPK_Q k_q p_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNK_Q k_q p_s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPK_Y1 k_y_p k_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMPK_Y2 k_y cal_end k_y_p vdd sg13_lv_pmos w=0.8u l=0.13u
XMNK_Y1 k_y k_q vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNK_Y2 k_y cal_end vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPK_F1 k_f_p end_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMPK_F2 ended k_y k_f_p vdd sg13_lv_pmos w=1.6u l=0.13u
XMNK_F1 ended end_b vss vss sg13_lv_nmos w=0.4u l=0.13u
XMNK_F2 ended k_y vss vss sg13_lv_nmos w=1.0u l=0.13u $ the release edge
XMPK_1A k_1_p rearm vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ clr_b = not (rearm or db3 and ended)
XMPK_1B clr_b db3 k_1_p vdd sg13_lv_pmos w=2.4u l=0.13u
XMPK_1C clr_b ended k_1_p vdd sg13_lv_pmos w=2.4u l=0.13u
XMNK_1A clr_b rearm vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNK_1B clr_b db3 k_1_n vss sg13_lv_nmos w=1.0u l=0.13u
XMNK_1C k_1_n ended vss vss sg13_lv_nmos w=1.0u l=0.13u
XMPK_2 clr clr_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u $ twenty counter bits
XMNK_2 clr clr_b vss vss sg13_lv_nmos w=1.8u l=0.13u
XMPK_3A k_p1 rearm vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ rst_hold_b = not (rearm or mode or db3 and ended)
XMPK_3C k_p2 mode k_p1 vdd sg13_lv_pmos w=2.4u l=0.13u
XMPK_3B rst_hold_b db3 k_p2 vdd sg13_lv_pmos w=2.4u l=0.13u
XMPK_3D rst_hold_b ended k_p2 vdd sg13_lv_pmos w=2.4u l=0.13u
XMNK_3A rst_hold_b rearm vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNK_3B rst_hold_b db3 k_3_n vss sg13_lv_nmos w=1.0u l=0.13u
XMNK_3D k_3_n ended vss vss sg13_lv_nmos w=1.0u l=0.13u
XMNK_3C rst_hold_b mode vss vss sg13_lv_nmos w=0.6u l=0.13u
XMPK_4 rst_hold rst_hold_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ four flops, the thermometer clear and the stacks
XMNK_4 rst_hold rst_hold_b vss vss sg13_lv_nmos w=1.2u l=0.13u

* wire load, estimated
Cw1 run_slow vss 3f $ about 20 um Metal2 to the slow ring
Cw2 run_fast vss 3f $ about 20 um Metal2 to the fast ring
Cw3 coarse_clk vss 2f $ about 12 um Metal2 to the counter
Cw4 fine_clk vss 2f $ about 12 um Metal2 to the counter
Cw5 clr vss 4f $ about 30 um Metal2 along both counters
Cw6 arm vss 2f $ about 12 um Metal2 to the detector
Cw7 done vss 2f $ about 12 um Metal2 to the port
.ends
