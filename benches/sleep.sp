* Iglint sleep current
.param band=0 vtune=0.9 t_en=5n t_off=35n
.include spice/iglint.spice
.include benches/frontend.spice

* ENABLE AND CODE
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd} {t_off} {vdd} {t_off+200p} 0)
ren en_src en 500
vcode code_src 0 {vdd}
rc0 code_src code0 500
rc1 code_src code1 500
rc2 code_src code2 500
vtune_src vtune_src 0 {vtune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BANDS
* Nodes between two off devices move only on leakage, so EN stays low for 60 us.
foreach b 0 1
  alterparam band = $b
  reset
  tran 100p 60u 0 10n
  let en = v(en)
  let idd = -i(vdd)
  wrdata sleep_b{$b}.txt en idd
  destroy all
end
.endc
.end
