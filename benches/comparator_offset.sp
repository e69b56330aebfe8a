WIMBEX comparator input offset of one sample

* SUPPLIES AND REFERENCES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 100n

* ONE CLOCK EDGE THROUGH THE PHASE GENERATOR'S BUFFER
vclock clk_s 0 pulse(0 {vddd} 20n 1n 1n 100n 200n)
rclock clk_s clk_in 50
xclock clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* DIFFERENTIAL INPUT UNDER TEST
.param vin=0
vsig_p sig_p 0 {0.9 + vin / 2}
vsig_n sig_n 0 {0.9 - vin / 2}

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

* BISECTION ON THE INPUT, 12 STEPS OVER +-40 MV
.control
set num_threads=1
setplot const
let low = -40m
let high = 40m
repeat 12
  setplot const
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 20p 60n
  let decided = v(q)[length(v(q)) - 1] - v(vdda)[0] / 2
  if decided > 0
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
end
setplot const
let cmp_offset_mv = (low + high) / 2 * 1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
