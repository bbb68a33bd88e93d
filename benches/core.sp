* Iglint core start-up from the bias step
.param band=1 t_en=5n
* Code 4 at VTUNE = 0.9 V, midway between biasgen's DC bench figures at tt for 0.3 and
* 1.5 V (90.8 and 124.9 uA). The mirrors are not corner-tracked here.
.param igyr=108u ineg=108u irep=40.7u ibuf=20.2u ifix=20u
.include build/netlist/faststart.spice
.include build/netlist/cmlbuf.spice

* SUPPLY
vdd vdd 0 {vdd}

* PINS
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_src en 500
vband band_src 0 {band*vdd}
rband band_src band 500

* BIAS CURRENTS
* Each source steps at the enable edge and sees the output impedance of a mirror.
iigyr 0 igyr_src pwl(0 0 {t_en} 0 {t_en+1n} {igyr})
rigyr igyr_src 0 10meg
cigyr igyr_src 0 200f
vigyr igyr_src igyr 0
iineg 0 ineg pwl(0 0 {t_en} 0 {t_en+1n} {ineg})
rineg ineg 0 10meg
cineg ineg 0 200f
iirep 0 irep pwl(0 0 {t_en} 0 {t_en+1n} {irep})
rirep irep 0 10meg
cirep irep 0 200f
iifix ifix 0 pwl(0 0 {t_en} 0 {t_en+1n} {ifix})
rifix ifix 0 10meg
cifix ifix 0 200f
iibuf 0 ibuf pwl(0 0 {t_en} 0 {t_en+1n} {ibuf})
ribuf ibuf 0 10meg
cibuf ibuf 0 200f

* CORE
xres vdd 0 tankp tankn intp intn igyr irep band pbias vcg resonator
xneg vdd 0 tankp tankn ineg ifix pcas pbias neggm
xfs vdd 0 en enb tankp tankn intp intn pbias pcas vcg faststart
xbuf vdd 0 tankp tankn ibuf en lop lon cmlbuf

* ROUTES BETWEEN BLOCKS
cw_tankp tankp 0 12f
cw_tankn tankn 0 12f
cw_ineg ineg 0 20f
cw_ifix ifix 0 20f
cw_ibuf ibuf 0 20f
cw_pbias pbias 0 10f
cw_pcas pcas 0 10f
cw_vcg vcg 0 10f
cw_lop lop 0 20f
cw_lon lon 0 20f

* MIXER SWITCH GATES
xmixp 0 lop 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmixn 0 lon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* R2 REFERENCE
* M2's current is read across R2, so a copy of R2 with a known current gives its
* resistance at the run's corner and temperature.
iref2 0 rref 100u
vref2 rref rref_in 0
xref2 rref_in 0 sky130_fd_pr__res_generic_po W=1.5 L=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en tankp tankn vigyr#branch xres.s2p intp xres.s2n intn rref vref2#branch
tran 5p 100n 0 5p
let en = v(en)
let tankp = v(tankp)
let tankn = v(tankn)
let igyr = i(vigyr)
let r2p = v(xres.s2p) - v(intp)
let r2n = v(xres.s2n) - v(intn)
let rref = v(rref)
let iref = i(vref2)
wrdata core.txt en tankp tankn igyr r2p r2n rref iref
.endc
.end
