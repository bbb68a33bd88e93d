* RECEIVING BLOCKS
* Each output feeds its own block behind an ammeter, with the top level's wire loads.
* The tank is held at its running common mode, so the core cannot oscillate.
* IFIX is a sink, so its ammeter is turned to read the current into biasgen.
.param vtank=0.65
vmgyr igyr igyr_in 0
vmneg ineg ineg_in 0
vmbuf ibuf ibuf_in 0
vmrep irep irep_in 0
vmfix ifix_in ifix 0
cw_igyr igyr 0 20f
cw_ineg ineg 0 20f
cw_ibuf ibuf 0 20f
cw_irep irep 0 10f
cw_ifix ifix 0 20f

xres vdd 0 tankp tankn intp intn igyr_in irep_in band pbias vcg resonator
xneg vdd 0 tankp tankn ineg_in ifix_in pcas pbias neggm
xfs vdd 0 en enb tankp tankn intp intn pbias pcas vcg faststart
xbuf vdd 0 tankp tankn ibuf_in en lop lon cmlbuf
cw_pbias pbias 0 10f
cw_pcas pcas 0 10f
cw_vcg vcg 0 10f
cw_lop lop 0 20f
cw_lon lon 0 20f

vtankp tankp 0 {vtank}
vtankn tankn 0 {vtank}
vband band_src 0 {band*vdd}
rband band_src band 500
