* Iglint tuning sweep
.param band=1 t_en=5n t_off=1 t_start=45n t_point=44n
.include spice/iglint.spice
.include benches/frontend.spice

* ENABLE
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_src en 500

* SCHEDULE
* Each code holds for three points, VTUNE at 0.3, 0.9 and 1.5 V. The post measures the
* last 30 ns of each point, so 14 ns are left to settle.
vc0 code0_src 0 pulse(0 {vdd} {t_start+3*t_point-200p} 200p 200p {3*t_point-200p} {6*t_point})
rc0 code0_src code0 500
vc1 code1_src 0 pulse(0 {vdd} {t_start+6*t_point-200p} 200p 200p {6*t_point-200p} {12*t_point})
rc1 code1_src code1 500
vc2 code2_src 0 pulse(0 {vdd} {t_start+12*t_point-200p} 200p 200p {12*t_point-200p} {24*t_point})
rc2 code2_src code2 500
vtune_src vtune_src 0 pwl(0 0.3 {t_point-200p} 0.3 {t_point} 0.9 {2*t_point-200p} 0.9 {2*t_point} 1.5 {3*t_point-200p} 1.5 {3*t_point} 0.3) r=0 td={t_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1101n 0 10p
let lop = v(lop)
let lon = v(lon)
let code0 = v(code0_src)
let code1 = v(code1_src)
let code2 = v(code2_src)
let vtune = v(vtune_src)
let idd = -i(vdd)
wrdata tuning.txt lop lon code0 code1 code2 vtune idd
.endc
.end
