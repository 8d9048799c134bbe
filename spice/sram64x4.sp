* sram64x4 top level

.subckt sram64x4 CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 VDD VSS

xtiming CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 RBL
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 RP WP WE PCHB SAE VDD VSS timing

* WWL drivers run from the main supply here; the write bench feeds VDDW apart
xdecoder AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 RP WP WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 CS0 CS1 CS2 CS3 VDD VDD VSS decoder

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 VDD VDD VDD VDD VSS VSS VSS VSS VDD VSS array

xcolumn BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL
+ CS0 CS1 CS2 CS3 PCHB WE DQ0 DQ1 DQ2 DQ3 SAE Q0 Q1 Q2 Q3 VDD VSS column

.ends sram64x4
