v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=DET}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=1 W=1.26 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {strong pull-up puts the trip point high} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {weak pull-down, trip point near 0.7 VDD} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {buffer} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {buffer} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP3 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {output, drives one gate} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {output} -60 320 0 0 0.2 0.2 {}
