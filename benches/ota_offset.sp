OTA input offset in unity feedback

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 100n
Vvss vss 0 0

* CONTROLS
* The CMFB is held in its c1 state
Ren vddd en 50
Rc1 vddd c1 50
Rc1b vss c1_b 50
Rc2 vss c2 50
Rc2b vddd c2_b 50
Rpre vss pre 50
Rpreb vddd pre_b 50

* OTA IN UNITY FEEDBACK
* Each output drives the opposite input, so the differential output equals the input offset.
* The CMFB sense node has no DC path; a tee sets it where the refresh leaves it in steady state.
Xbias en ibias vdda vss bias
Xota outn outp outp outn vcm cmg vref en ibias vdda vss ota
Xcmfb outp outn vcm cmg vref c1 c1_b c2 c2_b pre pre_b vdda vss cmfb
Vcmforce cmforce 0 0.7
Lcm cmforce cmg 1e9
Cwp outp vss 40f
Cwn outn vss 40f

.control
set num_threads=1
let low = 0.2
let high = 1.3
repeat 22
let middle = (low+high)/2
alter vcmforce dc = $&middle
op
if v(cmg) > (v(outp)+v(outn))/2 - v(vcm) + v(vref)
let high = middle
else
let low = middle
end
end
alter vcmforce dc = $&middle
op
let ota_offset_mv = (v(outp)-v(outn))*1000
print ota_offset_mv
.endc
.end
