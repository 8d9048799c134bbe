* sram64x4 column periphery: precharge, 4:1 mux, write driver and sense amplifier for four bits

.subckt column
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL
+ CS0 CS1 CS2 CS3 PCHB WE DQ0 DQ1 DQ2 DQ3 SAE Q0 Q1 Q2 Q3 VDD VSS

* select complements, across 16 columns of 4.4 um at 0.18 fF/um (estimate)
xsel0 CS0 CSB0 VDD VSS inv_x4
cwire_csb0 CSB0 VSS 12.7f
xsel1 CS1 CSB1 VDD VSS inv_x4
cwire_csb1 CSB1 VSS 12.7f
xsel2 CS2 CSB2 VDD VSS inv_x4
cwire_csb2 CSB2 VSS 12.7f
xsel3 CS3 CSB3 VDD VSS inv_x4
cwire_csb3 CSB3 VSS 12.7f

* precharge
xpch0 PCHB BL0 VDD VSS precharge
xpch1 PCHB BL1 VDD VSS precharge
xpch2 PCHB BL2 VDD VSS precharge
xpch3 PCHB BL3 VDD VSS precharge
xpch4 PCHB BL4 VDD VSS precharge
xpch5 PCHB BL5 VDD VSS precharge
xpch6 PCHB BL6 VDD VSS precharge
xpch7 PCHB BL7 VDD VSS precharge
xpch8 PCHB BL8 VDD VSS precharge
xpch9 PCHB BL9 VDD VSS precharge
xpch10 PCHB BL10 VDD VSS precharge
xpch11 PCHB BL11 VDD VSS precharge
xpch12 PCHB BL12 VDD VSS precharge
xpch13 PCHB BL13 VDD VSS precharge
xpch14 PCHB BL14 VDD VSS precharge
xpch15 PCHB BL15 VDD VSS precharge
xpch_rbl PCHB RBL VDD VSS precharge
cwire_pchb PCHB VSS 13.5f

* Every mux is two transmission gates in series. An off pair leaks about 80 nA at fs 70 C
* against 240 nA for one gate, so a neighbour reading 1 no longer drags down the bit line
* reading 0 through the shared sense node.

* bit 0, sense node precharged too so that it shares no charge with the next bit line
xmux0 BL0 MUX0 CS0 CSB0 VDD VSS tgate
xmux0_stack MUX0 SN0 CS0 CSB0 VDD VSS tgate
xmux1 BL1 MUX1 CS1 CSB1 VDD VSS tgate
xmux1_stack MUX1 SN0 CS1 CSB1 VDD VSS tgate
xmux2 BL2 MUX2 CS2 CSB2 VDD VSS tgate
xmux2_stack MUX2 SN0 CS2 CSB2 VDD VSS tgate
xmux3 BL3 MUX3 CS3 CSB3 VDD VSS tgate
xmux3_stack MUX3 SN0 CS3 CSB3 VDD VSS tgate
xpch_sn0 PCHB SN0 VDD VSS precharge
xwrite0 DQ0 WE SN0 VDD VSS write_driver
xsense0 SN0 SAE Q0 VDD VSS sense
cwire_sn0 SN0 VSS 3.2f

* bit 1
xmux4 BL4 MUX4 CS0 CSB0 VDD VSS tgate
xmux4_stack MUX4 SN1 CS0 CSB0 VDD VSS tgate
xmux5 BL5 MUX5 CS1 CSB1 VDD VSS tgate
xmux5_stack MUX5 SN1 CS1 CSB1 VDD VSS tgate
xmux6 BL6 MUX6 CS2 CSB2 VDD VSS tgate
xmux6_stack MUX6 SN1 CS2 CSB2 VDD VSS tgate
xmux7 BL7 MUX7 CS3 CSB3 VDD VSS tgate
xmux7_stack MUX7 SN1 CS3 CSB3 VDD VSS tgate
xpch_sn1 PCHB SN1 VDD VSS precharge
xwrite1 DQ1 WE SN1 VDD VSS write_driver
xsense1 SN1 SAE Q1 VDD VSS sense
cwire_sn1 SN1 VSS 3.2f

* bit 2
xmux8 BL8 MUX8 CS0 CSB0 VDD VSS tgate
xmux8_stack MUX8 SN2 CS0 CSB0 VDD VSS tgate
xmux9 BL9 MUX9 CS1 CSB1 VDD VSS tgate
xmux9_stack MUX9 SN2 CS1 CSB1 VDD VSS tgate
xmux10 BL10 MUX10 CS2 CSB2 VDD VSS tgate
xmux10_stack MUX10 SN2 CS2 CSB2 VDD VSS tgate
xmux11 BL11 MUX11 CS3 CSB3 VDD VSS tgate
xmux11_stack MUX11 SN2 CS3 CSB3 VDD VSS tgate
xpch_sn2 PCHB SN2 VDD VSS precharge
xwrite2 DQ2 WE SN2 VDD VSS write_driver
xsense2 SN2 SAE Q2 VDD VSS sense
cwire_sn2 SN2 VSS 3.2f

* bit 3
xmux12 BL12 MUX12 CS0 CSB0 VDD VSS tgate
xmux12_stack MUX12 SN3 CS0 CSB0 VDD VSS tgate
xmux13 BL13 MUX13 CS1 CSB1 VDD VSS tgate
xmux13_stack MUX13 SN3 CS1 CSB1 VDD VSS tgate
xmux14 BL14 MUX14 CS2 CSB2 VDD VSS tgate
xmux14_stack MUX14 SN3 CS2 CSB2 VDD VSS tgate
xmux15 BL15 MUX15 CS3 CSB3 VDD VSS tgate
xmux15_stack MUX15 SN3 CS3 CSB3 VDD VSS tgate
xpch_sn3 PCHB SN3 VDD VSS precharge
xwrite3 DQ3 WE SN3 VDD VSS write_driver
xsense3 SN3 SAE Q3 VDD VSS sense
cwire_sn3 SN3 VSS 3.2f

* The replica bit line sees a mux pair of its own, held off, to match a data bit line in load
* and leakage.
xmux_rbl RBL MUXR VSS VDD VDD VSS tgate
xmux_rbl_stack MUXR VDD VSS VDD VDD VSS tgate

.ends column
