v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=WWL}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=WEB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=DONE}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {as the data cell, source on VDDA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA1 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as the data cell} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as the data cell} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNB1 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as the data cell} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {loop pass, gate as WWLB} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MNP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {loop pass, gate WWL} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=MAR1 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 280 260 0 1 {name=l26 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {access as the data cell} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=MAW1 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 580 260 0 1 {name=l30 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {write access as the data cell} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=MRB1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 880 260 0 1 {name=l34 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {read buffer, VVSS high in a write} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPA2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l38 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {as the data cell, source on VDDA} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNA2 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} -20 520 0 1 {name=l42 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as the data cell} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPB2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 520 0 1 {name=l46 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} 320 550 0 0 {name=l47 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 320 520 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {as the data cell} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNB2 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l49 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 580 520 0 1 {name=l50 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} 620 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as the data cell} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=MNN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l53 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 880 520 0 1 {name=l54 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 920 550 0 0 {name=l55 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 920 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {loop pass, gate as WWLB} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MNP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l57 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l58 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l59 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {loop pass, gate WWL} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MAR2 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -20 780 0 1 {name=l62 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {access as the data cell} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=MAW2 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l65 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 280 780 0 1 {name=l66 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 810 0 0 {name=l67 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {write access as the data cell} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=MRB2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l69 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 580 780 0 1 {name=l70 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 620 810 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 780 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {read buffer, VVSS high in a write} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=MD1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 780 0 1 {name=l74 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 920 810 0 0 {name=l75 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 920 780 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives a 1, like the write driver} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=MD2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l77 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l78 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {drives a 0, like the write driver} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l81 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l82 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {preset Q1 to 0, lvt to win over MPB} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l85 sig_type=std_logic lab=QB2}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l86 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {preset QB2 to 0, lvt to win over MPA} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l90 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l91 sig_type=std_logic lab=F1B}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {QF1 sense} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1040 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l93 sig_type=std_logic lab=F1B}
C {devices/lab_pin.sym} 880 1040 0 1 {name=l94 sig_type=std_logic lab=QF1}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {QF1 sense} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=MP4 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1040 0 1 {name=l98 sig_type=std_logic lab=F1B}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l99 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {done NOR, series pull-up} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MP5 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l101 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l102 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l103 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {done NOR, series pull-up} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l105 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l106 sig_type=std_logic lab=F1B}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {done NOR} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l109 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l110 sig_type=std_logic lab=QF2}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {done NOR} 540 1360 0 0 0.2 0.2 {}
