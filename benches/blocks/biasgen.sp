* biasgen wake from sleep into its receiving loads
.param band=1 code=0 vtune=0.3 t_en=5n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.include benches/blocks/biasgen_loads.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_src en 500
vcode0 code0_src 0 {bit0*vdd}
rcode0 code0_src code0 500
vcode1 code1_src 0 {bit1*vdd}
rcode1 code1_src code1 500
vcode2 code2_src 0 {bit2*vdd}
rcode2 code2_src code2 500
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 10k

* REFERENCE CURRENT
iref 0 iref pwl(0 0 {t_en} 0 {t_en+1n} 10u)
rref iref 0 10meg
cref iref 0 200f

xbias vdd 0 iref code0 code1 code2 vtune en igyr ineg ibuf irep ifix biasgen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CASES
* Code 0 at 0.3 V carries the least current and is the slowest to settle.
foreach case 1 2 3
  if $case = 1
    alterparam code = 0
    alterparam vtune = 0.3
    set tag = c0_v300
  end
  if $case = 2
    alterparam code = 4
    alterparam vtune = 0.9
    set tag = c4_v900
  end
  if $case = 3
    alterparam code = 7
    alterparam vtune = 1.5
    set tag = c7_v1500
  end
  reset
  tran 10p 100n 0 10p
  let en = v(en)
  let igyr = i(vmgyr)
  let ineg = i(vmneg)
  let ibuf = i(vmbuf)
  let irep = i(vmrep)
  let ifix = i(vmfix)
  wrdata biasgen_{$tag}.txt en igyr ineg ibuf irep ifix
  destroy all
end
.endc
.end
