* SUPPLY AND BIAS
* The resonator alone, fed as biasgen feeds it, for small-signal benches.
vdd vdd 0 {vdd}
vband band 0 {band*vdd}
igyr 0 igyr {igyr}
irep 0 irep 40u
xres vdd 0 tankp tankn intp intn igyr irep band pbias vcg resonator
