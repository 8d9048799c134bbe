Read of one row of the drawn array, bit lines at the replica detect

.option num_threads=1
.csparam vsup={vdd}

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 VDDA0 VDDA1 VDDA2 VDDA3
+ VSSA0 VSSA1 VSSA2 VSSA3
+ VDD VSS array

* The run powers up from zero with uic. The array's operating point at fs 0 C failed
* gmin stepping and left the precharged bit lines at 0.22 V, and cells powered up from
* zero stay near their metastable point for microseconds, so the data is written.
vvdd VDD 0 pwl(0 0 20n {vdd})
vvss VSS 0 0

* Every row is written at once before the read, with WL and WWL driven to 1.2 V and
* WWLB low: column 0 gets 0 in every row, the other columns 1. Column 0 then reads 0
* with a column of zeros leaking onto it through MAR and MAW, column 1 reads 1 against
* a column of ones, and the read row carries 15 read currents plus the replica's.
vwl0 WL0 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl1 WL1 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl2 WL2 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl3 WL3 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl4 WL4 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0 620n 0 622n {vdd})
vwl5 WL5 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl6 WL6 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl7 WL7 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl8 WL8 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl9 WL9 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl10 WL10 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl11 WL11 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl12 WL12 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl13 WL13 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl14 WL14 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwl15 WL15 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vfen0 FEN0 0 0
vfen1 FEN1 0 0
vfen2 FEN2 0 0
vfen3 FEN3 0 0
vfen4 FEN4 0 pwl(0 0 620n 0 622n {vdd})
vfen5 FEN5 0 0
vfen6 FEN6 0 0
vfen7 FEN7 0 0
vfen8 FEN8 0 0
vfen9 FEN9 0 0
vfen10 FEN10 0 0
vfen11 FEN11 0 0
vfen12 FEN12 0 0
vfen13 FEN13 0 0
vfen14 FEN14 0 0
vfen15 FEN15 0 0
vwwlb0 WWLB0 0 pwl(0 0 300n 0 310n {vdd})
vwwlb1 WWLB1 0 pwl(0 0 300n 0 310n {vdd})
vwwlb2 WWLB2 0 pwl(0 0 300n 0 310n {vdd})
vwwlb3 WWLB3 0 pwl(0 0 300n 0 310n {vdd})
vwwlb4 WWLB4 0 pwl(0 0 300n 0 310n {vdd})
vwwlb5 WWLB5 0 pwl(0 0 300n 0 310n {vdd})
vwwlb6 WWLB6 0 pwl(0 0 300n 0 310n {vdd})
vwwlb7 WWLB7 0 pwl(0 0 300n 0 310n {vdd})
vwwlb8 WWLB8 0 pwl(0 0 300n 0 310n {vdd})
vwwlb9 WWLB9 0 pwl(0 0 300n 0 310n {vdd})
vwwlb10 WWLB10 0 pwl(0 0 300n 0 310n {vdd})
vwwlb11 WWLB11 0 pwl(0 0 300n 0 310n {vdd})
vwwlb12 WWLB12 0 pwl(0 0 300n 0 310n {vdd})
vwwlb13 WWLB13 0 pwl(0 0 300n 0 310n {vdd})
vwwlb14 WWLB14 0 pwl(0 0 300n 0 310n {vdd})
vwwlb15 WWLB15 0 pwl(0 0 300n 0 310n {vdd})
vwwl0 WWL0 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwwl1 WWL1 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwwl2 WWL2 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)
vwwl3 WWL3 0 pwl(0 0 20n 0 30n 1.2 280n 1.2 290n 0)

vvdda0 VDDA0 0 {vdd}
vvdda1 VDDA1 0 {vdd}
vvdda2 VDDA2 0 {vdd}
vvdda3 VDDA3 0 {vdd}
vvssa0 VSSA0 0 0
vvssa1 VSSA1 0 0
vvssa2 VSSA2 0 0
vvssa3 VSSA3 0 0

* precharge to VDD, released before the word line rises; column 0 is written 0 through it
vdata0 data0 0 pwl(0 0 320n 0 330n {vdd})
vprecharge pre 0 pwl(0 1 600n 1 601n 0)
.model precharge_switch sw vt=0.5 vh=0 ron=100 roff=1e15
spre_rbl RBL VDD pre 0 precharge_switch
spre0 BL0 data0 pre 0 precharge_switch
spre1 BL1 VDD pre 0 precharge_switch
spre2 BL2 VDD pre 0 precharge_switch
spre3 BL3 VDD pre 0 precharge_switch
spre4 BL4 VDD pre 0 precharge_switch
spre5 BL5 VDD pre 0 precharge_switch
spre6 BL6 VDD pre 0 precharge_switch
spre7 BL7 VDD pre 0 precharge_switch
spre8 BL8 VDD pre 0 precharge_switch
spre9 BL9 VDD pre 0 precharge_switch
spre10 BL10 VDD pre 0 precharge_switch
spre11 BL11 VDD pre 0 precharge_switch
spre12 BL12 VDD pre 0 precharge_switch
spre13 BL13 VDD pre 0 precharge_switch
spre14 BL14 VDD pre 0 precharge_switch
spre15 BL15 VDD pre 0 precharge_switch

.control
set noaskquit
save v(bl0) v(bl1) v(rbl) v(wl4)
tran 0.5n 1.5u 0 0.5n uic

* measures from the end of precharge; an RBL that never falls leaves them undefined
* and voids the run
let half = vsup / 2
meas tran t_detect when v(rbl)=$&half td=610n fall=1
meas tran t_wordline when v(wl4)=$&half td=610n rise=1
meas tran level_zero find v(bl0) when v(rbl)=$&half td=610n fall=1
meas tran level_one find v(bl1) when v(rbl)=$&half td=610n fall=1
let separation_mv = 1000 * (level_zero - level_one)
let detect_ns = 1e9 * (t_detect - t_wordline)
echo "separation_mv = $&separation_mv"
echo "detect_ns = $&detect_ns"
.endc

.end
