.subckt mdac_array inp inn vrefp vrefn vcm outp outn sum_p sum_n cmfb vref
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b
+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre pre_b vdda vss

* CAPACITOR ARRAY
* Ch's bottom plate sits on the OTA output, where its parasitic does no harm.
Xcaps top_p bs_p bf_p ht_p outp top_n bs_n bf_n ht_n outn vss mdac_caps

* COMMON-MODE FEEDBACK AND PRECHARGE
Xcmfb outp outn vcm cmfb vref c1 c1_b c2 c2_b pre pre_b vdda vss cmfb

* INPUT SAMPLING, P SIDE
Xsmp_sp bs_p inp smp smp_b vdda vss tgate
Xsmp_fp bf_p inp smp smp_b vdda vss tgate
Xscm_sp bs_p vcm scm scm_b vdda vss tgate
Xscm_fp bf_p vcm scm scm_b vdda vss tgate

* INPUT SAMPLING, N SIDE
Xsmp_sn bs_n inn smp smp_b vdda vss tgate
Xsmp_fn bf_n inn smp smp_b vdda vss tgate
Xscm_sn bs_n vcm scm scm_b vdda vss tgate
Xscm_fn bf_n vcm scm scm_b vdda vss tgate

* TOP PLATES OF CS AND CF
Xstv_p top_p vcm stv stv_b vdda vss tgate
Xstv_n top_n vcm stv stv_b vdda vss tgate
Xcon_p top_p sum_p con con_b vdda vss tgate
Xcon_n top_n sum_n con con_b vdda vss tgate

* BOTTOM PLATES TO THE OUTPUT
Xcso_p bs_p outp cso cso_b vdda vss tgate
Xcso_n bs_n outn cso cso_b vdda vss tgate
Xcfo_p bf_p outp cfo cfo_b vdda vss tgate
Xcfo_n bf_n outn cfo cfo_b vdda vss tgate

* REFERENCE SELECT
* Decision 1 subtracts: Cs_p goes to vrefp and Cs_n to vrefn.
Xrp_p bs_p vrefp rp rp_b vdda vss tgate
Xrp_n bs_n vrefn rp rp_b vdda vss tgate
Xrn_p bs_p vrefn rn rn_b vdda vss tgate
Xrn_n bs_n vrefp rn rn_b vdda vss tgate

* HOLD CAPACITOR TOP PLATE
Xhtv_p ht_p vcm htv htv_b vdda vss tgate
Xhtv_n ht_n vcm htv htv_b vdda vss tgate
Xhts_p ht_p sum_p hts hts_b vdda vss tgate
Xhts_n ht_n sum_n hts hts_b vdda vss tgate

* OTA RESET
Xors_op outp vcm ors ors_b vdda vss tgate
Xors_on outn vcm ors ors_b vdda vss tgate
Xors_sp sum_p vcm ors ors_b vdda vss tgate
Xors_sn sum_n vcm ors ors_b vdda vss tgate
.ends mdac_array
