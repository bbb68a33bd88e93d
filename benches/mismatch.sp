* Iglint frequency under mismatch at both fine-tune ends of every code
.param band=1 t_en=5n t_off=1 t_start=45n t_point=38n
.include spice/iglint.spice
.include benches/frontend.spice

* ENABLE
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_src en 500

* SCHEDULE
* CODE counts up at VTUNE = 0.3 V and back down at 1.5 V, so every step but the
* VTUNE one moves a single code.
vc0 code0_src 0 pwl(0 0 {t_start+1*t_point-200p} 0 {t_start+1*t_point} {vdd} {t_start+2*t_point-200p} {vdd} {t_start+2*t_point} 0 {t_start+3*t_point-200p} 0 {t_start+3*t_point} {vdd} {t_start+4*t_point-200p} {vdd} {t_start+4*t_point} 0 {t_start+5*t_point-200p} 0 {t_start+5*t_point} {vdd} {t_start+6*t_point-200p} {vdd} {t_start+6*t_point} 0 {t_start+7*t_point-200p} 0 {t_start+7*t_point} {vdd} {t_start+9*t_point-200p} {vdd} {t_start+9*t_point} 0 {t_start+10*t_point-200p} 0 {t_start+10*t_point} {vdd} {t_start+11*t_point-200p} {vdd} {t_start+11*t_point} 0 {t_start+12*t_point-200p} 0 {t_start+12*t_point} {vdd} {t_start+13*t_point-200p} {vdd} {t_start+13*t_point} 0 {t_start+14*t_point-200p} 0 {t_start+14*t_point} {vdd} {t_start+15*t_point-200p} {vdd} {t_start+15*t_point} 0)
rc0 code0_src code0 500
vc1 code1_src 0 pwl(0 0 {t_start+2*t_point-200p} 0 {t_start+2*t_point} {vdd} {t_start+4*t_point-200p} {vdd} {t_start+4*t_point} 0 {t_start+6*t_point-200p} 0 {t_start+6*t_point} {vdd} {t_start+10*t_point-200p} {vdd} {t_start+10*t_point} 0 {t_start+12*t_point-200p} 0 {t_start+12*t_point} {vdd} {t_start+14*t_point-200p} {vdd} {t_start+14*t_point} 0)
rc1 code1_src code1 500
vc2 code2_src 0 pwl(0 0 {t_start+4*t_point-200p} 0 {t_start+4*t_point} {vdd} {t_start+12*t_point-200p} {vdd} {t_start+12*t_point} 0)
rc2 code2_src code2 500
vtune_src vtune_src 0 pwl(0 0.3 {t_start+8*t_point-200p} 0.3 {t_start+8*t_point} 1.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 653n 0 10p
let lop = v(lop)
let lon = v(lon)
let code0 = v(code0_src)
let code1 = v(code1_src)
let code2 = v(code2_src)
let vtune = v(vtune_src)
wrdata mismatch.txt lop lon code0 code1 code2 vtune
.endc
.end
