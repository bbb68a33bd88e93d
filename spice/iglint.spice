* Iglint top level
.subckt iglint VDD VSS EN BAND CODE0 CODE1 CODE2 VTUNE IREF LOP LON

* BLOCKS
xbias VDD VSS IREF CODE0 CODE1 CODE2 VTUNE EN igyr ineg ibuf irep ifix biasgen
xres VDD VSS tankp tankn intp intn igyr irep BAND pbias vcg resonator
xneg VDD VSS tankp tankn ineg ifix pcas pbias neggm
xfs VDD VSS EN enb tankp tankn intp intn pbias pcas vcg faststart
xbuf VDD VSS tankp tankn ibuf EN LOP LON cmlbuf

* WIRE LOADS
* Routes between blocks, 20 fF per 100 um of metal 2. The resonator's and neggm's own
* wiring comes from their extracted layouts, so the tank keeps only its 30 um route to
* neggm and the buffer.
cw_tankp tankp VSS 6f
cw_tankn tankn VSS 6f
cw_igyr igyr VSS 20f
cw_ineg ineg VSS 20f
cw_ifix ifix VSS 20f
cw_ibuf ibuf VSS 20f
cw_irep irep VSS 10f
cw_pbias pbias VSS 10f
cw_pcas pcas VSS 10f
cw_vcg vcg VSS 10f
cw_lop LOP VSS 20f
cw_lon LON VSS 20f
.ends
