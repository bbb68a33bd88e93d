v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCES} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -270 0 0 {name=MD0 W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=INEG}
C {lab_pin.sym} -20 -270 0 0 {name=l2 lab=INEG}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=VSS}
T {INEG load} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -270 0 0 {name=MPF W=4 L=0.5 nf=1}
C {lab_pin.sym} 320 -240 0 1 {name=l5 lab=IFIX}
C {lab_pin.sym} 280 -270 0 0 {name=l6 lab=IFIX}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -270 0 1 {name=l8 lab=VDD}
T {IFIX diode, fixed PMOS bias} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -270 0 0 {name=MXN W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 -240 0 1 {name=l9 lab=NF}
C {lab_pin.sym} 580 -270 0 0 {name=l10 lab=IFIX}
C {lab_pin.sym} 620 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l12 lab=VDD}
T {copy of IFIX} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -270 0 0 {name=MNF W=4 L=0.5 nf=1}
C {lab_pin.sym} 920 -300 0 1 {name=l13 lab=NF}
C {lab_pin.sym} 880 -270 0 0 {name=l14 lab=NF}
C {lab_pin.sym} 920 -240 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -270 0 1 {name=l16 lab=VSS}
T {fixed NMOS bias for the detector} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -270 0 0 {name=MXI W=1 L=0.5 nf=1}
C {lab_pin.sym} 1220 -300 0 1 {name=l17 lab=PIB}
C {lab_pin.sym} 1180 -270 0 0 {name=l18 lab=INEG}
C {lab_pin.sym} 1220 -240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -270 0 1 {name=l20 lab=VSS}
T {quarter of INEG} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -270 0 0 {name=MPI W=1 L=0.5 nf=1}
C {lab_pin.sym} 1520 -240 0 1 {name=l21 lab=PIB}
C {lab_pin.sym} 1480 -270 0 0 {name=l22 lab=PIB}
C {lab_pin.sym} 1520 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 -270 0 1 {name=l24 lab=VDD}
T {STEERING} 0 -120 0 0 0.4 0.4 {}
T {I_C is the part of the steering current that ME1 sends into NC. The start tail is 6 I_C with ME1 fully on.} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 30 0 0 {name=MES W=12 L=0.5 nf=3}
C {lab_pin.sym} 20 60 0 1 {name=l25 lab=ES}
C {lab_pin.sym} -20 30 0 0 {name=l26 lab=IFIX}
C {lab_pin.sym} 20 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l28 lab=VDD}
T {3 IFIX, the start current that does not grow with CODE} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 30 0 0 {name=MESI W=2 L=0.5 nf=1}
C {lab_pin.sym} 320 60 0 1 {name=l29 lab=ES}
C {lab_pin.sym} 280 30 0 0 {name=l30 lab=PIB}
C {lab_pin.sym} 320 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l32 lab=VDD}
T {half of INEG, so the start tail still tracks IGYR} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 30 0 0 {name=ME1 W=32 L=0.5 nf=8}
C {lab_pin.sym} 620 60 0 1 {name=l33 lab=NC}
C {lab_pin.sym} 580 30 0 0 {name=l34 lab=OB}
C {lab_pin.sym} 620 0 0 1 {name=l35 lab=ES}
C {lab_pin.sym} 620 30 0 1 {name=l36 lab=VDD}
T {wide for weak inversion, so 0.2 V at the gates steers all of it} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 30 0 0 {name=ME2 W=32 L=0.5 nf=8}
C {lab_pin.sym} 920 60 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 880 30 0 0 {name=l38 lab=OA}
C {lab_pin.sym} 920 0 0 1 {name=l39 lab=ES}
C {lab_pin.sym} 920 30 0 1 {name=l40 lab=VDD}
T {TAIL AND RETURNS} 0 180 0 0 0.4 0.4 {}
T {The returns copy the tail, so the loop never moves the gyrators' currents.} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 330 0 0 {name=MNC W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 300 0 1 {name=l41 lab=NC}
C {lab_pin.sym} -20 330 0 0 {name=l42 lab=NC}
C {lab_pin.sym} 20 360 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l44 lab=VSS}
T {unit diode} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 330 0 0 {name=MT W=24 L=0.5 nf=6}
C {lab_pin.sym} 320 300 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 280 330 0 0 {name=l46 lab=NC}
C {lab_pin.sym} 320 360 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l48 lab=VSS}
T {6 units} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 330 0 0 {name=MNP W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 300 0 1 {name=l49 lab=PCAS}
C {lab_pin.sym} 580 330 0 0 {name=l50 lab=NC}
C {lab_pin.sym} 620 360 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l52 lab=VSS}
T {copy of I_C} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 330 0 0 {name=MPC W=4 L=0.5 nf=1}
C {lab_pin.sym} 920 360 0 1 {name=l53 lab=PCAS}
C {lab_pin.sym} 880 330 0 0 {name=l54 lab=PCAS}
C {lab_pin.sym} 920 300 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=l56 lab=VDD}
T {return diode} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 330 0 0 {name=MRP W=12 L=0.5 nf=4}
C {lab_pin.sym} 1220 360 0 1 {name=l57 lab=TANKP}
C {lab_pin.sym} 1180 330 0 0 {name=l58 lab=PCAS}
C {lab_pin.sym} 1220 300 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l60 lab=VDD}
T {3 units a side, half the tail} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 330 0 0 {name=MRN W=12 L=0.5 nf=4}
C {lab_pin.sym} 1520 360 0 1 {name=l61 lab=TANKN}
C {lab_pin.sym} 1480 330 0 0 {name=l62 lab=PCAS}
C {lab_pin.sym} 1520 300 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l64 lab=VDD}
T {CROSS-COUPLED PAIR} 0 480 0 0 0.4 0.4 {}
T {Gates are AC coupled, because the active inductor conducts Gm1 at DC and a DC-coupled pair would latch.} 0 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 630 0 0 {name=MPA W=8 L=0.15 nf=4}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=TANKP}
C {lab_pin.sym} -20 630 0 0 {name=l66 lab=GA}
C {lab_pin.sym} 20 660 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 20 630 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 630 0 0 {name=MPB W=8 L=0.15 nf=4}
C {lab_pin.sym} 320 600 0 1 {name=l69 lab=TANKN}
C {lab_pin.sym} 280 630 0 0 {name=l70 lab=GB}
C {lab_pin.sym} 320 660 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 320 630 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 630 0 0 {name=CCA W=7 L=7}
C {lab_pin.sym} 600 600 0 1 {name=l73 lab=TANKN}
C {lab_pin.sym} 600 660 0 1 {name=l74 lab=GA}
T {100 fF} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 630 0 0 {name=CCB W=7 L=7}
C {lab_pin.sym} 900 600 0 1 {name=l75 lab=TANKP}
C {lab_pin.sym} 900 660 0 1 {name=l76 lab=GB}
C {sky130_fd_pr/res_high_po.sym} 1200 630 0 0 {name=RBA W=0.35 L=28}
C {lab_pin.sym} 1200 660 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 1200 600 0 1 {name=l78 lab=GA}
C {lab_pin.sym} 1180 630 0 0 {name=l79 lab=VSS}
T {25 kohm from VBN} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 630 0 0 {name=RBB W=0.35 L=28}
C {lab_pin.sym} 1500 660 0 1 {name=l80 lab=VBN}
C {lab_pin.sym} 1500 600 0 1 {name=l81 lab=GB}
C {lab_pin.sym} 1480 630 0 0 {name=l82 lab=VSS}
T {GATE BIAS} 0 780 0 0 0.4 0.4 {}
T {VBN comes from a copy of the gyrator's M1 at six times its density, so it sits 0.11 to 0.25 V above the tank's DC level at every corner and the pair keeps its drain-source headroom.} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 930 0 0 {name=MPK W=3.75 L=0.5 nf=1}
C {lab_pin.sym} 20 960 0 1 {name=l83 lab=VBN}
C {lab_pin.sym} -20 930 0 0 {name=l84 lab=PBIAS}
C {lab_pin.sym} 20 900 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l86 lab=VDD}
T {0.31 IGYR from the resonator's PMOS bias} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 930 0 0 {name=M1R W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 320 900 0 1 {name=l87 lab=VBN}
C {lab_pin.sym} 280 930 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 320 960 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 320 930 0 1 {name=l90 lab=VSS}
T {M1 replica} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 930 0 0 {name=CVB W=4 L=4}
C {lab_pin.sym} 600 900 0 1 {name=l91 lab=VBN}
C {lab_pin.sym} 600 960 0 1 {name=l92 lab=VSS}
T {DETECTOR} 0 1080 0 0 0.4 0.4 {}
T {The followers ride the pair's gates. The replica sits on VBN, the gates' own DC level, so no resistors load the gates, and at wake the replica leads the gates instead of lagging them, so the loop does not cut the tail while the bias comes up.} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1230 0 0 {name=MDP W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 1200 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1230 0 0 {name=l94 lab=GA}
C {lab_pin.sym} 20 1260 0 1 {name=l95 lab=VDET}
C {lab_pin.sym} 20 1230 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1230 0 0 {name=MDN W=4 L=0.5 nf=1}
C {lab_pin.sym} 320 1200 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 280 1230 0 0 {name=l98 lab=GB}
C {lab_pin.sym} 320 1260 0 1 {name=l99 lab=VDET}
C {lab_pin.sym} 320 1230 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1230 0 0 {name=MDS W=2.4 L=0.5 nf=1}
C {lab_pin.sym} 620 1200 0 1 {name=l101 lab=VDET}
C {lab_pin.sym} 580 1230 0 0 {name=l102 lab=NF}
C {lab_pin.sym} 620 1260 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1230 0 1 {name=l104 lab=VSS}
T {12 uA} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1230 0 0 {name=MDR W=4.8 L=0.5 nf=1}
C {lab_pin.sym} 920 1200 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 880 1230 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 920 1260 0 1 {name=l107 lab=VREF}
C {lab_pin.sym} 920 1230 0 1 {name=l108 lab=VSS}
T {0.6 of the followers' density sets the target} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1230 0 0 {name=MRS W=2.4 L=0.5 nf=1}
C {lab_pin.sym} 1220 1200 0 1 {name=l109 lab=VREF}
C {lab_pin.sym} 1180 1230 0 0 {name=l110 lab=NF}
C {lab_pin.sym} 1220 1260 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1230 0 1 {name=l112 lab=VSS}
T {PREAMPLIFIER} 0 1380 0 0 0.4 0.4 {}
T {Diode loads with cross-coupled devices at 0.6 of their width give a gain of about 2.5 and no hysteresis.} 0 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1530 0 0 {name=MAS W=2 L=0.5 nf=1}
C {lab_pin.sym} 20 1560 0 1 {name=l119 lab=AS}
C {lab_pin.sym} -20 1530 0 0 {name=l120 lab=IFIX}
C {lab_pin.sym} 20 1500 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l122 lab=VDD}
T {10 uA} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1530 0 0 {name=MA1 W=4 L=0.5 nf=1}
C {lab_pin.sym} 320 1560 0 1 {name=l123 lab=OA}
C {lab_pin.sym} 280 1530 0 0 {name=l124 lab=VDET}
C {lab_pin.sym} 320 1500 0 1 {name=l125 lab=AS}
C {lab_pin.sym} 320 1530 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1530 0 0 {name=MA2 W=4 L=0.5 nf=1}
C {lab_pin.sym} 620 1560 0 1 {name=l127 lab=OB}
C {lab_pin.sym} 580 1530 0 0 {name=l128 lab=VREF}
C {lab_pin.sym} 620 1500 0 1 {name=l129 lab=AS}
C {lab_pin.sym} 620 1530 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1530 0 0 {name=MLA W=2 L=0.5 nf=1}
C {lab_pin.sym} 920 1500 0 1 {name=l131 lab=OA}
C {lab_pin.sym} 880 1530 0 0 {name=l132 lab=OA}
C {lab_pin.sym} 920 1560 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 920 1530 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1530 0 0 {name=MLB W=2 L=0.5 nf=1}
C {lab_pin.sym} 1220 1500 0 1 {name=l135 lab=OB}
C {lab_pin.sym} 1180 1530 0 0 {name=l136 lab=OB}
C {lab_pin.sym} 1220 1560 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1220 1530 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1530 0 0 {name=MXA W=1.2 L=0.5 nf=1}
C {lab_pin.sym} 1520 1500 0 1 {name=l139 lab=OA}
C {lab_pin.sym} 1480 1530 0 0 {name=l140 lab=OB}
C {lab_pin.sym} 1520 1560 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1520 1530 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1530 0 0 {name=MXB W=1.2 L=0.5 nf=1}
C {lab_pin.sym} 1820 1500 0 1 {name=l143 lab=OB}
C {lab_pin.sym} 1780 1530 0 0 {name=l144 lab=OA}
C {lab_pin.sym} 1820 1560 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1820 1530 0 1 {name=l146 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=TANKP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=TANKN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=INEG}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IFIX}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=PCAS}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=PBIAS}
