v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=FEN}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VVSS}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPF L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=FEN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VVSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {restores about 25 fF of VVSS well inside 0.2 us at sf 0 C} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNF L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=VVSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=FEN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {17 read currents at fs 0 C with VVSS near 30 mV, L 0.5 peak current (vth_length)} 40 240 0 0 0.2 0.2 {}
