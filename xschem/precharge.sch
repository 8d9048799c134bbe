v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=PCHB}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {L 0.5 leaks 45 nA at fs 70 C and restores a written-0 bit line in 0.14 us at sf 0 C, on in standby} 40 50 0 0 0.2 0.2 {}
