* sram64x4 row and position decoder with word-line, footer and write drivers

* Every output is a 2:1 mux between one shared pulse line and its idle rail, selected by the
* static decode, so only the few pulse-line drivers can leak from an off pull-up. The WL and WWL
* lines are bootstrapped about 0.35 V above their supply (boost leaf), in reads and writes alike,
* so that a write of 1 takes Q close to the bit line through MAR and MAW.

.subckt decoder
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 RP WP WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 CS0 CS1 CS2 CS3 VDDW VDD VSS

* address complements
xaddr0 AQ0 AB0 VDD VSS inv
xaddr1 AQ1 AB1 VDD VSS inv
xaddr2 AQ2 AB2 VDD VSS inv
xaddr3 AQ3 AB3 VDD VSS inv
xaddr4 AQ4 AB4 VDD VSS inv
xaddr5 AQ5 AB5 VDD VSS inv

* predecode, row bits 3:2 (low) and 5:4 (high), position bits 1:0
xpre_low0 AB3 AB2 LOWB0 VDD VSS nand2
xpre_low0_n LOWB0 LOW0 VDD VSS inv
xpre_low1 AB3 AQ2 LOWB1 VDD VSS nand2
xpre_low1_n LOWB1 LOW1 VDD VSS inv
xpre_low2 AQ3 AB2 LOWB2 VDD VSS nand2
xpre_low2_n LOWB2 LOW2 VDD VSS inv
xpre_low3 AQ3 AQ2 LOWB3 VDD VSS nand2
xpre_low3_n LOWB3 LOW3 VDD VSS inv
xpre_high0 AB5 AB4 HIGHB0 VDD VSS nand2
xpre_high0_n HIGHB0 HIGH0 VDD VSS inv
xpre_high1 AB5 AQ4 HIGHB1 VDD VSS nand2
xpre_high1_n HIGHB1 HIGH1 VDD VSS inv
xpre_high2 AQ5 AB4 HIGHB2 VDD VSS nand2
xpre_high2_n HIGHB2 HIGH2 VDD VSS inv
xpre_high3 AQ5 AQ4 HIGHB3 VDD VSS nand2
xpre_high3_n HIGHB3 HIGH3 VDD VSS inv
xpre_sel0 AB1 AB0 SELB0 VDD VSS nand2
xpre_sel0_n SELB0 SEL0 VDD VSS inv
xpre_sel1 AB1 AQ0 SELB1 VDD VSS nand2
xpre_sel1_n SELB1 SEL1 VDD VSS inv
xpre_sel2 AQ1 AB0 SELB2 VDD VSS nand2
xpre_sel2_n SELB2 SEL2 VDD VSS inv
xpre_sel3 AQ1 AQ0 SELB3 VDD VSS nand2
xpre_sel3_n SELB3 SEL3 VDD VSS inv

* predecode wires, four rows of 3.2 um at 0.18 fF/um (estimate)
cwire_low0 LOW0 VSS 2.3f
cwire_low1 LOW1 VSS 2.3f
cwire_low2 LOW2 VSS 2.3f
cwire_low3 LOW3 VSS 2.3f
cwire_high0 HIGH0 VSS 2.3f
cwire_high1 HIGH1 VSS 2.3f
cwire_high2 HIGH2 VSS 2.3f
cwire_high3 HIGH3 VSS 2.3f
* position select wires, 16 rows of 3.2 um at 0.18 fF/um (estimate)
cwire_sel0 SEL0 VSS 9.2f
cwire_sel1 SEL1 VSS 9.2f
cwire_sel2 SEL2 VSS 9.2f
cwire_sel3 SEL3 VSS 9.2f

* row gates
xrow0 LOW0 HIGH0 ROWB0 VDD VSS nand2
xrow0_n ROWB0 ROW0 VDD VSS inv
xrow1 LOW1 HIGH0 ROWB1 VDD VSS nand2
xrow1_n ROWB1 ROW1 VDD VSS inv
xrow2 LOW2 HIGH0 ROWB2 VDD VSS nand2
xrow2_n ROWB2 ROW2 VDD VSS inv
xrow3 LOW3 HIGH0 ROWB3 VDD VSS nand2
xrow3_n ROWB3 ROW3 VDD VSS inv
xrow4 LOW0 HIGH1 ROWB4 VDD VSS nand2
xrow4_n ROWB4 ROW4 VDD VSS inv
xrow5 LOW1 HIGH1 ROWB5 VDD VSS nand2
xrow5_n ROWB5 ROW5 VDD VSS inv
xrow6 LOW2 HIGH1 ROWB6 VDD VSS nand2
xrow6_n ROWB6 ROW6 VDD VSS inv
xrow7 LOW3 HIGH1 ROWB7 VDD VSS nand2
xrow7_n ROWB7 ROW7 VDD VSS inv
xrow8 LOW0 HIGH2 ROWB8 VDD VSS nand2
xrow8_n ROWB8 ROW8 VDD VSS inv
xrow9 LOW1 HIGH2 ROWB9 VDD VSS nand2
xrow9_n ROWB9 ROW9 VDD VSS inv
xrow10 LOW2 HIGH2 ROWB10 VDD VSS nand2
xrow10_n ROWB10 ROW10 VDD VSS inv
xrow11 LOW3 HIGH2 ROWB11 VDD VSS nand2
xrow11_n ROWB11 ROW11 VDD VSS inv
xrow12 LOW0 HIGH3 ROWB12 VDD VSS nand2
xrow12_n ROWB12 ROW12 VDD VSS inv
xrow13 LOW1 HIGH3 ROWB13 VDD VSS nand2
xrow13_n ROWB13 ROW13 VDD VSS inv
xrow14 LOW2 HIGH3 ROWB14 VDD VSS nand2
xrow14_n ROWB14 ROW14 VDD VSS inv
xrow15 LOW3 HIGH3 ROWB15 VDD VSS nand2
xrow15_n ROWB15 ROW15 VDD VSS inv

* pulse lines
* three NOR2 in parallel, so that the line drivers release fast at sf 0 C
xline_rpwp0 RP WP RPWPB VDD VSS nor2
xline_rpwp1 RP WP RPWPB VDD VSS nor2
xline_rpwp2 RP WP RPWPB VDD VSS nor2
* word-line line and its boost rail VBL
xline_wl RPWPB LWL VBL VDD VSS boost
xline_rpb RP RPB VDD VSS inv_x4
xline_fen0 RPB LFEN VDD VSS inv_x4
xline_fen1 RPB LFEN VDD VSS inv_x4
xline_web WE WEB VDD VSS inv
xline_we WEB WEH VDD VSS inv_x4
xline_wwlb0 WEH LWWLB VDD VSS inv_x4
xline_wwlb1 WEH LWWLB VDD VSS inv_x4
xline_wwlb2 WEH LWWLB VDD VSS inv_x4
xline_wwlb3 WEH LWWLB VDD VSS inv_x4
xline_wwlb4 WEH LWWLB VDD VSS inv_x4
* Three more line drivers hold LWWLB near 20 mV in a write at fs 70 C, against the
* leakage of the 15 off row muxes.
xline_wwlb5 WEH LWWLB VDD VSS inv_x4
xline_wwlb6 WEH LWWLB VDD VSS inv_x4
xline_wwlb7 WEH LWWLB VDD VSS inv_x4
xline_rpwe RP WE RPWEB VDD VSS nor2
xline_cs0 RPWEB LCS VDD VSS inv_x4
xline_wpb0 WP WPB VDD VSS inv_x4
xline_wpb1 WP WPB VDD VSS inv_x4
xline_wpb2 WP WPB VDD VSS inv_x4
* The write word-line line and its boost run from VDDW, so the write bench lowers the boosted
* level with VDDW. Three boost leaves share LWWL and the rail VBW for the 64-cell load.
xline_wwl0 WPB LWWL VBW VDDW VSS boost
xline_wwl1 WPB LWWL VBW VDDW VSS boost
xline_wwl2 WPB LWWL VBW VDDW VSS boost

* pulse-line wires, 16 rows of 3.2 um or 16 columns of 4.4 um at 0.18 fF/um (estimate)
cwire_lwl LWL VSS 9.2f
cwire_lfen LFEN VSS 9.2f
cwire_lwwlb LWWLB VSS 9.2f
cwire_lwwl LWWL VSS 12.7f
cwire_lcs LCS VSS 12.7f
cwire_weh WEH VSS 12.7f

* row outputs; WL muxes face the boosted line, so they use boost_mux (no pfet to VSS)
* The WWLB idle mux is two gates in series. One off gate leaked 220 nA into the selected
* WWLB at fs 70 C and held it at 87 mV, above a tenth of the supply.
xwl0 LWL WL0 ROW0 ROWB0 VDD VSS boost_mux
xfen0 LFEN FEN0 ROW0 ROWB0 VDD VSS tgate
xfen0_idle FEN0 VSS ROWB0 ROW0 VDD VSS tgate
xwwlb0 LWWLB WWLB0 ROW0 ROWB0 VDD VSS tgate
xwwlb0_idle WWLB0 WWLBH0 ROWB0 ROW0 VDD VSS tgate
xwwlb0_idle_stack WWLBH0 VDD ROWB0 ROW0 VDD VSS tgate
xwl1 LWL WL1 ROW1 ROWB1 VDD VSS boost_mux
xfen1 LFEN FEN1 ROW1 ROWB1 VDD VSS tgate
xfen1_idle FEN1 VSS ROWB1 ROW1 VDD VSS tgate
xwwlb1 LWWLB WWLB1 ROW1 ROWB1 VDD VSS tgate
xwwlb1_idle WWLB1 WWLBH1 ROWB1 ROW1 VDD VSS tgate
xwwlb1_idle_stack WWLBH1 VDD ROWB1 ROW1 VDD VSS tgate
xwl2 LWL WL2 ROW2 ROWB2 VDD VSS boost_mux
xfen2 LFEN FEN2 ROW2 ROWB2 VDD VSS tgate
xfen2_idle FEN2 VSS ROWB2 ROW2 VDD VSS tgate
xwwlb2 LWWLB WWLB2 ROW2 ROWB2 VDD VSS tgate
xwwlb2_idle WWLB2 WWLBH2 ROWB2 ROW2 VDD VSS tgate
xwwlb2_idle_stack WWLBH2 VDD ROWB2 ROW2 VDD VSS tgate
xwl3 LWL WL3 ROW3 ROWB3 VDD VSS boost_mux
xfen3 LFEN FEN3 ROW3 ROWB3 VDD VSS tgate
xfen3_idle FEN3 VSS ROWB3 ROW3 VDD VSS tgate
xwwlb3 LWWLB WWLB3 ROW3 ROWB3 VDD VSS tgate
xwwlb3_idle WWLB3 WWLBH3 ROWB3 ROW3 VDD VSS tgate
xwwlb3_idle_stack WWLBH3 VDD ROWB3 ROW3 VDD VSS tgate
xwl4 LWL WL4 ROW4 ROWB4 VDD VSS boost_mux
xfen4 LFEN FEN4 ROW4 ROWB4 VDD VSS tgate
xfen4_idle FEN4 VSS ROWB4 ROW4 VDD VSS tgate
xwwlb4 LWWLB WWLB4 ROW4 ROWB4 VDD VSS tgate
xwwlb4_idle WWLB4 WWLBH4 ROWB4 ROW4 VDD VSS tgate
xwwlb4_idle_stack WWLBH4 VDD ROWB4 ROW4 VDD VSS tgate
xwl5 LWL WL5 ROW5 ROWB5 VDD VSS boost_mux
xfen5 LFEN FEN5 ROW5 ROWB5 VDD VSS tgate
xfen5_idle FEN5 VSS ROWB5 ROW5 VDD VSS tgate
xwwlb5 LWWLB WWLB5 ROW5 ROWB5 VDD VSS tgate
xwwlb5_idle WWLB5 WWLBH5 ROWB5 ROW5 VDD VSS tgate
xwwlb5_idle_stack WWLBH5 VDD ROWB5 ROW5 VDD VSS tgate
xwl6 LWL WL6 ROW6 ROWB6 VDD VSS boost_mux
xfen6 LFEN FEN6 ROW6 ROWB6 VDD VSS tgate
xfen6_idle FEN6 VSS ROWB6 ROW6 VDD VSS tgate
xwwlb6 LWWLB WWLB6 ROW6 ROWB6 VDD VSS tgate
xwwlb6_idle WWLB6 WWLBH6 ROWB6 ROW6 VDD VSS tgate
xwwlb6_idle_stack WWLBH6 VDD ROWB6 ROW6 VDD VSS tgate
xwl7 LWL WL7 ROW7 ROWB7 VDD VSS boost_mux
xfen7 LFEN FEN7 ROW7 ROWB7 VDD VSS tgate
xfen7_idle FEN7 VSS ROWB7 ROW7 VDD VSS tgate
xwwlb7 LWWLB WWLB7 ROW7 ROWB7 VDD VSS tgate
xwwlb7_idle WWLB7 WWLBH7 ROWB7 ROW7 VDD VSS tgate
xwwlb7_idle_stack WWLBH7 VDD ROWB7 ROW7 VDD VSS tgate
xwl8 LWL WL8 ROW8 ROWB8 VDD VSS boost_mux
xfen8 LFEN FEN8 ROW8 ROWB8 VDD VSS tgate
xfen8_idle FEN8 VSS ROWB8 ROW8 VDD VSS tgate
xwwlb8 LWWLB WWLB8 ROW8 ROWB8 VDD VSS tgate
xwwlb8_idle WWLB8 WWLBH8 ROWB8 ROW8 VDD VSS tgate
xwwlb8_idle_stack WWLBH8 VDD ROWB8 ROW8 VDD VSS tgate
xwl9 LWL WL9 ROW9 ROWB9 VDD VSS boost_mux
xfen9 LFEN FEN9 ROW9 ROWB9 VDD VSS tgate
xfen9_idle FEN9 VSS ROWB9 ROW9 VDD VSS tgate
xwwlb9 LWWLB WWLB9 ROW9 ROWB9 VDD VSS tgate
xwwlb9_idle WWLB9 WWLBH9 ROWB9 ROW9 VDD VSS tgate
xwwlb9_idle_stack WWLBH9 VDD ROWB9 ROW9 VDD VSS tgate
xwl10 LWL WL10 ROW10 ROWB10 VDD VSS boost_mux
xfen10 LFEN FEN10 ROW10 ROWB10 VDD VSS tgate
xfen10_idle FEN10 VSS ROWB10 ROW10 VDD VSS tgate
xwwlb10 LWWLB WWLB10 ROW10 ROWB10 VDD VSS tgate
xwwlb10_idle WWLB10 WWLBH10 ROWB10 ROW10 VDD VSS tgate
xwwlb10_idle_stack WWLBH10 VDD ROWB10 ROW10 VDD VSS tgate
xwl11 LWL WL11 ROW11 ROWB11 VDD VSS boost_mux
xfen11 LFEN FEN11 ROW11 ROWB11 VDD VSS tgate
xfen11_idle FEN11 VSS ROWB11 ROW11 VDD VSS tgate
xwwlb11 LWWLB WWLB11 ROW11 ROWB11 VDD VSS tgate
xwwlb11_idle WWLB11 WWLBH11 ROWB11 ROW11 VDD VSS tgate
xwwlb11_idle_stack WWLBH11 VDD ROWB11 ROW11 VDD VSS tgate
xwl12 LWL WL12 ROW12 ROWB12 VDD VSS boost_mux
xfen12 LFEN FEN12 ROW12 ROWB12 VDD VSS tgate
xfen12_idle FEN12 VSS ROWB12 ROW12 VDD VSS tgate
xwwlb12 LWWLB WWLB12 ROW12 ROWB12 VDD VSS tgate
xwwlb12_idle WWLB12 WWLBH12 ROWB12 ROW12 VDD VSS tgate
xwwlb12_idle_stack WWLBH12 VDD ROWB12 ROW12 VDD VSS tgate
xwl13 LWL WL13 ROW13 ROWB13 VDD VSS boost_mux
xfen13 LFEN FEN13 ROW13 ROWB13 VDD VSS tgate
xfen13_idle FEN13 VSS ROWB13 ROW13 VDD VSS tgate
xwwlb13 LWWLB WWLB13 ROW13 ROWB13 VDD VSS tgate
xwwlb13_idle WWLB13 WWLBH13 ROWB13 ROW13 VDD VSS tgate
xwwlb13_idle_stack WWLBH13 VDD ROWB13 ROW13 VDD VSS tgate
xwl14 LWL WL14 ROW14 ROWB14 VDD VSS boost_mux
xfen14 LFEN FEN14 ROW14 ROWB14 VDD VSS tgate
xfen14_idle FEN14 VSS ROWB14 ROW14 VDD VSS tgate
xwwlb14 LWWLB WWLB14 ROW14 ROWB14 VDD VSS tgate
xwwlb14_idle WWLB14 WWLBH14 ROWB14 ROW14 VDD VSS tgate
xwwlb14_idle_stack WWLBH14 VDD ROWB14 ROW14 VDD VSS tgate
xwl15 LWL WL15 ROW15 ROWB15 VDD VSS boost_mux
xfen15 LFEN FEN15 ROW15 ROWB15 VDD VSS tgate
xfen15_idle FEN15 VSS ROWB15 ROW15 VDD VSS tgate
xwwlb15 LWWLB WWLB15 ROW15 ROWB15 VDD VSS tgate
xwwlb15_idle WWLB15 WWLBH15 ROWB15 ROW15 VDD VSS tgate
xwwlb15_idle_stack WWLBH15 VDD ROWB15 ROW15 VDD VSS tgate

* position outputs, three boost_mux in parallel for each WWL
xwwl0_0 LWWL WWL0 SEL0 SELB0 VDD VSS boost_mux
xwwl0_1 LWWL WWL0 SEL0 SELB0 VDD VSS boost_mux
xwwl0_2 LWWL WWL0 SEL0 SELB0 VDD VSS boost_mux
xcs0 LCS CS0 SEL0 SELB0 VDD VSS tgate
xcs0_idle CS0 VSS SELB0 SEL0 VDD VSS tgate
xwwl1_0 LWWL WWL1 SEL1 SELB1 VDD VSS boost_mux
xwwl1_1 LWWL WWL1 SEL1 SELB1 VDD VSS boost_mux
xwwl1_2 LWWL WWL1 SEL1 SELB1 VDD VSS boost_mux
xcs1 LCS CS1 SEL1 SELB1 VDD VSS tgate
xcs1_idle CS1 VSS SELB1 SEL1 VDD VSS tgate
xwwl2_0 LWWL WWL2 SEL2 SELB2 VDD VSS boost_mux
xwwl2_1 LWWL WWL2 SEL2 SELB2 VDD VSS boost_mux
xwwl2_2 LWWL WWL2 SEL2 SELB2 VDD VSS boost_mux
xcs2 LCS CS2 SEL2 SELB2 VDD VSS tgate
xcs2_idle CS2 VSS SELB2 SEL2 VDD VSS tgate
xwwl3_0 LWWL WWL3 SEL3 SELB3 VDD VSS boost_mux
xwwl3_1 LWWL WWL3 SEL3 SELB3 VDD VSS boost_mux
xwwl3_2 LWWL WWL3 SEL3 SELB3 VDD VSS boost_mux
xcs3 LCS CS3 SEL3 SELB3 VDD VSS tgate
xcs3_idle CS3 VSS SELB3 SEL3 VDD VSS tgate

.ends decoder


* Copy of the slowest decode path: an extra inversion makes every row-path stage after it a
* pull-up, which is the slow edge at sf 0 C. START rises when the address flops have switched.
.subckt decode_dummy START DONE VDD VSS

* address complement with its fan-out
xflip START S0 VDD VSS inv
xaddr S0 S1 VDD VSS inv
xaddr_load S1 VDD NC0 VDD VSS nand2

* predecode and its wire
xpre S1 VDD S2B VDD VSS nand2
xpre_n S2B S2 VDD VSS inv
cwire_pre S2 VSS 2.3f
xpre_load0 S2 VSS NC1 VDD VSS nand2
xpre_load1 S2 VSS NC2 VDD VSS nand2
xpre_load2 S2 VSS NC3 VDD VSS nand2

* row gate and select with the seven muxes of a row as load
xrow S2 VDD ROWB VDD VSS nand2
xrow_n ROWB ROW VDD VSS inv
xload_wl VSS NL1 ROW ROWB VDD VSS tgate
xload_fen VSS NL2 ROW ROWB VDD VSS tgate
xload_wwlb VDD NL3 ROW ROWB VDD VSS tgate
xload_fen_idle NL2 VSS ROWB ROW VDD VSS tgate
xload_wwlb_idle NL3 NL4 ROWB ROW VDD VSS tgate
xload_wwlb_idle_stack NL4 VDD ROWB ROW VDD VSS tgate

* dummy word line, charged through a row mux from VDD
* The time constant is twice a real word line's (estimate), because the margin inverter trips
* low at sf and must still fire after a real word line has reached 90 percent. Three muxes held
* on in series carry it with 25 fF in place of 120 fF.
xwl VDD WLD1 ROW ROWB VDD VSS tgate
xwl_series0 WLD1 WLD2 VDD VSS VDD VSS tgate
xwl_series1 WLD2 WLD3 VDD VSS VDD VSS tgate
xwl_series2 WLD3 WLD VDD VSS VDD VSS tgate
xwl_idle WLD VSS ROWB ROW VDD VSS tgate
cwl WLD VSS 25f

* A second dummy word line, four times a real one in time constant, is discharged through an
* idle mux, the slow edge at fs 0 C. Five muxes held on in series carry it with 36 fF.
xwl_fall VDD WLE ROWB ROW VDD VSS tgate
xwl_fall_series0 WLE WLE1 VDD VSS VDD VSS tgate
xwl_fall_series1 WLE1 WLE2 VDD VSS VDD VSS tgate
xwl_fall_series2 WLE2 WLE3 VDD VSS VDD VSS tgate
xwl_fall_series3 WLE3 WLE4 VDD VSS VDD VSS tgate
xwl_fall_series4 WLE4 WLE5 VDD VSS VDD VSS tgate
xwl_fall_idle WLE5 VSS ROW ROWB VDD VSS tgate
cwl_fall WLE VSS 36f

* margin stage, high once the first dummy is up and the second is down
xmargin WLD M1 VDD VSS inv
xdone M1 WLE DONE VDD VSS nor2

.ends decode_dummy
