v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=CLK}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {clock inverter, four tgate gates} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {clock inverter} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {clock inverter, four tgate gates} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {clock inverter} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input tgate, open while CLK low} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {input tgate} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 260 0 1 {name=l26 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {master inverter, drives slave tgate} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 580 260 0 1 {name=l30 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {master inverter} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l34 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {master keeper, off the timed path} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l38 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {master keeper} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} -20 520 0 1 {name=l42 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {keeper tgate, closed while CLK high} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l45 sig_type=std_logic lab=MF}
C {devices/lab_pin.sym} 280 520 0 1 {name=l46 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 320 550 0 0 {name=l47 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 320 520 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {keeper tgate} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l49 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 580 520 0 1 {name=l50 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 620 550 0 0 {name=l51 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 620 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {slave tgate, open while CLK high} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=MP7 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l53 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 880 520 0 1 {name=l54 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 920 550 0 0 {name=l55 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 920 520 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {slave tgate} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=MP8 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l58 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l59 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {output, about 10 fF of decoder input} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 780 0 1 {name=l62 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {output, lvt nMOS already strong} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 780 0 1 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 810 0 0 {name=l67 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 780 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {slave keeper doubles as QB} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l69 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 780 0 1 {name=l70 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 810 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 780 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {slave keeper and QB} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 780 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l73 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 880 780 0 1 {name=l74 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 920 810 0 0 {name=l75 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 920 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {keeper tgate, closed while CLK low} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l77 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l78 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l79 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {keeper tgate} 1140 840 0 0 0.2 0.2 {}
