v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=WE}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=SN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNDB
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {lvt minimum width, L 0.5 is the on-current peak} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPDB
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {data settles early, L 1 for leakage} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNWB
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {lvt minimum width, L 0.5 is the on-current peak} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPWB
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {late release is harmless, L 1 for leakage} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MPD
L=1
W=1.26
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 280 0 0 {name=l17 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {holds the bit line at VDD while a 1 is written, L 1 so that it leaks 9 nA onto a read at fs 70 C} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPE
L=1
W=1.26
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 280 0 0 {name=l21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 320 220 0 0 {name=l23 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {off in a read, L 1 for the same leakage as MPD} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MNE
L=0.5
W=2.52
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 220 0 0 {name=l25 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 620 280 0 0 {name=l27 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {pulls the bit line low against the cell read buffer} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MND
L=0.5
W=2.52
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 920 280 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pulls the bit line low against the cell read buffer} 940 300 0 0 0.2 0.2 {}
