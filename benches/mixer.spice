* MIXER SWITCH GATES
* 103 fF of gate per side at the output common mode (1.56 V), from an AC run.
xmixp 0 lop 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmixn 0 lon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
