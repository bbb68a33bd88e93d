* Iglint frequency under mismatch at one held code and fine-tune point
.param band=1 held_code=0 held_vtune=0.3 t_en=5n t_off=1
.param code={held_code} vtune={held_vtune}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.include spice/iglint.spice
.include benches/frontend.spice

* ENABLE AND CODE
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_src en 500
vc0 code0_src 0 {bit0*vdd}
rc0 code0_src code0 500
vc1 code1_src 0 {bit1*vdd}
rc1 code1_src code1 500
vc2 code2_src 0 {bit2*vdd}
rc2 code2_src code2 500
vtune_src vtune_src 0 {vtune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n 0 10p
let lop = v(lop)
let lon = v(lon)
let code0 = v(code0_src)
let code1 = v(code1_src)
let code2 = v(code2_src)
let vtune = v(vtune_src)
wrdata mismatch.txt lop lon code0 code1 code2 vtune
.endc
.end
