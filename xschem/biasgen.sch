v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND PRECHARGE PULSE} 0 -520 0 0 0.4 0.4 {}
T {PW is high for about 3 ns after EN rises and opens the precharge switches.} 0 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1P W=1 L=0.15 nf=1}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI1N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MI2P W=2 L=0.15 nf=1}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=EN2}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MI2N W=1 L=0.15 nf=1}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=EN2}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MD1P W=0.42 L=1 nf=1}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=EN2}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=PD1}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MD1N W=0.42 L=1 nf=1}
C {lab_pin.sym} 420 -330 0 1 {name=l21 lab=PD1}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=EN2}
C {lab_pin.sym} 420 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l24 lab=VSS}
T {long-L delay stages} 440 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MD2P W=0.42 L=1 nf=1}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=PD1}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=PD2}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MD2N W=0.42 L=1 nf=1}
C {lab_pin.sym} 620 -330 0 1 {name=l29 lab=PD2}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=PD1}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MD3P W=0.42 L=1 nf=1}
C {lab_pin.sym} 820 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=PD2}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=PD}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MD3N W=0.42 L=1 nf=1}
C {lab_pin.sym} 820 -330 0 1 {name=l37 lab=PD}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=PD2}
C {lab_pin.sym} 820 -270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MG1P W=1 L=0.15 nf=1}
C {lab_pin.sym} 1020 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l42 lab=EN2}
C {lab_pin.sym} 1020 -370 0 1 {name=l43 lab=PWB}
C {lab_pin.sym} 1020 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MG2P W=1 L=0.15 nf=1}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 lab=PWB}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MG1N W=1 L=0.15 nf=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 lab=PWB}
C {lab_pin.sym} 980 -300 0 0 {name=l50 lab=EN2}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 lab=GN}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MG2N W=1 L=0.15 nf=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l53 lab=GN}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 1220 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MI3P W=2 L=0.15 nf=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l58 lab=PWB}
C {lab_pin.sym} 1420 -370 0 1 {name=l59 lab=PW}
C {lab_pin.sym} 1420 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MI3N W=1 L=0.15 nf=1}
C {lab_pin.sym} 1420 -330 0 1 {name=l61 lab=PW}
C {lab_pin.sym} 1380 -300 0 0 {name=l62 lab=PWB}
C {lab_pin.sym} 1420 -270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l64 lab=VSS}
T {REFERENCE} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR W=4 L=0.35 nf=1}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=RA}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=VSS}
T {unit device, 10 uA} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MKR W=2 L=0.15 nf=1}
C {lab_pin.sym} 220 -30 0 1 {name=l69 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 220 30 0 1 {name=l71 lab=RA}
C {lab_pin.sym} 220 0 0 1 {name=l72 lab=VSS}
T {cascode} 240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRCL W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 -30 0 1 {name=l73 lab=IREF}
C {lab_pin.sym} 380 0 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 420 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l76 lab=VSS}
T {sleep clamp} 440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MRH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 620 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l78 lab=EN2}
C {lab_pin.sym} 620 30 0 1 {name=l79 lab=RPRE}
C {lab_pin.sym} 620 0 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRS W=2 L=0.15 nf=1}
C {lab_pin.sym} 820 -30 0 1 {name=l81 lab=RPRE}
C {lab_pin.sym} 780 0 0 0 {name=l82 lab=PW}
C {lab_pin.sym} 820 30 0 1 {name=l83 lab=IREF}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=VSS}
T {dumps RPRE onto IREF at wake} 840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CR W=8 L=8}
C {lab_pin.sym} 1000 -30 0 1 {name=l85 lab=RPRE}
C {lab_pin.sym} 1000 30 0 1 {name=l86 lab=VSS}
T {128 fF, charged to VDD in sleep} 1020 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MQD W=2 L=0.15 nf=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l87 lab=VCN}
C {lab_pin.sym} 1180 0 0 0 {name=l88 lab=VCN}
C {lab_pin.sym} 1220 30 0 1 {name=l89 lab=QA}
C {lab_pin.sym} 1220 0 0 1 {name=l90 lab=VSS}
T {cascode gate bias} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RQA W=0.35 L=20}
C {lab_pin.sym} 1400 -30 0 1 {name=l91 lab=QA}
C {lab_pin.sym} 1400 30 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RQ W=0.35 L=82}
C {lab_pin.sym} 1600 -30 0 1 {name=l94 lab=VQ}
C {lab_pin.sym} 1600 30 0 1 {name=l95 lab=VCN}
C {lab_pin.sym} 1580 0 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MQS W=1 L=0.15 nf=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 1820 30 0 1 {name=l99 lab=VQ}
C {lab_pin.sym} 1820 0 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MQH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l101 lab=VCN}
C {lab_pin.sym} 1980 0 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2020 30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l104 lab=VSS}
T {CODE DAC} 0 180 0 0 0.4 0.4 {}
T {IGYR is 15 uA x (N0 + CODE + t). N0 = 1.33 is the two MA devices.} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MA0 W=4 L=0.35 nf=1}
C {lab_pin.sym} 20 270 0 1 {name=l105 lab=UN}
C {lab_pin.sym} -20 300 0 0 {name=l106 lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MA1 W=4 L=0.35 nf=1}
C {lab_pin.sym} 220 270 0 1 {name=l109 lab=UN}
C {lab_pin.sym} 180 300 0 0 {name=l110 lab=IREF}
C {lab_pin.sym} 220 330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MKN W=4 L=0.15 nf=1}
C {lab_pin.sym} 420 270 0 1 {name=l113 lab=VCPR}
C {lab_pin.sym} 380 300 0 0 {name=l114 lab=VCN}
C {lab_pin.sym} 420 330 0 1 {name=l115 lab=UN}
C {lab_pin.sym} 420 300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RS W=0.35 L=20}
C {lab_pin.sym} 600 270 0 1 {name=l117 lab=SUM}
C {lab_pin.sym} 600 330 0 1 {name=l118 lab=VCPR}
C {lab_pin.sym} 580 300 0 0 {name=l119 lab=VSS}
T {cascode reference below SUM} 620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MB0 W=6 L=0.35 nf=1}
T {15 uA unit, 1.5 x the reference, so code 7 reaches the high band's top at ss_hot} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 1 {name=l120 lab=U0}
C {lab_pin.sym} -20 450 0 0 {name=l121 lab=IREF}
C {lab_pin.sym} 20 480 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 450 0 0 {name=MK0 W=2 L=0.15 nf=1}
C {lab_pin.sym} 220 420 0 1 {name=l124 lab=K0}
C {lab_pin.sym} 180 450 0 0 {name=l125 lab=VCN}
C {lab_pin.sym} 220 480 0 1 {name=l126 lab=U0}
C {lab_pin.sym} 220 450 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MS0A W=1 L=0.15 nf=1}
C {lab_pin.sym} 420 420 0 1 {name=l128 lab=SUM}
C {lab_pin.sym} 380 450 0 0 {name=l129 lab=CODE0}
C {lab_pin.sym} 420 480 0 1 {name=l130 lab=K0}
C {lab_pin.sym} 420 450 0 1 {name=l131 lab=VSS}
T {steers the unit, never starves it} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MS0B W=1 L=0.15 nf=1}
C {lab_pin.sym} 620 420 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 580 450 0 0 {name=l133 lab=C0B}
C {lab_pin.sym} 620 480 0 1 {name=l134 lab=K0}
C {lab_pin.sym} 620 450 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MC0 W=6 L=0.35 nf=1}
C {lab_pin.sym} 20 570 0 1 {name=l136 lab=U1}
C {lab_pin.sym} -20 600 0 0 {name=l137 lab=IREF}
C {lab_pin.sym} 20 630 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MC1 W=6 L=0.35 nf=1}
C {lab_pin.sym} 220 570 0 1 {name=l140 lab=U1}
C {lab_pin.sym} 180 600 0 0 {name=l141 lab=IREF}
C {lab_pin.sym} 220 630 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MK1 W=4 L=0.15 nf=1}
C {lab_pin.sym} 420 570 0 1 {name=l144 lab=K1}
C {lab_pin.sym} 380 600 0 0 {name=l145 lab=VCN}
C {lab_pin.sym} 420 630 0 1 {name=l146 lab=U1}
C {lab_pin.sym} 420 600 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MS1A W=2 L=0.15 nf=1}
C {lab_pin.sym} 620 570 0 1 {name=l148 lab=SUM}
C {lab_pin.sym} 580 600 0 0 {name=l149 lab=CODE1}
C {lab_pin.sym} 620 630 0 1 {name=l150 lab=K1}
C {lab_pin.sym} 620 600 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MS1B W=2 L=0.15 nf=1}
C {lab_pin.sym} 820 570 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l153 lab=C1B}
C {lab_pin.sym} 820 630 0 1 {name=l154 lab=K1}
C {lab_pin.sym} 820 600 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MD0 W=6 L=0.35 nf=1}
C {lab_pin.sym} 20 720 0 1 {name=l156 lab=U2}
C {lab_pin.sym} -20 750 0 0 {name=l157 lab=IREF}
C {lab_pin.sym} 20 780 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=MD1 W=6 L=0.35 nf=1}
C {lab_pin.sym} 220 720 0 1 {name=l160 lab=U2}
C {lab_pin.sym} 180 750 0 0 {name=l161 lab=IREF}
C {lab_pin.sym} 220 780 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=MD2 W=6 L=0.35 nf=1}
C {lab_pin.sym} 420 720 0 1 {name=l164 lab=U2}
C {lab_pin.sym} 380 750 0 0 {name=l165 lab=IREF}
C {lab_pin.sym} 420 780 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=MD3 W=6 L=0.35 nf=1}
C {lab_pin.sym} 620 720 0 1 {name=l168 lab=U2}
C {lab_pin.sym} 580 750 0 0 {name=l169 lab=IREF}
C {lab_pin.sym} 620 780 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 750 0 0 {name=MK2 W=8 L=0.15 nf=1}
C {lab_pin.sym} 820 720 0 1 {name=l172 lab=K2}
C {lab_pin.sym} 780 750 0 0 {name=l173 lab=VCN}
C {lab_pin.sym} 820 780 0 1 {name=l174 lab=U2}
C {lab_pin.sym} 820 750 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 750 0 0 {name=MS2A W=4 L=0.15 nf=1}
C {lab_pin.sym} 1020 720 0 1 {name=l176 lab=SUM}
C {lab_pin.sym} 980 750 0 0 {name=l177 lab=CODE2}
C {lab_pin.sym} 1020 780 0 1 {name=l178 lab=K2}
C {lab_pin.sym} 1020 750 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=MS2B W=4 L=0.15 nf=1}
C {lab_pin.sym} 1220 720 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1180 750 0 0 {name=l181 lab=C2B}
C {lab_pin.sym} 1220 780 0 1 {name=l182 lab=K2}
C {lab_pin.sym} 1220 750 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=MC0P W=1 L=0.15 nf=1}
C {lab_pin.sym} 1420 420 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1380 450 0 0 {name=l185 lab=CODE0}
C {lab_pin.sym} 1420 480 0 1 {name=l186 lab=C0B}
C {lab_pin.sym} 1420 450 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MC0N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 1420 520 0 1 {name=l188 lab=C0B}
C {lab_pin.sym} 1380 550 0 0 {name=l189 lab=CODE0}
C {lab_pin.sym} 1420 580 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1420 550 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MC1P W=1 L=0.15 nf=1}
C {lab_pin.sym} 1620 420 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1580 450 0 0 {name=l193 lab=CODE1}
C {lab_pin.sym} 1620 480 0 1 {name=l194 lab=C1B}
C {lab_pin.sym} 1620 450 0 1 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MC1N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 1620 520 0 1 {name=l196 lab=C1B}
C {lab_pin.sym} 1580 550 0 0 {name=l197 lab=CODE1}
C {lab_pin.sym} 1620 580 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1620 550 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MC2P W=1 L=0.15 nf=1}
C {lab_pin.sym} 1820 420 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=l201 lab=CODE2}
C {lab_pin.sym} 1820 480 0 1 {name=l202 lab=C2B}
C {lab_pin.sym} 1820 450 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MC2N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 1820 520 0 1 {name=l204 lab=C2B}
C {lab_pin.sym} 1780 550 0 0 {name=l205 lab=CODE2}
C {lab_pin.sym} 1820 580 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1820 550 0 1 {name=l207 lab=VSS}
T {SUM MIRROR} 0 900 0 0 0.4 0.4 {}
T {Cascoded PMOS copies of SUM drive IGYR and INEG, which keeps 1% across their 0.45 to 0.95 V loads.} 0 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1050 0 0 {name=MMS W=32 L=0.75 nf=4}
C {lab_pin.sym} 20 1020 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} -20 1050 0 0 {name=l209 lab=SUM}
C {lab_pin.sym} 20 1080 0 1 {name=l210 lab=XS}
C {lab_pin.sym} 20 1050 0 1 {name=l211 lab=VDD}
T {wide and long for matching} 40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MMSC W=32 L=1 nf=4}
C {lab_pin.sym} 20 1170 0 1 {name=l212 lab=XS}
C {lab_pin.sym} -20 1200 0 0 {name=l213 lab=VCP}
C {lab_pin.sym} 20 1230 0 1 {name=l214 lab=SUM}
C {lab_pin.sym} 20 1200 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1050 0 0 {name=MMG W=32 L=0.75 nf=4}
C {lab_pin.sym} 220 1020 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 180 1050 0 0 {name=l217 lab=SUM}
C {lab_pin.sym} 220 1080 0 1 {name=l218 lab=XG}
C {lab_pin.sym} 220 1050 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MMGC W=32 L=1 nf=4}
C {lab_pin.sym} 220 1170 0 1 {name=l220 lab=XG}
C {lab_pin.sym} 180 1200 0 0 {name=l221 lab=VCP}
C {lab_pin.sym} 220 1230 0 1 {name=l222 lab=IGYR}
C {lab_pin.sym} 220 1200 0 1 {name=l223 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1050 0 0 {name=MMN W=32 L=0.75 nf=4}
C {lab_pin.sym} 420 1020 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 380 1050 0 0 {name=l225 lab=SUM}
C {lab_pin.sym} 420 1080 0 1 {name=l226 lab=XN}
C {lab_pin.sym} 420 1050 0 1 {name=l227 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MMNC W=32 L=1 nf=4}
C {lab_pin.sym} 420 1170 0 1 {name=l228 lab=XN}
C {lab_pin.sym} 380 1200 0 0 {name=l229 lab=VCP}
C {lab_pin.sym} 420 1230 0 1 {name=l230 lab=INEG}
C {lab_pin.sym} 420 1200 0 1 {name=l231 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MSH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 620 1020 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 580 1050 0 0 {name=l233 lab=EN2}
C {lab_pin.sym} 620 1080 0 1 {name=l234 lab=SUM}
C {lab_pin.sym} 620 1050 0 1 {name=l235 lab=VDD}
T {sleep clamp} 640 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MSK W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 820 1020 0 1 {name=l236 lab=SPRE}
C {lab_pin.sym} 780 1050 0 0 {name=l237 lab=ENB}
C {lab_pin.sym} 820 1080 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 820 1050 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=MSS W=2 L=0.15 nf=1}
C {lab_pin.sym} 1020 1020 0 1 {name=l240 lab=SUM}
C {lab_pin.sym} 980 1050 0 0 {name=l241 lab=PWB}
C {lab_pin.sym} 1020 1080 0 1 {name=l242 lab=SPRE}
C {lab_pin.sym} 1020 1050 0 1 {name=l243 lab=VDD}
T {pulls SUM toward its running level at wake} 1040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1050 0 0 {name=CS W=8 L=8}
C {lab_pin.sym} 1200 1020 0 1 {name=l244 lab=SPRE}
C {lab_pin.sym} 1200 1080 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 620 1170 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l247 lab=EN2}
C {lab_pin.sym} 620 1230 0 1 {name=l248 lab=VCP}
C {lab_pin.sym} 620 1200 0 1 {name=l249 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MPK W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 820 1170 0 1 {name=l250 lab=PPRE}
C {lab_pin.sym} 780 1200 0 0 {name=l251 lab=ENB}
C {lab_pin.sym} 820 1230 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPS W=1 L=0.15 nf=1}
C {lab_pin.sym} 1020 1170 0 1 {name=l254 lab=VCP}
C {lab_pin.sym} 980 1200 0 0 {name=l255 lab=PWB}
C {lab_pin.sym} 1020 1230 0 1 {name=l256 lab=PPRE}
C {lab_pin.sym} 1020 1200 0 1 {name=l257 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CP W=8 L=8}
C {lab_pin.sym} 1200 1170 0 1 {name=l258 lab=PPRE}
C {lab_pin.sym} 1200 1230 0 1 {name=l259 lab=VSS}
T {FIXED PMOS BIAS} 0 1330 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=MP0 W=4 L=0.35 nf=1}
C {lab_pin.sym} 20 1420 0 1 {name=l260 lab=UP}
C {lab_pin.sym} -20 1450 0 0 {name=l261 lab=IREF}
C {lab_pin.sym} 20 1480 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 20 1450 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1450 0 0 {name=MP1 W=4 L=0.35 nf=1}
C {lab_pin.sym} 220 1420 0 1 {name=l264 lab=UP}
C {lab_pin.sym} 180 1450 0 0 {name=l265 lab=IREF}
C {lab_pin.sym} 220 1480 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 220 1450 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1450 0 0 {name=MKP W=4 L=0.15 nf=1}
C {lab_pin.sym} 420 1420 0 1 {name=l268 lab=VCPBR}
C {lab_pin.sym} 380 1450 0 0 {name=l269 lab=VCN}
C {lab_pin.sym} 420 1480 0 1 {name=l270 lab=UP}
C {lab_pin.sym} 420 1450 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=RB W=0.35 L=18}
C {lab_pin.sym} 600 1420 0 1 {name=l272 lab=PB}
C {lab_pin.sym} 600 1480 0 1 {name=l273 lab=VCPBR}
C {lab_pin.sym} 580 1450 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1450 0 0 {name=MPB0 W=4 L=0.5 nf=1}
C {lab_pin.sym} 820 1420 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 780 1450 0 0 {name=l276 lab=PB}
C {lab_pin.sym} 820 1480 0 1 {name=l277 lab=XP}
C {lab_pin.sym} 820 1450 0 1 {name=l278 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1450 0 0 {name=MPB1 W=4 L=0.5 nf=1}
C {lab_pin.sym} 1020 1420 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 980 1450 0 0 {name=l280 lab=PB}
C {lab_pin.sym} 1020 1480 0 1 {name=l281 lab=XP}
C {lab_pin.sym} 1020 1450 0 1 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1450 0 0 {name=MBC W=16 L=1 nf=2}
C {lab_pin.sym} 1220 1420 0 1 {name=l283 lab=XP}
C {lab_pin.sym} 1180 1450 0 0 {name=l284 lab=VCPB}
C {lab_pin.sym} 1220 1480 0 1 {name=l285 lab=PB}
C {lab_pin.sym} 1220 1450 0 1 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MF0 W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 1570 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l288 lab=PB}
C {lab_pin.sym} 20 1630 0 1 {name=l289 lab=XF}
C {lab_pin.sym} 20 1600 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MF1 W=4 L=0.5 nf=1}
C {lab_pin.sym} 220 1570 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 180 1600 0 0 {name=l292 lab=PB}
C {lab_pin.sym} 220 1630 0 1 {name=l293 lab=XF}
C {lab_pin.sym} 220 1600 0 1 {name=l294 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MFC W=16 L=1 nf=2}
C {lab_pin.sym} 420 1570 0 1 {name=l295 lab=XF}
C {lab_pin.sym} 380 1600 0 0 {name=l296 lab=VCPB}
C {lab_pin.sym} 420 1630 0 1 {name=l297 lab=IBUF}
C {lab_pin.sym} 420 1600 0 1 {name=l298 lab=VDD}
T {IBUF, 20 uA} 440 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MR0 W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 1570 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l300 lab=PB}
C {lab_pin.sym} 620 1630 0 1 {name=l301 lab=XR}
C {lab_pin.sym} 620 1600 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MR1 W=4 L=0.5 nf=1}
C {lab_pin.sym} 820 1570 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l304 lab=PB}
C {lab_pin.sym} 820 1630 0 1 {name=l305 lab=XR}
C {lab_pin.sym} 820 1600 0 1 {name=l306 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=MR2 W=4 L=0.5 nf=1}
C {lab_pin.sym} 1020 1570 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=l308 lab=PB}
C {lab_pin.sym} 1020 1630 0 1 {name=l309 lab=XR}
C {lab_pin.sym} 1020 1600 0 1 {name=l310 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MR3 W=4 L=0.5 nf=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l312 lab=PB}
C {lab_pin.sym} 1220 1630 0 1 {name=l313 lab=XR}
C {lab_pin.sym} 1220 1600 0 1 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=MREPC W=32 L=1 nf=4}
C {lab_pin.sym} 1420 1570 0 1 {name=l315 lab=XR}
C {lab_pin.sym} 1380 1600 0 0 {name=l316 lab=VCPB}
C {lab_pin.sym} 1420 1630 0 1 {name=l317 lab=IREP}
C {lab_pin.sym} 1420 1600 0 1 {name=l318 lab=VDD}
T {IREP, 40 uA for the resonator's replica} 1440 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MBH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 20 1720 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l320 lab=EN2}
C {lab_pin.sym} 20 1780 0 1 {name=l321 lab=PB}
C {lab_pin.sym} 20 1750 0 1 {name=l322 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1750 0 0 {name=MBV W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 220 1720 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 180 1750 0 0 {name=l324 lab=EN2}
C {lab_pin.sym} 220 1780 0 1 {name=l325 lab=VCPB}
C {lab_pin.sym} 220 1750 0 1 {name=l326 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=MBK W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 1720 0 1 {name=l327 lab=BPRE}
C {lab_pin.sym} 380 1750 0 0 {name=l328 lab=ENB}
C {lab_pin.sym} 420 1780 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MBS W=1 L=0.15 nf=1}
C {lab_pin.sym} 620 1720 0 1 {name=l331 lab=PB}
C {lab_pin.sym} 580 1750 0 0 {name=l332 lab=PWB}
C {lab_pin.sym} 620 1780 0 1 {name=l333 lab=BPRE}
C {lab_pin.sym} 620 1750 0 1 {name=l334 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1750 0 0 {name=CB W=5 L=5}
C {lab_pin.sym} 800 1720 0 1 {name=l335 lab=BPRE}
C {lab_pin.sym} 800 1780 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=MWK W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 1720 0 1 {name=l337 lab=WPRE}
C {lab_pin.sym} 980 1750 0 0 {name=l338 lab=ENB}
C {lab_pin.sym} 1020 1780 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1020 1750 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MWS W=1 L=0.15 nf=1}
C {lab_pin.sym} 1220 1720 0 1 {name=l341 lab=VCPB}
C {lab_pin.sym} 1180 1750 0 0 {name=l342 lab=PWB}
C {lab_pin.sym} 1220 1780 0 1 {name=l343 lab=WPRE}
C {lab_pin.sym} 1220 1750 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1750 0 0 {name=CW W=5 L=5}
C {lab_pin.sym} 1400 1720 0 1 {name=l345 lab=WPRE}
C {lab_pin.sym} 1400 1780 0 1 {name=l346 lab=VSS}
T {FINE TUNE} 0 1900 0 0 0.4 0.4 {}
T {A degenerated PMOS and NMOS pair compare VTUNE with a divider of the bias, and their difference (DNP) adds 0 to about 2 units to SUM as VTUNE goes from 0.3 to 1.5 V.} 0 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2050 0 0 {name=MX0 W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 2020 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} -20 2050 0 0 {name=l348 lab=PB}
C {lab_pin.sym} 20 2080 0 1 {name=l349 lab=XX}
C {lab_pin.sym} 20 2050 0 1 {name=l350 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2050 0 0 {name=MX1 W=4 L=0.5 nf=1}
C {lab_pin.sym} 220 2020 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 180 2050 0 0 {name=l352 lab=PB}
C {lab_pin.sym} 220 2080 0 1 {name=l353 lab=XX}
C {lab_pin.sym} 220 2050 0 1 {name=l354 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2050 0 0 {name=MXC W=16 L=1 nf=2}
C {lab_pin.sym} 420 2020 0 1 {name=l355 lab=XX}
C {lab_pin.sym} 380 2050 0 0 {name=l356 lab=VCPB}
C {lab_pin.sym} 420 2080 0 1 {name=l357 lab=XN2}
C {lab_pin.sym} 420 2050 0 1 {name=l358 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 600 2050 0 0 {name=RX1 W=0.35 L=17.4}
C {lab_pin.sym} 600 2020 0 1 {name=l359 lab=XN2}
C {lab_pin.sym} 600 2080 0 1 {name=l360 lab=XP2}
C {lab_pin.sym} 580 2050 0 0 {name=l361 lab=VSS}
T {reference levels for the pair} 620 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2050 0 0 {name=RX2 W=0.35 L=27.8}
C {lab_pin.sym} 800 2020 0 1 {name=l362 lab=XP2}
C {lab_pin.sym} 800 2080 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 780 2050 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2050 0 0 {name=MTA W=2.9 L=0.5 nf=1}
C {lab_pin.sym} 1020 2020 0 1 {name=l365 lab=VDD}
C {lab_pin.sym} 980 2050 0 0 {name=l366 lab=PB}
C {lab_pin.sym} 1020 2080 0 1 {name=l367 lab=XA}
C {lab_pin.sym} 1020 2050 0 1 {name=l368 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2050 0 0 {name=MTAC W=8 L=1 nf=1}
C {lab_pin.sym} 1220 2020 0 1 {name=l369 lab=XA}
C {lab_pin.sym} 1180 2050 0 0 {name=l370 lab=VCPB}
C {lab_pin.sym} 1220 2080 0 1 {name=l371 lab=VA}
C {lab_pin.sym} 1220 2050 0 1 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2050 0 0 {name=MPR W=8 L=0.5 nf=1}
C {lab_pin.sym} 1420 2020 0 1 {name=l373 lab=VA}
C {lab_pin.sym} 1380 2050 0 0 {name=l374 lab=XP2}
C {lab_pin.sym} 1420 2080 0 1 {name=l375 lab=DNP}
C {lab_pin.sym} 1420 2050 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2050 0 0 {name=MP1T W=8 L=0.5 nf=1}
C {lab_pin.sym} 1620 2020 0 1 {name=l377 lab=SP}
C {lab_pin.sym} 1580 2050 0 0 {name=l378 lab=VTUNE}
C {lab_pin.sym} 1620 2080 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 1620 2050 0 1 {name=l380 lab=VDD}
T {low half of VTUNE} 1640 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2050 0 0 {name=RP W=0.35 L=16.8}
C {lab_pin.sym} 1800 2020 0 1 {name=l381 lab=VA}
C {lab_pin.sym} 1800 2080 0 1 {name=l382 lab=SP}
C {lab_pin.sym} 1780 2050 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2050 0 0 {name=MTAH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2020 2020 0 1 {name=l384 lab=VA}
C {lab_pin.sym} 1980 2050 0 0 {name=l385 lab=ENB}
C {lab_pin.sym} 2020 2080 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 2020 2050 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MTB W=4 L=0.35 nf=1}
C {lab_pin.sym} 20 2170 0 1 {name=l388 lab=VB}
C {lab_pin.sym} -20 2200 0 0 {name=l389 lab=IREF}
C {lab_pin.sym} 20 2230 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l391 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=MNR W=8 L=0.5 nf=1}
C {lab_pin.sym} 220 2170 0 1 {name=l392 lab=DNP}
C {lab_pin.sym} 180 2200 0 0 {name=l393 lab=XN2}
C {lab_pin.sym} 220 2230 0 1 {name=l394 lab=VB}
C {lab_pin.sym} 220 2200 0 1 {name=l395 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=MN1T W=8 L=0.5 nf=1}
C {lab_pin.sym} 420 2170 0 1 {name=l396 lab=ND}
C {lab_pin.sym} 380 2200 0 0 {name=l397 lab=VTUNE}
C {lab_pin.sym} 420 2230 0 1 {name=l398 lab=SN}
C {lab_pin.sym} 420 2200 0 1 {name=l399 lab=VSS}
T {high half of VTUNE} 440 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MN1S W=1 L=0.15 nf=1}
C {lab_pin.sym} 620 2170 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 580 2200 0 0 {name=l401 lab=ENB}
C {lab_pin.sym} 620 2230 0 1 {name=l402 lab=ND}
C {lab_pin.sym} 620 2200 0 1 {name=l403 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 800 2200 0 0 {name=RN W=0.35 L=44.6}
C {lab_pin.sym} 800 2170 0 1 {name=l404 lab=SN}
C {lab_pin.sym} 800 2230 0 1 {name=l405 lab=VB}
C {lab_pin.sym} 780 2200 0 0 {name=l406 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MTBH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1020 2170 0 1 {name=l407 lab=VB}
C {lab_pin.sym} 980 2200 0 0 {name=l408 lab=ENB}
C {lab_pin.sym} 1020 2230 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 1020 2200 0 1 {name=l410 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=MTT W=4 L=0.35 nf=1}
C {lab_pin.sym} 1220 2170 0 1 {name=l411 lab=VB2}
C {lab_pin.sym} 1180 2200 0 0 {name=l412 lab=IREF}
C {lab_pin.sym} 1220 2230 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l414 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2200 0 0 {name=MNR2 W=8 L=0.5 nf=1}
C {lab_pin.sym} 1420 2170 0 1 {name=l415 lab=BT}
C {lab_pin.sym} 1380 2200 0 0 {name=l416 lab=XN2}
C {lab_pin.sym} 1420 2230 0 1 {name=l417 lab=VB2}
C {lab_pin.sym} 1420 2200 0 1 {name=l418 lab=VSS}
T {offset copy, keeps DNP at zero at 0.3 V} 1440 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2350 0 0 {name=MTD W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 2320 0 1 {name=l419 lab=VDD}
C {lab_pin.sym} -20 2350 0 0 {name=l420 lab=BT}
C {lab_pin.sym} 20 2380 0 1 {name=l421 lab=XTD}
C {lab_pin.sym} 20 2350 0 1 {name=l422 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2350 0 0 {name=MTDC W=8 L=1 nf=1}
C {lab_pin.sym} 220 2320 0 1 {name=l423 lab=XTD}
C {lab_pin.sym} 180 2350 0 0 {name=l424 lab=VCPB}
C {lab_pin.sym} 220 2380 0 1 {name=l425 lab=BT}
C {lab_pin.sym} 220 2350 0 1 {name=l426 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2350 0 0 {name=MTDH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 2320 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 380 2350 0 0 {name=l428 lab=EN2}
C {lab_pin.sym} 420 2380 0 1 {name=l429 lab=BT}
C {lab_pin.sym} 420 2350 0 1 {name=l430 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2350 0 0 {name=MTS W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 2320 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 580 2350 0 0 {name=l432 lab=BT}
C {lab_pin.sym} 620 2380 0 1 {name=l433 lab=XT}
C {lab_pin.sym} 620 2350 0 1 {name=l434 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2350 0 0 {name=MTSC W=8 L=1 nf=1}
C {lab_pin.sym} 820 2320 0 1 {name=l435 lab=XT}
C {lab_pin.sym} 780 2350 0 0 {name=l436 lab=VCPB}
C {lab_pin.sym} 820 2380 0 1 {name=l437 lab=DNP}
C {lab_pin.sym} 820 2350 0 1 {name=l438 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2350 0 0 {name=MDD W=4 L=0.35 nf=1}
C {lab_pin.sym} 1020 2320 0 1 {name=l439 lab=DA}
C {lab_pin.sym} 980 2350 0 0 {name=l440 lab=DNP}
C {lab_pin.sym} 1020 2380 0 1 {name=l441 lab=VSS}
C {lab_pin.sym} 1020 2350 0 1 {name=l442 lab=VSS}
T {tune current diode} 1040 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2350 0 0 {name=MKDD W=2 L=0.15 nf=1}
C {lab_pin.sym} 1220 2320 0 1 {name=l443 lab=DNP}
C {lab_pin.sym} 1180 2350 0 0 {name=l444 lab=VCN}
C {lab_pin.sym} 1220 2380 0 1 {name=l445 lab=DA}
C {lab_pin.sym} 1220 2350 0 1 {name=l446 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2350 0 0 {name=MDM W=8 L=0.35 nf=1}
T {twice the diode, which keeps adjacent codes overlapping by 1.5% or more} 1440 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2320 0 1 {name=l447 lab=DT}
C {lab_pin.sym} 1380 2350 0 0 {name=l448 lab=DNP}
C {lab_pin.sym} 1420 2380 0 1 {name=l449 lab=VSS}
C {lab_pin.sym} 1420 2350 0 1 {name=l450 lab=VSS}
T {adds the tune current to SUM} 1440 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2350 0 0 {name=MKD W=2 L=0.15 nf=1}
C {lab_pin.sym} 1620 2320 0 1 {name=l451 lab=SUM}
C {lab_pin.sym} 1580 2350 0 0 {name=l452 lab=VCN}
C {lab_pin.sym} 1620 2380 0 1 {name=l453 lab=DT}
C {lab_pin.sym} 1620 2350 0 1 {name=l454 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2350 0 0 {name=MDH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1820 2320 0 1 {name=l455 lab=DNP}
C {lab_pin.sym} 1780 2350 0 0 {name=l456 lab=ENB}
C {lab_pin.sym} 1820 2380 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} 1820 2350 0 1 {name=l458 lab=VSS}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=CODE0}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=CODE1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=CODE2}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VTUNE}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=IGYR}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=INEG}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=IBUF}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=IREP}
C {iopin.sym} -400 -260 0 0 {name=p20 lab=IFIX}
T {LOOP REFERENCE} 0 2600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2750 0 0 {name=MFX0 W=4 L=0.35 nf=1}
C {lab_pin.sym} 20 2720 0 1 {name=l950 lab=FXS}
C {lab_pin.sym} -20 2750 0 0 {name=l951 lab=IREF}
C {lab_pin.sym} 20 2780 0 1 {name=l952 lab=VSS}
C {lab_pin.sym} 20 2750 0 1 {name=l953 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2750 0 0 {name=MFX1 W=4 L=0.35 nf=1}
C {lab_pin.sym} 220 2720 0 1 {name=l954 lab=FXS}
C {lab_pin.sym} 180 2750 0 0 {name=l955 lab=IREF}
C {lab_pin.sym} 220 2780 0 1 {name=l956 lab=VSS}
C {lab_pin.sym} 220 2750 0 1 {name=l957 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2750 0 0 {name=MFXK W=4 L=0.15 nf=1}
C {lab_pin.sym} 420 2720 0 1 {name=l958 lab=IFIX}
C {lab_pin.sym} 380 2750 0 0 {name=l959 lab=VCN}
C {lab_pin.sym} 420 2780 0 1 {name=l960 lab=FXS}
C {lab_pin.sym} 420 2750 0 1 {name=l961 lab=VSS}
T {IFIX, 20 uA sink for neggm's amplitude loop, fixed so its start current does not grow with CODE} 440 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2480 0 0 {name=MTQ W=2 L=1 nf=1}
C {lab_pin.sym} 20 2450 0 1 {name=l1000 lab=VDD}
C {lab_pin.sym} -20 2480 0 0 {name=l1001 lab=PB}
C {lab_pin.sym} 20 2510 0 1 {name=l1002 lab=DNP}
C {lab_pin.sym} 20 2480 0 1 {name=l1003 lab=VDD}
T {standing quarter unit, keeps DNP awake} 40 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2480 0 0 {name=MTQC W=2 L=1 nf=1}
C {lab_pin.sym} 420 2450 0 1 {name=l1004 lab=VDD}
C {lab_pin.sym} 380 2480 0 0 {name=l1005 lab=PB}
C {lab_pin.sym} 420 2510 0 1 {name=l1006 lab=DT}
C {lab_pin.sym} 420 2480 0 1 {name=l1007 lab=VDD}
T {same copy into DT, so SUM does not see it} 440 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2480 0 0 {name=MTDL W=0.42 L=1 nf=1}
C {lab_pin.sym} 820 2450 0 1 {name=l1008 lab=BT}
C {lab_pin.sym} 780 2480 0 0 {name=l1009 lab=PW}
C {lab_pin.sym} 820 2510 0 1 {name=l1010 lab=VSS}
C {lab_pin.sym} 820 2480 0 1 {name=l1011 lab=VSS}
T {pulls BT into conduction during PW} 840 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2480 0 0 {name=MXS W=0.42 L=2 nf=1}
C {lab_pin.sym} 1220 2450 0 1 {name=l1012 lab=VDD}
C {lab_pin.sym} 1180 2480 0 0 {name=l1013 lab=PWB}
C {lab_pin.sym} 1220 2510 0 1 {name=l1014 lab=XN2}
C {lab_pin.sym} 1220 2480 0 1 {name=l1015 lab=VDD}
T {lifts XN2 during PW} 1240 2490 0 0 0.2 0.2 {}
T {CASCODE LINE DRIVERS} 0 2900 0 0 0.4 0.4 {}
T {VCP and VCPB follow the RS and RB references through unity-gain amplifiers, so the cascode gates no longer load the N0 and PB currents.} 0 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3050 0 0 {name=MOPT W=16 L=0.5 nf=4}
C {lab_pin.sym} 20 3020 0 1 {name=l1016 lab=VDD}
C {lab_pin.sym} -20 3050 0 0 {name=l1017 lab=PB}
C {lab_pin.sym} 20 3080 0 1 {name=l1018 lab=OTP}
C {lab_pin.sym} 20 3050 0 1 {name=l1019 lab=VDD}
T {tail, four PB units} 40 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3050 0 0 {name=MOPA W=4 L=0.5 nf=1}
C {lab_pin.sym} 420 3020 0 1 {name=l1020 lab=OTP}
C {lab_pin.sym} 380 3050 0 0 {name=l1021 lab=VCPR}
C {lab_pin.sym} 420 3080 0 1 {name=l1022 lab=ODP}
C {lab_pin.sym} 420 3050 0 1 {name=l1023 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3050 0 0 {name=MOPB W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 3020 0 1 {name=l1024 lab=OTP}
C {lab_pin.sym} 580 3050 0 0 {name=l1025 lab=VCP}
C {lab_pin.sym} 620 3080 0 1 {name=l1026 lab=VCP}
C {lab_pin.sym} 620 3050 0 1 {name=l1027 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3050 0 0 {name=MOPL W=2 L=1 nf=1}
C {lab_pin.sym} 820 3020 0 1 {name=l1028 lab=ODP}
C {lab_pin.sym} 780 3050 0 0 {name=l1029 lab=ODP}
C {lab_pin.sym} 820 3080 0 1 {name=l1030 lab=VSS}
C {lab_pin.sym} 820 3050 0 1 {name=l1031 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3050 0 0 {name=MOPM W=2 L=1 nf=1}
C {lab_pin.sym} 1020 3020 0 1 {name=l1032 lab=VCP}
C {lab_pin.sym} 980 3050 0 0 {name=l1033 lab=ODP}
C {lab_pin.sym} 1020 3080 0 1 {name=l1034 lab=VSS}
C {lab_pin.sym} 1020 3050 0 1 {name=l1035 lab=VSS}
T {L=1 keeps the offset near 20 mV} 1040 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3050 0 0 {name=MOPH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1420 3020 0 1 {name=l1036 lab=VDD}
C {lab_pin.sym} 1380 3050 0 0 {name=l1037 lab=EN2}
C {lab_pin.sym} 1420 3080 0 1 {name=l1038 lab=OTP}
C {lab_pin.sym} 1420 3050 0 1 {name=l1039 lab=VDD}
T {sleep clamp} 1440 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MOBT W=16 L=0.5 nf=4}
C {lab_pin.sym} 20 3170 0 1 {name=l1040 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l1041 lab=PB}
C {lab_pin.sym} 20 3230 0 1 {name=l1042 lab=OTB}
C {lab_pin.sym} 20 3200 0 1 {name=l1043 lab=VDD}
T {tail, four PB units} 40 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3200 0 0 {name=MOBA W=4 L=0.5 nf=1}
C {lab_pin.sym} 420 3170 0 1 {name=l1044 lab=OTB}
C {lab_pin.sym} 380 3200 0 0 {name=l1045 lab=VCPBR}
C {lab_pin.sym} 420 3230 0 1 {name=l1046 lab=ODB}
C {lab_pin.sym} 420 3200 0 1 {name=l1047 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3200 0 0 {name=MOBB W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 3170 0 1 {name=l1048 lab=OTB}
C {lab_pin.sym} 580 3200 0 0 {name=l1049 lab=VCPB}
C {lab_pin.sym} 620 3230 0 1 {name=l1050 lab=VCPB}
C {lab_pin.sym} 620 3200 0 1 {name=l1051 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3200 0 0 {name=MOBL W=2 L=1 nf=1}
C {lab_pin.sym} 820 3170 0 1 {name=l1052 lab=ODB}
C {lab_pin.sym} 780 3200 0 0 {name=l1053 lab=ODB}
C {lab_pin.sym} 820 3230 0 1 {name=l1054 lab=VSS}
C {lab_pin.sym} 820 3200 0 1 {name=l1055 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3200 0 0 {name=MOBM W=2 L=1 nf=1}
C {lab_pin.sym} 1020 3170 0 1 {name=l1056 lab=VCPB}
C {lab_pin.sym} 980 3200 0 0 {name=l1057 lab=ODB}
C {lab_pin.sym} 1020 3230 0 1 {name=l1058 lab=VSS}
C {lab_pin.sym} 1020 3200 0 1 {name=l1059 lab=VSS}
T {L=1 keeps the offset near 20 mV} 1040 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3200 0 0 {name=MOBH W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1420 3170 0 1 {name=l1060 lab=VDD}
C {lab_pin.sym} 1380 3200 0 0 {name=l1061 lab=EN2}
C {lab_pin.sym} 1420 3230 0 1 {name=l1062 lab=OTB}
C {lab_pin.sym} 1420 3200 0 1 {name=l1063 lab=VDD}
T {sleep clamp} 1440 3210 0 0 0.2 0.2 {}
T {LINE PRECHARGE} 0 3400 0 0 0.4 0.4 {}
T {During PW both cascode lines are pulled to LK, one PMOS and one NMOS gate drop below VDD, which tracks their running level across corners.} 0 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3550 0 0 {name=MLSP W=2 L=0.15 nf=1}
C {lab_pin.sym} 20 3520 0 1 {name=l1064 lab=VCP}
C {lab_pin.sym} -20 3550 0 0 {name=l1065 lab=PW}
C {lab_pin.sym} 20 3580 0 1 {name=l1066 lab=LK}
C {lab_pin.sym} 20 3550 0 1 {name=l1067 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 3550 0 0 {name=MLSB W=2 L=0.15 nf=1}
C {lab_pin.sym} 220 3520 0 1 {name=l1068 lab=VCPB}
C {lab_pin.sym} 180 3550 0 0 {name=l1069 lab=PW}
C {lab_pin.sym} 220 3580 0 1 {name=l1070 lab=LK}
C {lab_pin.sym} 220 3550 0 1 {name=l1071 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3550 0 0 {name=MLDP W=8 L=0.5 nf=1}
C {lab_pin.sym} 420 3520 0 1 {name=l1072 lab=VDD}
C {lab_pin.sym} 380 3550 0 0 {name=l1073 lab=LA}
C {lab_pin.sym} 420 3580 0 1 {name=l1074 lab=LA}
C {lab_pin.sym} 420 3550 0 1 {name=l1075 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3550 0 0 {name=MLDN W=8 L=0.5 nf=1}
C {lab_pin.sym} 620 3520 0 1 {name=l1076 lab=LA}
C {lab_pin.sym} 580 3550 0 0 {name=l1077 lab=LA}
C {lab_pin.sym} 620 3580 0 1 {name=l1078 lab=LK}
C {lab_pin.sym} 620 3550 0 1 {name=l1079 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3550 0 0 {name=MLK W=1 L=0.15 nf=1}
C {lab_pin.sym} 820 3520 0 1 {name=l1080 lab=LK}
C {lab_pin.sym} 780 3550 0 0 {name=l1081 lab=PW}
C {lab_pin.sym} 820 3580 0 1 {name=l1082 lab=VSS}
C {lab_pin.sym} 820 3550 0 1 {name=l1083 lab=VSS}
T {sink, moves both lines within PW} 840 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3550 0 0 {name=MBD W=0.42 L=1.3 nf=1}
C {lab_pin.sym} 1420 3520 0 1 {name=l1084 lab=PB}
C {lab_pin.sym} 1380 3550 0 0 {name=l1085 lab=PW}
C {lab_pin.sym} 1420 3580 0 1 {name=l1086 lab=VSS}
C {lab_pin.sym} 1420 3550 0 1 {name=l1087 lab=VSS}
T {PB boost during PW, long so PB lands near its level} 1440 3560 0 0 0.2 0.2 {}
