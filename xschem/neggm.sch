v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL MIRROR} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MD0 W=4 L=0.5 nf=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=INEG}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INEG}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {INEG diode} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MT W=9 L=0.5 nf=2}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=INEG}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VSS}
T {tail 2.25 x INEG, sets the tank amplitude} 340 -290 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIR} 0 -120 0 0 0.4 0.4 {}
T {Gates are AC coupled, because the active inductor conducts Gm1 at DC and a DC-coupled pair would latch.} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MPA W=6 L=0.15 nf=1}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=TANKP}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=GA}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {gm above the tank loss at the lowest code} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MPB W=6 L=0.15 nf=1}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=TANKN}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=GB}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CCA W=7 L=7}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=TANKN}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=GA}
T {100 fF, ten times the pair's Cgs} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CCB W=7 L=7}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=TANKP}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=GB}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RBA W=0.35 L=28}
C {lab_pin.sym} 1100 -30 0 1 {name=l21 lab=GA}
C {lab_pin.sym} 1100 30 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 1080 0 0 0 {name=l23 lab=VSS}
T {25 kohm, the gate DC restores in 3 ns} 1120 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RBB W=0.35 L=28}
C {lab_pin.sym} 1300 -30 0 1 {name=l24 lab=GB}
C {lab_pin.sym} 1300 30 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=VSS}
T {CASCODE SOURCES AND GATE BIAS} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MDB W=4 L=0.5 nf=2}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=PCASC}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=INEG}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPD W=8 L=0.5 nf=2}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=PCAS}
C {lab_pin.sym} 320 330 0 1 {name=l33 lab=NREF}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=VDD}
T {self-biased cascode reference} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPDC W=8 L=0.5 nf=2}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=NREF}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=PCASC}
C {lab_pin.sym} 620 330 0 1 {name=l37 lab=PCAS}
C {lab_pin.sym} 620 300 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RCS W=1 L=10}
C {lab_pin.sym} 900 270 0 1 {name=l39 lab=PCAS}
C {lab_pin.sym} 900 330 0 1 {name=l40 lab=PCASC}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=VSS}
T {4 kohm, keeps MPD out of triode} 920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MIP W=9 L=0.5 nf=1}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=PCAS}
C {lab_pin.sym} 20 530 0 1 {name=l44 lab=NIP}
C {lab_pin.sym} 20 500 0 1 {name=l45 lab=VDD}
T {returns half the tail to each side} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MIPC W=9 L=0.5 nf=1}
C {lab_pin.sym} 20 620 0 1 {name=l46 lab=NIP}
C {lab_pin.sym} -20 650 0 0 {name=l47 lab=PCASC}
C {lab_pin.sym} 20 680 0 1 {name=l48 lab=TANKP}
C {lab_pin.sym} 20 650 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MIN W=9 L=0.5 nf=1}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l51 lab=PCAS}
C {lab_pin.sym} 320 530 0 1 {name=l52 lab=NIN}
C {lab_pin.sym} 320 500 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MINC W=9 L=0.5 nf=1}
C {lab_pin.sym} 320 620 0 1 {name=l54 lab=NIN}
C {lab_pin.sym} 280 650 0 0 {name=l55 lab=PCASC}
C {lab_pin.sym} 320 680 0 1 {name=l56 lab=TANKN}
C {lab_pin.sym} 320 650 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPV W=8 L=0.5 nf=1}
C {lab_pin.sym} 620 470 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l59 lab=PCAS}
C {lab_pin.sym} 620 530 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 620 500 0 1 {name=l61 lab=VDD}
T {gate bias branch, 1 x INEG, low impedance for a fast wake} 640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 650 0 0 {name=MVR W=4 L=0.15 nf=1}
C {lab_pin.sym} 620 620 0 1 {name=l62 lab=VBN}
C {lab_pin.sym} 580 650 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 620 680 0 1 {name=l64 lab=VRT}
C {lab_pin.sym} 620 650 0 1 {name=l65 lab=VSS}
T {pair replica} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 650 0 0 {name=RVR W=0.35 L=5}
C {lab_pin.sym} 900 620 0 1 {name=l66 lab=VRT}
C {lab_pin.sym} 900 680 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 880 650 0 0 {name=l68 lab=VSS}
T {4.5 kohm, tail headroom grows with current} 920 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=CVB W=4 L=4}
C {lab_pin.sym} 1200 620 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 1200 680 0 1 {name=l70 lab=VSS}
T {LOW BAND BOOST} 0 800 0 0 0.4 0.4 {}
T {The low band's banks add switch loss, so BAND = 0 adds one INEG to the tail and half of it to each side.} 0 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MIBP W=1 L=0.15 nf=1}
C {lab_pin.sym} 20 920 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -20 950 0 0 {name=l72 lab=BAND}
C {lab_pin.sym} 20 980 0 1 {name=l73 lab=BANDB}
C {lab_pin.sym} 20 950 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MIBN W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=BANDB}
C {lab_pin.sym} -20 1100 0 0 {name=l76 lab=BAND}
C {lab_pin.sym} 20 1130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 950 0 0 {name=MTX W=4 L=0.5 nf=2}
C {lab_pin.sym} 320 920 0 1 {name=l79 lab=TAIL}
C {lab_pin.sym} 280 950 0 0 {name=l80 lab=INEG}
C {lab_pin.sym} 320 980 0 1 {name=l81 lab=TX}
C {lab_pin.sym} 320 950 0 1 {name=l82 lab=VSS}
T {1 x INEG} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MSX W=2 L=0.15 nf=1}
C {lab_pin.sym} 320 1070 0 1 {name=l83 lab=TX}
C {lab_pin.sym} 280 1100 0 0 {name=l85 lab=BANDB}
C {lab_pin.sym} 320 1130 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=MIXP W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 920 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 580 950 0 0 {name=l89 lab=PCAS}
C {lab_pin.sym} 620 980 0 1 {name=l90 lab=NXP}
C {lab_pin.sym} 620 950 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MIXPC W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 1070 0 1 {name=l92 lab=NXP}
C {lab_pin.sym} 580 1100 0 0 {name=l93 lab=PCASC}
C {lab_pin.sym} 620 1130 0 1 {name=l94 lab=KXP}
C {lab_pin.sym} 620 1100 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MSXP W=2 L=0.15 nf=1}
C {lab_pin.sym} 620 1220 0 1 {name=l96 lab=KXP}
C {lab_pin.sym} 580 1250 0 0 {name=l97 lab=BAND}
C {lab_pin.sym} 620 1280 0 1 {name=l98 lab=TANKP}
C {lab_pin.sym} 620 1250 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=MIXN W=4 L=0.5 nf=1}
C {lab_pin.sym} 920 920 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 880 950 0 0 {name=l101 lab=PCAS}
C {lab_pin.sym} 920 980 0 1 {name=l102 lab=NXN}
C {lab_pin.sym} 920 950 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MIXNC W=4 L=0.5 nf=1}
C {lab_pin.sym} 920 1070 0 1 {name=l104 lab=NXN}
C {lab_pin.sym} 880 1100 0 0 {name=l105 lab=PCASC}
C {lab_pin.sym} 920 1130 0 1 {name=l106 lab=KXN}
C {lab_pin.sym} 920 1100 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MSXN W=2 L=0.15 nf=1}
C {lab_pin.sym} 920 1220 0 1 {name=l108 lab=KXN}
C {lab_pin.sym} 880 1250 0 0 {name=l109 lab=BAND}
C {lab_pin.sym} 920 1280 0 1 {name=l110 lab=TANKN}
C {lab_pin.sym} 920 1250 0 1 {name=l111 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=TANKP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=TANKN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=INEG}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=PCAS}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=BAND}
