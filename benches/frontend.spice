* SUPPLY
vdd vdd 0 {vdd}

* PINS
* Logic pins through 500 ohm with 200 ps edges, VTUNE through 10 kohm.
* BAND holds band_sleep until t_band, so a bench can change it during a sleep. Set them
* with alterparam, because a deck's own .param line for them loses to this one.
.param band_sleep={band} t_band=1n
vband band_src 0 pwl(0 {band_sleep*vdd} {t_band} {band_sleep*vdd} {t_band+200p} {band*vdd})
rband band_src band 500
rtune vtune_src vtune 10k

* REFERENCE CURRENT
* The bias distribution wakes and sleeps with EN, so IREF follows it.
iref 0 iref pwl(0 0 {t_en} 0 {t_en+1n} 10u {t_off} 10u {t_off+1n} 0)
rref iref 0 10meg
cref iref 0 200f

* DEVICE UNDER TEST
xdut vdd 0 en band code0 code1 code2 vtune iref lop lon iglint

.include benches/mixer.spice
