.subckt wimbex vdda vddd vss inp inn vrefp vrefn vcm clk en rst_n
+ e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre dec

* CONVERSION STAGE
Xcore inp inn vrefp vrefn vcm outp outn
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b
+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre_a pre_ab en ibias vdda vss mdac_core

* DECISION
Xcmp outp outn cmp_clk cmp_q cmp_qb vdda vss comparator

* BIAS
Xbias en ibias vdda vss bias

* PHASES AND SWITCH DRIVERS
Xphase clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b
+ ors ors_b c1 c1_b c2 c2_b pre_a pre_ab vddd vss phasegen

* WIRE LOAD ESTIMATES
Cw_cmp_q cmp_q vss 10f
Cw_cmp_qb cmp_qb vss 10f
Cw_ibias ibias vss 20f
.ends wimbex
