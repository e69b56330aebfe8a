.subckt mdac_core inp inn vrefp vrefn vcm outp outn
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b
+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre pre_b en ibias vdda vss

* AMPLIFIER
* The p-side capacitors feed back from outp, so their summing node sum_p is the OTA's inverting input.
* cmfb is the CMFB capacitors' common node, which drives the folding-source gates.
Xota sum_n sum_p outp outn vcm cmfb vref en ibias vdda vss ota

* SWITCHES, CAPACITORS AND CMFB
Xarray inp inn vrefp vrefn vcm outp outn sum_p sum_n cmfb vref
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b
+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre pre_b vdda vss mdac_array
.ends mdac_core
