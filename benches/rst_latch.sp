wimbex switches and reference current after rst_n with the clock stopped
.include cells/mdac_core.spice
.include cells/wimbex.spice

* A CONVERSION CUT BY RST_N
* en rises at 60 ns and a conversion opens cycle 0 at 4.475 us. The clock stops after its twelfth pulse,
* low in P4, and rst_n falls 300 ns later.
.param vin=0.2 cal=0 force=0 t_start=3650n
.include benches/fixture.spice
Vinp_src inp_src 0 {0.9 + vin / 2}
Rinp inp_src inp 1k
Vinn_src inn_src 0 {0.9 - vin / 2}
Rinn inn_src inn 1k
Ven en_src 0 pwl(0 0 60n 0 61n {vddd})
Ren en_src en 50
Vrst rst_src 0 pwl(0 {vddd} 7600n {vddd} 7601n 0)
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vddd} {t_start + 400n} {vddd} {t_start + 401n} 0)
Rstart start_src start 50
Vcal cal_src 0 0
Rcal cal_src cal 50
Vfv fv_src 0 0
Rfv fv_src force_val 50
.option klu reltol=1e-4

* CLOCK
Vclk clk_src 0 pulse(0 {vddd} 99.5n 1n 1n 311.5n 625n 12)

* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wimbex_seq_cosim.vvp"] delay=0.1n

.control
set num_threads=1
save v(vddd) i(Vrefp_src) i(Vrefn_src) v(xwimbex.smp) v(xwimbex.scm) v(xwimbex.stv) v(xwimbex.con) v(xwimbex.cso)
+ v(xwimbex.cfo) v(xwimbex.rp) v(xwimbex.rn) v(xwimbex.htv) v(xwimbex.hts) v(xwimbex.ors)
tran 1n 9u
let high = v(vddd)[0]

* SWITCHES BEFORE AND AFTER RST_N
let before = 0
let after = 0
foreach switch smp scm stv con cso cfo rp rn htv hts ors
  meas tran level_before find v(xwimbex.$switch) at=7.5u
  meas tran level_after find v(xwimbex.$switch) at=8.9u
  let before = before + (level_before gt high / 2)
  let after = after + (level_after gt high / 2)
end
meas tran refp avg i(Vrefp_src) from=8u to=9u
meas tran refn avg i(Vrefn_src) from=8u to=9u
let reference_ua = (abs(refp) + abs(refn)) * 1e6
echo "switches_held = $&before"
echo "switches_closed = $&after"
echo "reference_ua = $&reference_ua"
.endc
.end
