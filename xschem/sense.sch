v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=SN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=SAE}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNI
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SNF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input on SNF, below the cross-coupled pair; full-swing gate, so minimum width} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNR
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input on SNB, so the side reading the other way has no path down; minimum width as MNI} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNT
L=0.5
W=2.52
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail, off while SAE is low} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNA
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cross-coupled pull-down; once OB falls it cuts OA off from the input; minimum width, since wider ones slowed OA and OB} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MNB
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {cross-coupled pull-down; once OA falls it cuts OB off from the input; minimum width, since wider ones slowed OA and OB} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPA
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 280 0 0 {name=l21 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 320 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled pull-up} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MPB
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 280 0 0 {name=l25 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 250 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cross-coupled pull-up} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MPRA
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 280 0 0 {name=l29 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 880 250 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 920 220 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset, on in standby} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPRB
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 0 0 {name=l33 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset, on in standby} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MNQ1
L=0.5
W=1.68
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 0 {name=l37 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 320 530 0 0 {name=l39 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 320 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Q pull-down, wide for the fall into the next stage at fs 0 C} 340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MNQ2
L=0.5
W=1.68
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l41 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Q pull-down, wide for the fall into the next stage at fs 0 C} 640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MPQ1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 530 0 0 {name=l45 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 500 0 0 {name=l46 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 920 470 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 500 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {Q pull-up on OB, the read of 1 at ss 0 C} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MPQ2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 780 0 0 {name=l49 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 720 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {output latch, settles before SAE falls} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MNB1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 720 0 0 {name=l53 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 280 750 0 0 {name=l54 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 320 780 0 0 {name=l55 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 320 750 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {output latch, stack of two} 340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=MNB2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 720 0 0 {name=l57 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 580 750 0 0 {name=l58 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 780 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {feedback from Q, narrow to keep the load on Q down} 640 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=MPB1
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 780 0 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 750 0 0 {name=l62 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 920 720 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 750 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {output latch, settles before SAE falls} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPB2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l65 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 970 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {output latch, settles before SAE falls} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MNS1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1220 0 0 {name=ls10 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} -20 1250 0 0 {name=ls11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 20 1280 0 0 {name=ls12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 0 {name=ls13 sig_type=std_logic lab=VSS}
T {restoring inverter, trips at 0.40 V at fs 70 C and 0.19 V at sf 0 C, below the drooped bit line reading 0} 40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1250 0 0 {name=MPS1
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1280 0 0 {name=ls20 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 280 1250 0 0 {name=ls21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 320 1220 0 0 {name=ls22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1250 0 0 {name=ls23 sig_type=std_logic lab=VDD}
T {restoring inverter pull-up, L 1 to keep the trip point low at fast pMOS} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1250 0 0 {name=MNS2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1220 0 0 {name=ls30 sig_type=std_logic lab=SNF}
C {devices/lab_pin.sym} 580 1250 0 0 {name=ls31 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 620 1280 0 0 {name=ls32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1250 0 0 {name=ls33 sig_type=std_logic lab=VSS}
T {second inverter gives SNF the polarity of SN} 640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1250 0 0 {name=MPS2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1280 0 0 {name=ls40 sig_type=std_logic lab=SNF}
C {devices/lab_pin.sym} 880 1250 0 0 {name=ls41 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 920 1220 0 0 {name=ls42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1250 0 0 {name=ls43 sig_type=std_logic lab=VDD}
T {second inverter pull-up, as inv} 940 1300 0 0 0.2 0.2 {}
