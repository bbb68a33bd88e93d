v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=IBUF}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=EN}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=LOP}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=LON}
T {ENABLE AND MIRROR} -40 -1020 0 0 0.4 0.4 {}
T {Every FET is nf=1 with mult for fingers, because the kit's binned models misbehave for some nf>1 sizes (an lvt W=6 nf=6 carries almost no current).} -40 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=SLEEP}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
T {minimum inverter, static load only} 160 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l5 lab=SLEEP}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l8 lab=VSS}
T {minimum inverter} 160 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=IBUF}
C {lab_pin.sym} -20 -500 0 0 {name=l10 lab=SLEEP}
C {lab_pin.sym} 20 -470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VSS}
T {holds IBUF and every tail gate at VSS in sleep} 160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M6 L=0.3 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=IBUF}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=IBUF}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VSS}
T {diode, 2 units of 10 uA; L=0.3 for low sleep leakage with a small mirror gate} 160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M9 L=0.3 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=BIAS}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=IBUF}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VSS}
T {20 uA into R1} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M7 L=0.3 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=TAIL1}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=IBUF}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
T {200 uA stage 1 tail} 160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 L=0.3 W=1 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=TAIL2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=IBUF}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {300 uA stage 2 tail} 160 290 0 0 0.2 0.2 {}
T {INPUT COUPLING} 660 -1020 0 0 0.4 0.4 {}
T {BIAS sits 0.5 V below VDD in run and at VDD in sleep, so the pair keeps its headroom as VDD moves.} 660 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -900 0 0 {name=R1 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -930 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 700 -870 0 1 {name=l30 lab=BIAS}
C {lab_pin.sym} 680 -900 0 0 {name=l31 lab=VSS}
T {25 kohm x 20 uA = 0.5 V drop, tracks the load resistors} 860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -700 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 1 {name=l32 lab=INP}
C {lab_pin.sym} 700 -670 0 1 {name=l33 lab=GATEP}
T {about 55 fF, 0.85 of the tank reaches the gate; bottom plate on the gate side} 860 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l34 lab=INN}
C {lab_pin.sym} 700 -470 0 1 {name=l35 lab=GATEN}
T {as C1} 860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R2 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l36 lab=GATEP}
C {lab_pin.sym} 700 -270 0 1 {name=l37 lab=BIAS}
C {lab_pin.sym} 680 -300 0 0 {name=l38 lab=VSS}
T {36 kohm: 70 MHz high-pass with C1, 2.3 ns to follow BIAS at wake} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=R3 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -130 0 1 {name=l39 lab=GATEN}
C {lab_pin.sym} 700 -70 0 1 {name=l40 lab=BIAS}
C {lab_pin.sym} 680 -100 0 0 {name=l41 lab=VSS}
T {as R2} 860 -110 0 0 0.2 0.2 {}
T {STAGE 1} 1360 -1020 0 0 0.4 0.4 {}
T {Cascoded so the input sees no Miller gain, which keeps the tank load near 8 fF a side.} 1360 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -900 0 0 {name=R4 W=0.69 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -930 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1400 -870 0 1 {name=l43 lab=MIDP}
C {lab_pin.sym} 1380 -900 0 0 {name=l44 lab=VSS}
T {5 kohm: 1 V swing a side at 200 uA, gain about 6 up to 1 GHz} 1560 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -700 0 0 {name=R5 W=0.69 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1400 -670 0 1 {name=l46 lab=MIDN}
C {lab_pin.sym} 1380 -700 0 0 {name=l47 lab=VSS}
T {as R4} 1560 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -500 0 0 {name=M2P L=0.15 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l48 lab=MIDN}
C {lab_pin.sym} 1380 -500 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 -470 0 1 {name=l50 lab=CASCODEN}
C {lab_pin.sym} 1420 -500 0 1 {name=l51 lab=VSS}
T {cascode as wide as M1P, gate on VDD} 1560 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M2N L=0.15 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l52 lab=MIDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l54 lab=CASCODEP}
C {lab_pin.sym} 1420 -300 0 1 {name=l55 lab=VSS}
T {as M2P} 1560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M1P L=0.15 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l56 lab=CASCODEN}
C {lab_pin.sym} 1380 -100 0 0 {name=l57 lab=GATEP}
C {lab_pin.sym} 1420 -70 0 1 {name=l58 lab=TAIL1}
C {lab_pin.sym} 1420 -100 0 1 {name=l59 lab=VSS}
T {7.5 um at 94 uA: largest gate that keeps the tank load near 8 fF a side} 1560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M1N L=0.15 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l60 lab=CASCODEP}
C {lab_pin.sym} 1380 100 0 0 {name=l61 lab=GATEN}
C {lab_pin.sym} 1420 130 0 1 {name=l62 lab=TAIL1}
C {lab_pin.sym} 1420 100 0 1 {name=l63 lab=VSS}
T {as M1P} 1560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M3P L=0.15 W=0.62 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l64 lab=MIDP}
C {lab_pin.sym} 1380 300 0 0 {name=l65 lab=GATEP}
C {lab_pin.sym} 1420 330 0 1 {name=l66 lab=MIDP}
C {lab_pin.sym} 1420 300 0 1 {name=l67 lab=VSS}
T {overlap cap to the in-phase output, cancels part of M1P Cgd; three fingers made the input conductance negative above 1.5 GHz} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=M3N L=0.15 W=0.62 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l68 lab=MIDN}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=GATEN}
C {lab_pin.sym} 1420 530 0 1 {name=l70 lab=MIDN}
C {lab_pin.sym} 1420 500 0 1 {name=l71 lab=VSS}
T {as M3P} 1560 490 0 0 0.2 0.2 {}
T {STAGE 2} 2460 -1020 0 0 0.4 0.4 {}
T {Drives about 100 fF of mixer gate a side. M5P and M5N cancel the Miller load that M4P and M4N put on MIDP and MIDN.} 2460 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -900 0 0 {name=R6 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -930 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 2500 -870 0 1 {name=l73 lab=LOP}
C {lab_pin.sym} 2480 -900 0 0 {name=l74 lab=VSS}
T {1.67 kohm: 1 Vpp differential at 300 uA, 170 ps with the mixer load} 2660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -700 0 0 {name=R7 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -730 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2500 -670 0 1 {name=l76 lab=LON}
C {lab_pin.sym} 2480 -700 0 0 {name=l77 lab=VSS}
T {as R6} 2660 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -500 0 0 {name=M4P L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l78 lab=LON}
C {lab_pin.sym} 2480 -500 0 0 {name=l79 lab=MIDP}
C {lab_pin.sym} 2520 -470 0 1 {name=l80 lab=TAIL2}
C {lab_pin.sym} 2520 -500 0 1 {name=l81 lab=VSS}
T {12 um: Vdsat 0.11 V, so about 0.16 V at MIDP-MIDN steers the whole tail} 2660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -300 0 0 {name=M4N L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l82 lab=LOP}
C {lab_pin.sym} 2480 -300 0 0 {name=l83 lab=MIDN}
C {lab_pin.sym} 2520 -270 0 1 {name=l84 lab=TAIL2}
C {lab_pin.sym} 2520 -300 0 1 {name=l85 lab=VSS}
T {as M4P} 2660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 0 {name=M5P L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l86 lab=LOP}
C {lab_pin.sym} 2480 -100 0 0 {name=l87 lab=MIDP}
C {lab_pin.sym} 2520 -70 0 1 {name=l88 lab=LOP}
C {lab_pin.sym} 2520 -100 0 1 {name=l89 lab=VSS}
T {16 um, 1.33 x M4P: two overlaps per finger give 2.7 x its Cgd, which nulls it at a stage gain of 2.2} 2660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=M5N L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l90 lab=LON}
C {lab_pin.sym} 2480 100 0 0 {name=l91 lab=MIDN}
C {lab_pin.sym} 2520 130 0 1 {name=l92 lab=LON}
C {lab_pin.sym} 2520 100 0 1 {name=l93 lab=VSS}
T {as M5P} 2660 90 0 0 0.2 0.2 {}
