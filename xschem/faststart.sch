v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND PULSE} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MI0P W=2 L=0.15 nf=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MI0N W=1 L=0.15 nf=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {ENB drives every sleep clamp} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MI1P W=0.42 L=1 nf=1}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MI1N W=0.42 L=2 nf=1}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=VSS}
T {weak pull-down, slow falling D1} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -220 0 0 {name=C1 W=3 L=3}
C {lab_pin.sym} 450 -250 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 450 -190 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MI2P W=0.42 L=2 nf=1}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 620 -300 0 1 {name=l22 lab=VDD}
T {weak pull-up, slow rising D2} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MI2N W=0.42 L=1 nf=1}
C {lab_pin.sym} 620 -180 0 1 {name=l23 lab=D2}
C {lab_pin.sym} 580 -150 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 620 -120 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -220 0 0 {name=C2 W=5 L=5}
C {lab_pin.sym} 750 -250 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 750 -190 0 1 {name=l28 lab=VSS}
T {PULSE is high for about 12 ns after EN rises at tt. C2 holds it until neggm's tail is on, because a kick released earlier dies away before the pair can take it up.} 900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MN1P W=2 L=0.15 nf=1}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=NA}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MN2P W=2 L=0.15 nf=1}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=NA}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=PULSE}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MN1N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 920 -110 0 1 {name=l37 lab=PULSE}
C {lab_pin.sym} 880 -80 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 920 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MN2N W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 1120 -110 0 1 {name=l41 lab=PULSE}
C {lab_pin.sym} 1080 -80 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1120 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 -80 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MI3P W=2 L=0.15 nf=1}
C {lab_pin.sym} 1320 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l46 lab=PULSE}
C {lab_pin.sym} 1320 -270 0 1 {name=l47 lab=PULSEB}
C {lab_pin.sym} 1320 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MI3N W=1 L=0.15 nf=1}
C {lab_pin.sym} 1320 -180 0 1 {name=l49 lab=PULSEB}
C {lab_pin.sym} 1280 -150 0 0 {name=l50 lab=PULSE}
C {lab_pin.sym} 1320 -120 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l52 lab=VSS}
T {TANK KICK} 0 80 0 0 0.4 0.4 {}
T {TANKN is pulled down a little while the bias comes up, so the tank starts from an asymmetric state and not from noise. VCG is precharged at the same time, because its replica alone charges it in about 6 ns.} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPVC W=1 L=0.15 nf=1}
C {lab_pin.sym} 20 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=PULSE}
C {lab_pin.sym} 20 230 0 1 {name=l55 lab=VCG}
C {lab_pin.sym} 20 200 0 1 {name=l56 lab=VSS}
T {precharges VCG to a threshold below VDD} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MKN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 320 170 0 1 {name=l57 lab=TANKN}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=PULSE}
C {lab_pin.sym} 320 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l60 lab=VSS}
T {weak on purpose. A kick that held TANKN at VSS left the pair's gates 0.3 V apart for 8 ns after the pulse, and the amplitude loop read that as swing and cut the tail. L=0.5 rather than 1, so the released tank starts from a larger step.} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MPBS W=1 L=0.15 nf=1}
C {lab_pin.sym} 620 170 0 1 {name=l200 lab=PBST}
C {lab_pin.sym} 580 200 0 0 {name=l201 lab=PULSE}
C {lab_pin.sym} 620 230 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RPB W=0.35 L=8}
C {lab_pin.sym} 900 170 0 1 {name=l204 lab=PBIAS}
C {lab_pin.sym} 900 230 0 1 {name=l205 lab=PBST}
C {lab_pin.sym} 880 200 0 0 {name=l206 lab=VSS}
T {8 kohm, about 100 uA more in the PBIAS diode during the pulse, so the tank and B nodes come up before IGYR} 920 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MPCS W=1 L=0.15 nf=1}
C {lab_pin.sym} 1220 170 0 1 {name=l207 lab=PCST}
C {lab_pin.sym} 1180 200 0 0 {name=l208 lab=PULSE}
C {lab_pin.sym} 1220 230 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RPC W=0.35 L=8}
C {lab_pin.sym} 1500 170 0 1 {name=l211 lab=PCAS}
C {lab_pin.sym} 1500 230 0 1 {name=l212 lab=PCST}
C {lab_pin.sym} 1480 200 0 0 {name=l213 lab=VSS}
T {7 kohm pulls PCAS down during the pulse, so the pair's returns are on before the loop's currents settle} 1520 210 0 0 0.2 0.2 {}
T {SLEEP CLAMPS} 0 330 0 0 0.4 0.4 {}
T {minimum size, off while running} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MSPB W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 20 420 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 20 480 0 1 {name=l63 lab=PBIAS}
C {lab_pin.sym} 20 450 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MSPC W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 320 420 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 280 450 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 320 480 0 1 {name=l67 lab=PCAS}
C {lab_pin.sym} 320 450 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MSVC W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 620 420 0 1 {name=l69 lab=VCG}
C {lab_pin.sym} 580 450 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 620 480 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MSTP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920 420 0 1 {name=l73 lab=TANKP}
C {lab_pin.sym} 880 450 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 920 480 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 450 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MSTN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1220 420 0 1 {name=l77 lab=TANKN}
C {lab_pin.sym} 1180 450 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1220 480 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MSIP W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1520 420 0 1 {name=l81 lab=INTP}
C {lab_pin.sym} 1480 450 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1520 480 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MSIN W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1820 420 0 1 {name=l85 lab=INTN}
C {lab_pin.sym} 1780 450 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1820 480 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l88 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=TANKP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=TANKN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=INTP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=INTN}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=PBIAS}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=PCAS}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VCG}
