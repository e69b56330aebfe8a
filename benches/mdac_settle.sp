wimbex residue settling in the amplify phase
.include cells/mdac_core.spice
.include cells/wimbex.spice

* ESTIMATION CONVERSION
* b1 forced to 1 on a shorted input, so P1 steps the residue by the full reference weight, about -0.52 V.
* The macro cannot decide 1 on a residue below its threshold, so the 0.578 V step of a residue at the edge of
* the redundancy window is taken by core_settle, which drives the core alone.
.param vin=0 cal=1 force=1 t_en=400n t_start=3650n
.include benches/fixture.spice
.include benches/fixture_static.spice
* Switched-capacitor charge on floating nodes needs a tighter relative tolerance than the default 1e-3.
.option klu reltol=1e-4

* CLOCK
* Cycle 0 opens at 4.475 us. The low phase of cycle 1 (P1) is held for 3 us to give the final value.
Vclk clk_src 0 pwl(0 0 99.5n 0 100.5n {vddd} 412.0n {vddd} 413.0n 0 724.5n 0 725.5n {vddd} 1037.0n {vddd}
+ 1038.0n 0 1349.5n 0 1350.5n {vddd} 1662.0n {vddd} 1663.0n 0 1974.5n 0 1975.5n {vddd} 2287.0n {vddd}
+ 2288.0n 0 2599.5n 0 2600.5n {vddd} 2912.0n {vddd} 2913.0n 0 3224.5n 0 3225.5n {vddd} 3537.0n {vddd}
+ 3538.0n 0 3849.5n 0 3850.5n {vddd} 4162.0n {vddd} 4163.0n 0 4474.5n 0 4475.5n {vddd} 4787.0n {vddd}
+ 4788.0n 0 5099.5n 0 5100.5n {vddd} 5412.0n {vddd} 5413.0n 0 8412.0n 0 8413.0n {vddd})

* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wimbex_seq_cosim.vvp"] delay=0.1n

.control
set num_threads=1
save v(vddd) v(xwimbex.outp) v(xwimbex.outn) v(xwimbex.c2)
tran 0.5n 8.35u
let residue = v(xwimbex.outp) - v(xwimbex.outn)
meas tran t_amp when v(xwimbex.c2)=0.9 rise=1 td=5.35u
meas tran final find residue at=8.3u
let error = abs(residue - final)
let tolerance = 0.0005 * abs(final)
meas tran t_settled when error=tolerance cross=last
let settle_ns = (t_settled - t_amp) * 1e9
let final_v = final
* A residue near zero means the conversion never started, so no figure is printed and the row fails.
if abs(final) gt 0.1
  echo "settle_ns = $&settle_ns"
end
echo "p1_residue_v = $&final_v"

* WAVEFORM FOR THE DATASHEET
* The window from 20 ns before to 800 ns after the P step gets a plot of its own, so that wrdata writes its own
* time scale (time from the P step) beside the residue and not the whole transient's.
let first = floor(mean(time lt (t_amp - 20n)) * length(time))
let last = floor(mean(time lt (t_amp + 800n)) * length(time))
set transient = $curplot
setplot new
let since_step = {$transient}.time[{$transient}.first,{$transient}.last] - {$transient}.t_amp
let residue = {$transient}.residue[{$transient}.first,{$transient}.last]
setscale since_step
wrdata residue_p.txt residue
.endc
.end
