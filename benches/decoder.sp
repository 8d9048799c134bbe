sram64x4 decoder: decode race against decode_dummy, read and write pulses, standby current
.include spice/decoder.sp
.option num_threads=1

vdd vdd 0 {vdd}
vddw vddw 0 {vdd}

* control and address sources, 20 ns edges behind 10 kohm
.param tr=20n
vrp rp_s 0 pwl(0 0 0.2u 0 {0.2u+tr} {vdd} 4u {vdd} {4u+tr} 0 5.5u 0 {5.5u+tr} {vdd} 6.5u {vdd} {6.5u+tr} 0)
vwe we_s 0 pwl(0 0 7.5u 0 {7.5u+tr} {vdd} 8.9u {vdd} {8.9u+tr} 0)
vwp wp_s 0 pwl(0 0 7.7u 0 {7.7u+tr} {vdd} 8.7u {vdd} {8.7u+tr} 0)
vstart start_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2u {vdd} {2u+tr} 0 2.5u 0 {2.5u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
* rows and positions visited: 0/0, 15/3, 0/0, 5/1 (read), 10/2 (write)
va0 a0_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 5u 0 {5u+tr} {vdd} 7u {vdd} {7u+tr} 0)
va1 a1_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 7u 0 {7u+tr} {vdd})
va2 a2_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 5u 0 {5u+tr} {vdd} 7u {vdd} {7u+tr} 0)
va3 a3_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 7u 0 {7u+tr} {vdd})
va4 a4_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 5u 0 {5u+tr} {vdd} 7u {vdd} {7u+tr} 0)
va5 a5_s 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0 7u 0 {7u+tr} {vdd})
rrp rp_s rp 10k
rwe we_s we 10k
rwp wp_s wp 10k
rstart start_s start 10k
ra0 a0_s a0 10k
ra1 a1_s a1 10k
ra2 a2_s a2 10k
ra3 a3_s a3 10k
ra4 a4_s a4 10k
ra5 a5_s a5 10k

xdec a0 a1 a2 a3 a4 a5 rp wp we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15
+ wwl0 wwl1 wwl2 wwl3 cs0 cs1 cs2 cs3 vddw vdd 0 decoder
xdummy start done vdd 0 decode_dummy
cdone done 0 5f

* array loads (gates plus wire, estimates)
* word line: 17 access gates and 17 cell pitches; WWLB: 17 loop gates; FEN: one footer gate
* WWL: 64 write-access and 64 loop gates and the position wire; CS: four mux gates and an inverter
.param cwl=70f cwwlb=60f cfen=35f cwwl=180f ccs=25f
cwl0 wl0 0 {cwl}
cwl1 wl1 0 {cwl}
cwl2 wl2 0 {cwl}
cwl3 wl3 0 {cwl}
cwl4 wl4 0 {cwl}
cwl5 wl5 0 {cwl}
cwl6 wl6 0 {cwl}
cwl7 wl7 0 {cwl}
cwl8 wl8 0 {cwl}
cwl9 wl9 0 {cwl}
cwl10 wl10 0 {cwl}
cwl11 wl11 0 {cwl}
cwl12 wl12 0 {cwl}
cwl13 wl13 0 {cwl}
cwl14 wl14 0 {cwl}
cwl15 wl15 0 {cwl}
cwwlb0 wwlb0 0 {cwwlb}
cwwlb1 wwlb1 0 {cwwlb}
cwwlb2 wwlb2 0 {cwwlb}
cwwlb3 wwlb3 0 {cwwlb}
cwwlb4 wwlb4 0 {cwwlb}
cwwlb5 wwlb5 0 {cwwlb}
cwwlb6 wwlb6 0 {cwwlb}
cwwlb7 wwlb7 0 {cwwlb}
cwwlb8 wwlb8 0 {cwwlb}
cwwlb9 wwlb9 0 {cwwlb}
cwwlb10 wwlb10 0 {cwwlb}
cwwlb11 wwlb11 0 {cwwlb}
cwwlb12 wwlb12 0 {cwwlb}
cwwlb13 wwlb13 0 {cwwlb}
cwwlb14 wwlb14 0 {cwwlb}
cwwlb15 wwlb15 0 {cwwlb}
cfen0 fen0 0 {cfen}
cfen1 fen1 0 {cfen}
cfen2 fen2 0 {cfen}
cfen3 fen3 0 {cfen}
cfen4 fen4 0 {cfen}
cfen5 fen5 0 {cfen}
cfen6 fen6 0 {cfen}
cfen7 fen7 0 {cfen}
cfen8 fen8 0 {cfen}
cfen9 fen9 0 {cfen}
cfen10 fen10 0 {cfen}
cfen11 fen11 0 {cfen}
cfen12 fen12 0 {cfen}
cfen13 fen13 0 {cfen}
cfen14 fen14 0 {cfen}
cfen15 fen15 0 {cfen}
cwwl0 wwl0 0 {cwwl}
cwwl1 wwl1 0 {cwwl}
cwwl2 wwl2 0 {cwwl}
cwwl3 wwl3 0 {cwwl}
ccs0 cs0 0 {ccs}
ccs1 cs1 0 {ccs}
ccs2 cs2 0 {ccs}
ccs3 cs3 0 {ccs}

.control
save v(vdd) v(done) v(rp) v(wp) v(we) v(start) i(vdd) i(vddw)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(fen0) v(fen1) v(fen2) v(fen3) v(fen4) v(fen5) v(fen6) v(fen7) v(fen8) v(fen9) v(fen10) v(fen11) v(fen12) v(fen13) v(fen14) v(fen15)
+ v(wwlb0) v(wwlb1) v(wwlb2) v(wwlb3) v(wwlb4) v(wwlb5) v(wwlb6) v(wwlb7) v(wwlb8) v(wwlb9) v(wwlb10) v(wwlb11) v(wwlb12) v(wwlb13) v(wwlb14) v(wwlb15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(cs0) v(cs1) v(cs2) v(cs3)
+ v(vddw) v(xdec.vbl) v(xdec.vbw)
tran 2n 14u

let supply = v(vdd)[0]
let hi = 0.9 * supply
let lo = 0.1 * supply
let mid = 0.5 * supply
let errors = 0
let missing = 0

* decode race: RP held high while the address changes under it
* The race is read on FEN, which the same row select muxes from an unboosted line. The boosted WL
* line is a one-shot charge, and an address change under a held pulse drains it.
meas tran t_done1 when v(done)=$&mid rise=1
meas tran t_new1 when v(fen15)=$&hi rise=1
meas tran t_old1 when v(fen0)=$&lo fall=1
meas tran t_cs1 when v(cs3)=$&hi rise=1
meas tran t_done2 when v(done)=$&mid rise=2
meas tran t_new2 when v(fen0)=$&hi rise=2
meas tran t_old2 when v(fen15)=$&lo fall=1
meas tran t_cs2 when v(cs0)=$&hi rise=2
if (t_done1 < 1u) | (t_new1 < 1u) | (t_old1 < 1u) | (t_cs1 < 1u) | (t_done2 < 2.5u) | (t_new2 < 2.5u) | (t_old2 < 2.5u) | (t_cs2 < 2.5u)
  let missing = missing + 1
end
let settle1 = t_new1
if t_old1 > settle1
  let settle1 = t_old1
end
if t_cs1 > settle1
  let settle1 = t_cs1
end
let settle2 = t_new2
if t_old2 > settle2
  let settle2 = t_old2
end
if t_cs2 > settle2
  let settle2 = t_cs2
end
let margin1 = t_done1 - settle1
let margin2 = t_done2 - settle2
let decode_margin = margin1
if margin2 < decode_margin
  let decode_margin = margin2
end
let decode_done = t_done1 - 1u
if (t_done2 - 2.5u) > decode_done
  let decode_done = t_done2 - 2.5u
end
if decode_margin < 0
  let errors = errors + 1
end

* read of row 5, position 1
meas tran t_rp when v(rp)=$&mid rise=2
meas tran t_wl50 when v(wl5)=$&mid rise=1
meas tran t_wl10 when v(wl5)=$&lo rise=1
meas tran t_wl90 when v(wl5)=$&hi rise=1
meas tran t_fen90 when v(fen5)=$&hi rise=1
meas tran t_rpf when v(rp)=$&mid fall=2
meas tran t_wlf10 when v(wl5)=$&lo fall=1
if (t_rp < 5.5u) | (t_wl50 < 5.5u) | (t_wl10 < 5.5u) | (t_wl90 < 5.5u) | (t_fen90 < 5.5u) | (t_rpf < 6.5u) | (t_wlf10 < 6.5u)
  let missing = missing + 1
end
let wl_delay = t_wl50 - t_rp
let wl_rise = t_wl90 - t_wl10
let wl_settle = t_wl90 - t_rp
let fen_settle = t_fen90 - t_rp
let wl_fall = t_wlf10 - t_rpf

* write of row 10, position 2
meas tran t_we when v(we)=$&mid rise=1
meas tran t_wwlb10 when v(wwlb10)=$&lo fall=1
meas tran t_wp when v(wp)=$&mid rise=1
meas tran t_wwl90 when v(wwl2)=$&hi rise=1
meas tran t_wpf when v(wp)=$&mid fall=1
meas tran t_wwlf10 when v(wwl2)=$&lo fall=1
meas tran t_wef when v(we)=$&mid fall=1
meas tran t_wwlb90 when v(wwlb10)=$&hi rise=1
if (t_we < 7.5u) | (t_wwlb10 < 7.5u) | (t_wp < 7.7u) | (t_wwl90 < 7.7u) | (t_wpf < 8.7u) | (t_wwlf10 < 8.7u) | (t_wef < 8.9u) | (t_wwlb90 < 8.9u)
  let missing = missing + 1
end
let wwlb_fall = t_wwlb10 - t_we
let wwl_settle = t_wwl90 - t_wp
let wwl_fall = t_wwlf10 - t_wpf
let wwlb_rise = t_wwlb90 - t_wef

* levels: every output against its expected state at the read, the write and in standby
let k = 0
while k < 16
  let rdwl = 0
  let wrwl = 0
  let rdfen = 0
  let wrwwlb = 1
  if k = 5
    let rdwl = 1
    let rdfen = 1
  end
  if k = 10
    let wrwl = 1
    let wrwwlb = 0
  end
  meas tran v_rwl find v(wl$&k) at=6.4u
  meas tran v_rfen find v(fen$&k) at=6.4u
  meas tran v_rwwlb find v(wwlb$&k) at=6.4u
  meas tran v_wwl find v(wl$&k) at=8.6u
  meas tran v_wfen find v(fen$&k) at=8.6u
  meas tran v_wwwlb find v(wwlb$&k) at=8.6u
  meas tran v_swl find v(wl$&k) at=13.9u
  meas tran v_sfen find v(fen$&k) at=13.9u
  meas tran v_swwlb find v(wwlb$&k) at=13.9u
  if (rdwl = 1) & (v_rwl < 0.9 * supply)
    let errors = errors + 1
  end
  if (rdwl = 0) & (abs(v_rwl) > 0.1 * supply)
    let errors = errors + 1
  end
  if abs(v_rfen - rdfen * supply) > 0.1 * supply
    let errors = errors + 1
  end
  if abs(v_rwwlb - supply) > 0.1 * supply
    let errors = errors + 1
  end
  if (wrwl = 1) & (v_wwl < 0.9 * supply)
    let errors = errors + 1
  end
  if (wrwl = 0) & (abs(v_wwl) > 0.1 * supply)
    let errors = errors + 1
  end
  if abs(v_wfen) > 0.1 * supply
    let errors = errors + 1
  end
  if abs(v_wwwlb - wrwwlb * supply) > 0.1 * supply
    let errors = errors + 1
  end
  if (abs(v_swl) > 0.1 * supply) | (abs(v_sfen) > 0.1 * supply) | (abs(v_swwlb - supply) > 0.1 * supply)
    let errors = errors + 1
  end
  let k = k + 1
end
let p = 0
while p < 4
  let rdcs = 0
  let wrsel = 0
  if p = 1
    let rdcs = 1
  end
  if p = 2
    let wrsel = 1
  end
  meas tran v_rcs find v(cs$&p) at=6.4u
  meas tran v_rwwl find v(wwl$&p) at=6.4u
  meas tran v_wcs find v(cs$&p) at=8.6u
  meas tran v_wwwl find v(wwl$&p) at=8.6u
  meas tran v_scs find v(cs$&p) at=13.9u
  meas tran v_swwl find v(wwl$&p) at=13.9u
  if (abs(v_rcs - rdcs * supply) > 0.1 * supply) | (abs(v_rwwl) > 0.1 * supply)
    let errors = errors + 1
  end
  if abs(v_wcs - wrsel * supply) > 0.1 * supply
    let errors = errors + 1
  end
  if (wrsel = 1) & (v_wwwl < 0.9 * supply)
    let errors = errors + 1
  end
  if (wrsel = 0) & (abs(v_wwwl) > 0.1 * supply)
    let errors = errors + 1
  end
  if (abs(v_scs) > 0.1 * supply) | (abs(v_swwl) > 0.1 * supply)
    let errors = errors + 1
  end
  let p = p + 1
end

* boosted levels at the end of the read and write pulses, and the peak of each boost rail
meas tran v_rdboost find v(wl5) at=6.49u
meas tran v_wlboost find v(wl10) at=8.69u
meas tran v_wwlboost find v(wwl2) at=8.69u
meas tran v_vbl max v(xdec.vbl) from=5u to=14u
meas tran v_vbw max v(xdec.vbw) from=5u to=14u
let wl_read_boost_mv = (v_rdboost - supply) * 1000
let wl_boost_mv = (v_wlboost - supply) * 1000
let wwl_boost_mv = (v_wwlboost - v(vddw)[0]) * 1000
let rail_peak_mv = v_vbl * 1000
if v_vbw > v_vbl
  let rail_peak_mv = v_vbw * 1000
end
if (wl_boost_mv < 200) | (wwl_boost_mv < 200)
  let errors = errors + 1
end

* standby, every pulse low
meas tran i_vdd avg i(vdd) from=12u to=14u
meas tran i_vddw avg i(vddw) from=12u to=14u
let idd = -(i_vdd + i_vddw) * 1e9

let errors = errors + missing
let wl_delay_ns = wl_delay * 1e9
let wl_rise_ns = wl_rise * 1e9
let wl_settle_ns = wl_settle * 1e9
let wl_fall_ns = wl_fall * 1e9
let fen_settle_ns = fen_settle * 1e9
let wwlb_fall_ns = wwlb_fall * 1e9
let wwlb_rise_ns = wwlb_rise * 1e9
let wwl_settle_ns = wwl_settle * 1e9
let wwl_fall_ns = wwl_fall * 1e9
let decode_done_ns = decode_done * 1e9
let decode_margin_ns = decode_margin * 1e9
echo "decode_done_ns = $&decode_done_ns"
echo "decode_margin_ns = $&decode_margin_ns"
echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_settle_ns = $&wl_settle_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "fen_settle_ns = $&fen_settle_ns"
echo "wwlb_fall_ns = $&wwlb_fall_ns"
echo "wwlb_rise_ns = $&wwlb_rise_ns"
echo "wwl_settle_ns = $&wwl_settle_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "wl_read_boost_mv = $&wl_read_boost_mv"
echo "wl_boost_mv = $&wl_boost_mv"
echo "wwl_boost_mv = $&wwl_boost_mv"
echo "rail_peak_mv = $&rail_peak_mv"
echo "idd_decoder_na = $&idd"
echo "missing_measures = $&missing"
echo "errors = $&errors"
.endc
.end
