v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=PB}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=LINE}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
T {PB low opens the header MH and drives LINE from the boost rail VB, which CK holds near VDD. Once MH is off, KICK rises and lifts VB and LINE above VDD. When PB rises, KICK falls at once and MH refills VB. The pfets on VB sit in an n-well tied to VB, because VB rises above VDD while the pulse lasts.} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MH L=1 W=6.72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=HG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VB}
T {header, refills VB between pulses, L 1 so that it holds the boost with its gate at VB} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPH L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=HG}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VB}
T {lifts the header gate to VB during the pulse} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNH L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=HG}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=VSS}
T {header on between pulses} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPL L=0.5 W=6.72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=VB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=LINE}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VB}
T {line pull-up from VB, line edge at sf 0 C} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNL L=0.5 W=6.72 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=LINE}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
T {line pull-down} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPS L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=HG}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=HGB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=VDD}
T {header-off sense, gate may sit at VB} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MNS L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=HGB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=HG}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
T {header-off sense} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPN1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=HGB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=NOR1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=VDD}
T {kick enable, stacked pull-up} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPN2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 lab=NOR1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=PB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 lab=KICKEN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
T {kick enable, stacked pull-up} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=KICKEN}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=HGB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=VSS}
T {minimum width} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MNN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=KICKEN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
T {drops the kick first when the pulse ends} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPK1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=KICKEN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 lab=KICKB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=VDD}
T {predriver} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNK1 L=0.5 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 lab=KICKB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=KICKEN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
T {fast fall of the predriver} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPK L=0.5 W=6.72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l54 lab=KICKB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 lab=KICK}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l56 lab=VDD}
T {kick driver, finishes the word-line edge at sf 0 C} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MNK L=0.5 W=3.36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l57 lab=KICK}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=KICKB}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l60 lab=VSS}
T {kick falls within the line fall} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l61 lab=VB}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l62 lab=KICK}
T {kick capacitor, sets the boost, about four times the line and word-line load} 1640 60 0 0 0.2 0.2 {}
