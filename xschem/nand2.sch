v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {stack of two, twice inv width} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNB
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {stack of two, twice inv width} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPA
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {L 0.5 for sf 0 C rising edge (35 nA), 8 nA off at ff 70 C} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPB
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {L 0.5 for sf 0 C rising edge (35 nA), 8 nA off at ff 70 C} 940 50 0 0 0.2 0.2 {}
