* sram64x4 timing: input flops, access sequencing, trimmed delay line, read and write replicas

.subckt timing CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 RBL
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 RP WP WE PCHB SAE VDD VSS

* clock buffer
xck0 CLK CKN VDD VSS inv
xck1 CKN CK VDD VSS inv_x4

* input flops
xfcen CEN CK CENQ ENQ VDD VSS dff
xfwen WEN CK RDQ WRQ VDD VSS dff
xfa0 A0 CK AQ0 AQB0 VDD VSS dff
xfa1 A1 CK AQ1 AQB1 VDD VSS dff
xfa2 A2 CK AQ2 AQB2 VDD VSS dff
xfa3 A3 CK AQ3 AQB3 VDD VSS dff
xfa4 A4 CK AQ4 AQB4 VDD VSS dff
xfa5 A5 CK AQ5 AQB5 VDD VSS dff
xfd0 D0 CK DQ0 DQB0 VDD VSS dff
xfd1 D1 CK DQ1 DQB1 VDD VSS dff
xfd2 D2 CK DQ2 DQB2 VDD VSS dff
xfd3 D3 CK DQ3 DQB3 VDD VSS dff

* Every state latch is cleared for one full-current delay stage after each CLK rise, so an
* access whose ending event never comes (RBL stuck high, replica stuck) ends at the next edge.
xclrd CK CKS VDD VDD VDD VDD VDD VDD VSS delay_stage
xclrn CKS CKSB VDD VSS inv
xclr CK CKSB CLRN VDD VSS nand2
xclr1 CLRN CLRP VDD VSS inv
xclr2 CLRP CLRB VDD VSS inv_x4

* START waits six gates, longer than clock to Q, so the address flops have switched
xskd0 CK CKD1 VDD VSS inv
xskd1 CKD1 CKD2 VDD VSS inv
xskd2 CKD2 CKD3 VDD VSS inv
xskd3 CKD3 CKD4 VDD VSS inv
xskd4 CKD4 CKD5 VDD VSS inv
xskd5 CKD5 CKD6 VDD VSS inv
xstart CKD6 ENQ STARTB VDD VSS nand2
xstartn STARTB START VDD VSS inv
xdecode START DONE VDD VSS decode_dummy

* decode-done set pulse
* DP is held until the access latch and the read or write latch have flipped on their
* feedback side, then ACK ends it until DONE falls. A pulse timed by delay stages came out
* 16 to 40 ns wide, since their delay hangs on their recent history, and the access
* latch fell back in four pattern writes.
xdn0 DONE DN1 VDD VSS inv
xdp DN1 ACK DP VDD VSS nor2
xflip RPQB WEQB FLIP VDD VSS nand2
xacks ACTP FLIP ACKSB VDD VSS nand2
xack0 ACKSB ACKB ACK VDD VSS nand2
xack1 ACK DONE ACKB VDD VSS nand2
xsetr DP RDQ SETRB VDD VSS nand2
xsetw DP WRQ SETWB VDD VSS nand2
xseta DP SETAB VDD VSS inv

* access latch, precharge off while set
xact0 SETAB ACTB ACT VDD VSS nand2
xact1 ACT RSTAB CLRB ACTB VDD VSS nand3
xrsta ENDR ENDW RSTAB VDD VSS nor2
xactn ACT ACTN VDD VSS inv
xpchb ACTN PCHB VDD VSS inv_x4
xactp ACTB ACTP VDD VSS inv

* read latch
xrp0 SETRB RPQB RPQ VDD VSS nand2
xrp1 RPQ RSTRB CLRB RPQB VDD VSS nand3
xrpn RPQ RPN VDD VSS inv
xrpo RPN RP VDD VSS inv_x4

* write latch
xwe0 SETWB WEQB WEQ VDD VSS nand2
xwe1 WEQ RSTWB CLRB WEQB VDD VSS nand3
xwen1 WEQ WEN1 VDD VSS inv
xweo WEN1 WE VDD VSS inv_x4
xwep WEQB WEP VDD VSS inv

* WP starts once WWLB has had time to fall
xwd WEP WED VDD VDD VDD VDD VDD VDD VSS delay_stage
xwp WEP WED WENDB WPB VDD VSS nand3
xwpo WPB WP VDD VSS inv_x4

* replica column sense
xdet RBL DET VDD VSS rbl_detect
xlinr DET ACTP RDQ LINRB VDD VSS nand3

* write replicas, on a boosted word-line copy
xwpr WPB WPR VBR VDD VSS boost
* estimated load of a WWL position line, so the replica sees a real edge and boost
cwpr WPR VSS 100f
xwrep WPR WPR WE WEN1 VDD WDONE VDD VSS write_replica
xlinw WDONE WEP LINWB VDD VSS nand2
xlin LINRB LINWB LIN VDD VSS nand2

* trim decode, TRIM high takes current away
xk0 TRIM0 K0 VDD VSS inv
xk1 TRIM1 K1 VDD VSS inv
xk2 TRIM2 K2 VDD VSS inv
xk02 TRIM0 TRIM2 K02 VDD VSS nor2
xk12 TRIM1 TRIM2 K12 VDD VSS nor2

* trimmed delay line, read tap after two stages
xline1 LIN L1 K2 K0 K02 K1 K12 VDD VSS delay_stage
xline2 L1 L2 K2 K0 K02 K1 K12 VDD VSS delay_stage
* The stages after the read tap time only the write, so a read stops there.
xlineg L2 WEP L2WB VDD VSS nand2
xlinegn L2WB L2W VDD VSS inv
xline3 L2W L3 K2 K0 K02 K1 K12 VDD VSS delay_stage
xline4 L3 L4 K2 K0 K02 K1 K12 VDD VSS delay_stage
xline5 L4 L5 K2 K0 K02 K1 K12 VDD VSS delay_stage
xline6 L5 L6 K2 K0 K02 K1 K12 VDD VSS delay_stage

* sense enable, held until the access latch clears
xsae L2 ACTP RDQ SAEB VDD VSS nand3
xsaeo SAEB SAE VDD VSS inv_x4

* read end: RP falls three gates after SAE, precharge returns once RP is down
xsd0 SAE SD1 VDD VSS inv
xsd1 SD1 SD2 VDD VSS inv
xsd2 SD2 RSTRB VDD VSS inv
xendr RSTRB RPQ ENDR VDD VSS nor2

* write floor, six stages at the mid-code current whatever the trim
xfl1 WED F1 VSS VDD VSS VDD VSS VDD VSS delay_stage
xfl2 F1 F2 VSS VDD VSS VDD VSS VDD VSS delay_stage
xfl3 F2 F3 VSS VDD VSS VDD VSS VDD VSS delay_stage
xfl4 F3 F4 VSS VDD VSS VDD VSS VDD VSS delay_stage
xfl5 F4 F5 VSS VDD VSS VDD VSS VDD VSS delay_stage
xfl6 F5 F6 VSS VDD VSS VDD VSS VDD VSS delay_stage
xwend L6 F6 WENDB VDD VSS nand2

* write end: WE falls three full-current stages after WP, so WL and WWL are down first
xwen WENDB WEND VDD VSS inv
xwg1 WEND G1 VDD VDD VDD VDD VDD VDD VSS delay_stage
xwg2 G1 G2 VDD VDD VDD VDD VDD VDD VSS delay_stage
xwg3 G2 G3 VDD VDD VDD VDD VDD VDD VSS delay_stage
xwg3n G3 RSTWB VDD VSS inv
xendw RSTWB WEP ENDW VDD VSS nor2

.ends timing
