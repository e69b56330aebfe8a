capacitance readout of the MDAC capacitor array

* PLATES
* Every plate sits at 0.9 V. The top plates and Ch's top plates carry a 1 V AC signal, and the current into
* each bottom plate's source gives that capacitor alone.
Vtop_p top_p 0 dc 0.9 ac 1
Vtop_n top_n 0 dc 0.9 ac 1
Vht_p ht_p 0 dc 0.9 ac 1
Vht_n ht_n 0 dc 0.9 ac 1
Vbs_p bs_p 0 0.9
Vbf_p bf_p 0 0.9
Vhb_p hb_p 0 0.9
Vbs_n bs_n 0 0.9
Vbf_n bf_n 0 0.9
Vhb_n hb_n 0 0.9
Xcaps top_p bs_p bf_p ht_p hb_p top_n bs_n bf_n ht_n hb_n 0 mdac_caps

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cs_p = mag(i(Vbs_p)) / omega * 1e12
let cf_p = mag(i(Vbf_p)) / omega * 1e12
let ch_p = mag(i(Vhb_p)) / omega * 1e12
let cs_n = mag(i(Vbs_n)) / omega * 1e12
let cf_n = mag(i(Vbf_n)) / omega * 1e12
let ch_n = mag(i(Vhb_n)) / omega * 1e12
let ratio = cs_p / cf_p
echo "cs_pf = $&cs_p"
echo "cf_pf = $&cf_p"
echo "ch_pf = $&ch_p"
echo "cs_n_pf = $&cs_n"
echo "cf_n_pf = $&cf_n"
echo "ch_n_pf = $&ch_n"
echo "cs_cf_ratio = $&ratio"
.endc
.end
