* SUPPLY
vdd vdd 0 {vdd}

* PINS
* Logic pins through 500 ohm with 200 ps edges, VTUNE through 10 kohm.
vband band_src 0 {band*vdd}
rband band_src band 500
rtune vtune_src vtune 10k

* REFERENCE CURRENT
* The bias distribution wakes and sleeps with EN, so IREF follows it.
iref 0 iref pwl(0 0 {t_en} 0 {t_en+1n} 10u {t_off} 10u {t_off+1n} 0)
rref iref 0 10meg
cref iref 0 200f

* DEVICE UNDER TEST
xdut vdd 0 en band code0 code1 code2 vtune iref lop lon iglint

* MIXER SWITCH GATES
* 103 fF of gate per side at the output common mode (1.56 V), from an AC run.
xmixp 0 lop 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmixn 0 lon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
