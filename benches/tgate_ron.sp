WIMBEX transmission gate on-resistance and off leakage

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
rgate vddd g_on 50
rgateb gb_on 0 50
roffgate g_off 0 50
roffgateb vddd gb_off 50

* ON RESISTANCE AT VREFN, VCM AND VREFP
vlow_a low_sa 0 0.575
vlow_b low_sb 0 0.565
rlow_a low_sa low_a 50
rlow_b low_sb low_b 50
xlow low_a low_b g_on gb_on vdda 0 tgate

vmid_a mid_sa 0 0.9
vmid_b mid_sb 0 0.89
rmid_a mid_sa mid_a 50
rmid_b mid_sb mid_b 50
xmid mid_a mid_b g_on gb_on vdda 0 tgate

vhigh_a high_sa 0 1.225
vhigh_b high_sb 0 1.215
rhigh_a high_sa high_a 50
rhigh_b high_sb high_b 50
xhigh high_a high_b g_on gb_on vdda 0 tgate

* OFF LEAKAGE, 0.3 V ACROSS AT 0.9 V
voff_a off_sa 0 1.05
voff_b off_sb 0 0.75
roff_a off_sa off_a 50
roff_b off_sb off_b 50
xoff off_a off_b g_off gb_off vdda 0 tgate

.control
set num_threads=1
op
let ron_low = (v(low_a) - v(low_b)) / -i(vlow_a)
let ron_mid = (v(mid_a) - v(mid_b)) / -i(vmid_a)
let ron_high = (v(high_a) - v(high_b)) / -i(vhigh_a)
let leak = abs(i(voff_b)) * 1e9
echo "ron_ohm = $&ron_low"
echo "ron_ohm = $&ron_mid"
echo "ron_ohm = $&ron_high"
echo "off_leak_na = $&leak"
.endc
.end
