closed gated store and dlrtp_1 against a moving input at coarse time steps

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 50

* CLOCK, EN AND RST_N THROUGH 50 OHM, 1 NS EDGES
Vclk clk_src 0 pulse(0 {vddd} 49.5n 1n 1n 124n 250n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 10n 0 11n {vddd})
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 20n 0 21n {vddd})
Rrst rst_src rst_n 50

* SEQUENCER STAND-IN
* e2_amp and cmp_q toggle while their stores are closed (in phi2 and into the clock rise, when the sequencer
* moves the enables), once a cycle near each edge of c1, stepping 0.3 and 0.5 ns a cycle, and twice in each
* phi1. Every input goes through a cell, as the bridge would drive it.
Vdata data_src 0 pwl(0n 0 109.90n 0 110.10n {vddd} 139.90n {vddd} 140.10n 0 175.30n 0 175.50n {vddd} 194.90n {vddd} 195.10n 0 234.90n 0 235.10n {vddd} 274.90n {vddd} 275.10n 0 300.20n 0 300.40n {vddd} 305.90n {vddd} 306.10n 0 322.90n 0 323.10n {vddd} 359.90n {vddd} 360.10n 0 389.90n 0 390.10n {vddd} 425.60n {vddd} 425.80n 0 444.90n 0 445.10n {vddd} 484.90n {vddd} 485.10n 0 524.90n 0 525.10n {vddd} 550.20n {vddd} 550.40n 0 555.90n 0 556.10n {vddd} 573.40n {vddd} 573.60n 0 609.90n 0 610.10n {vddd} 639.90n {vddd} 640.10n 0 675.90n 0 676.10n {vddd} 694.90n {vddd} 695.10n 0 734.90n 0 735.10n {vddd} 774.90n {vddd} 775.10n 0 800.20n 0 800.40n {vddd} 805.90n {vddd} 806.10n 0 823.90n 0 824.10n {vddd} 859.90n {vddd} 860.10n 0 889.90n 0 890.10n {vddd} 926.20n {vddd} 926.40n 0 944.90n 0 945.10n {vddd} 984.90n {vddd} 985.10n 0 1024.90n 0 1025.10n {vddd} 1050.20n {vddd} 1050.40n 0 1055.90n 0 1056.10n {vddd} 1074.40n {vddd} 1074.60n 0 1109.90n 0 1110.10n {vddd} 1139.90n {vddd} 1140.10n 0 1176.50n 0 1176.70n {vddd} 1194.90n {vddd} 1195.10n 0 1234.90n 0 1235.10n {vddd} 1274.90n {vddd} 1275.10n 0 1300.20n 0 1300.40n {vddd} 1305.90n {vddd} 1306.10n 0 1324.90n 0 1325.10n {vddd} 1359.90n {vddd} 1360.10n 0 1389.90n 0 1390.10n {vddd} 1426.80n {vddd} 1427.00n 0 1444.90n 0 1445.10n {vddd} 1484.90n {vddd} 1485.10n 0 1524.90n 0 1525.10n {vddd} 1550.20n {vddd} 1550.40n 0 1555.90n 0 1556.10n {vddd} 1575.40n {vddd} 1575.60n 0 1609.90n 0 1610.10n {vddd} 1639.90n {vddd} 1640.10n 0 1677.10n 0 1677.30n {vddd} 1694.90n {vddd} 1695.10n 0 1734.90n 0 1735.10n {vddd} 1774.90n {vddd} 1775.10n 0 1800.20n 0 1800.40n {vddd} 1805.90n {vddd} 1806.10n 0 1825.90n 0 1826.10n {vddd} 1859.90n {vddd} 1860.10n 0 1889.90n 0 1890.10n {vddd} 1927.40n {vddd} 1927.60n 0 1944.90n 0 1945.10n {vddd} 1984.90n {vddd} 1985.10n 0 2024.90n 0 2025.10n {vddd} 2050.20n {vddd} 2050.40n 0 2055.90n 0 2056.10n {vddd} 2076.40n {vddd} 2076.60n 0 2109.90n 0 2110.10n {vddd} 2139.90n {vddd} 2140.10n 0)
Xb_amp data_src vss vss vddd vddd e2_amp sky130_fd_sc_hd__buf_1
Xb_cmp data_src vss vss vddd vddd cmp_q sky130_fd_sc_hd__buf_1
Vpre pre_src 0 pwl(0 {vddd} 30n {vddd} 30.2n 0)
Xb_pre pre_src vss vss vddd vddd pre sky130_fd_sc_hd__buf_1
Vquiet quiet_src 0 0
Xb_quiet quiet_src vss vss vddd vddd quiet sky130_fd_sc_hd__buf_1
Xb_reset en_src vss vss vddd vddd reset_b sky130_fd_sc_hd__buf_1

* PHASE GENERATOR
Xpg clk en rst_n quiet quiet quiet quiet quiet quiet e2_amp quiet quiet quiet pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b
+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss phasegen
Cw_dec dec vss 5f
Xcmp vcm vcm cmp_clk cmp_load cmp_load_b vdda vss comparator
Cw_cmp_load cmp_load vss 10f
Cw_cmp_load_b cmp_load_b vss 10f

* REFERENCE LATCH
* The former enable latch on the same input and gate, into the or2_1 that read it
Xref e2_amp c1 reset_b vss vss vddd vddd latched sky130_fd_sc_hd__dlrtp_1
Xref_load latched quiet vss vss vddd vddd latched_or sky130_fd_sc_hd__or2_1

* SWITCH LOADS
Xl_smp_0 vcm vcm smp smp_b vdda vss tgate
Xl_smp_1 vcm vcm smp smp_b vdda vss tgate
Xl_smp_2 vcm vcm smp smp_b vdda vss tgate
Xl_smp_3 vcm vcm smp smp_b vdda vss tgate
Xl_scm_0 vcm vcm scm scm_b vdda vss tgate
Xl_scm_1 vcm vcm scm scm_b vdda vss tgate
Xl_scm_2 vcm vcm scm scm_b vdda vss tgate
Xl_scm_3 vcm vcm scm scm_b vdda vss tgate
Xl_stv_0 vcm vcm stv stv_b vdda vss tgate
Xl_stv_1 vcm vcm stv stv_b vdda vss tgate
Xl_con_0 vcm vcm con con_b vdda vss tgate
Xl_con_1 vcm vcm con con_b vdda vss tgate
Xl_cso_0 vcm vcm cso cso_b vdda vss tgate
Xl_cso_1 vcm vcm cso cso_b vdda vss tgate
Xl_cfo_0 vcm vcm cfo cfo_b vdda vss tgate
Xl_cfo_1 vcm vcm cfo cfo_b vdda vss tgate
Xl_rp_0 vcm vcm rp rp_b vdda vss tgate
Xl_rp_1 vcm vcm rp rp_b vdda vss tgate
Xl_rn_0 vcm vcm rn rn_b vdda vss tgate
Xl_rn_1 vcm vcm rn rn_b vdda vss tgate
Xl_htv_0 vcm vcm htv htv_b vdda vss tgate
Xl_htv_1 vcm vcm htv htv_b vdda vss tgate
Xl_hts_0 vcm vcm hts hts_b vdda vss tgate
Xl_hts_1 vcm vcm hts hts_b vdda vss tgate
Xl_ors_0 vcm vcm ors ors_b vdda vss tgate
Xl_ors_1 vcm vcm ors ors_b vdda vss tgate
Xl_ors_2 vcm vcm ors ors_b vdda vss tgate
Xl_ors_3 vcm vcm ors ors_b vdda vss tgate
Xl_c1_0 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_1 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_2 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_3 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_4 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_5 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_6 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_7 vcm vcm c1 c1_b vdda vss tgate
Xl_c2_0 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_1 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_2 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_3 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_4 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_5 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_6 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_7 vcm vcm c2 c2_b vdda vss tgate
Xl_pre_a_0 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_1 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_2 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_3 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_4 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_5 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_6 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_7 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_8 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_9 vcm vcm pre_a pre_ab vdda vss tgate

.control
set num_threads=1
save v(vddd) v(c1) v(xpg.l2_amp) v(xpg.decision) v(latched)
foreach cap 0.1n 1n 4n 16n
  tran 0.05n 2100n 0 $cap
  let samples = length(time)

  * Closed from 5 ns after each clock fall to 12 ns after the next rise, open from 45 ns after a rise to 1 ns
  * before the fall.
  let closed = 0 * time
  let opened = 0 * time
  foreach start 180n 430n 680n 930n 1180n 1430n 1680n 1930n
    let closed = closed + (time gt $start) * (time lt $start + 132n)
    let opened = opened + (time gt $start - 85n) * (time lt $start - 6n)
  end
  let closed = closed[1,samples-1]
  let opened = opened[1,samples-1]

  let level = (v(xpg.l2_amp) / v(vddd)) gt 0.5
  let moves = abs(level[1,samples-1] - level[0,samples-2])
  let store_flips = mean(moves * closed) * length(moves)
  let store_follows = mean(moves * opened) * length(moves)
  let level = (v(xpg.decision) / v(vddd)) gt 0.5
  let moves = abs(level[1,samples-1] - level[0,samples-2])
  let decision_flips = mean(moves * closed) * length(moves)
  let level = (v(latched) / v(vddd)) gt 0.5
  let moves = abs(level[1,samples-1] - level[0,samples-2])
  let dlrtp_flips = mean(moves * closed) * length(moves)
  let dlrtp_follows = mean(moves * opened) * length(moves)
  echo "* step cap $cap: $&samples points"
  echo "store_flips = $&store_flips"
  echo "decision_flips = $&decision_flips"
  echo "dlrtp_flips = $&dlrtp_flips"
  echo "store_follows = $&store_follows"
  echo "dlrtp_follows = $&dlrtp_follows"
  destroy all
end
.endc
.end
