SNM of the 9T cell in hold, row half-select and column half-select

.option num_threads=1
.csparam vsup={vdd}

xcell BL WL WWLB WWL VVSS VDDA VDD VSS VSS bitcell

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

* Written bit lines over the same pulse: precharge off, column select on, one write
* driver forcing 0 and one forcing 1, each through its mux onto a bit line
vpchb pchb_src 0 pwl(0 0 0.2u 0 0.24u {vdd} 3.2u {vdd} 3.24u 0)
rpchb PCHB pchb_src 10k
vwe we_src 0 pwl(0 0 0.2u 0 0.24u {vdd} 3.2u {vdd} 3.24u 0)
rwe WE we_src 10k
vcs cs_src 0 pwl(0 0 0.2u 0 0.24u {vdd} 3.2u {vdd} 3.24u 0)
rcs CS cs_src 10k
xcsb CS CSB VDD VSS inv_x4

* write data, one line at 0 and one at 1
rdlow DLOW VSS 10k
rdhigh DHIGH VDD 10k

xpch_low PCHB BL_LOW VDD VSS precharge
xmux_low BL_LOW SN_LOW CS CSB VDD VSS tgate
xpch_sn_low PCHB SN_LOW VDD VSS precharge
xwrite_low DLOW WE SN_LOW VDD VSS write_driver

xpch_high PCHB BL_HIGH VDD VSS precharge
xmux_high BL_HIGH SN_HIGH CS CSB VDD VSS tgate
xpch_sn_high PCHB SN_HIGH VDD VSS precharge
xwrite_high DHIGH WE SN_HIGH VDD VSS write_driver

* 9.2 fF of wire and 16 access drains a bit line, 3.2 fF a sense node
cbl_low BL_LOW 0 20f
cbl_high BL_HIGH 0 20f
csn_low SN_LOW 0 3.2f
csn_high SN_HIGH 0 3.2f

* loop breakers, left open with 1e15 unless a sweep drives the node
vq q_src 0 0
rq xcell.q q_src 1e15
vqb qb_src 0 0
rqb xcell.qb qb_src 1e15

.control
set wr_singlescale
set noaskquit
set vs = "$&vsup"

* Column half-select sees the highest WWL over the write pulse, and the bit lines as
* the drivers hold them just before the pulse ends
tran 2n 3.6u
meas tran wwl_peak max v(wwl_line) from=0.2u to=3.2u
* A measure named after a node shadows it in v() for every later measure, so these
* names differ from the bit-line nodes.
meas tran low_level find v(bl_low) at=3.15u
meas tran high_level find v(bl_high) at=3.15u
let wwl_boost_mv = 1000*(wwl_peak - vsup)
let bl_low_mv = 1000*low_level
let bl_high_mv = 1000*high_level
echo "wwl_boost_mv = $&wwl_boost_mv"
echo "bl_low_mv = $&bl_low_mv"
echo "bl_high_mv = $&bl_high_mv"
set wwl_level = "$&wwl_peak"
set bl_low_level = "$&low_level"
set bl_high_level = "$&high_level"

let step = vsup / 275
set step = "$&step"

* Four modes: hold (WL low, WWLB high, WWL low), row half-select (WL high, WWLB low,
* bit line precharged), and column half-select (WWLB high, WWL boosted, loop closed
* through MNN alone) with the bit line written to 0 and to 1. Every plot is dropped
* before each sweep, so that wrdata after a sweep that failed cannot write the
* previous sweep's curve.
foreach mode hold row col_low col_high
  set wl = 0
  set wwlb = $vs
  set wwl = 0
  set bl = $vs
  strcmp other $mode row
  if $other eq 0
    set wl = $vs
    set wwlb = 0
  end
  strcmp other $mode col_low
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_low_level
  end
  strcmp other $mode col_high
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_high_level
  end
  alter vwl dc = $wl
  alter vwwlb dc = $wwlb
  alter vwwl dc = $wwl
  alter vbl dc = $bl

  * side a drives Q and reads QB, side b the reverse
  alter rq = 1
  destroy all
  dc vq 0 $vs $step
  wrdata snm_{$mode}_a.txt v(xcell.qb)
  alter rq = 1e15
  alter rqb = 1
  destroy all
  dc vqb 0 $vs $step
  wrdata snm_{$mode}_b.txt v(xcell.q)
  alter rqb = 1e15
end
.endc

.end
