v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=WWLB}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=WWL}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VVSS}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p8 lab=VSS}
C {devices/iopin.sym} -300 220 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=QB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {shortest L, strongest pull-up for write 0 at slow pMOS (vth_length)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=QB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {L 0.5 keeps corner and mismatch spread low (vth_length); source on the position rail VSSA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=QF}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
T {matches MPA, symmetric butterfly} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=QF}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
T {matches MNA} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=QF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
T {holds Q low against MAW leakage in row half-select} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNN L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=QF}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=WWLB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=Q}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {lvt 2/0.5: alone it carries Q high in column half-select, against junction leakage} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MAR L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=BL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=WL}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {3x MRB for write 0, L 0.5 peak current (vth_length)} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MAW L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 lab=WWL}
C {devices/lab_pin.sym} 220 430 0 1 {name=l31 lab=Q}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=VSS}
T {wide source follower for write 1, L 0.5 (vth_length)} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MRB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=Q}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=VVSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=VSS}
T {minimum lvt width, read current at fs 0 C} 440 440 0 0 0.2 0.2 {}
