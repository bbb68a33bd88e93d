v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN0 W=4 L=0.5 nf=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IGYR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IGYR}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {IGYR diode, long L for matching} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MN1 W=4 L=0.5 nf=2}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=IGYR}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VSS}
T {1:1 copy of IGYR} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP0 W=12 L=0.5 nf=2}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 620 -270 0 1 {name=l11 lab=PBIAS}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=VDD}
T {pmos reference, unit W 12, wide so the sources keep 0.2 V of saturation margin at ss_cold} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPPA W=22.5 L=0.5 nf=3}
C {lab_pin.sym} 920 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 920 -270 0 1 {name=l15 lab=TANKP}
C {lab_pin.sym} 920 -300 0 1 {name=l16 lab=VDD}
T {half of 3.75 x IGYR, twin MPPB} 940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPNA W=22.5 L=0.5 nf=3}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 1220 -270 0 1 {name=l19 lab=TANKN}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 lab=VDD}
T {half of 3.75 x IGYR, twin MPNB} 1240 -290 0 0 0.2 0.2 {}
T {CG GATE REPLICA} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=3.75 L=0.5 nf=1}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=VCG}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {one twelfth of a side} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2R W=0.63 L=0.15 nf=1}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=VCG}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=VCG}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=S2R}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VSS}
T {M2 at the same density} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=R2R W=1 L=32}
C {lab_pin.sym} 600 -30 0 1 {name=l29 lab=S2R}
C {lab_pin.sym} 600 30 0 1 {name=l30 lab=XR}
T {12 x R2} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 0 0 0 {name=RXR W=1 L=8}
C {lab_pin.sym} 800 -30 0 1 {name=l31 lab=XR}
C {lab_pin.sym} 800 30 0 1 {name=l32 lab=IREP}
T {12 x R1, copies the drop under M1} 820 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RCR W=0.69 L=6.58}
C {lab_pin.sym} 1000 -30 0 1 {name=l33 lab=IREP}
C {lab_pin.sym} 1000 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=VSS}
T {IREP sets M1 drain-source near 0.2 V} 1020 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CCG W=5 L=5}
C {lab_pin.sym} 1300 -30 0 1 {name=l36 lab=VCG}
C {lab_pin.sym} 1300 30 0 1 {name=l37 lab=VSS}
T {52 fF, only common mode reaches VCG, and more would slow the wake} 1320 10 0 0 0.2 0.2 {}
T {GYRATOR P} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M2PA W=3.75 L=0.15 nf=1}
C {lab_pin.sym} 20 270 0 1 {name=l38 lab=TANKP}
C {lab_pin.sym} -20 300 0 0 {name=l39 lab=VCG}
C {lab_pin.sym} 20 330 0 1 {name=l40 lab=S2P}
C {lab_pin.sym} 20 300 0 1 {name=l41 lab=VSS}
T {CG, non-inverting Gm2, twin M2PB} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 300 0 0 {name=R2P W=1.5 L=4}
C {lab_pin.sym} 300 270 0 1 {name=l42 lab=S2P}
C {lab_pin.sym} 300 330 0 1 {name=l43 lab=INTP}
T {R2, 136 ohm, holds Gm2 under Gm1} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RFP W=0.69 L=2.8}
C {lab_pin.sym} 500 270 0 1 {name=l44 lab=TANKP}
C {lab_pin.sym} 500 330 0 1 {name=l45 lab=GP}
C {lab_pin.sym} 480 300 0 0 {name=l46 lab=VSS}
T {RF, 1.8 kohm at a drawable width, loop delay lifts Q. It was shortened when the MIM on A went, to limit Q at ss_cold, but a shorter one lets code 0 drift at ff_hot.} 520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M1PA W=15 L=0.15 nf=3}
C {lab_pin.sym} 820 270 0 1 {name=l47 lab=INTP}
C {lab_pin.sym} 780 300 0 0 {name=l48 lab=GP}
C {lab_pin.sym} 820 330 0 1 {name=l49 lab=S1P}
C {lab_pin.sym} 820 300 0 1 {name=l50 lab=VSS}
T {CS, inverting Gm1, near weak inversion, twin M1PB} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 300 0 0 {name=R1P W=6 L=4}
C {lab_pin.sym} 1100 270 0 1 {name=l51 lab=S1P}
C {lab_pin.sym} 1100 330 0 1 {name=l52 lab=VSS}
T {R1, 34 ohm} 1120 310 0 0 0.2 0.2 {}
T {No MIM on A or on M1's gate. Their devices and wiring hold the Q, and a MIM there cost the high band its top at ss_hot.} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=CBP1 W=7.45 L=7.45}
C {lab_pin.sym} 600 420 0 1 {name=l57 lab=INTP}
C {lab_pin.sym} 600 480 0 1 {name=l58 lab=VSS}
T {463 fF in four units. C_B over C_A sets Q, and the unit centres the high band on the extracted core.} 620 460 0 0 0.2 0.2 {}
T {GYRATOR N} 0 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M2NA W=3.75 L=0.15 nf=1}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=TANKN}
C {lab_pin.sym} -20 700 0 0 {name=l60 lab=VCG}
C {lab_pin.sym} 20 730 0 1 {name=l61 lab=S2N}
C {lab_pin.sym} 20 700 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 300 700 0 0 {name=R2N W=1.5 L=4}
C {lab_pin.sym} 300 670 0 1 {name=l63 lab=S2N}
C {lab_pin.sym} 300 730 0 1 {name=l64 lab=INTN}
C {sky130_fd_pr/res_high_po.sym} 500 700 0 0 {name=RFN W=0.69 L=2.8}
C {lab_pin.sym} 500 670 0 1 {name=l65 lab=TANKN}
C {lab_pin.sym} 500 730 0 1 {name=l66 lab=GN}
C {lab_pin.sym} 480 700 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=M1NA W=15 L=0.15 nf=3}
C {lab_pin.sym} 820 670 0 1 {name=l68 lab=INTN}
C {lab_pin.sym} 780 700 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 820 730 0 1 {name=l70 lab=S1N}
C {lab_pin.sym} 820 700 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1100 700 0 0 {name=R1N W=6 L=4}
C {lab_pin.sym} 1100 670 0 1 {name=l72 lab=S1N}
C {lab_pin.sym} 1100 730 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 850 0 0 {name=CBN1 W=7.45 L=7.45}
C {lab_pin.sym} 600 820 0 1 {name=l78 lab=INTN}
C {lab_pin.sym} 600 880 0 1 {name=l79 lab=VSS}
T {LOW BAND BANKS} 0 980 0 0 0.4 0.4 {}
T {The banks are sized on the extracted core. The B bank is the low band's centring lever, because it moves the bottom code more than the top one.} 0 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MIBP W=1 L=0.15 nf=1}
C {lab_pin.sym} 20 1070 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l81 lab=BAND}
C {lab_pin.sym} 20 1130 0 1 {name=l82 lab=BANDB}
C {lab_pin.sym} 20 1100 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MIBN W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 20 1220 0 1 {name=l84 lab=BANDB}
C {lab_pin.sym} -20 1250 0 0 {name=l85 lab=BAND}
C {lab_pin.sym} 20 1280 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l87 lab=VSS}
T {switch driver} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MSAP W=4 L=0.15 nf=1}
C {lab_pin.sym} 320 1070 0 1 {name=l88 lab=KAP}
C {lab_pin.sym} 280 1100 0 0 {name=l89 lab=BANDB}
C {lab_pin.sym} 320 1130 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l91 lab=VSS}
T {switch on the bottom plate, so its source is at VSS and it gets the whole supply as drive} 340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CKAP1 W=5.11 L=5.11}
C {lab_pin.sym} 300 1170 0 1 {name=l92 lab=TANKP}
C {lab_pin.sym} 300 1230 0 1 {name=l93 lab=KAP}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MDAP W=0.42 L=8 nf=1}
C {lab_pin.sym} 320 1270 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l95 lab=BANDB}
C {lab_pin.sym} 320 1330 0 1 {name=l96 lab=KAP}
C {lab_pin.sym} 320 1300 0 1 {name=l97 lab=VDD}
T {holds the idle plate at VDD, weak so it adds little loss in the high band} 340 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MSGP W=4 L=0.15 nf=1}
C {lab_pin.sym} 620 1070 0 1 {name=l98 lab=KGP}
C {lab_pin.sym} 580 1100 0 0 {name=l99 lab=BANDB}
C {lab_pin.sym} 620 1130 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CKGP1 W=5.11 L=5.11}
C {lab_pin.sym} 600 1170 0 1 {name=l102 lab=GP}
C {lab_pin.sym} 600 1230 0 1 {name=l103 lab=KGP}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MDGP W=0.42 L=8 nf=1}
C {lab_pin.sym} 620 1270 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l105 lab=BANDB}
C {lab_pin.sym} 620 1330 0 1 {name=l106 lab=KGP}
C {lab_pin.sym} 620 1300 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MSBP W=24 L=0.15 nf=6}
C {lab_pin.sym} 920 1070 0 1 {name=l108 lab=INTP}
C {lab_pin.sym} 880 1100 0 0 {name=l109 lab=BANDB}
C {lab_pin.sym} 920 1130 0 1 {name=l110 lab=KBP}
C {lab_pin.sym} 920 1100 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CKBP1 W=8.5 L=8.5}
T {four 8.5 um units, which give the low band equal margins at its two edges} 920 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l112 lab=KBP}
C {lab_pin.sym} 900 1230 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MDBP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920 1270 0 1 {name=l114 lab=KBP}
C {lab_pin.sym} 880 1300 0 0 {name=l115 lab=BAND}
C {lab_pin.sym} 920 1330 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MSAN W=4 L=0.15 nf=1}
C {lab_pin.sym} 320 1470 0 1 {name=l118 lab=KAN}
C {lab_pin.sym} 280 1500 0 0 {name=l119 lab=BANDB}
C {lab_pin.sym} 320 1530 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CKAN1 W=5.11 L=5.11}
C {lab_pin.sym} 300 1570 0 1 {name=l122 lab=TANKN}
C {lab_pin.sym} 300 1630 0 1 {name=l123 lab=KAN}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MDAN W=0.42 L=8 nf=1}
C {lab_pin.sym} 320 1670 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 280 1700 0 0 {name=l125 lab=BANDB}
C {lab_pin.sym} 320 1730 0 1 {name=l126 lab=KAN}
C {lab_pin.sym} 320 1700 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MSGN W=4 L=0.15 nf=1}
C {lab_pin.sym} 620 1470 0 1 {name=l128 lab=KGN}
C {lab_pin.sym} 580 1500 0 0 {name=l129 lab=BANDB}
C {lab_pin.sym} 620 1530 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CKGN1 W=5.11 L=5.11}
C {lab_pin.sym} 600 1570 0 1 {name=l132 lab=GN}
C {lab_pin.sym} 600 1630 0 1 {name=l133 lab=KGN}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=MDGN W=0.42 L=8 nf=1}
C {lab_pin.sym} 620 1670 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 580 1700 0 0 {name=l135 lab=BANDB}
C {lab_pin.sym} 620 1730 0 1 {name=l136 lab=KGN}
C {lab_pin.sym} 620 1700 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MSBN W=24 L=0.15 nf=6}
C {lab_pin.sym} 920 1470 0 1 {name=l138 lab=INTN}
C {lab_pin.sym} 880 1500 0 0 {name=l139 lab=BANDB}
C {lab_pin.sym} 920 1530 0 1 {name=l140 lab=KBN}
C {lab_pin.sym} 920 1500 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CKBN1 W=8.5 L=8.5}
C {lab_pin.sym} 900 1570 0 1 {name=l142 lab=KBN}
C {lab_pin.sym} 900 1630 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MDBN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920 1670 0 1 {name=l144 lab=KBN}
C {lab_pin.sym} 880 1700 0 0 {name=l145 lab=BAND}
C {lab_pin.sym} 920 1730 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 920 1700 0 1 {name=l147 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=TANKP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=TANKN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=INTP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=INTN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IGYR}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=IREP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=BAND}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=PBIAS}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VCG}
T {COMMON-CENTROID HALVES} 0 1950 0 0 0.4 0.4 {}
T {Each matched device is two instances, so the mismatch run draws both halves.} 0 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MPPB W=22.5 L=0.5 nf=3}
C {lab_pin.sym} 920 1970 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 880 2000 0 0 {name=l301 lab=PBIAS}
C {lab_pin.sym} 920 2030 0 1 {name=l302 lab=TANKP}
C {lab_pin.sym} 920 2000 0 1 {name=l303 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPNB W=22.5 L=0.5 nf=3}
C {lab_pin.sym} 1220 1970 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l305 lab=PBIAS}
C {lab_pin.sym} 1220 2030 0 1 {name=l306 lab=TANKN}
C {lab_pin.sym} 1220 2000 0 1 {name=l307 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=M2PB W=3.75 L=0.15 nf=1}
C {lab_pin.sym} 20 2570 0 1 {name=l308 lab=TANKP}
C {lab_pin.sym} -20 2600 0 0 {name=l309 lab=VCG}
C {lab_pin.sym} 20 2630 0 1 {name=l310 lab=S2P}
C {lab_pin.sym} 20 2600 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2600 0 0 {name=M1PB W=15 L=0.15 nf=3}
C {lab_pin.sym} 820 2570 0 1 {name=l312 lab=INTP}
C {lab_pin.sym} 780 2600 0 0 {name=l313 lab=GP}
C {lab_pin.sym} 820 2630 0 1 {name=l314 lab=S1P}
C {lab_pin.sym} 820 2600 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=M2NB W=3.75 L=0.15 nf=1}
C {lab_pin.sym} 20 2970 0 1 {name=l316 lab=TANKN}
C {lab_pin.sym} -20 3000 0 0 {name=l317 lab=VCG}
C {lab_pin.sym} 20 3030 0 1 {name=l318 lab=S2N}
C {lab_pin.sym} 20 3000 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3000 0 0 {name=M1NB W=15 L=0.15 nf=3}
C {lab_pin.sym} 820 2970 0 1 {name=l320 lab=INTN}
C {lab_pin.sym} 780 3000 0 0 {name=l321 lab=GN}
C {lab_pin.sym} 820 3030 0 1 {name=l322 lab=S1N}
C {lab_pin.sym} 820 3000 0 1 {name=l323 lab=VSS}
T {MIM UNITS} 1600 -120 0 0 0.4 0.4 {}
T {The larger capacitors are arrays of equal units, sized for the same total within 0.1% including the perimeter term.} 1600 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CBP2 W=7.45 L=7.45}
C {lab_pin.sym} 1600 -30 0 1 {name=l400 lab=INTP}
C {lab_pin.sym} 1600 30 0 1 {name=l401 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CBP3 W=7.45 L=7.45}
C {lab_pin.sym} 1800 -30 0 1 {name=l402 lab=INTP}
C {lab_pin.sym} 1800 30 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CBP4 W=7.45 L=7.45}
C {lab_pin.sym} 2000 -30 0 1 {name=l404 lab=INTP}
C {lab_pin.sym} 2000 30 0 1 {name=l405 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 150 0 0 {name=CBN2 W=7.45 L=7.45}
C {lab_pin.sym} 1600 120 0 1 {name=l406 lab=INTN}
C {lab_pin.sym} 1600 180 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=CBN3 W=7.45 L=7.45}
C {lab_pin.sym} 1800 120 0 1 {name=l408 lab=INTN}
C {lab_pin.sym} 1800 180 0 1 {name=l409 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=CBN4 W=7.45 L=7.45}
C {lab_pin.sym} 2000 120 0 1 {name=l410 lab=INTN}
C {lab_pin.sym} 2000 180 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CKAP2 W=5.11 L=5.11}
C {lab_pin.sym} 1600 270 0 1 {name=l412 lab=TANKP}
C {lab_pin.sym} 1600 330 0 1 {name=l413 lab=KAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 450 0 0 {name=CKAN2 W=5.11 L=5.11}
C {lab_pin.sym} 1600 420 0 1 {name=l414 lab=TANKN}
C {lab_pin.sym} 1600 480 0 1 {name=l415 lab=KAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CKGP2 W=5.11 L=5.11}
C {lab_pin.sym} 1600 570 0 1 {name=l416 lab=GP}
C {lab_pin.sym} 1600 630 0 1 {name=l417 lab=KGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 750 0 0 {name=CKGN2 W=5.11 L=5.11}
C {lab_pin.sym} 1600 720 0 1 {name=l418 lab=GN}
C {lab_pin.sym} 1600 780 0 1 {name=l419 lab=KGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CKBP2 W=8.5 L=8.5}
C {lab_pin.sym} 1600 870 0 1 {name=l420 lab=KBP}
C {lab_pin.sym} 1600 930 0 1 {name=l421 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CKBP3 W=8.5 L=8.5}
C {lab_pin.sym} 1800 870 0 1 {name=l422 lab=KBP}
C {lab_pin.sym} 1800 930 0 1 {name=l423 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CKBP4 W=8.5 L=8.5}
C {lab_pin.sym} 2000 870 0 1 {name=l424 lab=KBP}
C {lab_pin.sym} 2000 930 0 1 {name=l425 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1050 0 0 {name=CKBN2 W=8.5 L=8.5}
C {lab_pin.sym} 1600 1020 0 1 {name=l426 lab=KBN}
C {lab_pin.sym} 1600 1080 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1050 0 0 {name=CKBN3 W=8.5 L=8.5}
C {lab_pin.sym} 1800 1020 0 1 {name=l428 lab=KBN}
C {lab_pin.sym} 1800 1080 0 1 {name=l429 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1050 0 0 {name=CKBN4 W=8.5 L=8.5}
C {lab_pin.sym} 2000 1020 0 1 {name=l430 lab=KBN}
C {lab_pin.sym} 2000 1080 0 1 {name=l431 lab=VSS}
