OTA differential and common-mode loop gain in the T, T-held, H, P and comparator-time networks
* Written by scripts/make_ota_loop.py. Edit the script, not this deck.

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 100n
Vvrp vrefp_src 0 1.225
Rvrp vrefp_src vrefp 50
Cvrp vrefp 0 100n
Vvrn vrefn_src 0 0.575
Rvrn vrefn_src vrefn 50
Cvrn vrefn 0 100n
Vvss vss 0 0

* ENABLE AND COMPARATOR CLOCK
Ren vddd en 50
Rcmpclk vss cmpclk 50

* DC PATHS
* The CMFB sense node has no DC path. A 1 GH tee from cmforce sets it where the refresh leaves it
* in steady state (sense node = output common mode - vcm + CMFB reference) and is open above 1 Hz.
* Each summing node reaches DC through a 1 GH tee from its output, which stands for the charge
* the reset leaves. Ch's top plate in tx and px rests on the leakage of its open switches.
Vcmforce cmforce 0 0.7

* PROBES
* Differential loop: zero-volt sources in series between the OTA and array outputs, current injected
* on the array side. Common-mode loop: a zero-volt source between the array's cmfb pin and the OTA's
* cmg pin, current injected at cmg. Both are read by Tian's double injection.

* T NETWORK IN PHI2, CS AND CF FLIPPED AROUND, CH FROM THE OUTPUT TO VCM
Rhi_t vddd hi_t 50
Rlo_t vss lo_t 50
Xbias_t en ibias_t vdda vss bias
Vdd_t vdda vdda_t 0
Xota_t sumn_t sump_t op_t on_t vcm cmg_t vref_t en ibias_t vdda_t vss ota
Xarray_t vcm vcm vrefp vrefn vcm xp_t xn_t sump_t sumn_t cmfb_t vref_t
+ lo_t hi_t lo_t hi_t lo_t hi_t hi_t lo_t hi_t lo_t hi_t lo_t lo_t hi_t lo_t hi_t hi_t lo_t lo_t hi_t lo_t hi_t
+ lo_t hi_t hi_t lo_t lo_t hi_t vdda vss mdac_array
Xcmp_t xp_t xn_t cmpclk q_t qb_t vdda vss comparator
Vinjp_t xp_t op_t dc 0 ac 0
Vinjn_t xn_t on_t dc 0 ac 0
Iinjp_t 0 xp_t dc 0 ac 0
Iinjn_t 0 xn_t dc 0 ac 0
Vcmprobe_t cmg_t cmfb_t dc 0 ac 0
Icm_t 0 cmg_t dc 0 ac 0
Lcm_t cmforce cmfb_t 1e9
Lfbp_t xp_t sump_t 1e9
Lfbn_t xn_t sumn_t 1e9

* T HELD THROUGH PHI1 OF CYCLE 1, CMFB REFRESH CAPACITORS ON THE OUTPUTS
Rhi_th vddd hi_th 50
Rlo_th vss lo_th 50
Xbias_th en ibias_th vdda vss bias
Vdd_th vdda vdda_th 0
Xota_th sumn_th sump_th op_th on_th vcm cmg_th vref_th en ibias_th vdda_th vss ota
Xarray_th vcm vcm vrefp vrefn vcm xp_th xn_th sump_th sumn_th cmfb_th vref_th
+ lo_th hi_th lo_th hi_th lo_th hi_th hi_th lo_th hi_th lo_th hi_th lo_th lo_th hi_th lo_th hi_th hi_th lo_th lo_th hi_th lo_th hi_th
+ hi_th lo_th lo_th hi_th lo_th hi_th vdda vss mdac_array
Xcmp_th xp_th xn_th cmpclk q_th qb_th vdda vss comparator
Vinjp_th xp_th op_th dc 0 ac 0
Vinjn_th xn_th on_th dc 0 ac 0
Iinjp_th 0 xp_th dc 0 ac 0
Iinjn_th 0 xn_th dc 0 ac 0
Vcmprobe_th cmg_th cmfb_th dc 0 ac 0
Icm_th 0 cmg_th dc 0 ac 0
Lcm_th cmforce cmfb_th 1e9
Lfbp_th xp_th sump_th 1e9
Lfbn_th xn_th sumn_th 1e9

* H NETWORK IN PHI1, CH CLOSES THE LOOP, CS AND CF FROM THE OUTPUT TO VCM
Rhi_h vddd hi_h 50
Rlo_h vss lo_h 50
Xbias_h en ibias_h vdda vss bias
Vdd_h vdda vdda_h 0
Xota_h sumn_h sump_h op_h on_h vcm cmg_h vref_h en ibias_h vdda_h vss ota
Xarray_h vcm vcm vrefp vrefn vcm xp_h xn_h sump_h sumn_h cmfb_h vref_h
+ lo_h hi_h lo_h hi_h hi_h lo_h lo_h hi_h hi_h lo_h hi_h lo_h lo_h hi_h lo_h hi_h lo_h hi_h hi_h lo_h lo_h hi_h
+ hi_h lo_h lo_h hi_h lo_h hi_h vdda vss mdac_array
Xcmp_h xp_h xn_h cmpclk q_h qb_h vdda vss comparator
Vinjp_h xp_h op_h dc 0 ac 0
Vinjn_h xn_h on_h dc 0 ac 0
Iinjp_h 0 xp_h dc 0 ac 0
Iinjn_h 0 xn_h dc 0 ac 0
Vcmprobe_h cmg_h cmfb_h dc 0 ac 0
Icm_h 0 cmg_h dc 0 ac 0
Lcm_h cmforce cmfb_h 1e9
Lfbp_h xp_h sump_h 1e9
Lfbn_h xn_h sumn_h 1e9

* P NETWORK IN PHI2, CF CLOSES THE LOOP, CS TO THE REFERENCE, CH FROM THE OUTPUT TO VCM
Rhi_p vddd hi_p 50
Rlo_p vss lo_p 50
Xbias_p en ibias_p vdda vss bias
Vdd_p vdda vdda_p 0
Xota_p sumn_p sump_p op_p on_p vcm cmg_p vref_p en ibias_p vdda_p vss ota
Xarray_p vcm vcm vrefp vrefn vcm xp_p xn_p sump_p sumn_p cmfb_p vref_p
+ lo_p hi_p lo_p hi_p lo_p hi_p hi_p lo_p lo_p hi_p hi_p lo_p hi_p lo_p lo_p hi_p hi_p lo_p lo_p hi_p lo_p hi_p
+ lo_p hi_p hi_p lo_p lo_p hi_p vdda vss mdac_array
Xcmp_p xp_p xn_p cmpclk q_p qb_p vdda vss comparator
Vinjp_p xp_p op_p dc 0 ac 0
Vinjn_p xn_p on_p dc 0 ac 0
Iinjp_p 0 xp_p dc 0 ac 0
Iinjn_p 0 xn_p dc 0 ac 0
Vcmprobe_p cmg_p cmfb_p dc 0 ac 0
Icm_p 0 cmg_p dc 0 ac 0
Lcm_p cmforce cmfb_p 1e9
Lfbp_p xp_p sump_p 1e9
Lfbn_p xn_p sumn_p 1e9

* T NETWORK WITH CH OPEN WHILE THE COMPARATOR FIRES
Rhi_tx vddd hi_tx 50
Rlo_tx vss lo_tx 50
Xbias_tx en ibias_tx vdda vss bias
Vdd_tx vdda vdda_tx 0
Xota_tx sumn_tx sump_tx op_tx on_tx vcm cmg_tx vref_tx en ibias_tx vdda_tx vss ota
Xarray_tx vcm vcm vrefp vrefn vcm xp_tx xn_tx sump_tx sumn_tx cmfb_tx vref_tx
+ lo_tx hi_tx lo_tx hi_tx lo_tx hi_tx hi_tx lo_tx hi_tx lo_tx hi_tx lo_tx lo_tx hi_tx lo_tx hi_tx lo_tx hi_tx lo_tx hi_tx lo_tx hi_tx
+ lo_tx hi_tx hi_tx lo_tx lo_tx hi_tx vdda vss mdac_array
Xcmp_tx xp_tx xn_tx cmpclk q_tx qb_tx vdda vss comparator
Vinjp_tx xp_tx op_tx dc 0 ac 0
Vinjn_tx xn_tx on_tx dc 0 ac 0
Iinjp_tx 0 xp_tx dc 0 ac 0
Iinjn_tx 0 xn_tx dc 0 ac 0
Vcmprobe_tx cmg_tx cmfb_tx dc 0 ac 0
Icm_tx 0 cmg_tx dc 0 ac 0
Lcm_tx cmforce cmfb_tx 1e9
Lfbp_tx xp_tx sump_tx 1e9
Lfbn_tx xn_tx sumn_tx 1e9

* P NETWORK WITH CH OPEN WHILE THE COMPARATOR FIRES
Rhi_px vddd hi_px 50
Rlo_px vss lo_px 50
Xbias_px en ibias_px vdda vss bias
Vdd_px vdda vdda_px 0
Xota_px sumn_px sump_px op_px on_px vcm cmg_px vref_px en ibias_px vdda_px vss ota
Xarray_px vcm vcm vrefp vrefn vcm xp_px xn_px sump_px sumn_px cmfb_px vref_px
+ lo_px hi_px lo_px hi_px lo_px hi_px hi_px lo_px lo_px hi_px hi_px lo_px hi_px lo_px lo_px hi_px lo_px hi_px lo_px hi_px lo_px hi_px
+ lo_px hi_px hi_px lo_px lo_px hi_px vdda vss mdac_array
Xcmp_px xp_px xn_px cmpclk q_px qb_px vdda vss comparator
Vinjp_px xp_px op_px dc 0 ac 0
Vinjn_px xn_px on_px dc 0 ac 0
Iinjp_px 0 xp_px dc 0 ac 0
Iinjn_px 0 xn_px dc 0 ac 0
Vcmprobe_px cmg_px cmfb_px dc 0 ac 0
Icm_px 0 cmg_px dc 0 ac 0
Lcm_px cmforce cmfb_px 1e9
Lfbp_px xp_px sump_px 1e9
Lfbn_px xn_px sumn_px 1e9

.control
set num_threads=1
save all

* CMFB OPERATING POINT
let low = 0.2
let high = 1.3
repeat 22
let middle = (low+high)/2
alter vcmforce dc = $&middle
op
if v(cmfb_t) > (v(xp_t)+v(xn_t))/2 - v(vcm) + v(vref_t)
let high = middle
else
let low = middle
end
end
alter vcmforce dc = $&middle
op
let ota_idd_ua = i(vdd_t)*1e6
print ota_idd_ua

* INJECTIONS
alter vinjp_t acmag = 1
alter vinjp_th acmag = 1
alter vinjp_h acmag = 1
alter vinjp_p acmag = 1
alter vinjp_tx acmag = 1
alter vinjp_px acmag = 1
alter vinjn_t acmag = 1
alter vinjn_t acphase = 180
alter vinjn_th acmag = 1
alter vinjn_th acphase = 180
alter vinjn_h acmag = 1
alter vinjn_h acphase = 180
alter vinjn_p acmag = 1
alter vinjn_p acphase = 180
alter vinjn_tx acmag = 1
alter vinjn_tx acphase = 180
alter vinjn_px acmag = 1
alter vinjn_px acphase = 180
ac dec 40 10k 1g
set run1 = $curplot
alter vinjp_t acmag = 0
alter vinjp_th acmag = 0
alter vinjp_h acmag = 0
alter vinjp_p acmag = 0
alter vinjp_tx acmag = 0
alter vinjp_px acmag = 0
alter vinjn_t acmag = 0
alter vinjn_th acmag = 0
alter vinjn_h acmag = 0
alter vinjn_p acmag = 0
alter vinjn_tx acmag = 0
alter vinjn_px acmag = 0
alter iinjp_t acmag = 1
alter iinjp_th acmag = 1
alter iinjp_h acmag = 1
alter iinjp_p acmag = 1
alter iinjp_tx acmag = 1
alter iinjp_px acmag = 1
alter iinjn_t acmag = 1
alter iinjn_t acphase = 180
alter iinjn_th acmag = 1
alter iinjn_th acphase = 180
alter iinjn_h acmag = 1
alter iinjn_h acphase = 180
alter iinjn_p acmag = 1
alter iinjn_p acphase = 180
alter iinjn_tx acmag = 1
alter iinjn_tx acphase = 180
alter iinjn_px acmag = 1
alter iinjn_px acphase = 180
ac dec 40 10k 1g
set run2 = $curplot
alter iinjp_t acmag = 0
alter iinjp_th acmag = 0
alter iinjp_h acmag = 0
alter iinjp_p acmag = 0
alter iinjp_tx acmag = 0
alter iinjp_px acmag = 0
alter iinjn_t acmag = 0
alter iinjn_th acmag = 0
alter iinjn_h acmag = 0
alter iinjn_p acmag = 0
alter iinjn_tx acmag = 0
alter iinjn_px acmag = 0
alter vcmprobe_t acmag = 1
alter vcmprobe_th acmag = 1
alter vcmprobe_h acmag = 1
alter vcmprobe_p acmag = 1
alter vcmprobe_tx acmag = 1
alter vcmprobe_px acmag = 1
ac dec 40 10k 1g
set run3 = $curplot
alter vcmprobe_t acmag = 0
alter vcmprobe_th acmag = 0
alter vcmprobe_h acmag = 0
alter vcmprobe_p acmag = 0
alter vcmprobe_tx acmag = 0
alter vcmprobe_px acmag = 0
alter icm_t acmag = 1
alter icm_th acmag = 1
alter icm_h acmag = 1
alter icm_p acmag = 1
alter icm_tx acmag = 1
alter icm_px acmag = 1
ac dec 40 10k 1g
set run4 = $curplot
alter icm_t acmag = 0
alter icm_th acmag = 0
alter icm_h acmag = 0
alter icm_p acmag = 0
alter icm_tx acmag = 0
alter icm_px acmag = 0

* LOOP GAINS
set wr_singlescale
set wr_vecnames
let tv = -({$run1}.v(op_t)-{$run1}.v(on_t))/({$run1}.v(xp_t)-{$run1}.v(xn_t))
let id = ({$run2}.i(vinjp_t)-{$run2}.i(vinjn_t))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_t)/{$run3}.v(cmg_t)
let id = {$run4}.i(vcmprobe_t)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network t"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
wrdata loop_t.txt dm_db dm_ph
let tv = -({$run1}.v(op_th)-{$run1}.v(on_th))/({$run1}.v(xp_th)-{$run1}.v(xn_th))
let id = ({$run2}.i(vinjp_th)-{$run2}.i(vinjn_th))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_th)/{$run3}.v(cmg_th)
let id = {$run4}.i(vcmprobe_th)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network th"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
let tv = -({$run1}.v(op_h)-{$run1}.v(on_h))/({$run1}.v(xp_h)-{$run1}.v(xn_h))
let id = ({$run2}.i(vinjp_h)-{$run2}.i(vinjn_h))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_h)/{$run3}.v(cmg_h)
let id = {$run4}.i(vcmprobe_h)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network h"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
wrdata loop_h.txt dm_db dm_ph
let tv = -({$run1}.v(op_p)-{$run1}.v(on_p))/({$run1}.v(xp_p)-{$run1}.v(xn_p))
let id = ({$run2}.i(vinjp_p)-{$run2}.i(vinjn_p))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_p)/{$run3}.v(cmg_p)
let id = {$run4}.i(vcmprobe_p)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network p"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
wrdata loop_p.txt dm_db dm_ph
let tv = -({$run1}.v(op_tx)-{$run1}.v(on_tx))/({$run1}.v(xp_tx)-{$run1}.v(xn_tx))
let id = ({$run2}.i(vinjp_tx)-{$run2}.i(vinjn_tx))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_tx)/{$run3}.v(cmg_tx)
let id = {$run4}.i(vcmprobe_tx)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network tx"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
let tv = -({$run1}.v(op_px)-{$run1}.v(on_px))/({$run1}.v(xp_px)-{$run1}.v(xn_px))
let id = ({$run2}.i(vinjp_px)-{$run2}.i(vinjn_px))/2
let ti = id/(1-id)
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=last
meas ac dm_phase find dm_ph at=dm_ugf
let dm_pm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let tv = -{$run3}.v(cmfb_px)/{$run3}.v(cmg_px)
let id = {$run4}.i(vcmprobe_px)
let ti = id/(1-id)
let tcm = (tv*ti-1)/(tv+ti+2)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when cm_db=0 fall=last
meas ac cm_phase find cm_ph at=cm_ugf
let cm_pm_deg = 180+cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "network px"
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz
.endc
.end
