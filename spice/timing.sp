* sram64x4 timing: input flops, access sequencing, trimmed delay line, read and write replicas

.subckt timing CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 RBL
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 RP WP WE PCHB SAE VDD VSS

* clock buffer
xck0 CLK CKN VDD VSS inv
xck1 CKN CK VDD VSS inv_x4

* input flops
xfcen CEN CK CENQ ENQ VDD VSS dff
xfwen WEN CK RDQ WRQ VDD VSS dff
xfa0 A0 CK AP0 APB0 VDD VSS dff
xfa1 A1 CK AP1 APB1 VDD VSS dff
xfa2 A2 CK AP2 APB2 VDD VSS dff
xfa3 A3 CK AP3 APB3 VDD VSS dff
xfa4 A4 CK AP4 APB4 VDD VSS dff
xfa5 A5 CK AP5 APB5 VDD VSS dff
xfd0 D0 CK DQ0 DQB0 VDD VSS dff
xfd1 D1 CK DQ1 DQB1 VDD VSS dff
xfd2 D2 CK DQ2 DQB2 VDD VSS dff
xfd3 D3 CK DQ3 DQB3 VDD VSS dff

* Every state latch is cleared for one delay stage after each CLK rise, so an access whose
* ending event never comes (RBL stuck high, replica stuck) ends at the next edge.
* The stage runs at the code-7 current. At full current the clear lasted 25 ns at sf 70 C,
* too short for the slow pMOS of the latches, and a read latch set at power-up never cleared.
xclrd CK CKS VSS VSS VSS VSS VSS VDD VDD VSS delay_stage
xclrn CKS CKSB VDD VSS inv
xclr CK CKSB CLRN VDD VSS nand2
xclr1 CLRN CLRP VDD VSS inv
xclr2 CLRP CLRB VDD VSS inv_x4

* idle once RP, WP, WE and the replica word line are down
* One stage on the TRIM0 and TRIM1 weights alone, with the base device off, covers the fall of
* the row word line, which nothing here senses (205 ns after RP at ss 0 C). It takes 305 ns
* there. It delays only the rising edge, so a new access closes the hold at once.
xidle0 RP WP IDLE0 VDD VSS nor2
xidled0 IDLE0 IDLE1 VSS VDD VSS VDD VSS VSS VDD VSS delay_stage
xwprn WPR WPRN VDD VSS inv
xhold IDLE1 WPRN WEN1 HOLD VDD VSS nand3
xopen HOLD OPEN VDD VSS inv_x4

* address hold
* A latch behind each address flop stays shut while the previous access is still on its lines,
* so a spilled access is cleared before the new row decodes. After an access that ended in its
* cycle the latch is already open at the clock edge.
xal0 AP0 AL0 OPEN HOLD VDD VSS tgate
xal0n AL0 ALB0 VDD VSS inv
xal0o ALB0 AQ0 VDD VSS inv_x4
xal0k AQ0 AL0 HOLD OPEN VDD VSS tgate
xal1 AP1 AL1 OPEN HOLD VDD VSS tgate
xal1n AL1 ALB1 VDD VSS inv
xal1o ALB1 AQ1 VDD VSS inv_x4
xal1k AQ1 AL1 HOLD OPEN VDD VSS tgate
xal2 AP2 AL2 OPEN HOLD VDD VSS tgate
xal2n AL2 ALB2 VDD VSS inv
xal2o ALB2 AQ2 VDD VSS inv_x4
xal2k AQ2 AL2 HOLD OPEN VDD VSS tgate
xal3 AP3 AL3 OPEN HOLD VDD VSS tgate
xal3n AL3 ALB3 VDD VSS inv
xal3o ALB3 AQ3 VDD VSS inv_x4
xal3k AQ3 AL3 HOLD OPEN VDD VSS tgate
xal4 AP4 AL4 OPEN HOLD VDD VSS tgate
xal4n AL4 ALB4 VDD VSS inv
xal4o ALB4 AQ4 VDD VSS inv_x4
xal4k AQ4 AL4 HOLD OPEN VDD VSS tgate
xal5 AP5 AL5 OPEN HOLD VDD VSS tgate
xal5n AL5 ALB5 VDD VSS inv
xal5o ALB5 AQ5 VDD VSS inv_x4
xal5k AQ5 AL5 HOLD OPEN VDD VSS tgate

* START waits eight gates, six for clock to Q and two for the hold latch
* At fs 0 C the clear of GO sets START instead, 11 ns ahead of the new address (5 to 17 ns
* ahead with six gates and no latch).
xskd0 CK CKD1 VDD VSS inv
xskd1 CKD1 CKD2 VDD VSS inv
xskd2 CKD2 CKD3 VDD VSS inv
xskd3 CKD3 CKD4 VDD VSS inv
xskd4 CKD4 CKD5 VDD VSS inv
xskd5 CKD5 CKD6 VDD VSS inv
xskd6 CKD6 CKD7 VDD VSS inv
xskd7 CKD7 CKD8 VDD VSS inv
xstart CKD8 ENQ OPEN STARTB VDD VSS nand3
xstartn STARTB GO START VDD VSS nor2
xdecode START DONE VDD VSS decode_dummy

* START fires once a cycle: GO is set by DONE and cleared at the clock edge, so the hold
* opening again after the access cannot start a second one
xgo0 DN1 GOB GO VDD VSS nand2
xgo1 GO CLRB GOB VDD VSS nand2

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

* WP starts with WE, because the boost leaf and the row mux hold WWL 85 ns or more behind WWLB
* Two drivers for WP's eight gate loads shorten both ends of the write at ss 0 C.
xwp WEP WENDB WPB VDD VSS nand2
xwpo0 WPB WP VDD VSS inv_x4
xwpo1 WPB WP VDD VSS inv_x4

* replica column sense
xdet RBL DET VDD VSS rbl_detect
xlinr DET ACTP RDQ LINRB VDD VSS nand3

* write replica word line, built as one of the three leaves and muxes of a WWL position
* The replica's line takes the data lines' driver, leaf, line and mux, so WP cannot end
* before a data cell's WWL has settled (439 ns at sf 0 C through the row mux).
xwprb WP WPRB VDD VSS inv_x4
xwpr WPRB LWR VBR VDD VSS boost
* a third of the decoder's LWWL: four muxes and 4.2 fF of wire
xwprm LWR WPR VDD VSS VDD VSS boost_mux
xwprm_idle0 LWR NCR0 VSS VDD VDD VSS boost_mux
xwprm_idle1 LWR NCR1 VSS VDD VDD VSS boost_mux
xwprm_idle2 LWR NCR2 VSS VDD VDD VSS boost_mux
cwprl LWR VSS 4.2f
* a third of a WWL position line: 64 cells at 2.3 fF and 49.5 fF of wire, less the replicas' own
cwpr WPR VSS 58f
xwrep WPR WPR WE WEN1 VDD WDONE VDD VSS write_replica
xlinw WDONE WEP LINWB VDD VSS nand2
xlin LINRB LINWB LIN VDD VSS nand2

* trim decode, TRIM high takes current away
xk0 TRIM0 K0 VDD VSS inv
xk1 TRIM1 K1 VDD VSS inv
xk2 TRIM2 K2 VDD VSS inv
xk02 TRIM0 TRIM2 K02 VDD VSS nor2
xk12 TRIM1 TRIM2 K12 VDD VSS nor2

* trimmed delay line, two stages for the read and the write alike
* The write replica already waits for the data cells' own word-line edge, so two stages of
* guard fit the write into 80 % of the 250 kHz cycle at ss 0 C (six did not).
xline1 LIN L1 K2 K0 K02 K1 K12 VDD VDD VSS delay_stage
xline2 L1 L2 K2 K0 K02 K1 K12 VDD VDD VSS delay_stage

* sense enable, held until the access latch clears
xsae L2 ACTP RDQ SAEB VDD VSS nand3
xsaeo SAEB SAE VDD VSS inv_x4

* read end: RP falls three gates after SAE, precharge returns once RP is down
xsd0 SAE SD1 VDD VSS inv
xsd1 SD1 SD2 VDD VSS inv
xsd2 SD2 RSTRB VDD VSS inv
xendr RSTRB RPQ ENDR VDD VSS nor2

* write floor, whatever the trim
* A stage on the TRIM0 weight alone, then one at the code-7 current, give 280 ns at tt and
* 1.09 us at ss 0 C. Low-current stages make the floor for two stage charges instead of six.
xfl1 WEP F1 VSS VDD VSS VSS VSS VSS VDD VSS delay_stage
xfl2 F1 F2 VSS VSS VSS VSS VSS VDD VDD VSS delay_stage
xwend L2 F2 WENDB VDD VSS nand2

* write end: WE falls once WP has ended and the replica's word line is down, so WWL is too
xwen WENDB WEND VDD VSS inv
xwrst WEND WPRN RSTWB VDD VSS nand2
xendw RSTWB WEP ENDW VDD VSS nor2

.ends timing
