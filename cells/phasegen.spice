.subckt phasegen clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b
+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss

* RESET
* Every store clears while en or rst_n is low, open or closed. Both come straight from the pins, so
* the reset holds with the clock stopped and without the sequencer.
* nine store output gates, about 20 fF
Xreset_n1 reset en reset_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_n2 reset_s1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_p1 reset en vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xreset_p2 reset rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* EARLY PHI2 DELAY
* P ends on the fall of p2e, a fixed delay after the rising clock edge, so the amplify window keeps its
* margin. The falling clock edge passes in two gate delays.
* from the clock pin, slow_l5.5x2: fall 3.5 ns (tt), 2.3 (ff -20 C) to 5.3 (ss 85 C)
Xrise_slow_n1 rise_slow clk rise_slow_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrise_slow_n2 rise_slow_s1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrise_slow_p rise_slow clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffer, c1_b, stv_b and p2e, about 20 fF
Xrise_late_n rise_late rise_slow vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrise_late_p rise_late rise_slow vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NON-OVERLAP
* Each phase starts a slow-fall stage after the p-gate line of the other one has risen, so the break
* before make is counted from the switch lines themselves.
* phi1 to phi2, into the p2e gate. L 5.5 keeps the phi2 gap under 2 ns at ss 85 C with 0.5 ns break before
* make at ff -20 C, where L 6 gave 2.02 ns and L 5 0.49 ns.
* slow_l5.5: fall 0.97 ns (tt), 0.69 (ff -20 C) to 1.4 (ss 85 C)
Xp1_late_n p1_late c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_late_p p1_late c1_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail chain and htv_b, about 10 fF
Xp2e_p1 p2e_s1 rise_late vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2e_p2 p2e p1_late p2e_s1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2e_n1 p2e rise_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2e_n2 p2e p1_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phi2 to phi1, slow_l6: fall 1.1 ns (tt), 0.74 (ff -20 C) to 1.5 (ss 85 C)
Xp2_late_n p2_late c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2_late_p p2_late c2_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffer, c1_b and stv_b, about 15 fF
Xp2_late_n_n p2_late_n p2_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2_late_n_p p2_late_n p2_late vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LATE FALL OF PHI2
* p2 falls three slow-fall stages after p2e, so that the comparator decides while the loop is still
* closed. A rising p2e resets the chain in one gate delay a stage.
Xp2e_n_n p2e_n p2e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2e_n_p p2e_n p2e vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first stage, also clocks the comparator, slow_l8: fall 0.75 ns (tt), 0.52 (ff -20 C) to 1.1 (ss 85 C)
Xtail_slow1_n tail_slow1 p2e_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail_slow1_p tail_slow1 p2e_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail1_n tail1 tail_slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail1_p tail1 tail_slow1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* second stage, slow_l8x3: fall 11 ns (tt), 7.3 (ff -20 C) to 17 (ss 85 C)
Xtail_slow2_n1 tail_slow2 tail1 tail_slow2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail_slow2_n2 tail_slow2_s1 tail1 tail_slow2_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail_slow2_n3 tail_slow2_s2 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail_slow2_p tail_slow2 tail1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail2_n tail2 tail_slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xtail2_p tail2 tail_slow2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* The last stage has the shortest ramp, since its buffer is the one whose output supply noise could chop.
* last stage, slow_l8x2: fall 5.3 ns (tt), 3.5 (ff -20 C) to 8.1 (ss 85 C)
Xp2_tail_n1 p2_tail tail2 p2_tail_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2_tail_n2 p2_tail_s1 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2_tail_p p2_tail tail2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2_tail_n_n p2_tail_n p2_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2_tail_n_p p2_tail_n p2_tail vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* squared phi2, c2_b and eight control gates, about 60 fF
Xp2_n1 p2 p2e_n p2_s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp2_n2 p2_s1 p2_tail_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp2_p1 p2 p2e_n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp2_p2 p2 p2_tail_n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPARATOR CLOCK
* cmp_clk rises one slow stage after p2e falls, so that htv has opened first.
Xcmp_clk_n_n1 cmp_clk_n tail1 cmp_clk_n_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp_clk_n_n2 cmp_clk_n_s1 pre_ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp_clk_n_p1 cmp_clk_n tail1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp_clk_n_p2 cmp_clk_n pre_ab vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator clock and wiring, about 30 fF, inv_n1.3_p2.6 at 45f: 0.10/0.13 ns (tt)
Xcmp_clk_n cmp_clk cmp_clk_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcmp_clk_p cmp_clk cmp_clk_n vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* PHASE DRIVERS
* eight tgates, 74 fF on the p gates and 42 fF on the n gates with wiring, and the logic on c1 and c2
* c1 and c1_b, whose nfets are doubled for their stack, inv_n3_p7 at 80f: 0.08/0.09 ns (tt)
Xc1_b_n1 c1_b rise_late c1_b_s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xc1_b_n2 c1_b_s1 p2_late_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xc1_b_p1 c1_b rise_late vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xc1_b_p2 c1_b p2_late_n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xc1_n c1 c1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc1_p c1 c1_b vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* c2, and c2_b with a 6 um pfet, inv_n4_p7 at 90f: 0.07/0.10 ns (tt)
Xc2_b_n c2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2_b_p c2_b p2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xc2_n c2 c2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2_p c2 c2_b vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* ten tgates, 90 fF and 50 fF with wiring, as c2 and c1
Xpre_ab_n pre_ab pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_ab_p pre_ab pre vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpre_a_n pre_a pre_ab vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpre_a_p pre_a pre_ab vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ENABLE STORES
* Gated SR stores. The set and clear gates of a store share the device on its open line. While a store
* is closed, a conducting pfet holds both set_n and clear_n at vddd, so an enable that moves can't reach
* the loop and nothing in the loop moves in that solve. reset acts on the output gate, so it also clears
* an open store whose input is still high.
* The phi2 enables open on c1 and the phi1 enables on c2, so that l1_thd falls only after p2 has taken
* over con.
* logic sizes, loads of 5 to 15 fF, settled long before the phase that reads them
Xl1_smp_open l1_smp_foot c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_smp_set_n1 l1_smp_set_n e1_smp l1_smp_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_set_p1 l1_smp_set_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_smp_set_p2 l1_smp_set_n e1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_smp_clear_n1 l1_smp_clear_n l1_smp_set_n l1_smp_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_clear_p1 l1_smp_clear_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_smp_clear_p2 l1_smp_clear_n l1_smp_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_smp_q_n1 l1_smp l1_smp_set_n l1_smp_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_n2 l1_smp_q_low1 l1_smp_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_n3 l1_smp reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_p1 l1_smp_q_high3 l1_smp_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_smp_q_p2 l1_smp_q_high3 l1_smp_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_smp_q_p3 l1_smp reset l1_smp_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_smp_q_n_n1 l1_smp_n l1_smp_clear_n l1_smp_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_n_n2 l1_smp_q_n_s1 l1_smp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_n_p1 l1_smp_n l1_smp_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_smp_q_n_p2 l1_smp_n l1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_open l1_cal_foot c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_cal_set_n1 l1_cal_set_n e1_cal l1_cal_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_set_p1 l1_cal_set_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_cal_set_p2 l1_cal_set_n e1_cal vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_cal_clear_n1 l1_cal_clear_n l1_cal_set_n l1_cal_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_clear_p1 l1_cal_clear_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_cal_clear_p2 l1_cal_clear_n l1_cal_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_cal_q_n1 l1_cal l1_cal_set_n l1_cal_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_n2 l1_cal_q_low1 l1_cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_n3 l1_cal reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_p1 l1_cal_q_high3 l1_cal_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_cal_q_p2 l1_cal_q_high3 l1_cal_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_cal_q_p3 l1_cal reset l1_cal_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_cal_q_n_n1 l1_cal_n l1_cal_clear_n l1_cal_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_n_n2 l1_cal_q_n_s1 l1_cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_n_p1 l1_cal_n l1_cal_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_cal_q_n_p2 l1_cal_n l1_cal vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_open l1_thd_foot c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_thd_set_n1 l1_thd_set_n e1_thd l1_thd_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_set_p1 l1_thd_set_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_thd_set_p2 l1_thd_set_n e1_thd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_thd_clear_n1 l1_thd_clear_n l1_thd_set_n l1_thd_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_clear_p1 l1_thd_clear_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_thd_clear_p2 l1_thd_clear_n l1_thd_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_thd_q_n1 l1_thd l1_thd_set_n l1_thd_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_n2 l1_thd_q_low1 l1_thd_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_n3 l1_thd reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_p1 l1_thd_q_high3 l1_thd_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_thd_q_p2 l1_thd_q_high3 l1_thd_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_thd_q_p3 l1_thd reset l1_thd_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_thd_q_n_n1 l1_thd_n l1_thd_clear_n l1_thd_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_n_n2 l1_thd_q_n_s1 l1_thd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_n_p1 l1_thd_n l1_thd_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_thd_q_n_p2 l1_thd_n l1_thd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_open l1_hld_foot c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_hld_set_n1 l1_hld_set_n e1_hld l1_hld_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_set_p1 l1_hld_set_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_hld_set_p2 l1_hld_set_n e1_hld vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_hld_clear_n1 l1_hld_clear_n l1_hld_set_n l1_hld_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_clear_p1 l1_hld_clear_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_hld_clear_p2 l1_hld_clear_n l1_hld_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_hld_q_n1 l1_hld l1_hld_set_n l1_hld_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_n2 l1_hld_q_low1 l1_hld_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_n3 l1_hld reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_p1 l1_hld_q_high3 l1_hld_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_hld_q_p2 l1_hld_q_high3 l1_hld_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_hld_q_p3 l1_hld reset l1_hld_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_hld_q_n_n1 l1_hld_n l1_hld_clear_n l1_hld_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_n_n2 l1_hld_q_n_s1 l1_hld vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_n_p1 l1_hld_n l1_hld_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_hld_q_n_p2 l1_hld_n l1_hld vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_open l1_rst_foot c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_rst_set_n1 l1_rst_set_n e1_rst l1_rst_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_set_p1 l1_rst_set_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_rst_set_p2 l1_rst_set_n e1_rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_rst_clear_n1 l1_rst_clear_n l1_rst_set_n l1_rst_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_clear_p1 l1_rst_clear_n c2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_rst_clear_p2 l1_rst_clear_n l1_rst_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1_rst_q_n1 l1_rst l1_rst_set_n l1_rst_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_n2 l1_rst_q_low1 l1_rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_n3 l1_rst reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_p1 l1_rst_q_high3 l1_rst_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_rst_q_p2 l1_rst_q_high3 l1_rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_rst_q_p3 l1_rst reset l1_rst_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl1_rst_q_n_n1 l1_rst_n l1_rst_clear_n l1_rst_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_n_n2 l1_rst_q_n_s1 l1_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_n_p1 l1_rst_n l1_rst_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1_rst_q_n_p2 l1_rst_n l1_rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_open l2_trk_foot c1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_trk_set_n1 l2_trk_set_n e2_trk l2_trk_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_set_p1 l2_trk_set_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_trk_set_p2 l2_trk_set_n e2_trk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_trk_clear_n1 l2_trk_clear_n l2_trk_set_n l2_trk_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_clear_p1 l2_trk_clear_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_trk_clear_p2 l2_trk_clear_n l2_trk_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_trk_q_n1 l2_trk l2_trk_set_n l2_trk_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_n2 l2_trk_q_low1 l2_trk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_n3 l2_trk reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_p1 l2_trk_q_high3 l2_trk_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_trk_q_p2 l2_trk_q_high3 l2_trk_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_trk_q_p3 l2_trk reset l2_trk_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_trk_q_n_n1 l2_trk_n l2_trk_clear_n l2_trk_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_n_n2 l2_trk_q_n_s1 l2_trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_n_p1 l2_trk_n l2_trk_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_trk_q_n_p2 l2_trk_n l2_trk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_open l2_amp_foot c1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_amp_set_n1 l2_amp_set_n e2_amp l2_amp_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_set_p1 l2_amp_set_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_amp_set_p2 l2_amp_set_n e2_amp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_amp_clear_n1 l2_amp_clear_n l2_amp_set_n l2_amp_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_clear_p1 l2_amp_clear_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_amp_clear_p2 l2_amp_clear_n l2_amp_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_amp_q_n1 l2_amp l2_amp_set_n l2_amp_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_n2 l2_amp_q_low1 l2_amp_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_n3 l2_amp reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_p1 l2_amp_q_high3 l2_amp_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_amp_q_p2 l2_amp_q_high3 l2_amp_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_amp_q_p3 l2_amp reset l2_amp_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_amp_q_n_n1 l2_amp_n l2_amp_clear_n l2_amp_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_n_n2 l2_amp_q_n_s1 l2_amp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_n_p1 l2_amp_n l2_amp_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_amp_q_n_p2 l2_amp_n l2_amp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_open l2_rst_foot c1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_rst_set_n1 l2_rst_set_n e2_rst l2_rst_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_set_p1 l2_rst_set_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_rst_set_p2 l2_rst_set_n e2_rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_rst_clear_n1 l2_rst_clear_n l2_rst_set_n l2_rst_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_clear_p1 l2_rst_clear_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_rst_clear_p2 l2_rst_clear_n l2_rst_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2_rst_q_n1 l2_rst l2_rst_set_n l2_rst_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_n2 l2_rst_q_low1 l2_rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_n3 l2_rst reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_p1 l2_rst_q_high3 l2_rst_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_rst_q_p2 l2_rst_q_high3 l2_rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_rst_q_p3 l2_rst reset l2_rst_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xl2_rst_q_n_n1 l2_rst_n l2_rst_clear_n l2_rst_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_n_n2 l2_rst_q_n_s1 l2_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_n_p1 l2_rst_n l2_rst_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2_rst_q_n_p2 l2_rst_n l2_rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DECISION STORE
* The decision store opens on c1, after the phi2 switches have opened, and closes before phi2 starts, so
* the reference select moves only in phi1. force selects fval in place of the comparator.
Xforce_n_n force_n force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xforce_n_p force_n force vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_open decision_foot c1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdecision_set_n1 decision_set_n cmp_q decision_set_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_n2 decision_set_low1 force_n decision_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_n3 decision_set_n fval decision_set_low3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_n4 decision_set_low3 force decision_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_p1 decision_set_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_set_p2 decision_set_high1 cmp_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_p3 decision_set_high1 force_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_p4 decision_set_n fval decision_set_high1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_set_p5 decision_set_n force decision_set_high1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_clear_n1 decision_clear_n decision_set_n decision_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_clear_p1 decision_clear_n c1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_clear_p2 decision_clear_n decision_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdecision_q_n1 decision decision_set_n decision_q_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_n2 decision_q_low1 decision_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_n3 decision reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_p1 decision_q_high3 decision_set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdecision_q_p2 decision_q_high3 decision_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdecision_q_p3 decision reset decision_q_high3 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdecision_q_n_n1 decision_n decision_clear_n decision_q_n_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_n_n2 decision_q_n_s1 decision vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_n_p1 decision_n decision_clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecision_q_n_p2 decision_n decision vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bridge drive
Xdec_n dec decision_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xdec_p dec decision_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH CONTROLS
* One gate a control drives the p-gate line and an inverter from it the n-gate line, so ctl_b leads ctl
* by one stage. Devices on the phase inputs are scaled by stack depth from the inverter rows below, and
* the deep branches that only hold a level are kept small.
* four tgates, 42 fF on the p gates and 26 fF on the n gates with wiring
* n-gate lines, inv_n1.3_p2.6 at 45f: 0.10/0.13 ns (tt)
* smp_b, scm_b and hts_b share the c1 device, and smp_b and scm_b the l1_smp one below them.
Xsample_n1 sample_s1 c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsample_n2 sample_s2 l1_smp sample_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsmp_b_n smp_b l1_cal_n sample_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xscm_b_n scm_b l1_cal sample_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsmp_b_p1 smp_b c1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsmp_b_p2 smp_b l1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsmp_b_p3 smp_b l1_cal_n vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xscm_b_p1 scm_b c1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xscm_b_p2 scm_b l1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xscm_b_p3 scm_b l1_cal vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xsmp_n smp smp_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xsmp_p smp smp_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xscm_n scm scm_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xscm_p scm scm_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xhts_b_n hts_b l1_hld sample_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhts_b_p1 hts_b c1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhts_b_p2 hts_b l1_hld vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhts_n hts hts_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhts_p hts hts_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_n1 ors_b c1 ors_b_low1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_n2 ors_b_low1 l1_smp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_n3 ors_b_low1 l1_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_n4 ors_b p2 ors_b_low3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_n5 ors_b_low3 l2_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xors_b_p1 ors_b_high5 c1 vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xors_b_p2 ors_b_high6 l1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xors_b_p3 ors_b_high5 l1_rst ors_b_high6 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xors_b_p4 ors_b p2 ors_b_high5 vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xors_b_p5 ors_b l2_rst ors_b_high5 vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xors_n ors ors_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xors_p ors ors_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* two tgates, 26 fF and 18 fF with wiring
* n-gate lines, inv_n0.65_p2 at 30f: 0.13/0.11 ns (tt)
* stv opens on rise_late, two stages ahead of the switches that follow c1, so Cs's top plate opens before
* its bottom plate.
Xstv_b_n1 stv_b rise_late stv_b_low1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstv_b_n2 stv_b_low1 p2_late_n stv_b_low2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstv_b_n3 stv_b_low2 l1_smp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstv_b_n4 stv_b_low2 l1_hld vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstv_b_n5 stv_b_low2 l1_rst vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstv_b_n6 stv_b p2 stv_b_low4 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xstv_b_n7 stv_b_low4 l2_rst vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xstv_b_p1 stv_b_high6 rise_late vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstv_b_p2 stv_b_high6 p2_late_n vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstv_b_p3 stv_b_high7 l1_smp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstv_b_p4 stv_b_high8 l1_hld stv_b_high7 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstv_b_p5 stv_b_high6 l1_rst stv_b_high8 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstv_b_p6 stv_b p2 stv_b_high6 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstv_b_p7 stv_b l2_rst stv_b_high6 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xstv_n stv stv_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xstv_p stv stv_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcon_b_n1 con_b p2 con_b_low1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcon_b_n2 con_b_low1 l2_trk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcon_b_n3 con_b_low1 l2_amp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcon_b_n4 con_b l1_thd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcon_b_p1 con_b_high3 p2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcon_b_p2 con_b_high4 l2_trk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcon_b_p3 con_b_high3 l2_amp con_b_high4 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcon_b_p4 con_b l1_thd con_b_high3 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcon_n con con_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcon_p con con_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcso_b_n1 cso_b p2 cso_b_low1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n2 cso_b_low1 l2_trk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n3 cso_b_low1 l2_rst vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n4 cso_b c1 cso_b_low3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n5 cso_b_low3 l1_thd vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n6 cso_b_low3 l1_hld vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_n7 cso_b_low3 l1_rst vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcso_b_p1 cso_b_high5 p2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcso_b_p2 cso_b_high6 l2_trk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcso_b_p3 cso_b_high5 l2_rst cso_b_high6 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcso_b_p4 cso_b c1 cso_b_high5 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcso_b_p5 cso_b_high9 l1_thd cso_b_high5 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcso_b_p6 cso_b_high10 l1_hld cso_b_high9 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcso_b_p7 cso_b l1_rst cso_b_high10 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcso_n cso cso_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcso_p cso cso_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cfo follows cso in phi1 and closes in every phi2 of a conversion, through cso for trk and rst.
Xcfo_b_n1 cfo_b p2 cfo_b_low1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcfo_b_n2 cfo_b_low1 l2_amp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcfo_b_n3 cfo_b cso cfo_b_low3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcfo_b_n4 cfo_b_low3 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcfo_b_n5 cfo_b_low3 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xcfo_b_p1 cfo_b_high5 p2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcfo_b_p2 cfo_b_high5 l2_amp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcfo_b_p3 cfo_b cso cfo_b_high5 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcfo_b_p4 cfo_b_high7 p2 cfo_b_high5 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcfo_b_p5 cfo_b c1 cfo_b_high7 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcfo_n cfo cfo_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcfo_p cfo cfo_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rp_b and rn_b share the p2 and l2_amp stack, only one of them can fall.
Xreference_n1 reference_s1 p2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xreference_n2 reference_s2 l2_amp reference_s1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrp_b_n rp_b decision reference_s2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrn_b_n rn_b decision_n reference_s2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrp_b_p1 rp_b p2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrp_b_p2 rp_b l2_amp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrp_b_p3 rp_b decision vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_b_p1 rn_b p2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_b_p2 rn_b l2_amp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_b_p3 rn_b decision_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrp_n rp rp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xrp_p rp rp_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrn_n rn rn_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xrn_p rn rn_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* htv opens on the early p2e but closes on p2, in step with the other phi2 switches.
Xhtv_b_n1 htv_b p2e htv_b_low1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xhtv_b_n2 htv_b_low1 p2 htv_b_low2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xhtv_b_n3 htv_b_low2 l2_trk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xhtv_b_n4 htv_b_low2 l2_amp vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xhtv_b_n5 htv_b_low2 l2_rst vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xhtv_b_n6 htv_b c1 htv_b_low4 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xhtv_b_n7 htv_b_low4 l1_smp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xhtv_b_n8 htv_b_low4 l1_thd vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xhtv_b_n9 htv_b_low4 l1_rst vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xhtv_b_p1 htv_b_high6 p2e vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhtv_b_p2 htv_b_high6 p2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhtv_b_p3 htv_b_high7 l2_trk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_b_p4 htv_b_high8 l2_amp htv_b_high7 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_b_p5 htv_b_high6 l2_rst htv_b_high8 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_b_p6 htv_b c1 htv_b_high6 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhtv_b_p7 htv_b_high11 l1_smp htv_b_high6 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_b_p8 htv_b_high12 l1_thd htv_b_high11 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_b_p9 htv_b l1_rst htv_b_high12 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhtv_n htv htv_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xhtv_p htv htv_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
