v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=LINE}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=LINE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {regular Vt, leaks 0.1 nA at 0.35 V above VDD with its gate at VDD (fs 0 C)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=LINE}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {passes the edge up to VDD minus Vt} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MI L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {idle pull-down, no pfet faces the boost} 440 40 0 0 0.2 0.2 {}
