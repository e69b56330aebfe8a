wimbex power-down current with the clock stopped low
.include cells/mdac_core.spice
.include cells/wimbex.spice

.param vin=0.6 cal=0 force=0 t_en=1 t_start=1000n
.include benches/fixture.spice
.include benches/fixture_static.spice
.option klu

* CLOCK
* The CMFB switches follow the clock even in power-down, so a stopped clock leaves one set closed.
Vclk clk_src 0 0

* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wimbex_seq_cosim.vvp"] delay=0.1n

.control
set num_threads=1
save i(Vdda) i(Vddd) v(pre)
tran 2n 6u
meas tran ia avg i(Vdda) from=2u to=6u
meas tran pre_level find v(pre) at=5.9u
let idd_ua = -ia * 1e6
echo "idd_ua = $&idd_ua"
echo "pd_pre_v = $&pre_level"
.endc
.end
