sequencer in d_cosim driving the phase generator through one conversion

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 50

* CLOCK, CONTROLS AND DECISION STAND-IN
* One estimation conversion with b1 forced to 1; cmp_q alternates in phi2 so that b2.. read 0101..., bits = 21845.
Vclk clk_src 0 pulse(0 {vddd} 500n 1n 1n 311.5n 625n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 200n 0 201n {vddd})
Ven en_src 0 pwl(0 0 300n 0 301n {vddd})
Vstart start_src 0 pwl(0 0 4000n 0 4001n {vddd} 4600n {vddd} 4601n 0)
Vcal cal_src 0 pwl(0 0 4000n 0 4001n {vddd} 4600n {vddd} 4601n 0)
Vforce force_src 0 {vddd}
Vcmp cmp_q_src 0 pulse(0 {vddd} 5300n 1n 1n 624n 1250n)
Rrst rst_src rst_n 50
Ren en_src en 50
Rstart start_src start 50
Rcal cal_src cal 50
Rforce force_src force_val 50
Rcmp cmp_q_src cmp_q 1k
Cw_cmp_q cmp_q vss 10f

* SEQUENCER
* din  = {dec, force_val, cal, start, en, rst_n, clk}, first node is the most significant bit
* dout = {valid, bits[14:0], pre, fval, force, e2_rst, e2_amp, e2_trk, e1_rst, e1_hld, e1_thd, e1_cal, e1_smp}
Ain [dec force_val cal start en rst_n clk] [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk] to_logic
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
Aout [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp]
+ [valid b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ pre fval force e2_rst e2_amp e2_trk e1_rst e1_hld e1_thd e1_cal e1_smp] to_analog
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wimbex_seq_cosim.vvp"] delay=0.1n
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.2n t_fall=0.2n

* PHASE GENERATOR
Xpg clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b
+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss phasegen
Cw_dec dec vss 5f
Cw_cmp_clk cmp_clk vss 10f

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

.control
set num_threads=1
save v(vddd) v(clk) v(valid) v(dec) v(rp) v(rn) v(e2_trk) v(e1_smp) v(pre)
+ v(b14) v(b13) v(b12) v(b11) v(b10) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 0.5n 15200n

* BITS AT THE VALID PULSE
meas tran t_valid when v(valid)=0.9 rise=1
let valid_seen = t_valid gt 0
let t_read = t_valid + 100n
let half = mean(v(vddd)) / 2
let bits = 0
let weight = 16384
foreach bit b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
  meas tran level find v($bit) at=$&t_read
  let bits = bits + (level gt half) * weight
  let weight = weight / 2
end
echo "bits = $&bits"
echo "valid_seen = $&valid_seen"
.endc
.end
