* Iglint wake from sleep
.param band=1 code=4 vtune=0.9 t_en=5n t_off=1 t_sleep=1 t_rewake={t_off+t_sleep}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam run_supply={vdd} run_band={band}
.include spice/iglint.spice
.include benches/frontend.spice

* ENABLE AND CODE
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd} {t_off} {vdd} {t_off+200p} 0 {t_rewake} 0 {t_rewake+200p} {vdd})
ren en_src en 500
vc0 code0_src 0 {bit0*vdd}
rc0 code0_src code0 500
vc1 code1_src 0 {bit1*vdd}
rc1 code1_src code1 500
vc2 code2_src 0 {bit2*vdd}
rc2 code2_src code2 500
vtune_src vtune_src 0 {vtune}

* IREF AGAIN FOR A SECOND WAKE
iref_rewake 0 iref pwl(0 0 {t_rewake} 0 {t_rewake+1n} 10u)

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
* Codes 0, 4 and 7 at mid tune, and both ends of the tuning range. faststart's delay nodes
* and the bank pull-ups are slowest at low supply, so the second wakes (band 0) and the
* BAND lead (band 1) run at the 1.62 V corners alone.
set cases = ( 1 2 3 4 5 )
if ($&run_supply < 1.7) & ($&run_band = 0)
  set cases = ( $cases 6 7 )
end
if ($&run_supply < 1.7) & ($&run_band = 1)
  set cases = ( $cases 8 )
end
foreach case $cases
  set stop = 160n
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

  * second wake after 60 ns awake, too soon and at the shortest sleep
  if $case = 6
    alterparam code = 1
    alterparam vtune = 1.5
    alterparam t_off = 65n
    alterparam t_sleep = 5n
    set tag = short_sleep5
    set stop = 190n
  end
  if $case = 7
    alterparam t_sleep = 15n
    set tag = sleep15
    set stop = 200n
  end

  * BAND from 0 to 1 during the sleep, at the shortest lead
  if $case = 8
    alterparam band_sleep = 0
    alterparam t_band = 5n
    alterparam t_en = 205n
    alterparam code = 4
    alterparam vtune = 0.9
    set tag = band_lead200
    set stop = 360n
  end

  reset
  tran 10p $stop 0 10p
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
