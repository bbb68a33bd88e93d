* Iglint amplitude loop step
.param band=1 code=4 vtune=0.9 t_en=5n t_off=1 t_step=80n i_step=2u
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

* TARGET STEP
* Current into the replica follower's output lifts VREF by about 3 mV a uA, which
* moves the loop's reference in settled oscillation. The marker only times the step.
istep 0 xdut.xneg.vref pwl(0 0 {t_step} 0 {t_step+200p} {i_step})
vmark mark 0 pwl(0 0 {t_step} 0 {t_step+200p} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn mark xdut.tankp xdut.tankn
tran 10p 170n 0 10p
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let mark = v(mark)
wrdata step.txt tankp tankn mark
.endc
.end
