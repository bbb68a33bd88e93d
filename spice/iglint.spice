* Iglint top level
.subckt iglint VDD VSS EN BAND CODE0 CODE1 CODE2 VTUNE IREF LOP LON

* BLOCKS
xbias VDD VSS IREF CODE0 CODE1 CODE2 VTUNE EN igyr ineg ibuf irep ifix biasgen
xres VDD VSS tankp tankn intp intn igyr irep BAND pbias vcg resonator
xneg VDD VSS tankp tankn ineg ifix pcas pbias neggm
xfs VDD VSS EN enb tankp tankn intp intn pbias pcas vcg faststart
xbuf VDD VSS tankp tankn ibuf EN LOP LON cmlbuf

* WIRE LOADS
* Estimated routes between blocks at 20 fF per 100 um of metal 2. The wiring inside the
* resonator and neggm comes from their extracted layouts.
* tank from the resonator to neggm and the buffer, 30 um a side
cw_tankp tankp VSS 6f
cw_tankn tankn VSS 6f
* biasgen outputs across the core, 100 um each
cw_igyr igyr VSS 20f
cw_ineg ineg VSS 20f
cw_ifix ifix VSS 20f
cw_ibuf ibuf VSS 20f
* replica current into the resonator's bias corner, 50 um
cw_irep irep VSS 10f
* bias lines shared with faststart, 50 um each
cw_pbias pbias VSS 10f
cw_pcas pcas VSS 10f
cw_vcg vcg VSS 10f
* outputs to the mixer, 100 um a side
cw_lop LOP VSS 20f
cw_lon LON VSS 20f
.ends
