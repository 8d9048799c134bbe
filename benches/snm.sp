SNM of the 9T cell in hold, row half-select and column half-select

.option num_threads=1
.include spice/assist.sp
.csparam vsup={vdd}

* The write comes after ten clock cycles, so that the rail block's pump and detector have
* brought the reservoir to their own level at this corner and sample.
.param period=4u tpre={10*period} tw0={tpre+0.2u} tw1={tpre+3.2u}
.csparam tw0={tw0}
.csparam tw1={tw1}
.csparam tstop={tw1+0.4u}

xcell BL WL WWLB WWL VVSS VDDA VDD VSS VSSA bitcell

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
vvssa vssa_src 0 0
rvssa VSSA vssa_src 10k

* VDDA stays at VDD in every mode
vvdda VDDA 0 {vdd}

* WWL of a written position: one of the decoder's three line drivers and its mux, with a
* third of the position's load, pulsed low for 3 us through 10 k
vpulse pb_src 0 pwl(0 {vdd} {tw0} {vdd} {tw0+40n} 0 {tw1} 0 {tw1+40n} {vdd})
rpulse PB pb_src 10k
xdrive PB WWL_DRIVE VDD VSS inv_x4
xwwl_mux WWL_DRIVE WWL_LINE VDD VSS VDD VSS tgate
* 64 cells at 2.3 fF and 50 fF of wire, over three drivers
cline WWL_LINE 0 66f

* The written position's VSSA rail from the macro's rail block, clocked at 250 kHz, with
* the position's other 63 cells storing 1, the case that gives the least SNM in the
* write-assist window. WE spans the pulse.
vclk clk_src 0 pulse(0 {vdd} {period/2} 20n 20n {period/2-20n} {period})
rclk CLK clk_src 1k
vwe_rail we_rail_src 0 pwl(0 0 {tw0-100n} 0 {tw0-60n} {vdd} {tw1+60n} {vdd} {tw1+100n} 0)
rwe_rail WE_RAIL we_rail_src 1k
xassist CLK WE_RAIL VDD VSS VSS VSS RAIL NC_RAIL1 NC_RAIL2 NC_RAIL3 NC_RAILR VDD VSS write_assist
.ic v(xassist.vres)=-0.25
* The butterflies take the rail's level from a source, so the reservoir is tied to ground
* for them. Left floating, it made every DC point of the sweep a slow gmin-stepping solve.
rtie xassist.vres 0 1e15
crail_wire RAIL 0 20f
xstored RAIL VDD VDD VSS stored_cells

* the other cells as their rail sees them: inverter A with Q held at 1, and inverter B's gate
.subckt stored_cells VSSA STORED VDD VSS
xmpa QB STORED VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=63 m=63
xmna QB STORED VSSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=63 m=63
xmpb STORED QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=63 m=63
xmnb STORED QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=63 m=63
.ends

* Written bit lines over the same pulse: precharge off, column select on, one write
* driver forcing 0 and one forcing 1, each through its mux onto a bit line
vpchb pchb_src 0 pwl(0 0 {tw0} 0 {tw0+40n} {vdd} {tw1} {vdd} {tw1+40n} 0)
rpchb PCHB pchb_src 10k
vwe we_src 0 pwl(0 0 {tw0} 0 {tw0+40n} {vdd} {tw1} {vdd} {tw1+40n} 0)
rwe WE we_src 10k
vcs cs_src 0 pwl(0 0 {tw0} 0 {tw0+40n} {vdd} {tw1} {vdd} {tw1+40n} 0)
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

* Column half-select sees the highest WWL over the write pulse, the bit lines as the
* drivers hold them just before the pulse ends, and the lowest rail in the pulse
let bl_time = tw1 - 50n
tran 2n $&tstop 0 10n uic
let wwl_peak = -1000
let low_level = -1000
let high_level = -1000
let rail_low = 1000
meas tran wwl_peak max v(wwl_line) from=$&tw0 to=$&tw1
* A measure named after a node shadows it in v() for every later measure, so these
* names differ from the bit-line nodes.
meas tran low_level find v(bl_low) at=$&bl_time
meas tran high_level find v(bl_high) at=$&bl_time
meas tran rail_low min v(rail) from=$&tw0 to=$&tw1
if (wwl_peak lt -100) | (low_level lt -100) | (high_level lt -100) | (rail_low gt 100)
  echo "a measure of the write failed"
  quit 1
end
let wwl_over_mv = 1000*(wwl_peak - vsup)
let bl_low_mv = 1000*low_level
let bl_high_mv = 1000*high_level
let rail_mv = 1000*rail_low
echo "wwl_over_mv = $&wwl_over_mv"
echo "bl_low_mv = $&bl_low_mv"
echo "bl_high_mv = $&bl_high_mv"
echo "rail_mv = $&rail_mv"
set wwl_level = "$&wwl_peak"
set bl_low_level = "$&low_level"
set bl_high_level = "$&high_level"
set rail_level = "$&rail_low"

let step = vsup / 275
set step = "$&step"
alter rtie = 1

* Four modes: hold (WL low, WWLB high, WWL low), row half-select (WL high, WWLB low,
* bit line precharged), and column half-select (WWLB high, WWL up, loop closed through
* MNN alone, inverter A on the written position's rail) with the bit line written to 0
* and to 1. Every plot is dropped
* before each sweep, so that wrdata after a sweep that failed cannot write the
* previous sweep's curve.
foreach mode hold row col_low col_high
  set wl = 0
  set wwlb = $vs
  set wwl = 0
  set bl = $vs
  set vssa = 0
  strcmp other $mode row
  if $other eq 0
    set wl = $vs
    set wwlb = 0
  end
  strcmp other $mode col_low
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_low_level
    set vssa = $rail_level
  end
  strcmp other $mode col_high
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_high_level
    set vssa = $rail_level
  end
  alter vwl dc = $wl
  alter vwwlb dc = $wwlb
  alter vwwl dc = $wwl
  alter vbl dc = $bl
  alter vvssa dc = $vssa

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
