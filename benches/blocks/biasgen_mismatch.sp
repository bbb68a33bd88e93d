* biasgen output currents at every code and both fine-tune ends
.param band=1 code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.include benches/blocks/biasgen_loads.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 500
vcode0 code0_src 0 {bit0*vdd}
rcode0 code0_src code0 500
vcode1 code1_src 0 {bit1*vdd}
rcode1 code1_src code1 500
vcode2 code2_src 0 {bit2*vdd}
rcode2 code2_src code2 500
vtune vtune_src 0 0.3
rtune vtune_src vtune 10k
iref 0 iref 10u
rref iref 0 10meg

xbias vdd 0 iref code0 code1 code2 vtune en igyr ineg ibuf irep ifix biasgen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POINTS
* Operating points with EN held high, so the wake pulse is idle.
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  dc vtune 0.3 1.5 1.2
  let igyr = i(vmgyr)
  let ineg = i(vmneg)
  let ibuf = i(vmbuf)
  let irep = i(vmrep)
  let ifix = i(vmfix)
  wrdata biasgen_mismatch_c{$code}.txt igyr ineg ibuf irep ifix
  destroy all
end
.endc
.end
