phase order of the phase generator with its switch loads

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
* A uniform +-30 mV disturbance on vddd, a new value every 0.5 ns from 5 ns before to 100 ns after the clock
* rise at 3000 ns, covers the late fall of phi2. scripts/make_phase_order.py writes the line (seed 20261223).
Vddd vddd 0 pwl(0n {vddd+0.00000} 2995n {vddd+0.00000} 2995.5n {vddd+0.01006} 2996n {vddd+0.00046} 2996.5n {vddd-0.02590} 2997n {vddd+0.01389} 2997.5n {vddd-0.02380} 2998n {vddd-0.02294} 2998.5n {vddd+0.02842} 2999n {vddd+0.00904} 2999.5n {vddd+0.00079} 3000n {vddd+0.01247} 3000.5n {vddd-0.00955} 3001n {vddd+0.00877} 3001.5n {vddd+0.00047} 3002n {vddd-0.02544} 3002.5n {vddd-0.00047} 3003n {vddd+0.02568} 3003.5n {vddd+0.02182} 3004n {vddd+0.00203} 3004.5n {vddd+0.00799} 3005n {vddd-0.00943} 3005.5n {vddd-0.02554} 3006n {vddd+0.01398} 3006.5n {vddd-0.01486} 3007n {vddd-0.00463} 3007.5n {vddd+0.02913} 3008n {vddd+0.00093} 3008.5n {vddd-0.02419} 3009n {vddd+0.00869} 3009.5n {vddd+0.02230} 3010n {vddd-0.02543} 3010.5n {vddd-0.00189} 3011n {vddd-0.02814} 3011.5n {vddd+0.02821} 3012n {vddd+0.00455} 3012.5n {vddd+0.00875} 3013n {vddd+0.01796} 3013.5n {vddd+0.01483} 3014n {vddd-0.01470} 3014.5n {vddd+0.01422} 3015n {vddd-0.02871} 3015.5n {vddd+0.00549} 3016n {vddd+0.01405} 3016.5n {vddd-0.02477} 3017n {vddd+0.00154} 3017.5n {vddd+0.00438} 3018n {vddd+0.02675} 3018.5n {vddd+0.00642} 3019n {vddd+0.01117} 3019.5n {vddd-0.00620} 3020n {vddd+0.01778} 3020.5n {vddd-0.01588} 3021n {vddd+0.01661} 3021.5n {vddd-0.00574} 3022n {vddd-0.01302} 3022.5n {vddd+0.00673} 3023n {vddd-0.00104} 3023.5n {vddd-0.02008} 3024n {vddd-0.00417} 3024.5n {vddd+0.00320} 3025n {vddd-0.02936} 3025.5n {vddd-0.01485} 3026n {vddd+0.02185} 3026.5n {vddd-0.02688} 3027n {vddd-0.02079} 3027.5n {vddd-0.02617} 3028n {vddd-0.02800} 3028.5n {vddd+0.00428} 3029n {vddd-0.00025} 3029.5n {vddd+0.02900} 3030n {vddd-0.01502} 3030.5n {vddd+0.00061} 3031n {vddd+0.01206} 3031.5n {vddd+0.02166} 3032n {vddd-0.01053} 3032.5n {vddd-0.02962} 3033n {vddd+0.00107} 3033.5n {vddd+0.02647} 3034n {vddd+0.02617} 3034.5n {vddd-0.02048} 3035n {vddd-0.02606} 3035.5n {vddd-0.00002} 3036n {vddd-0.02033} 3036.5n {vddd+0.02378} 3037n {vddd+0.02081} 3037.5n {vddd+0.00113} 3038n {vddd-0.02921} 3038.5n {vddd+0.00767} 3039n {vddd+0.01416} 3039.5n {vddd+0.01471} 3040n {vddd-0.02253} 3040.5n {vddd+0.01033} 3041n {vddd-0.01425} 3041.5n {vddd-0.01180} 3042n {vddd+0.00239} 3042.5n {vddd+0.00827} 3043n {vddd-0.02807} 3043.5n {vddd+0.01663} 3044n {vddd+0.02439} 3044.5n {vddd-0.00284} 3045n {vddd+0.02187} 3045.5n {vddd-0.01057} 3046n {vddd+0.01312} 3046.5n {vddd+0.01264} 3047n {vddd-0.01320} 3047.5n {vddd-0.02503} 3048n {vddd+0.02466} 3048.5n {vddd-0.02853} 3049n {vddd-0.02819} 3049.5n {vddd-0.01565} 3050n {vddd-0.01760} 3050.5n {vddd+0.02970} 3051n {vddd+0.01636} 3051.5n {vddd-0.00254} 3052n {vddd-0.00934} 3052.5n {vddd+0.02860} 3053n {vddd-0.00541} 3053.5n {vddd+0.00873} 3054n {vddd+0.02843} 3054.5n {vddd-0.00648} 3055n {vddd+0.00324} 3055.5n {vddd+0.00693} 3056n {vddd+0.01409} 3056.5n {vddd-0.01638} 3057n {vddd-0.01955} 3057.5n {vddd+0.02761} 3058n {vddd-0.01817} 3058.5n {vddd+0.00629} 3059n {vddd-0.01005} 3059.5n {vddd-0.00232} 3060n {vddd-0.00748} 3060.5n {vddd+0.00799} 3061n {vddd-0.00879} 3061.5n {vddd-0.02040} 3062n {vddd+0.02792} 3062.5n {vddd-0.02170} 3063n {vddd-0.02426} 3063.5n {vddd-0.01168} 3064n {vddd-0.00457} 3064.5n {vddd-0.02203} 3065n {vddd-0.01776} 3065.5n {vddd-0.01276} 3066n {vddd-0.02466} 3066.5n {vddd+0.00264} 3067n {vddd+0.01987} 3067.5n {vddd-0.01548} 3068n {vddd-0.00653} 3068.5n {vddd+0.02971} 3069n {vddd-0.01802} 3069.5n {vddd+0.01216} 3070n {vddd+0.00829} 3070.5n {vddd-0.01508} 3071n {vddd+0.02353} 3071.5n {vddd-0.01744} 3072n {vddd+0.02707} 3072.5n {vddd-0.02784} 3073n {vddd+0.01193} 3073.5n {vddd+0.01742} 3074n {vddd-0.02848} 3074.5n {vddd-0.00957} 3075n {vddd+0.01534} 3075.5n {vddd-0.00422} 3076n {vddd-0.01709} 3076.5n {vddd+0.00966} 3077n {vddd-0.02687} 3077.5n {vddd-0.01855} 3078n {vddd+0.02058} 3078.5n {vddd-0.01014} 3079n {vddd-0.01484} 3079.5n {vddd+0.01218} 3080n {vddd+0.00676} 3080.5n {vddd-0.02559} 3081n {vddd-0.02175} 3081.5n {vddd-0.01466} 3082n {vddd-0.02618} 3082.5n {vddd+0.02553} 3083n {vddd-0.01199} 3083.5n {vddd-0.02890} 3084n {vddd-0.02317} 3084.5n {vddd+0.02632} 3085n {vddd-0.01282} 3085.5n {vddd-0.01902} 3086n {vddd-0.02446} 3086.5n {vddd-0.01420} 3087n {vddd+0.00307} 3087.5n {vddd+0.02630} 3088n {vddd-0.02369} 3088.5n {vddd+0.02456} 3089n {vddd+0.02277} 3089.5n {vddd+0.02400} 3090n {vddd-0.00084} 3090.5n {vddd-0.02056} 3091n {vddd-0.01698} 3091.5n {vddd+0.02814} 3092n {vddd+0.02117} 3092.5n {vddd+0.02197} 3093n {vddd-0.00309} 3093.5n {vddd-0.01376} 3094n {vddd-0.00775} 3094.5n {vddd+0.00703} 3095n {vddd-0.02166} 3095.5n {vddd-0.02951} 3096n {vddd+0.00613} 3096.5n {vddd+0.02272} 3097n {vddd-0.01196} 3097.5n {vddd-0.01828} 3098n {vddd-0.01115} 3098.5n {vddd-0.00874} 3099n {vddd-0.02035} 3099.5n {vddd-0.00673} 3100n {vddd+0.00000})
Vcm_src vcm_src 0 0.9
Rcm vcm_src vcm 50

* CLOCK THROUGH 50 OHM, 1 NS EDGES
* Eleven periods from 500 ns, then the clock stays low in phi2 of the last cycle 15, where stv, cso, cfo, htv
* and ors are closed. rst_n falls there 100 ns later with en still high, and every switch control must open
* from the pins alone. The clock is a written list because a PULSE source of equal value, whose breakpoints
* differ in the last bit, moves the figures by up to 12 ps.
Vclk clk_src 0 pwl(0n 0 499.5n 0 500.5n {vddd} 812n {vddd} 813n 0 1124.5n 0 1125.5n {vddd} 1437n {vddd} 1438n 0 1749.5n 0 1750.5n {vddd} 2062n {vddd} 2063n 0 2374.5n 0 2375.5n {vddd} 2687n {vddd} 2688n 0 2999.5n 0 3000.5n {vddd} 3312n {vddd} 3313n 0 3624.5n 0 3625.5n {vddd} 3937n {vddd} 3938n 0 4249.5n 0 4250.5n {vddd} 4562n {vddd} 4563n 0 4874.5n 0 4875.5n {vddd} 5187n {vddd} 5188n 0 5499.5n 0 5500.5n {vddd} 5812n {vddd} 5813n 0 6124.5n 0 6125.5n {vddd} 6437n {vddd} 6438n 0 6749.5n 0 6750.5n {vddd} 7062n {vddd} 7063n 0)
Rclk clk_src clk 50

* SEQUENCER STAND-IN
* One cycle a clock period from the rise at 500 ns: 16 16 0 1 2 3 15 0 1 2 15, where the second cycle 0
* estimates and the cycle 1 after it is forced. Each enable moves 0.3 ns after its clock edge, as the
* sequencer's would, and passes a cell as it would pass the bridge.
Ve1_smp e1_smp_src 0 pwl(0n 0 1437.8n 0 1438n {vddd} 2062.8n {vddd} 2063n 0 4562.8n 0 4563n {vddd} 5187.8n {vddd} 5188n 0)
Xb_e1_smp e1_smp_src vss vss vddd vddd e1_smp sky130_fd_sc_hd__buf_1
Ve1_cal e1_cal_src 0 pwl(0n 0 4562.8n 0 4563n {vddd} 5187.8n {vddd} 5188n 0)
Xb_e1_cal e1_cal_src vss vss vddd vddd e1_cal sky130_fd_sc_hd__buf_1
Ve1_thd e1_thd_src 0 pwl(0n 0 2062.8n 0 2063n {vddd} 2687.8n {vddd} 2688n 0 5187.8n 0 5188n {vddd} 5812.8n {vddd} 5813n 0)
Xb_e1_thd e1_thd_src vss vss vddd vddd e1_thd sky130_fd_sc_hd__buf_1
Ve1_hld e1_hld_src 0 pwl(0n 0 2687.8n 0 2688n {vddd} 3937.8n {vddd} 3938n 0 5812.8n 0 5813n {vddd} 6437.8n {vddd} 6438n 0)
Xb_e1_hld e1_hld_src vss vss vddd vddd e1_hld sky130_fd_sc_hd__buf_1
Ve1_rst e1_rst_src 0 pwl(0n {vddd} 1437.8n {vddd} 1438n 0 3937.8n 0 3938n {vddd} 4562.8n {vddd} 4563n 0 6437.8n 0 6438n {vddd})
Xb_e1_rst e1_rst_src vss vss vddd vddd e1_rst sky130_fd_sc_hd__buf_1
Ve2_trk e2_trk_src 0 pwl(0n 0 1750.3n 0 1750.5n {vddd} 2375.3n {vddd} 2375.5n 0 4875.3n 0 4875.5n {vddd} 5500.3n {vddd} 5500.5n 0)
Xb_e2_trk e2_trk_src vss vss vddd vddd e2_trk sky130_fd_sc_hd__buf_1
Ve2_amp e2_amp_src 0 pwl(0n 0 2375.3n 0 2375.5n {vddd} 4250.3n {vddd} 4250.5n 0 5500.3n 0 5500.5n {vddd} 6750.3n {vddd} 6750.5n 0)
Xb_e2_amp e2_amp_src vss vss vddd vddd e2_amp sky130_fd_sc_hd__buf_1
Ve2_rst e2_rst_src 0 pwl(0n {vddd} 1750.3n {vddd} 1750.5n 0 4250.3n 0 4250.5n {vddd} 4875.3n {vddd} 4875.5n 0 6750.3n 0 6750.5n {vddd})
Xb_e2_rst e2_rst_src vss vss vddd vddd e2_rst sky130_fd_sc_hd__buf_1
Vforce force_src 0 pwl(0n 0 5500.3n 0 5500.5n {vddd} 6125.3n {vddd} 6125.5n 0)
Xb_force force_src vss vss vddd vddd force sky130_fd_sc_hd__buf_1
Vfval fval_src 0 pwl(0n 0 5500.3n 0 5500.5n {vddd} 6125.3n {vddd} 6125.5n 0)
Xb_fval fval_src vss vss vddd vddd fval sky130_fd_sc_hd__buf_1
Vpre pre_src 0 pwl(0 {vddd} 300n {vddd} 300.2n 0)
Xb_pre pre_src vss vss vddd vddd pre sky130_fd_sc_hd__buf_1

* en and rst_n from the pins through 50 ohm with 1 ns edges
Ven en_src 0 pwl(0 0 100n 0 101n {vddd})
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 50n 0 51n {vddd} 7162n {vddd} 7163n 0)
Rrst rst_src rst_n 50
Vss vss 0 0

* PACING SOURCE
* The control section gives it a point every 0.1 ns through a window around each edge. Each point is a
* breakpoint, which holds the step there; steps chosen by the truncation error alone pass over the edges and
* merge them. It drives nothing but its resistor.
Vpace pace 0 pwl(0 0 1n 0)
Rpace pace 0 1k

* COMPARATOR ON ALTERNATING INPUTS
Vcmp_p cmp_p_src 0 pulse(0.87 0.93 812.5n 1n 1n 624n 1250n)
Vcmp_n cmp_n_src 0 pulse(0.93 0.87 812.5n 1n 1n 624n 1250n)
Rcmp_p cmp_p_src cmp_p 1k
Rcmp_n cmp_n_src cmp_n 1k
Xcmp cmp_p cmp_n cmp_clk cmp_q cmp_qb vdda vss comparator
Cw_cmp_q cmp_q vss 10f
Cw_cmp_qb cmp_qb vss 10f

* PHASE GENERATOR
Xpg clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b
+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss phasegen
Cw_dec dec vss 5f

* SWITCH LOADS
Xl_smp_0 vcm vcm smp smp_b vdda vss tgate
Xl_smp_1 vcm vcm smp smp_b vdda vss tgate
Xl_smp_2 vcm vcm smp smp_b vdda vss tgate
Xl_smp_3 vcm vcm smp smp_b vdda vss tgate
Xl_scm_0 vcm vcm scm scm_b vdda vss tgate
Xl_scm_1 vcm vcm scm scm_b vdda vss tgate
Xl_scm_2 vcm vcm scm scm_b vdda vss tgate
Xl_scm_3 vcm vcm scm scm_b vdda vss tgate
Xl_stv_0 vcm vcm stv stv_b vdda vss tgate
Xl_stv_1 vcm vcm stv stv_b vdda vss tgate
Xl_con_0 vcm vcm con con_b vdda vss tgate
Xl_con_1 vcm vcm con con_b vdda vss tgate
Xl_cso_0 vcm vcm cso cso_b vdda vss tgate
Xl_cso_1 vcm vcm cso cso_b vdda vss tgate
Xl_cfo_0 vcm vcm cfo cfo_b vdda vss tgate
Xl_cfo_1 vcm vcm cfo cfo_b vdda vss tgate
Xl_rp_0 vcm vcm rp rp_b vdda vss tgate
Xl_rp_1 vcm vcm rp rp_b vdda vss tgate
Xl_rn_0 vcm vcm rn rn_b vdda vss tgate
Xl_rn_1 vcm vcm rn rn_b vdda vss tgate
Xl_htv_0 vcm vcm htv htv_b vdda vss tgate
Xl_htv_1 vcm vcm htv htv_b vdda vss tgate
Xl_hts_0 vcm vcm hts hts_b vdda vss tgate
Xl_hts_1 vcm vcm hts hts_b vdda vss tgate
Xl_ors_0 vcm vcm ors ors_b vdda vss tgate
Xl_ors_1 vcm vcm ors ors_b vdda vss tgate
Xl_ors_2 vcm vcm ors ors_b vdda vss tgate
Xl_ors_3 vcm vcm ors ors_b vdda vss tgate
Xl_c1_0 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_1 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_2 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_3 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_4 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_5 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_6 vcm vcm c1 c1_b vdda vss tgate
Xl_c1_7 vcm vcm c1 c1_b vdda vss tgate
Xl_c2_0 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_1 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_2 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_3 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_4 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_5 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_6 vcm vcm c2 c2_b vdda vss tgate
Xl_c2_7 vcm vcm c2 c2_b vdda vss tgate
Xl_pre_a_0 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_1 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_2 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_3 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_4 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_5 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_6 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_7 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_8 vcm vcm pre_a pre_ab vdda vss tgate
Xl_pre_a_9 vcm vcm pre_a pre_ab vdda vss tgate

.control
set num_threads=1

* CYCLES
* One code a clock period from the first rise at 500 ns, with times in ns
compose cycles values 16 16 0 1 2 3 15 0 1 2 15
let estimation = 7
let first = 500
let period = 625

* PACING POINTS
* Windows around the pin edges at power-up (rst_n, en, pre), from each clock rise to past the late fall of
* phi2 at ss, around each clock fall, and around the fall of rst_n. Each time is written twice, as the time
* and as the value of its point. Times are counted in tenths of a ns and scaled by 1e-10, as the netlist reader
* scales 498.1n, so that every point lies on the same bit as in a written list.
let windows = 3 + 2 * length(cycles) + 1
let from = vector(windows)
let to = vector(windows)
let from[0] = 40
let to[0] = 60
let from[1] = 90
let to[1] = 110
let from[2] = 290
let to[2] = 310
let n = 0
while n lt length(cycles)
  let from[3 + 2 * n] = first + period * n - 2
  let to[3 + 2 * n] = first + period * n + 50
  let from[4 + 2 * n] = first + period * (n + 0.5) - 2
  let to[4 + 2 * n] = first + period * (n + 0.5) + 8
  let n = n + 1
end
let from[windows - 1] = 7160.5
let to[windows - 1] = 7182.5
let ticks = floor((to - from) / 0.1 + 0.5) + 1
let points = vector(2 + 2 * floor(mean(ticks) * windows + 0.5)) * 0
let used = 2
let w = 0
while w lt windows
  let count = 2 * ticks[w]
  let points[used : used + count - 1] = (10 * from[w] + floor(vector(count) / 2)) * 1e-10
  let used = used + count
  let w = w + 1
end
alter @vpace[pwl] = points

save v(vddd) v(clk) v(cmp_clk) v(smp) v(smp_b) v(scm) v(scm_b) v(stv) v(stv_b) v(con) v(con_b) v(cso) v(cso_b)
+ v(cfo) v(cfo_b) v(rp) v(rp_b) v(rn) v(rn_b) v(htv) v(htv_b) v(hts) v(hts_b) v(ors) v(ors_b) v(c1) v(c1_b)
+ v(c2) v(c2_b) v(xpg.p2) v(xpg.p2_tail) v(xpg.decision)
tran 0.1n 7262.5n 0 5n

* NORMALISED CONTROLS
foreach name smp scm stv con cso cfo htv hts ors c1 c2
  let {$name}_n = v($name) / v(vddd)
  let {$name}_bn = v({$name}_b) / v(vddd)
end
let ref_n = (v(rp) + v(rn)) / v(vddd)
let ref_bn = (v(rp_b) + v(rn_b)) / v(vddd) - 1
let cmp_clk_n = v(cmp_clk) / v(vddd)
let clk_n = v(clk) / v(vddd)
let p2_n = v(xpg.p2) / v(vddd)
let tail_n = v(xpg.p2_tail) / v(vddd)
let decision_n = v(xpg.decision) / v(vddd)

* BREAK BEFORE MAKE
* Each handover opens one switch and closes another on the same node after a clock edge. Off is the later of
* the gate falling and its complement rising through half of vddd, on is the earlier of the opposite pair.
* cmp_clk has no complement, so its mirror image stands in for one. Minimum and maximum are written with abs,
* since < and > redirect in control lines.
let cmp_clk_bn = 1 - cmp_clk_n
let bbm = 1
let n = 0
while n lt length(cycles)
  let cycle = cycles[n]
  set sample = smp
  if n eq estimation
    set sample = scm
  end
  foreach half 0 1
    set off = ( )
    set on = ( )
    if $half eq 0 and cycle eq 0
      set off = ( cso cfo )
      set on = ( $sample $sample )
    end
    if $half eq 1 and cycle eq 0
      set off = ( $sample $sample stv ors )
      set on = ( cfo cso con con )
    end
    if $half eq 1 and cycle eq 1
      set off = ( cso )
      set on = ( ref )
    end
    if $half eq 0 and cycle ge 2 and cycle le 14
      set off = ( ref con htv htv )
      set on = ( cso stv hts cmp_clk )
    end
    if $half eq 1 and cycle ge 2 and cycle le 14
      set off = ( hts cso stv )
      set on = ( htv ref con )
    end
    if $half eq 0 and cycle eq 15
      set off = ( ref con con htv )
      set on = ( cso stv ors cmp_clk )
    end
    let edge_ns = first + period * (n + $half / 2)
    let t0 = (edge_ns - 2) * 1n
    let k = 1
    while k le $#off
      set a = $off[$&k]
      set b = $on[$&k]
      meas tran a_n when {$a}_n=0.5 fall=1 td=$&t0
      meas tran a_b when {$a}_bn=0.5 rise=1 td=$&t0
      meas tran b_n when {$b}_n=0.5 rise=1 td=$&t0
      meas tran b_b when {$b}_bn=0.5 fall=1 td=$&t0
      let margin = (b_n + b_b - abs(b_n - b_b)) / 2 - (a_n + a_b + abs(a_n - a_b)) / 2
      echo "* $a -> $b at $&edge_ns ns: $&margin"
      let bbm = (margin + bbm - abs(margin - bbm)) / 2
      let k = k + 1
    end
  end
  let n = n + 1
end

* CH SAMPLES BEFORE THE REFERENCE SELECT MOVES
let ch_ref = 1
let n = 0
while n lt length(cycles)
  let cycle = cycles[n]
  if cycle ge 1 and cycle le 14
    let t0 = (first + period * (n + 1) - 2) * 1n
    meas tran t_htv when htv_n=0.5 fall=1 td=$&t0
    meas tran t_ref when ref_n=0.5 fall=1 td=$&t0
    meas tran t_dec when decision_n=0.5 cross=1 td=$&t0
    let margin = (t_ref + t_dec - abs(t_ref - t_dec)) / 2 - t_htv
    let ch_ref = (margin + ch_ref - abs(margin - ch_ref)) / 2
  end
  let n = n + 1
end

* PHASE TIMES
* Every cycle after the idle ones, but the last, whose clock stops in phi2. P starts when the last of its
* switches has closed (reference, cfo, con from P2 on, and c2) and ends when htv starts to open.
let cmp_p1 = 1
let cmp_p2 = 1
let gap2 = 0
let plen = 0
let pwin = 1
let n = 0
while n lt length(cycles) - 1
  let cycle = cycles[n]
  if cycle lt 16
    let t0 = (first + period * n - 2) * 1n
    let fall_ns = first + period * (n + 0.5)
    let t1 = (fall_ns - 2) * 1n
    let t2 = (fall_ns + 2) * 1n
    meas tran t_cmp when cmp_clk_n=0.5 rise=1 td=$&t0
    meas tran t_p1 when c1_n=0.5 rise=1 td=$&t0
    meas tran t_p2f when c2_n=0.5 fall=1 td=$&t0
    let x = t_p1 - t_cmp
    let cmp_p1 = (x + cmp_p1 - abs(x - cmp_p1)) / 2
    let x = t_p2f - t_cmp
    let cmp_p2 = (x + cmp_p2 - abs(x - cmp_p2)) / 2
    meas tran t_p1f when c1_n=0.5 fall=1 td=$&t1
    meas tran t_p2 when c2_n=0.5 rise=1 td=$&t1
    let x = t_p2 - t_p1f
    let gap2 = (x + gap2 + abs(x - gap2)) / 2
    meas tran t_p2f when c2_n=0.5 fall=1 td=$&t2
    let x = t_p2f - t_p2
    let plen = (x + plen + abs(x - plen)) / 2
    if cycle ge 1 and cycle le 14
      set closing = ( ref cfo )
      if cycle ge 2
        set closing = ( ref cfo con )
      end
      let start = t_p2
      foreach name $closing
        meas tran on_n when {$name}_n=0.5 rise=1 td=$&t1
        meas tran on_b when {$name}_bn=0.5 fall=1 td=$&t1
        let x = (on_n + on_b + abs(on_n - on_b)) / 2
        let start = (x + start + abs(x - start)) / 2
      end
      let t3 = (first + period * (n + 1) - 2) * 1n
      meas tran off_n when htv_n=0.5 fall=1 td=$&t3
      meas tran off_b when htv_bn=0.5 rise=1 td=$&t3
      let x = (off_n + off_b - abs(off_n - off_b)) / 2 - start
      echo "* amplify window from $&fall_ns ns: $&x"
      let pwin = (x + pwin - abs(x - pwin)) / 2
    end
  end
  let n = n + 1
end

* CON HELD FROM T INTO T HELD
meas tran con_low min con_n from=2082.5n to=2707.5n

* CROSSINGS UNDER THE DISTURBANCE
let samples = length(time)
let inside = (time gt 2995n) * (time lt 3100n)
let inside = inside[1,samples-1]
let level = p2_n gt 0.5
let flips = abs(level[1,samples-1] - level[0,samples-2]) * inside
let phi2_crossings = mean(flips) * length(flips)
let level = tail_n gt 0.5
let flips = abs(level[1,samples-1] - level[0,samples-2]) * inside
let tail_crossings = mean(flips) * length(flips)

* SWITCHES AFTER RST_N WITH THE CLOCK STOPPED
* Highest control, in volts, before and after rst_n falls. c1 and c2 follow the stopped clock and are left out.
let closed = v(smp)
foreach name scm stv con cso cfo rp rn htv hts ors
  let closed = (closed + v($name) + abs(closed - v($name))) / 2
end
meas tran rst_before_v min closed from=7112.5n to=7157.5n
meas tran rst_after_v max closed from=7182.5n to=7262.5n
let rst_switches_open = (rst_before_v gt 0.9 * v(vddd)[0]) * (rst_after_v lt 0.1 * v(vddd)[0])

* EDGE TIMES
* First rise and fall of each control within 60 ns of a clock edge, from the clock pin's mid-rail crossing, in
* the first cycles 0, 1, 2 and 15 and in the estimation cycle
foreach mark 2 3 4 6 7
  let cycle = cycles[$mark]
  set label = "cycle $&cycle"
  if $mark eq estimation
    set label = "cycle $&cycle estimation"
  end
  foreach half 0 1
    set edge = rise
    if $half eq 1
      set edge = fall
    end
    let t0 = (first + period * ($mark + $half / 2) - 2) * 1n
    meas tran t_clk when clk_n=0.5 $edge=1 td=$&t0
    let inside = (time gt t_clk) * (time lt t_clk + 60n)
    let inside = inside[1,samples-1]
    let stamps = time[1,samples-1] - t_clk
    foreach name smp scm stv con cso cfo rp rn htv hts ors c1 c2 cmp_clk
      let level = (v($name) / v(vddd)) gt 0.5
      let up = (level[1,samples-1] gt level[0,samples-2]) * inside
      let down = (level[1,samples-1] lt level[0,samples-2]) * inside
      let t_up = vecmin(stamps * up + 1 - up) * 1e9
      let t_down = vecmin(stamps * down + 1 - down) * 1e9
      if t_up lt 1e8
        echo "* edge $name rises $&t_up ns after the clock $edge of $label"
      end
      if t_down lt 1e8
        echo "* edge $name falls $&t_down ns after the clock $edge of $label"
      end
    end
  end
end

* FIGURES
let bbm_ns = bbm * 1e9
let cmp_to_phi1_ns = cmp_p1 * 1e9
let cmp_to_p2_fall_ns = cmp_p2 * 1e9
let gap_phi2_ns = gap2 * 1e9
let p_window_ns = pwin * 1e9
let p_len_ns = plen * 1e9
let ch_to_ref_ns = ch_ref * 1e9
let con_held_min = con_low
echo "bbm_ns = $&bbm_ns"
echo "cmp_to_phi1_ns = $&cmp_to_phi1_ns"
echo "cmp_to_p2_fall_ns = $&cmp_to_p2_fall_ns"
echo "gap_phi2_ns = $&gap_phi2_ns"
echo "p_window_ns = $&p_window_ns"
echo "p_len_ns = $&p_len_ns"
echo "ch_to_ref_ns = $&ch_to_ref_ns"
echo "con_held_min = $&con_held_min"
echo "phi2_crossings = $&phi2_crossings"
echo "tail_crossings = $&tail_crossings"
echo "rst_switches_open = $&rst_switches_open"
.endc
.end
