* Iglint wake from sleep
.param band=1 code=4 vtune=0.9 t_en=5n t_off=1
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

* LINEAR RANGE
* Two copies of the resonator at the DUT's own bias replay its tank voltage, one whole and
* one at a tenth of the differential swing, and their port currents show the compression.
elin_igyr lin_igyr 0 xdut.igyr 0 1
elin_irep lin_irep 0 xdut.irep 0 1
elinp linp 0 xdut.tankp 0 1
elinn linn 0 xdut.tankn 0 1
bsmlp smlp 0 v = (v(xdut.tankp) + v(xdut.tankn)) / 2 + 0.05 * (v(xdut.tankp) - v(xdut.tankn))
bsmln smln 0 v = (v(xdut.tankp) + v(xdut.tankn)) / 2 - 0.05 * (v(xdut.tankp) - v(xdut.tankn))
xlin vdd 0 linp linn lin_intp lin_intn lin_igyr lin_irep band lin_pbias lin_vcg resonator
xsml vdd 0 smlp smln sml_intp sml_intn lin_igyr lin_irep band sml_pbias sml_vcg resonator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CASES
* Codes 0, 4 and 7 at mid tune, and both ends of the tuning range.
foreach case 1 2 3 4 5
  if $case = 1
    alterparam code = 0
    alterparam vtune = 0.3
    set tag = c0_v300
  end
  if $case = 2
    alterparam code = 0
    alterparam vtune = 0.9
    set tag = c0_v900
  end
  if $case = 3
    alterparam code = 4
    alterparam vtune = 0.9
    set tag = c4_v900
  end
  if $case = 4
    alterparam code = 7
    alterparam vtune = 0.9
    set tag = c7_v900
  end
  if $case = 5
    alterparam code = 7
    alterparam vtune = 1.5
    set tag = c7_v1500
  end
  reset
  tran 10p 160n 0 10p
  let tankp = v(xdut.tankp)
  let tankn = v(xdut.tankn)
  let ibias = v(xdut.xres.xr) - v(xdut.irep)
  let en = v(en)
  let lop = v(lop)
  let lon = v(lon)
  let ilarge = (i(elinp) - i(elinn)) / 2
  let ismall = (i(bsmlp) - i(bsmln)) / 2
  wrdata wake_{$tag}.txt en lop lon tankp tankn ibias ilarge ismall
  destroy all
end
.endc
.end
