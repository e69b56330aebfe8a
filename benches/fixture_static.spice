* Input and controls for the fixture. The deck sets vin, cal, force, t_en and t_start.

* INPUT
Vinp_src inp_src 0 {0.9 + vin / 2}
Rinp inp_src inp 1k
Vinn_src inn_src 0 {0.9 - vin / 2}
Rinn inn_src inn 1k

* CONTROLS
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vddd})
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 50n 0 51n {vddd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vddd} {t_start + 400n} {vddd} {t_start + 401n} 0)
Rstart start_src start 50
Vcal cal_src 0 {cal * vddd}
Rcal cal_src cal 50
Vfv fv_src 0 {force * vddd}
Rfv fv_src force_val 50
