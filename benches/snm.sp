SNM of the 9T cell in hold, row half-select and column half-select

.option num_threads=1
.csparam vsup={vdd}

xcell BL WL WWLB WWL VVSS VDDA VDD VSS bitcell

* supplies, pins through 10 k
vvdd VDD 0 {vdd}
vvss VSS 0 0
vbl bl_src 0 {vdd}
rbl BL bl_src 10k
vwl wl_src 0 0
rwl WL wl_src 10k
vwwlb wwlb_src 0 {vdd}
rwwlb WWLB wwlb_src 10k
vwwl wwl_src 0 0
rwwl WWL wwl_src 10k
vvvss vvss_src 0 {vdd}
rvvss VVSS vvss_src 10k

* VDDA stays at VDD in every mode
vvdda VDDA 0 {vdd}

* Boosted WWL of a written position: one boost leaf with a third of the position's
* load (the decoder puts three on each line), pulsed low for 3 us through 10 k
vpulse pb_src 0 pwl(0 {vdd} 0.2u {vdd} 0.24u 0 3.2u 0 3.24u {vdd})
rpulse PB pb_src 10k
xboost PB WWL_LINE WWL_RAIL VDD VSS boost
* 64 cells at 2.3 fF and 50 fF of wire, over three leaves
cline WWL_LINE 0 66f

* loop breakers, left open with 1e15 unless a sweep drives the node
vq q_src 0 0
rq xcell.q q_src 1e15
vqb qb_src 0 0
rqb xcell.qb qb_src 1e15

.control
set wr_singlescale
set noaskquit
set vs = "$&vsup"

* highest WWL over the write pulse, which column half-select sees
tran 2n 3.6u
meas tran wwl_peak max v(wwl_line) from=0.2u to=3.2u
let wwl_boost_mv = 1000*(wwl_peak - vsup)
echo "wwl_boost_mv = $&wwl_boost_mv"
set wwl_level = "$&wwl_peak"

let step = vsup / 275
set step = "$&step"

* hold: WL low, WWLB high, WWL low, VVSS and VDDA at VDD
alter vwwl dc = 0
alter rq = 1
dc vq 0 $vs $step
wrdata snm_hold_a.txt v(xcell.qb)
alter rq = 1e15
alter rqb = 1
dc vqb 0 $vs $step
wrdata snm_hold_b.txt v(xcell.q)
alter rqb = 1e15

* row half-select: WL high, WWLB low, WWL low, VVSS high, bit line precharged
alter vwl dc = $vs
alter vwwlb dc = 0
alter rq = 1
dc vq 0 $vs $step
wrdata snm_row_a.txt v(xcell.qb)
alter rq = 1e15
alter rqb = 1
dc vqb 0 $vs $step
wrdata snm_row_b.txt v(xcell.q)
alter rqb = 1e15

* column half-select: WL low, WWLB high, WWL high, loop closed through MNN alone
alter vwl dc = 0
alter vwwlb dc = $vs
alter vwwl dc = $wwl_level
alter rq = 1
dc vq 0 $vs $step
wrdata snm_col_a.txt v(xcell.qb)
alter rq = 1e15
alter rqb = 1
dc vqb 0 $vs $step
wrdata snm_col_b.txt v(xcell.q)
.endc

.end
