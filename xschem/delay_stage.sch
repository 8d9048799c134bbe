v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=K2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=K0}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=K02}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=K1}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=K12}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=KB}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {recharge of S between accesses} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN1 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {well above the starving current} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MB1 L=16 W=1.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {base current, code 7, off with KB low} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MB2 L=16 W=0.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {base, second half (TRIM2 low), split unequally with MB1 to keep the code 0 to 7 ratio} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M01 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=K0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {TRIM0 weight, two in series} 1140 60 0 0 0.2 0.2 {}
T {series half of M01, halves the TRIM0 current} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M01B L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l43 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l44 sig_type=std_logic lab=K0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M02 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=K02}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=Y02}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {TRIM0 weight, second half, two in series} -60 320 0 0 0.2 0.2 {}
T {series half of M02} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=M02B L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=Y02}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l48 sig_type=std_logic lab=K02}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=M11 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 260 0 1 {name=l26 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {TRIM1 weight, twice TRIM0} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M12 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 260 0 1 {name=l30 sig_type=std_logic lab=K12}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {TRIM1 weight, second half} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C1 model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 900 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {about 19 fF sets the stage delay} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=MP2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l36 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {restoring inverter, long L for leakage} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 520 0 1 {name=l40 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {restoring inverter} -60 580 0 0 0.2 0.2 {}
