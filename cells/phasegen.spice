.subckt phasegen clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b
+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss

* INPUT BUFFERS
* bridge isolation, buf_1, one gate load each
Xin_smp e1_smp vss vss vddd vddd in_smp sky130_fd_sc_hd__buf_1
Xin_cal e1_cal vss vss vddd vddd in_cal sky130_fd_sc_hd__buf_1
Xin_thd e1_thd vss vss vddd vddd in_thd sky130_fd_sc_hd__buf_1
Xin_hld e1_hld vss vss vddd vddd in_hld sky130_fd_sc_hd__buf_1
Xin_rst1 e1_rst vss vss vddd vddd in_rst1 sky130_fd_sc_hd__buf_1
Xin_trk e2_trk vss vss vddd vddd in_trk sky130_fd_sc_hd__buf_1
Xin_amp e2_amp vss vss vddd vddd in_amp sky130_fd_sc_hd__buf_1
Xin_rst2 e2_rst vss vss vddd vddd in_rst2 sky130_fd_sc_hd__buf_1
Xin_force force vss vss vddd vddd in_force sky130_fd_sc_hd__buf_1
Xin_fval fval vss vss vddd vddd in_fval sky130_fd_sc_hd__buf_1
Xin_pre pre vss vss vddd vddd in_pre sky130_fd_sc_hd__buf_1
* Every latch is cleared while en or rst_n is low. Both come straight from the pins, so the reset holds
* with the clock stopped and without the sequencer.
Xreset_and en rst_n vss vss vddd vddd reset_pins sky130_fd_sc_hd__and2_1
* RESET_B driver, buf_2 for the nine loads (about 20 fF)
Xin_en reset_pins vss vss vddd vddd reset_n sky130_fd_sc_hd__buf_2
* clock input, clkbuf_2, drives the early-phi2 delay, its gate and the inverter
Xin_clk clk vss vss vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_2
* clock complement, inv_1 at 10f: 0.06/0.11 ns (tt)
Xclk_bar clk_buf vss vss vddd vddd clk_bar sky130_fd_sc_hd__inv_1

* EARLY PHI2 DELAY
* P ends on the fall of p2e, so p2e falls a fixed delay after the rising clock edge to give the amplify
* window its margin. The and2 passes only the rising edge late, so p2e still rises on p1_late.
* ten clkdlybuf4s50_1 at 10f: 10 x 0.45 ns rise (tt), 10 x 0.37 (ff), 10 x 0.63 (ss)
Xp2e_delay1 clk_buf vss vss vddd vddd clk_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay2 clk_late1 vss vss vddd vddd clk_late2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay3 clk_late2 vss vss vddd vddd clk_late3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay4 clk_late3 vss vss vddd vddd clk_late4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay5 clk_late4 vss vss vddd vddd clk_late5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay6 clk_late5 vss vss vddd vddd clk_late6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay7 clk_late6 vss vss vddd vddd clk_late7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay8 clk_late7 vss vss vddd vddd clk_late8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay9 clk_late8 vss vss vddd vddd clk_late9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_delay10 clk_late9 vss vss vddd vddd clk_late10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2e_gate clk_buf clk_late10 vss vss vddd vddd clk_rise_late sky130_fd_sc_hd__and2_1

* NON-OVERLAPPING PHASES
* p2e falls after the early-phi2 delay; p1e falls with the clock fall
Xp2e clk_rise_late p1_late vss vss vddd vddd p2e sky130_fd_sc_hd__nor2_1
Xp1e clk_bar p2_late vss vss vddd vddd p1e sky130_fd_sc_hd__nor2_1
* non-overlap before phi2, two clkdlybuf4s50_1 at 10f: 0.39 + 0.39 ns fall (tt), 0.51 + 0.51 (ss)
Xp1_late1 p1 vss vss vddd vddd p1_mid sky130_fd_sc_hd__clkdlybuf4s50_1
Xp1_late2 p1_mid vss vss vddd vddd p1_late sky130_fd_sc_hd__clkdlybuf4s50_1
* non-overlap before phi1, two clkdlybuf4s50_1 and clkdlybuf4s25_1 at 10f: 0.39 + 0.39 + 0.23 ns fall (tt)
Xp2_late1 p2 vss vss vddd vddd p2_mid1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2_late2 p2_mid1 vss vss vddd vddd p2_mid2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xp2_late3 p2_mid2 vss vss vddd vddd p2_late sky130_fd_sc_hd__clkdlybuf4s25_1
* p1 tail behind p1e, clkdlybuf4s50_1 at 10f: 0.39 ns fall (tt), 0.32 (ff)
Xp1e_late p1e vss vss vddd vddd p1e_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xp1 p1e p1e_late vss vss vddd vddd p1 sky130_fd_sc_hd__or2_1

* LONG FALL OF PHI2
* p2 falls about 19 ns (ff) to 34 ns (ss) after the comparator clock rises, so that the comparator decides
* while the loop is still closed.
* RC driver, inv_1 at 10f: 0.06/0.11 ns (tt)
Xrc_drive p2e vss vss vddd vddd p2e_bar sky130_fd_sc_hd__inv_1
* delay resistor, 37 kohm (tt) in res_high_po 0.35 um
Xrc_res p2e_bar p2e_rc vss sky130_fd_pr__res_high_po_0p35 l=60
* delay capacitor, 0.34 pF (tt)
Xrc_cap p2e_rc vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* RAMP SCHMITT TRIGGER
* A plain inverter on the slow ramp stays in its gain region for nanoseconds, where vddd noise chops its
* output and coarse time steps upset the latches downstream. The Schmitt trigger switches once, fast.
* thresholds 0.66 and 0.34 of vddd (tt), 0.68/0.29 (ss), 0.65/0.37 (ff), from equal stack and feedback widths
* p stack, 1 um at L 0.15: 2.2 uA/um at vgs 0.8 (tt), well off at the upper threshold
XST_P1 st_p p2e_rc vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST_P2 p2e_slow p2e_rc st_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n stack, 1 um at L 0.15: 17 uA/um at vgs 0.8 (tt)
XST_N2 p2e_slow p2e_rc st_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST_N1 st_n p2e_rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback pair, 1 um at L 0.15, sets the hysteresis against the stacks
XST_NF vddd p2e_slow st_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST_PF vss p2e_slow st_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_or p2e p2e_slow vss vss vddd vddd p2_raw sky130_fd_sc_hd__or2_1
* p2 driver, buf_2 at 10f: 0.11/0.13 ns (tt)
Xp2_square p2_raw vss vss vddd vddd p2 sky130_fd_sc_hd__buf_2

* ENABLE LATCHES
* dlrtp_1: cleared while en is low, so that power-down opens every signal switch even with the clock stopped and
* the operating point at power-up has no path from the reference pins through the MDAC switches.
* The phi1 enables open on the late copy of p2, so that l1_thd falls only after p2 has taken over con.
Xl1_smp in_smp p2_late reset_n vss vss vddd vddd l1_smp sky130_fd_sc_hd__dlrtp_1
Xl1_cal in_cal p2_late reset_n vss vss vddd vddd l1_cal sky130_fd_sc_hd__dlrtp_1
Xl1_thd in_thd p2_late reset_n vss vss vddd vddd l1_thd sky130_fd_sc_hd__dlrtp_1
Xl1_hld in_hld p2_late reset_n vss vss vddd vddd l1_hld sky130_fd_sc_hd__dlrtp_1
Xl1_rst in_rst1 p2_late reset_n vss vss vddd vddd l1_rst sky130_fd_sc_hd__dlrtp_1
Xl2_trk in_trk p1 reset_n vss vss vddd vddd l2_trk sky130_fd_sc_hd__dlrtp_1
Xl2_amp in_amp p1 reset_n vss vss vddd vddd l2_amp sky130_fd_sc_hd__dlrtp_1
Xl2_rst in_rst2 p1 reset_n vss vss vddd vddd l2_rst sky130_fd_sc_hd__dlrtp_1

* DECISION
Xselect cmp_q in_fval in_force vss vss vddd vddd selected sky130_fd_sc_hd__mux2_1
* The decision latch opens one delay after p1, so the reference select moves only after con and the p2 drivers
* have fallen.
* latch gate delay, clkdlybuf4s50_1 at 10f: 0.45/0.39 ns (tt)
Xp1_decision p1 vss vss vddd vddd p1_decision sky130_fd_sc_hd__clkdlybuf4s50_1
Xdecision selected p1_decision reset_n vss vss vddd vddd decision sky130_fd_sc_hd__dlrtp_1
* bridge drive, buf_1
Xdec decision vss vss vddd vddd dec sky130_fd_sc_hd__buf_1

* COMPARATOR CLOCK
* cmp_clk rises about 1.3 ns after p2e falls, so that htv has opened first.
* cmp_clk delay, three clkdlybuf4s50_1 at 10f: 3 x 0.39 ns fall (tt), 3 x 0.32 (ff)
Xcmp_late1 p2e vss vss vddd vddd p2e_mid1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xcmp_late2 p2e_mid1 vss vss vddd vddd p2e_mid2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xcmp_late3 p2e_mid2 vss vss vddd vddd p2e_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xcmp_gate p2e_late in_pre vss vss vddd vddd cmp_logic sky130_fd_sc_hd__nor2_1
* comparator clock driver, buf_2 at 10f: 0.11/0.13 ns (tt)
Xcmp_drive cmp_logic vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2

* ENABLE GROUPS
Xg_stv1 l1_smp l1_hld l1_rst vss vss vddd vddd stv_phi1 sky130_fd_sc_hd__or3_1
Xg_cso1 l1_thd l1_hld l1_rst vss vss vddd vddd bottom_phi1 sky130_fd_sc_hd__or3_1
Xg_htv1 l1_smp l1_thd l1_rst vss vss vddd vddd htv_phi1 sky130_fd_sc_hd__or3_1
Xg_ors1 l1_smp l1_rst vss vss vddd vddd ors_phi1 sky130_fd_sc_hd__or2_1
Xg_con2 l2_trk l2_amp vss vss vddd vddd con_phi2 sky130_fd_sc_hd__or2_1
Xg_cso2 l2_trk l2_rst vss vss vddd vddd cso_phi2 sky130_fd_sc_hd__or2_1
Xg_any2 l2_trk l2_amp l2_rst vss vss vddd vddd any_phi2 sky130_fd_sc_hd__or3_1

* SWITCH CONTROLS
Xsmp l1_cal p1 l1_smp vss vss vddd vddd smp_logic sky130_fd_sc_hd__and3b_1
Xscm l1_cal p1 l1_smp vss vss vddd vddd scm_logic sky130_fd_sc_hd__and3_1
Xstv p1e stv_phi1 p2 l2_rst vss vss vddd vddd stv_logic sky130_fd_sc_hd__a22o_1
Xcon p2 con_phi2 l1_thd vss vss vddd vddd con_logic sky130_fd_sc_hd__a21o_1
Xcso p2 cso_phi2 p1 bottom_phi1 vss vss vddd vddd cso_logic sky130_fd_sc_hd__a22o_1
Xcfo p2 any_phi2 p1 bottom_phi1 vss vss vddd vddd cfo_logic sky130_fd_sc_hd__a22o_1
Xrp p2 l2_amp decision vss vss vddd vddd rp_logic sky130_fd_sc_hd__and3_1
Xrn decision p2 l2_amp vss vss vddd vddd rn_logic sky130_fd_sc_hd__and3b_1
* htv opens on the early p2e but closes on p2, in step with the other phi2 switches.
Xhtv p2e p2 any_phi2 p1 htv_phi1 vss vss vddd vddd htv_logic sky130_fd_sc_hd__a32o_1
Xhts p1 l1_hld vss vss vddd vddd hts_logic sky130_fd_sc_hd__and2_1
Xors p1 ors_phi1 p2 l2_rst vss vss vddd vddd ors_logic sky130_fd_sc_hd__a22o_1

* SWITCH DRIVERS
* four tgates, buf_2/inv_2: 26 fF on the n gates and 42 fF on the p gates with wiring, edges near 0.3 ns
Xd_smp smp_logic vss vss vddd vddd smp sky130_fd_sc_hd__buf_2
Xd_smp_b smp_logic vss vss vddd vddd smp_b sky130_fd_sc_hd__inv_2
Xd_scm scm_logic vss vss vddd vddd scm sky130_fd_sc_hd__buf_2
Xd_scm_b scm_logic vss vss vddd vddd scm_b sky130_fd_sc_hd__inv_2
Xd_ors ors_logic vss vss vddd vddd ors sky130_fd_sc_hd__buf_2
Xd_ors_b ors_logic vss vss vddd vddd ors_b sky130_fd_sc_hd__inv_2
* two tgates, buf_2/inv_2: 18 fF and 26 fF with wiring, buf_2 at 10f 0.11/0.13 ns (tt)
Xd_stv stv_logic vss vss vddd vddd stv sky130_fd_sc_hd__buf_2
Xd_stv_b stv_logic vss vss vddd vddd stv_b sky130_fd_sc_hd__inv_2
Xd_con con_logic vss vss vddd vddd con sky130_fd_sc_hd__buf_2
Xd_con_b con_logic vss vss vddd vddd con_b sky130_fd_sc_hd__inv_2
Xd_cso cso_logic vss vss vddd vddd cso sky130_fd_sc_hd__buf_2
Xd_cso_b cso_logic vss vss vddd vddd cso_b sky130_fd_sc_hd__inv_2
Xd_cfo cfo_logic vss vss vddd vddd cfo sky130_fd_sc_hd__buf_2
Xd_cfo_b cfo_logic vss vss vddd vddd cfo_b sky130_fd_sc_hd__inv_2
Xd_rp rp_logic vss vss vddd vddd rp sky130_fd_sc_hd__buf_2
Xd_rp_b rp_logic vss vss vddd vddd rp_b sky130_fd_sc_hd__inv_2
Xd_rn rn_logic vss vss vddd vddd rn sky130_fd_sc_hd__buf_2
Xd_rn_b rn_logic vss vss vddd vddd rn_b sky130_fd_sc_hd__inv_2
Xd_htv htv_logic vss vss vddd vddd htv sky130_fd_sc_hd__buf_2
Xd_htv_b htv_logic vss vss vddd vddd htv_b sky130_fd_sc_hd__inv_2
Xd_hts hts_logic vss vss vddd vddd hts sky130_fd_sc_hd__buf_2
Xd_hts_b hts_logic vss vss vddd vddd hts_b sky130_fd_sc_hd__inv_2
* eight tgates, buf_4/inv_4: 42 fF and 74 fF with wiring, inv_4 at 10f 0.03/0.06 ns (tt)
Xd_c1 p1 vss vss vddd vddd c1 sky130_fd_sc_hd__buf_4
Xd_c1_b p1 vss vss vddd vddd c1_b sky130_fd_sc_hd__inv_4
Xd_c2 p2 vss vss vddd vddd c2 sky130_fd_sc_hd__buf_4
Xd_c2_b p2 vss vss vddd vddd c2_b sky130_fd_sc_hd__inv_4
* ten tgates, buf_4/inv_4: 50 fF and 90 fF with wiring
Xd_pre in_pre vss vss vddd vddd pre_a sky130_fd_sc_hd__buf_4
Xd_pre_b in_pre vss vss vddd vddd pre_ab sky130_fd_sc_hd__inv_4

* WIRE LOAD ESTIMATES
Cw_smp smp vss 10f
Cw_smp_b smp_b vss 10f
Cw_scm scm vss 10f
Cw_scm_b scm_b vss 10f
Cw_stv stv vss 10f
Cw_stv_b stv_b vss 10f
Cw_con con vss 10f
Cw_con_b con_b vss 10f
Cw_cso cso vss 10f
Cw_cso_b cso_b vss 10f
Cw_cfo cfo vss 10f
Cw_cfo_b cfo_b vss 10f
Cw_rp rp vss 10f
Cw_rp_b rp_b vss 10f
Cw_rn rn vss 10f
Cw_rn_b rn_b vss 10f
Cw_htv htv vss 10f
Cw_htv_b htv_b vss 10f
Cw_hts hts vss 10f
Cw_hts_b hts_b vss 10f
Cw_ors ors vss 10f
Cw_ors_b ors_b vss 10f
Cw_c1 c1 vss 10f
Cw_c1_b c1_b vss 10f
Cw_c2 c2 vss 10f
Cw_c2_b c2_b vss 10f
Cw_pre_a pre_a vss 10f
Cw_pre_ab pre_ab vss 10f
Cw_cmp_clk cmp_clk vss 10f
.ends phasegen
