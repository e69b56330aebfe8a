WIMBEX bias start-up after enable and after a supply ramp

* ENABLE WITH THE SUPPLY ALREADY UP
vsupply_en vdda_en 0 {vdd}
vlogic_en vddd_en 0 {vddd}
ven en_s 0 pulse(0 {vddd} 5u 1n 1n 1 2)
ren en_s en_en 50
ren_logic vddd_en en_rail 50
xbias_en en_en out_en vdda_en 0 bias
vprobe_en out_en load_en 0
* OTA bias diode
xload_en load_en load_en 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUPPLY RAMP WITH EN HIGH
vsupply_ramp vdda_ramp 0 pwl(0 0 10u {vdd})
vlogic_ramp vddd_ramp 0 pwl(0 0 10u {vddd})
ren_ramp vddd_ramp en_ramp 50
xbias_ramp en_ramp out_ramp vdda_ramp 0 bias
vprobe_ramp out_ramp load_ramp 0
* OTA bias diode
xload_ramp load_ramp load_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration: trapezoidal rings at the enable edge and leaves a +-10% alternating error on the probe currents.
.option method=gear

.control
set num_threads=1
tran 10n 45u
meas tran leak find i(vsupply_en) at=4u
meas tran out_en_5 find i(vprobe_en) at=10u
meas tran out_en_end find i(vprobe_en) at=45u
meas tran out_ramp_5 find i(vprobe_ramp) at=15u
meas tran out_ramp_end find i(vprobe_ramp) at=45u
meas tran block find i(vsupply_en) at=45u
let ratio_en = out_en_5 / out_en_end
let ratio_ramp = out_ramp_5 / out_ramp_end
let ibias_ua = out_en_end * 1e6
let block_ua = -block * 1e6
let pd_leak_na = -leak * 1e9
echo "settled_ratio = $&ratio_en"
echo "settled_ratio = $&ratio_ramp"
echo "ibias_ua = $&ibias_ua"
echo "bias_idd_ua = $&block_ua"
echo "pd_leak_na = $&pd_leak_na"
.endc
.end
