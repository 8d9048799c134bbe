v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {passes falling edges and a discharging bit line} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {L 0.35 carries 0.5 uA at sf 0 C, off only with equal ends in standby} 340 50 0 0 0.2 0.2 {}
