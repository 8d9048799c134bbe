* sram64x4 write assist: regulated negative VSSA rail for the written position

.subckt write_assist CLK WE CS0 CS1 CS2 CS3 VSSA0 VSSA1 VSSA2 VSSA3 VSSAR VDD VSS

* reservoir, 50 x 50 um of MIM (about 5 pF)
* An all-ones position hangs about 0.6 pF of QB on its rail, so the write starts about 25 mV
* above the level (Design review, finding 18).
xreservoir VRES VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* level detector
* MPA-like pfets (1/0.15, gate at VSS) against MNA-like nfets (1/0.5, gate at VSS, source on
* VRES). The 24-high stack and the 14 nfets set the balance near 1/600 of MPA's on current,
* which put the level at -0.22 V at tt, -0.31 V at fs 0 C, -0.26 V at ss 0 C and -0.20 V at
* sf 70 C. The long stack keeps the detector's own current, which the pump must supply,
* small: 27 nA flows into VRES in all at -0.2 V at ff 70 C, 0.65 V.
xdp0 DP1 VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp1 DP2 VSS DP1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp2 DP3 VSS DP2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp3 DP4 VSS DP3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp4 DP5 VSS DP4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp5 DP6 VSS DP5 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp6 DP7 VSS DP6 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp7 DP8 VSS DP7 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp8 DP9 VSS DP8 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp9 DP10 VSS DP9 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp10 DP11 VSS DP10 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp11 DP12 VSS DP11 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp12 DP13 VSS DP12 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp13 DP14 VSS DP13 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp14 DP15 VSS DP14 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp15 DP16 VSS DP15 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp16 DP17 VSS DP16 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp17 DP18 VSS DP17 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp18 DP19 VSS DP18 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp19 DP20 VSS DP19 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp20 DP21 VSS DP20 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp21 DP22 VSS DP21 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp22 DP23 VSS DP22 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp23 DET VSS DP23 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn0 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn1 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn2 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn3 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn4 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn5 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn6 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn7 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn8 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn9 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn10 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn11 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn12 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn13 DET VSS VRES VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DET sits near its trip while the level is held, so the first inverter is regular-Vt and
* long (1 um) to keep its crossbar current to a few nA
xdi_p DETB DET VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdi_n DETB DET VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
xden DETB SHALLOW VDD VSS inv

* pump clock, both plates at rest high while the level holds
xck CLK CKB VDD VSS inv
xckp CKB CKP VDD VSS inv
xga CKP SHALLOW XA VDD VSS nand2
xgb CKB SHALLOW XB VDD VSS nand2

* Each plate falls only after its node's ground switch has opened (GA low), and its transfer
* switch closes (TA high) only after the plate is down. On the way back the transfer switch
* opens before the plate rises, and the ground switch closes after it.
xtia XA PA TINA VDD VSS nor2
xtib XB PB TINB VDD VSS nor2
xsta TINA TA TAB VRES VDD VSS level_shift
xstb TINB TB TBB VRES VDD VSS level_shift
xxta XA TAB XTAB VDD VSS nand2
xxtb XB TBB XTBB VDD VSS nand2
xpa0 GAB XTAB PA0 VDD VSS nand2
xpb0 GBB XTBB PB0 VDD VSS nand2
xpa1 PA0 PA1 VDD VSS inv
xpb1 PB0 PB1 VDD VSS inv
xpa2 PA1 PA VDD VSS inv_x4
xpb2 PB1 PB VDD VSS inv_x4
xgia XA PA GINAB VDD VSS nand2
xgia1 GINAB GINA VDD VSS inv
xgib XB PB GINBB VDD VSS nand2
xgib1 GINBB GINB VDD VSS inv

* inverting pump, two 16 x 16 um flying capacitors in opposite phases
* A larger flying capacitor moves the level in coarser steps, since the pump fires once a
* clock phase while the detector still asks for charge.
xflya PA NA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
xflyb PB NB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1

* pump switches
* Every nfet with its source or body on VRES needs an isolated p-well (deep n-well) in layout.
* Every pump switch is an nfet driven between VDD and VRES. Cross-coupled pfets to ground
* settled with both nodes swinging from VRES to VRES + VDD, where neither turns on, and a
* transfer nfet gated by the other node stalled with 0.2 V on its gate.
xsha GINA GA GAB VRES VDD VSS level_shift
xshb GINB GB GBB VRES VDD VSS level_shift
* lvt switches, because regular-Vt ones left the level at -0.18 V at fs 0 C (slow nMOS)
xrga NA GA VSS VRES sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrgb NB GB VSS VRES sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrta VRES TA NA VRES sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrtb VRES TB NB VRES sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* rail selects, one for each position and one for the write replica on every write
xsel0 WE CS0 SELB0 VDD VSS nand2
xsel1 WE CS1 SELB1 VDD VSS nand2
xsel2 WE CS2 SELB2 VDD VSS nand2
xsel3 WE CS3 SELB3 VDD VSS nand2
xselr WE SELBR VDD VSS inv

* rails
xrail0 SELB0 VSSA0 VRES VDD VSS rail_switch
xrail1 SELB1 VSSA1 VRES VDD VSS rail_switch
xrail2 SELB2 VSSA2 VRES VDD VSS rail_switch
xrail3 SELB3 VSSA3 VRES VDD VSS rail_switch
xrailr SELBR VSSAR VRES VDD VSS rail_switch

.ends write_assist


* One position's rail: break-before-make sequencing and the ground and reservoir switches.
* SELB is low while the rail is selected. The gates swing between VSS and VDD only, so no
* gate leaks from VDD into the reservoir. Regular-Vt switches hold off with their gate at
* VSS and the rail or the reservoir 0.2 to 0.3 V below it.
.subckt rail_switch SELB RAIL VRES VDD VSS

* the ground switch opens first and closes last
xg0 SELB GB1 VDD VSS inv
xg1 GB1 GON VDD VSS inv_x4
xc0 SELB GON CON0 VDD VSS nor2
xc1 CON0 CON1 VDD VSS inv
xc2 CON1 CON VDD VSS inv_x4

* Two 16/0.5 to ground, so that the rail returns within the second phase of the write even at
* fs 0 C (Design review, finding 21)
xground RAIL GON VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xground1 RAIL GON VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xjoin RAIL CON VRES VRES sky130_fd_pr__nfet_01v8 L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends rail_switch


* Level shifter from VSS-to-VDD logic into the VDD-to-VRES domain. OUT follows IN.
.subckt level_shift IN OUT OUTB VRES VDD VSS

* Each latch nfet has an nfet in series whose gate is the input, so that the input pfets
* meet only that series device at about 0.25 V of gate drive when they flip the latch. A
* plain latch needed weak nfets, which let the output fall in 1.4 us at fs 0 C, and the
* crossbar of a slow flip pumped charge from VDD into the reservoir.
xin IN INB VDD VSS inv
xlp0 OUTB IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 as=0.49 ad=0.49 ps=3.94 pd=3.94
xlp1 OUT INB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 as=0.49 ad=0.49 ps=3.94 pd=3.94
xln0 OUTB OUT M0 VRES sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xlm0 M0 IN VRES VRES sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xln1 OUT OUTB M1 VRES sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xlm1 M1 INB VRES VRES sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends level_shift
