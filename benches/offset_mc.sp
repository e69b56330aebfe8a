wimbex offset referred to the comparator, one mismatch sample
.include cells/mdac_core.spice
.include cells/wimbex.spice

* ESTIMATION CONVERSION
* Forced b1 = 0 on a shorted input. Start is seen on the edge at 3.85 us, after the precharge.
.param vin=0 cal=1 force=0 t_en=400n t_start=3650n
.include benches/fixture.spice
* Switched-capacitor charge on floating nodes needs a tighter relative tolerance than the default 1e-3.
.option klu reltol=1e-4
Vclk clk_src 0 pulse(0 {vddd} 99.5n 1n 1n 311.5n 625n)

* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wimbex_seq_cosim.vvp"] delay=0.1n

* COMPARATOR THRESHOLD
* A second comparator of the same sample, clocked at 40 MHz under a slow +-30 mV ramp from OTA-like sources,
* while the macro is still waking up. 120 decisions resolve the threshold to 0.5 mV. The input at its first 1
* after the first clock is its threshold; the SR latch settles from power-up in the first nanosecond, so earlier
* crossings are not decisions. The test clock is gated off after the ramp so that it adds no time points to the
* conversion.
Vramp_p ramp_p 0 pwl(0 0.87 300n 0.87 3.3u 0.93)
Vramp_n ramp_n 0 pwl(0 0.93 300n 0.93 3.3u 0.87)
Rramp_p ramp_p test_p 1k
Rramp_n ramp_n test_n 1k
Cramp_p test_p 0 2.4p
Cramp_n test_n 0 2.4p
Vck_test ck_src 0 pulse(0 {vddd} 300n 1n 1n 11.5n 25n)
Vck_gate ck_gate 0 pwl(0 {vddd} 3.31u {vddd} 3.311u 0)
Xck_test ck_src ck_gate 0 0 vddd vddd ck_test sky130_fd_sc_hd__and2_4
Xcmp_test test_p test_n ck_test q_test qb_test vdda 0 comparator
Xq_load q_test 0 0 vddd vddd q_test_b sky130_fd_sc_hd__inv_1
Xqb_load qb_test 0 0 vddd vddd qb_test_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* A 5 ns step let Newton settle the decision latch in its other state between two points; 1 ns holds it.
save v(vddd) v(xwimbex.outp) v(xwimbex.outn) v(dec) v(test_p) v(test_n) v(q_test)
tran 1n 8.9u

* RESIDUE AFTER EACH AMPLIFY PHASE
* Cycle 0 opens on the edge at 4.475 us; P_k ends on the edge opening cycle k + 1.
let step = 1
while step le 6
  let t_end = 4.475u + (step + 1) * 625n - 2n
  meas tran out_p find v(xwimbex.outp) at=$&t_end
  meas tran out_n find v(xwimbex.outn) at=$&t_end
  meas tran used find v(dec) at=$&t_end
  let residue = out_p - out_n
  let decision = used gt v(vddd)[0] / 2
  echo "residue $&step $&residue $&decision"
  let step = step + 1
end

meas tran t_flip when v(q_test)=0.9 rise=1 td=320n
meas tran in_p find v(test_p) at=t_flip
meas tran in_n find v(test_n) at=t_flip
let threshold = in_p - in_n
echo "comparator_threshold $&threshold"
.endc
.end
