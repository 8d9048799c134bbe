sram64x4 write-assist window: a written cell, its position's VSSA rail and a write-half-selected cell

.option num_threads=1

* assist: 0 boosted WL and WWL as landed, 1 negative VSSA rail at -depth (V) with unboosted
* word lines. data: the other 63 cells of the written position store all zeros (0), mixed (1)
* or all ones (2). variant: 0 the landed cell, 1 the sized cell below (maw_w, maw_l, mna_w).
* search: 0 leaves out the WWL search, for SNM samples beyond the write's count.
.param assist=1 depth=0.25 data=1 tpulse=2.5u variant=0 maw_w=1 maw_l=0.5 mna_w=1 search=1

* write sequence: WWLB falls at t0, WL and WWL are up from t1 to t2, the rail returns at t3
.param tedge=40n t0=0.1u t1={t0+100n} t2={t1+tpulse} t3={t2+60n} judge={t2+0.7u} tstop={t2+0.8u}
.param low_data={data > 0.5 ? vdd : 0} high_data={data > 1.5 ? vdd : 0}
.csparam vsup={vdd}
.csparam assist={assist}
.csparam variant={variant}
.csparam search={search}
.csparam t1={t1}
.csparam t2={t2}
.csparam judge={judge}
.csparam tstop={tstop}

* Sizing attempts, bench-local, with the landed cell's sizes as defaults. variant 1 selects
* this cell in place of the landed one, for the written and the half-selected cell alike.
.subckt bitcell_sized BL WL WWLB WWL VVSS VDDA VDD VSS VSSA maw_w=1 maw_l=0.5 mna_w=1
xmpa QB Q VDDA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmna QB Q VSSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W={mna_w} as={0.29*mna_w} ad={0.29*mna_w}
+ ps={2*mna_w+0.58} pd={2*mna_w+0.58}
xmpb QF QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnb QF QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnp Q WWL QF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnn QF WWLB Q VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmar BL WL X VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.26 as=0.37 ad=0.37 ps=3.1 pd=3.1
xmaw X WWL Q VSS sky130_fd_pr__nfet_01v8_lvt L={maw_l} W={maw_w} as={0.29*maw_w} ad={0.29*maw_w}
+ ps={2*maw_w+0.58} pd={2*maw_w+0.58}
xmrb X Q VVSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

* The position's other cells as seen from VSSA: inverter A with Q held at the stored level,
* loaded by inverter B. m= on the kit devices stands for count cells with one mismatch draw.
.subckt stored_cells VSSA STORED VDD VSS count=1
xmpa QB STORED VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={count} m={count}
xmna QB STORED VSSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={count} m={count}
xmpb STORED QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={count} m={count}
xmnb STORED QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={count} m={count}
.ends

* supplies: the cells and column, the boost leaves, the rail's switch drivers
vvdd VDD 0 {vdd}
vvdd_boost VDD_BOOST 0 {vdd}
vvdd_rail VDD_RAIL 0 {vdd}

* The written cell, Q = 0 before the write of 1. ngspice's .if drops the kit's parameters,
* so the cell that is not used sits beside the other with its word lines held low.
.param landed={variant < 0.5 ? 1 : 1e12} sized={variant < 0.5 ? 1e12 : 1}
.param pick_landed={variant < 0.5 ? 1 : 0}
xcell BL_HIGH WL_LANDED WWLB WWL_LANDED VVSS VDD VDD 0 VSSA bitcell
xcell_sized BL_HIGH WL_SIZED WWLB WWL_SIZED VVSS VDD VDD 0 VSSA bitcell_sized
+ maw_w={maw_w} maw_l={maw_l} mna_w={mna_w}
rwl_landed WL WL_LANDED {landed}
rwl_landed_off WL_LANDED 0 {sized}
rwwl_landed WWL WWL_LANDED {landed}
rwwl_landed_off WWL_LANDED 0 {sized}
rwl_sized WL WL_SIZED {sized}
rwl_sized_off WL_SIZED 0 {landed}
rwwl_sized WWL WWL_SIZED {sized}
rwwl_sized_off WWL_SIZED 0 {landed}
bjudged judged_q 0 v = pick_landed*v(xcell.q) + (1 - pick_landed)*v(xcell_sized.q)
vvvss vvss_src 0 {vdd}
rvvss VVSS vvss_src 10k
.ic v(xcell.q)=0 v(xcell.qf)=0 v(xcell.qb)={vdd}
.ic v(xcell_sized.q)=0 v(xcell_sized.qf)=0 v(xcell_sized.qb)={vdd}

* selected row's WWLB
vwwlb wwlb_src 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t3+100n} 0 {t3+100n+tedge} {vdd})
rwwlb wwlb_src WWLB 1k
cwwlb WWLB 0 60f

* Selected WWL from the search level; 63 more cells at 2.3 fF and 50 fF of wire
vwwl_level wwl_level 0 dc {vdd}
vwwl_shape wwl_shape 0 pwl(0 0 {t1} 0 {t1+tedge} 1 {t2} 1 {t2+tedge} 0)
bwwl wwl_drive 0 v = v(wwl_level)*v(wwl_shape)
vwwl_meter wwl_drive wwl_src 0
rwwl wwl_src WWL_SEARCH 1k
cwwl WWL_SEARCH 0 195f
rsearch WWL_SEARCH WWL 1

* Boosted word lines as landed: one leaf on the row's WL, three sharing the position's WWL.
* Their pulse stays high unless assist is 0, and the nominal write of that candidate
* moves the cell's WWL from the search line to theirs.
.param boost_low={assist < 0.5 ? 0 : vdd}
vpbl pbl_src 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {boost_low} {t2} {boost_low} {t2+tedge} {vdd})
rpbl pbl_src PBL 1k
xboost_wl PBL WL_BOOST VBL VDD_BOOST 0 boost
rwl_boost WL_BOOST WL {assist < 0.5 ? 1 : 1e12}
vpbw pbw_src 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {boost_low} {t2} {boost_low} {t2+tedge} {vdd})
rpbw pbw_src PBW 1k
xboost_wwl0 PBW WWL_LINE VBW VDD_BOOST 0 boost
xboost_wwl1 PBW WWL_LINE VBW VDD_BOOST 0 boost
xboost_wwl2 PBW WWL_LINE VBW VDD_BOOST 0 boost
cwwl_line WWL_LINE 0 195f
rboosted WWL_LINE WWL 1e12

* unboosted WL of the selected row, 16 access gates and 22 fF of wire
vwl wl_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
rwl wl_src WL {assist < 0.5 ? 1e12 : 1k}
cwl WL 0 60f

* Regulated rail, tied to ground for the boosted candidate. The regulator is a stand-in:
* the level behind 20 kOhm, which tops up a 5 pF reservoir between writes.
rtie VSSA 0 {assist < 0.5 ? 1 : 1e12}
vreg reg_src 0 {-depth}
rreg reg_src VRES 20k
xreservoir VRES 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ic v(VRES)={-depth}

* rail wire, and the other 63 cells of the position split 31 and 32
cvssa VSSA 0 20f
xstored_low VSSA STORED_LOW VDD 0 stored_cells count=31
xstored_high VSSA STORED_HIGH VDD 0 stored_cells count=32
vstored_low STORED_LOW 0 {low_data}
vstored_high STORED_HIGH 0 {high_data}
.ic v(xstored_low.qb)={vdd-low_data} v(xstored_high.qb)={vdd-high_data}

* Switches, each driven by an inverter between VDD and the reservoir. The reservoir is
* connected only after the ground switch is off and left before it is on again. Both are
* wide (8/0.5) because a narrow ground switch leaves the rail off ground after the write
* (Design review, finding 21).
.param rail_high={assist < 0.5 ? 0 - depth : vdd} rail_low={assist < 0.5 ? vdd : 0 - depth}
vgnd_in gnd_src 0 pwl(0 {-depth} {t0} {-depth} {t0+tedge} {rail_high} {t3+30n} {rail_high}
+ {t3+30n+tedge} {-depth})
rgnd_in gnd_src GND_IN 1k
xgnd_drive GND_IN GND_GATE VDD_RAIL VRES inv_x4
xgnd_switch VSSA GND_GATE 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
vcon_in con_src 0 pwl(0 {vdd} {t0+30n} {vdd} {t0+30n+tedge} {rail_low} {t3} {rail_low} {t3+tedge} {vdd})
rcon_in con_src CON_IN 1k
xcon_drive CON_IN CON_GATE VDD_RAIL VRES inv_x4
xcon_switch VSSA CON_GATE VRES 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ic v(VSSA)=0 v(GND_GATE)={vdd} v(CON_GATE)={-depth}

* Bit lines as the column drives them in the write: precharge off, column select on, the
* written cell's line forced to 1 and a neighbour's to 0
vpchb pchb_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t3+100n} {vdd} {t3+100n+tedge} 0)
rpchb pchb_src PCHB 1k
vwe we_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t3+100n} {vdd} {t3+100n+tedge} 0)
rwe we_src WE 1k
vcs cs_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t3+100n} {vdd} {t3+100n+tedge} 0)
rcs cs_src CS 1k
xcsb CS CSB VDD 0 inv_x4
rdlow DLOW 0 10k
rdhigh DHIGH VDD 10k

xpch_low PCHB BL_LOW VDD 0 precharge
xmux_low BL_LOW SN_LOW CS CSB VDD 0 tgate
xpch_sn_low PCHB SN_LOW VDD 0 precharge
xwrite_low DLOW WE SN_LOW VDD 0 write_driver
xpch_high PCHB BL_HIGH VDD 0 precharge
xmux_high BL_HIGH SN_HIGH CS CSB VDD 0 tgate
xpch_sn_high PCHB SN_HIGH VDD 0 precharge
xwrite_high DHIGH WE SN_HIGH VDD 0 write_driver

* 9.2 fF of wire and 16 access drains a bit line, 3.2 fF a sense node
cbl_low BL_LOW 0 20f
cbl_high BL_HIGH 0 20f
csn_low SN_LOW 0 3.2f
csn_high SN_HIGH 0 3.2f
.ic v(BL_LOW)={vdd} v(BL_HIGH)={vdd} v(SN_LOW)={vdd} v(SN_HIGH)={vdd}

* Half-selected cells for the butterflies, landed and sized, on sources that the control
* sets to the write's levels. The loop breakers stay open (1e15) unless a sweep drives
* the node.
xhalf HBL HWL HWWLB HWWL HVVSS VDD VDD 0 HVSSA bitcell
xhalf_sized HBL HWL HWWLB HWWL HVVSS VDD VDD 0 HVSSA bitcell_sized
+ maw_w={maw_w} maw_l={maw_l} mna_w={mna_w}
vhbl hbl_src 0 {vdd}
rhbl HBL hbl_src 10k
vhwl hwl_src 0 0
rhwl HWL hwl_src 10k
vhwwlb hwwlb_src 0 {vdd}
rhwwlb HWWLB hwwlb_src 10k
vhwwl hwwl_src 0 0
rhwwl HWWL hwwl_src 10k
vhvvss hvvss_src 0 {vdd}
rhvvss HVVSS hvvss_src 10k
vhvssa hvssa_src 0 0
rhvssa HVSSA hvssa_src 10k
vq q_src 0 0
vqb qb_src 0 0
rq_landed xhalf.q q_src 1e15
rqb_landed xhalf.qb qb_src 1e15
rq_sized xhalf_sized.q q_src 1e15
rqb_sized xhalf_sized.qb qb_src 1e15
.ic v(xhalf.q)=0 v(xhalf.qf)=0 v(xhalf.qb)={vdd}
.ic v(xhalf_sized.q)=0 v(xhalf_sized.qf)=0 v(xhalf_sized.qb)={vdd}

.control
set noaskquit
set wr_singlescale
let written_level = 0.8*vsup
let idle_level = 0.1*vsup
let longest_step = 10n
let broken = 0

* nominal write: word lines at the candidate's own levels
if assist eq 0
  alter rsearch = 1e12
  alter rboosted = 1
  save v(wl) v(wwl) v(vssa) v(bl_low) v(bl_high) v(judged_q) v(vdd) v(vdd_boost) v(pbl_src) v(pbw_src) v(wwlb_src) v(pchb_src) v(we_src) v(cs_src) i(vvdd) i(vvdd_boost) i(vpbl) i(vpbw) i(vwwlb) i(vpchb) i(vwe) i(vcs)
else
  save v(wl) v(wwl) v(vssa) v(vres) v(bl_low) v(bl_high) v(judged_q) v(vdd) v(vdd_rail) v(reg_src) v(wl_src) v(wwl_drive) v(wwlb_src) v(pchb_src) v(we_src) v(cs_src) v(gnd_src) v(con_src) i(vvdd) i(vvdd_rail) i(vreg) i(vwl) i(vwwl_meter) i(vwwlb) i(vpchb) i(vwe) i(vcs) i(vgnd_in) i(vcon_in)
end
tran 2n $&tstop 0 $&longest_step uic

* energy of the write from every source over the whole sequence
if assist eq 0
  let power = -v(vdd)*i(vvdd) - v(vdd_boost)*i(vvdd_boost) - v(pbl_src)*i(vpbl) - v(pbw_src)*i(vpbw) - v(wwlb_src)*i(vwwlb) - v(pchb_src)*i(vpchb) - v(we_src)*i(vwe) - v(cs_src)*i(vcs)
  let rail_power = 0*power
else
  let power = -v(vdd)*i(vvdd) - v(vdd_rail)*i(vvdd_rail) - v(wl_src)*i(vwl) + v(wwl_drive)*i(vwwl_meter) - v(wwlb_src)*i(vwwlb) - v(pchb_src)*i(vpchb) - v(we_src)*i(vwe) - v(cs_src)*i(vcs) - v(gnd_src)*i(vgnd_in) - v(con_src)*i(vcon_in)
  let rail_power = -v(reg_src)*i(vreg)
end

* A failed meas keeps its old value, so each starts from an impossible level.
let wl_peak = -1000
let wwl_peak = -1000
let vssa_low = 1000
let vssa_high = -1000
let low_level = -1000
let high_level = -1000
let q_nominal = -1000
let energy = -1000
let rail_energy = -1000
let bl_time = t2 - 50n
meas tran wl_peak max v(wl) from=$&t1 to=$&t2
meas tran wwl_peak max v(wwl) from=$&t1 to=$&t2
meas tran vssa_low min v(vssa) from=$&t1 to=$&t2
meas tran vssa_high max v(vssa) from=$&t1 to=$&t2
meas tran low_level find v(bl_low) at=$&bl_time
meas tran high_level find v(bl_high) at=$&bl_time
meas tran q_nominal find v(judged_q) at=$&judge
meas tran energy integ power from=0 to=$&tstop
meas tran rail_energy integ rail_power from=0 to=$&tstop
let nominal_broken = (wl_peak lt -100) + (wwl_peak lt -100) + (vssa_low gt 100) + (low_level lt -100) + (high_level lt -100) + (q_nominal lt -100) + (energy lt -100) + (rail_energy lt -100) + (vssa_high lt -100)
set nominal_broken = "$&nominal_broken"
set wl_level = "$&wl_peak"
set wwl_level = "$&wwl_peak"
set vssa_level = "$&vssa_low"
set bl_low_level = "$&low_level"
set bl_high_level = "$&high_level"
if nominal_broken eq 0
  let energy_write_fj = 1e15*(energy + rail_energy)
  let energy_rail_fj = 1e15*rail_energy
  let wl_level_mv = 1000*wl_peak
  let wwl_level_mv = 1000*wwl_peak
  let vssa_mv = 1000*vssa_low
  let vssa_high_mv = 1000*vssa_high
  let q_nominal_mv = 1000*q_nominal
  echo "energy_write_fj = $&energy_write_fj"
  echo "energy_rail_fj = $&energy_rail_fj"
  echo "wl_level_mv = $&wl_level_mv"
  echo "wwl_level_mv = $&wwl_level_mv"
  echo "vssa_mv = $&vssa_mv"
  echo "vssa_high_mv = $&vssa_high_mv"
  echo "q_nominal_mv = $&q_nominal_mv"
else
  echo "a measure of the nominal write failed"
end

* Every transient makes a plot of its own, so the search keeps its state in const and
* takes each measure across as a shell variable.
setplot const
destroy all
let broken = $nominal_broken

* WWL search: the selected WWL alone is driven to each level. A level of -1 means not seen.
if assist eq 0
  alter rboosted = 1e12
  alter rsearch = 1
end
let lowest = vsup - 0.3
let highest = vsup + 0.45
let pass_level = -1
let fail_level = -1
let pass_peak = -1
let fail_peak = -1
let level = vsup
let step = 0
let done = broken + (search eq 0)
while done eq 0
  alter vwwl_level dc = $&level
  save v(wwl) v(judged_q)
  tran 2n $&tstop 0 $&longest_step uic
  let q_end = -1000
  let wwl_end = -1000
  let peak = -1000
  meas tran q_end find v(judged_q) at=$&judge
  meas tran wwl_end find v(wwl) at=$&judge
  meas tran peak max v(wwl) from=$&t1 to=$&t2
  set q_end = "$&q_end"
  set wwl_end = "$&wwl_end"
  set peak = "$&peak"
  setplot const
  destroy all

  if $q_end lt -100
    let broken = 1
  end
  if $wwl_end lt -100
    let broken = 1
  end
  if $peak lt -100
    let broken = 1
  end
  if broken eq 1
    let done = 1
  else
    let passed = $q_end ge written_level
    if $wwl_end gt idle_level
      let passed = 0
    end
    let level_mv = 1000*level
    let q_mv = 1000*$q_end
    echo "WWL $&level_mv mV: Q $&q_mv mV, passed $&passed"
    if passed eq 1
      let pass_level = level
      let pass_peak = $peak
    else
      let fail_level = level
      let fail_peak = $peak
    end
    let step = step + 1

    * bracket first: from the supply down to the floor, or up to the ceiling
    if fail_level lt 0
      if level le lowest
        let done = 1
      else
        let level = lowest
      end
    else
      if pass_level lt 0
        if level ge highest
          let done = 1
        else
          let level = highest
        end
      else
        if pass_level - fail_level le 0.006
          let done = 1
        end
        let level = (pass_level + fail_level)/2
      end
    end
    if step ge 10
      let done = 1
    end
  end
end

* figures; what was not found is left out, so no row can pass on it
if search eq 0
  echo "WWL search left out"
end
if search ne 0
  if broken ne 0
    echo "a measure failed, so the WWL search has no figure"
  else
    if pass_peak lt 0
      echo "no write of 1 took, even with WWL at the ceiling of the search"
    else
      let wwl_pass_mv = 1000*pass_peak
      let margin_mv = 1000*vsup - wwl_pass_mv
      echo "wwl_pass_mv = $&wwl_pass_mv"
      echo "margin_mv = $&margin_mv"
      if fail_peak lt 0
        echo "every write took down to the floor of the search, so margin_mv is a lower bound"
      end
    end
  end
end

* butterflies at the write's levels: hold, row half-select (WL up, WWLB low, other
* position's rail at ground), column half-select (WWL up, loop through MNN, the written
* position's rail) with its bit line written to 0 and to 1
set vs = "$&vsup"
let sweep_step = vsup/275
set sweep_step = "$&sweep_step"
set half = xhalf
set q_break = rq_landed
set qb_break = rqb_landed
if variant ne 0
  set half = xhalf_sized
  set q_break = rq_sized
  set qb_break = rqb_sized
end
save v(xhalf.q) v(xhalf.qb) v(xhalf_sized.q) v(xhalf_sized.qb)
foreach mode hold row col_low col_high
  set wl = 0
  set wwlb = $vs
  set wwl = 0
  set bl = $vs
  set vssa = 0
  strcmp other $mode row
  if $other eq 0
    set wl = $wl_level
    set wwlb = 0
  end
  strcmp other $mode col_low
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_low_level
    set vssa = $vssa_level
  end
  strcmp other $mode col_high
  if $other eq 0
    set wwl = $wwl_level
    set bl = $bl_high_level
    set vssa = $vssa_level
  end
  alter vhwl dc = $wl
  alter vhwwlb dc = $wwlb
  alter vhwwl dc = $wwl
  alter vhbl dc = $bl
  alter vhvssa dc = $vssa

  * side a drives Q and reads QB, side b the reverse
  alter $q_break = 1
  destroy all
  dc vq 0 $vs $sweep_step
  wrdata snm_{$mode}_a.txt v({$half}.qb)
  alter $q_break = 1e15
  alter $qb_break = 1
  destroy all
  dc vqb 0 $vs $sweep_step
  wrdata snm_{$mode}_b.txt v({$half}.q)
  alter $qb_break = 1e15
end
.endc

.end
