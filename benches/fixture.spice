* Bench fixture around the whole macro. The deck drives clk_src and adds the input, en, rst_n, start, cal and
* force_val sources (benches/fixture_static.spice holds the usual ones).

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* REFERENCES
Vrefp_src refp_src 0 1.225
Rrefp refp_src vrefp 50
Crefp vrefp 0 100n
Vrefn_src refn_src 0 0.575
Rrefn refn_src vrefn 50
Crefn vrefn 0 100n
Vcm_src cm_src 0 0.9
Rcm cm_src vcm 50
Ccm vcm 0 100n

* CONTROLS
Rclk clk_src clk 50

* MACRO
Xwimbex vdda vddd 0 inp inn vrefp vrefn vcm clk en rst_n
+ e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre dec wimbex

* SEQUENCER BRIDGES
* din and dout of the d_cosim instance, which the deck adds with the path of its image.
Ain [dec force_val cal start en rst_n clk] [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk] to_logic
Aout [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp]
+ [valid b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ pre fval force e2_rst e2_amp e2_trk e1_rst e1_hld e1_thd e1_cal e1_smp] to_analog
.model to_logic adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=0.2n t_fall=0.2n
