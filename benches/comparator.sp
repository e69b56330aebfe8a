WIMBEX comparator decision time, kickback and supply current

* SUPPLIES AND REFERENCES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 100n

* CLOCK THROUGH THE PHASE GENERATOR'S BUFFER
vclock clk_s 0 pulse(0 {vddd} 100n 1n 1n 311.5n 625n)
rclock clk_s clk_in 50
xclock clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* INPUT, +-1 MV ALTERNATING EACH CYCLE
vsig_p sig_p 0 pulse(0.8995 0.9005 450n 1n 1n 624n 1250n)
vsig_n sig_n 0 pulse(0.9005 0.8995 450n 1n 1n 624n 1250n)

* OTA output stand-in of this bench alone
rota_p sig_p cmp_p 1k
cota_p cmp_p vcm 2.4p
rota_n sig_n cmp_n 1k
cota_n cmp_n vcm 2.4p

xcmp cmp_p cmp_n clk q qb vdda 0 comparator

* LOGIC LOAD
xload_q q 0 0 vddd vddd q_load sky130_fd_sc_hd__inv_1
xload_qb qb 0 0 vddd vddd qb_load sky130_fd_sc_hd__inv_1

.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
tran 10p 2.6u
let half_clk = v(vddd)[0] / 2
let half = v(vdda)[0] / 2
meas tran dec_pos trig v(clk) val=$&half_clk rise=1 td=700n targ v(q) val=$&half rise=1 td=700n
meas tran dec_neg trig v(clk) val=$&half_clk rise=1 td=1300n targ v(qb) val=$&half rise=1 td=1300n
meas tran dec_pos2 trig v(clk) val=$&half_clk rise=1 td=1950n targ v(q) val=$&half rise=1 td=1950n
let kick = (v(cmp_p) - v(cmp_n)) - (v(sig_p) - v(sig_n))
meas tran kick_max1 max kick from=700n to=1070n
meas tran kick_min1 min kick from=700n to=1070n
meas tran kick_max2 max kick from=1325n to=1695n
meas tran kick_min2 min kick from=1325n to=1695n
meas tran idd avg i(vsupply) from=625n to=2500n
let decision_ns = max(max(dec_pos, dec_neg), dec_pos2) * 1e9
let kickback_mv = max(max(abs(kick_max1), abs(kick_min1)), max(abs(kick_max2), abs(kick_min2))) * 1e3
let cmp_idd_ua = -idd * 1e6
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
echo "cmp_idd_ua = $&cmp_idd_ua"
.endc
.end
