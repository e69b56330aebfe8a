OTA open-loop DC gain, output common mode, supply and power-down current

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 50
Cvcm vcm 0 100n
Vvss vss 0 0

* CONTROLS
Ven en_src 0 {vddd}
Ren en_src en 50
Rc1s vddd c1s 50
Rc1sb vss c1s_b 50
Rc2s vss c2s 50
Rc2sb vddd c2s_b 50
Rpres vss pres 50
Rpresb vddd pres_b 50

* CLOCKS AND PRECHARGE, 1.6 MHZ
Vc1 c1_src 0 pulse(0 {vddd} 5n 1n 1n 305n 625n)
Vc1b c1b_src 0 pulse({vddd} 0 5n 1n 1n 305n 625n)
Vc2 c2_src 0 pulse(0 {vddd} 317.5n 1n 1n 305n 625n)
Vc2b c2b_src 0 pulse({vddd} 0 317.5n 1n 1n 305n 625n)
Vpre pre_src 0 pwl(0 {vddd} 2.5u {vddd} 2.501u 0)
Vpreb preb_src 0 pwl(0 0 2.5u 0 2.501u {vddd})
Rc1 c1_src c1 50
Rc1b c1b_src c1_b 50
Rc2 c2_src c2 50
Rc2b c2b_src c2_b 50
Rpre pre_src pre 50
Rpreb preb_src pre_b 50

* GAIN INSTANCE
* The CMFB is held in its c1 state. Its sense node has no DC path, so a 1 GH tee sets it where
* the refresh leaves it in steady state (sense node = output common mode - vcm + CMFB reference).
Xbias_g en ibias_g vdda vss bias
Vdd_g vdda vdda_g 0
Xota_g inp_g inn_g outp_g outn_g vcm cmg_g vref_g en ibias_g vdda_g vss ota
Xcmfb_g outp_g outn_g vcm cmg_g vref_g c1s c1s_b c2s c2s_b pres pres_b vdda_g vss cmfb
Vcmforce cmforce 0 0.7
Lcm cmforce cmg_g 1e9

* The outputs close the loop at DC through 1 GH chokes; the offsets set the differential output.
Lfbp outp_g fbp 1e9
Lfbn outn_g fbn 1e9
Vofp fbp inn_g dc 0
Vofn fbn inp_g dc 0
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cacp acp inp_g 1
Cacn acn inn_g 1

* Output load estimate, wire and comparator
Cwp_g outp_g vss 40f
Cwn_g outn_g vss 40f

* COMMON-MODE INSTANCE
* T network after a precharge: Cs and Cf across the OTA, Ch to vcm, summing nodes reset while pre is high.
Xbias_c en ibias_c vdda vss bias
Vdd_c vdda vdda_c 0
Xota_c sumn_c sump_c outp_c outn_c vcm cmg_c vref_c en ibias_c vdda_c vss ota
Xcmfb_c outp_c outn_c vcm cmg_c vref_c c1 c1_b c2 c2_b pre pre_b vdda_c vss cmfb
XCFP sump_c outp_c sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=9
XCFN sumn_c outn_c sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=9
XCHP chp_c outp_c sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=8
XCHN chn_c outn_c sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=8
XHVP chp_c vcm vddd vss vdda vss tgate
XHVN chn_c vcm vddd vss vdda vss tgate
XRSP sump_c vcm pre pre_b vdda vss tgate
XRSN sumn_c vcm pre pre_b vdda vss tgate
Cswp_c sump_c vss 20f
Cswn_c sumn_c vss 20f
Cwp_c outp_c vss 40f
Cwn_c outn_c vss 40f

.control
set num_threads=1
save all

* GAIN OVER THE SWING
let gain_low = 1e9
let vdiff = -0.7
while vdiff < 0.71
let half = vdiff/2
let halfneg = -vdiff/2
alter vofp dc = $&half
alter vofn dc = $&halfneg
let low = 0.2
let high = 1.3
repeat 22
let middle = (low+high)/2
alter vcmforce dc = $&middle
op
if v(cmg_g) > (v(outp_g)+v(outn_g))/2 - v(vcm) + v(vref_g)
let high = middle
else
let low = middle
end
end
alter vcmforce dc = $&middle
ac lin 1 1k 1k
let gain = mag((v(outp_g)-v(outn_g))/(v(inp_g)-v(inn_g)))
if gain < gain_low
let gain_low = gain
end
let vdiff = vdiff + 0.1
end
let dc_gain_db = 20*log10(gain_low)
print dc_gain_db

* SUPPLY CURRENT AT REST
alter vofp dc = 0
alter vofn dc = 0
let low = 0.2
let high = 1.3
repeat 22
let middle = (low+high)/2
alter vcmforce dc = $&middle
op
if v(cmg_g) > (v(outp_g)+v(outn_g))/2 - v(vcm) + v(vref_g)
let high = middle
else
let low = middle
end
end
let ota_idd_ua = i(vdd_g)*1e6
print ota_idd_ua

* OUTPUT COMMON MODE AFTER THE PRECHARGE
* The gain instance's 1 F and 1 GH parts would make the transient matrix singular; they are
* scaled down to ordinary values first, which leaves that instance at its operating point.
alter cacp = 1p
alter cacn = 1p
alter lfbp = 1m
alter lfbn = 1m
alter lcm = 1m
tran 1n 10u
let out_cm = (v(outp_c)+v(outn_c))/2
meas tran out_cm_v avg out_cm from=9.375u to=10u
print out_cm_v

* POWER-DOWN
alter ven dc = 0
op
let pd_leak_na = i(vdd_c)*1e9
print pd_leak_na
.endc
.end
