sram64x4 column: write levels against a cell, read separation, sense and hold, standby current
.include spice/column.sp
.option num_threads=1

vdd vdd 0 {vdd}

* cell read and write path with the cell's MAR, MAW and MRB sizes (bench stand-in)
.subckt cell_path BL WL WWL Q VVSS VSS
xar BL WL X VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xaw X WWL Q VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xrb X Q VVSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends

* control from the timing block and decoder, 20 ns edges behind 10 kohm
.param tr=20n
vpchb pchb_s 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd} 2u {vdd} {2u+tr} 0 2.5u 0 {2.5u+tr} {vdd} 4u {vdd} {4u+tr} 0 4.5u 0 {4.5u+tr} {vdd} 6u {vdd} {6u+tr} 0)
vcs1 cs1_s 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd} 2u {vdd} {2u+tr} 0 2.5u 0 {2.5u+tr} {vdd} 4u {vdd} {4u+tr} 0)
vcs0 cs0_s 0 pwl(0 0 4.5u 0 {4.5u+tr} {vdd} 6u {vdd} {6u+tr} 0)
vwe we_s 0 pwl(0 0 0.6u 0 {0.6u+tr} {vdd} 1.9u {vdd} {1.9u+tr} 0)
vwlw wlw_s 0 pwl(0 0 0.8u 0 {0.8u+tr} {vdd} 1.7u {vdd} {1.7u+tr} 0)
vwlr wlr_s 0 pwl(0 0 2.6u 0 {2.6u+tr} {vdd} 3.6u {vdd} {3.6u+tr} 0 4.6u 0 {4.6u+tr} {vdd} 5.6u {vdd} {5.6u+tr} 0)
vvvss vvss_s 0 pwl(0 {vdd} 2.6u {vdd} {2.6u+tr} 0 3.6u 0 {3.6u+tr} {vdd} 4.6u {vdd} {4.6u+tr} 0 5.6u 0 {5.6u+tr} {vdd})
vset set_s 0 pwl(0 {vdd} 2.55u {vdd} {2.55u+tr} 0 2.8u 0 {2.8u+tr} {vdd} 4.55u {vdd} {4.55u+tr} 0 4.8u 0 {4.8u+tr} {vdd})
vl2 l2_s 0 pwl(0 0 3u 0 {3u+tr} {vdd} 3.9u {vdd} {3.9u+tr} 0 5u 0 {5u+tr} {vdd} 5.9u {vdd} {5.9u+tr} 0)
vd0 dq0_s 0 0
vd1 dq1_s 0 {vdd}
vd2 dq2_s 0 0
vd3 dq3_s 0 {vdd}
rpchb pchb_s pchb 10k
rcs1 cs1_s cs1 10k
rcs0 cs0_s cs0 10k
rwe we_s we 10k
rwlw wlw_s wlw 10k
rwlr wlr_s wlr 10k
rvvss vvss_s vvss 10k
rset set_s setb 10k
rl2 l2_s l2 10k
rd0 dq0_s dq0 10k
rd1 dq1_s dq1 10k
rd2 dq2_s dq2 10k
rd3 dq3_s dq3 10k

xcol bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl
+ cs0 cs1 0 0 pchb we dq0 dq1 dq2 dq3 sae q0 q1 q2 q3 vdd 0 column

* bit-line loads: 16 access-device drains and 51 um of wire (estimate)
.param cbl=20f
cbl0 bl0 0 {cbl}
cbl1 bl1 0 {cbl}
cbl2 bl2 0 {cbl}
cbl3 bl3 0 {cbl}
cbl4 bl4 0 {cbl}
cbl5 bl5 0 {cbl}
cbl6 bl6 0 {cbl}
cbl7 bl7 0 {cbl}
cbl8 bl8 0 {cbl}
cbl9 bl9 0 {cbl}
cbl10 bl10 0 {cbl}
cbl11 bl11 0 {cbl}
cbl12 bl12 0 {cbl}
cbl13 bl13 0 {cbl}
cbl14 bl14 0 {cbl}
cbl15 bl15 0 {cbl}
crbl rbl 0 {cbl}

* each Q drives the next stage's input
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
xqload0 q0 qn0 vdd 0 inv_x4
xqload1 q1 qn1 vdd 0 inv_x4
xqload2 q2 qn2 vdd 0 inv_x4
xqload3 q3 qn3 vdd 0 inv_x4

* sense enable and read end, the gates of spice/timing.sp (bench copy)
* The delay line's output L2 starts SAE and stays high past it, and SAE ends itself through
* the read latch and the access latch, so its width follows the corner as in the macro. The
* set pulse stands in for the decode-done edge and is held for 250 ns, since a 50 ns pulse
* left both latches unset in one mismatch sample at ss 0 C. The idle write latch holds ENDW low.
xsae l2 actp vdd saeb vdd 0 nand3
xsaeo saeb sae vdd 0 inv_x4
xsd0 sae sd1 vdd 0 inv
xsd1 sd1 sd2 vdd 0 inv
xsd2 sd2 rstrb vdd 0 inv
xendr rstrb rpq endr vdd 0 nor2
xrsta endr 0 rstab vdd 0 nor2
xrp0 setb rpqb rpq vdd 0 nand2
xrp1 rpq rstrb vdd rpqb vdd 0 nand3
xact0 setb actb act vdd 0 nand2
xact1 act rstab vdd actb vdd 0 nand3
xactp actb actp vdd 0 inv
* the other loads of RPQ, ACT and ACTP
xrpn rpq rpn vdd 0 inv
xactn act actn vdd 0 inv
xacks actp vdd acksb vdd 0 nand2
xlinr vdd actp vdd linrb vdd 0 nand3

* written cells at position 1, storage node left floating as in a write with the loop cut
xw1 bl1 wlw wlw qw1 vdd 0 cell_path
xw5 bl5 wlw wlw qw5 vdd 0 cell_path
cqw1 qw1 0 3f
cqw5 qw5 0 3f
.ic v(qw1)={vdd} v(qw5)=0

* read row: data 1 0 1 0 at position 1 and 0 1 0 1 at position 0, replica holds 1
xr1 bl1 wlr 0 vdd vvss 0 cell_path
xr5 bl5 wlr 0 0 vvss 0 cell_path
xr9 bl9 wlr 0 vdd vvss 0 cell_path
xr13 bl13 wlr 0 0 vvss 0 cell_path
xr0 bl0 wlr 0 0 vvss 0 cell_path
xr4 bl4 wlr 0 vdd vvss 0 cell_path
xr8 bl8 wlr 0 0 vvss 0 cell_path
xr12 bl12 wlr 0 vdd vvss 0 cell_path
xrr rbl wlr 0 vdd vvss 0 cell_path

.control
save v(vdd) v(wlr) v(pchb) v(bl0) v(bl1) v(bl4) v(bl5) v(bl8) v(bl9) v(bl12) v(bl13) v(rbl) v(q0) v(q1) v(q2) v(q3) v(qw1) v(qw5) v(sae) i(vdd)
tran 2n 8u

let supply = v(vdd)[0]
let errors = 0

* write: bit lines at the end of the pulse, written 0 settles on the floating node
meas tran v_low find v(bl1) at=1.65u
meas tran v_high find v(bl5) at=1.65u
meas tran v_qw1 find v(qw1) at=1.65u
meas tran v_qw5 find v(qw5) at=1.65u
let write_bl_low_mv = v_low * 1000
let write_bl_high_droop_mv = (supply - v_high) * 1000
let write_q1_mv = v_qw5 * 1000
if v_qw1 > 0.1 * supply
  let errors = errors + 1
end

* read: separation at SAE and the latched data, checked after SAE falls and before the next SAE
meas tran t_sae1 when v(sae)=$&supply*0.5 rise=1
meas tran t_sae2 when v(sae)=$&supply*0.5 rise=2
let missing = 0
if (t_sae1 < 2.9u) | (t_sae2 < 4.9u)
  let missing = 1
end
meas tran v_r0a find v(bl5) when v(sae)=$&supply*0.5 rise=1
meas tran v_r1a find v(bl1) when v(sae)=$&supply*0.5 rise=1
meas tran v_r0b find v(bl0) when v(sae)=$&supply*0.5 rise=2
meas tran v_r1b find v(bl4) when v(sae)=$&supply*0.5 rise=2
meas tran v_rbl find v(rbl) when v(sae)=$&supply*0.5 rise=1
let separation_a = v_r0a - v_r1a
let separation_b = v_r0b - v_r1b
let separation_mv = separation_a * 1000
if separation_b < separation_a
  let separation_mv = separation_b * 1000
end
let rbl_at_sae_mv = v_rbl * 1000

* read and precharge timing
* The bit line reading 1 is timed from the word line to 150 mV below the supply, and the bit
* line written 0 from the precharge edge to 90 % of the supply.
meas tran t_wlr when v(wlr)=$&supply*0.5 rise=1
let read_level = supply - 0.15
meas tran t_read when v(bl1)=$&read_level fall=1 from=2.5u to=3u
meas tran t_pchb when v(pchb)=$&supply*0.5 fall=1
meas tran t_restore when v(bl1)=$&supply*0.9 rise=1 from=1.9u to=2.5u
if (t_wlr < 2.5u) | (t_read < 2.5u) | (t_pchb < 1.9u) | (t_restore < 1.9u)
  let missing = 1
end
let read_ns = (t_read - t_wlr) * 1e9
let restore_ns = (t_restore - t_pchb) * 1e9

* sense: Q judged as SAE starts to fall, then after it and before the next SAE
let sae_high = supply*0.9
meas tran t_saef1 when v(sae)=$&sae_high fall=1 from=3u
meas tran t_saef2 when v(sae)=$&sae_high fall=1 from=5u
meas tran t_saeh1 when v(sae)=$&supply*0.5 fall=1 from=3u
meas tran t_saeh2 when v(sae)=$&supply*0.5 fall=1 from=5u
if (t_saef1 < t_sae1) | (t_saef2 < t_sae2) | (t_saef1 > 3.85u) | (t_saef2 > 5.85u)
  let missing = 1
end
let sae_ns = (t_saeh1 - t_sae1) * 1e9
if (t_saeh2 - t_sae2) < (t_saeh1 - t_sae1)
  let sae_ns = (t_saeh2 - t_sae2) * 1e9
end

let sense_errors = 0
let k = 0
while k < 4
  let expect_a = 1 - (k % 2)
  let expect_b = k % 2
  meas tran qa_sae find v(q$&k) at=$&t_saef1
  meas tran qa_end find v(q$&k) at=3.95u
  meas tran qa_hold find v(q$&k) at=4.9u
  meas tran qb_sae find v(q$&k) at=$&t_saef2
  meas tran qb_end find v(q$&k) at=5.95u
  meas tran qb_hold find v(q$&k) at=7.9u
  let levels = vector(6)
  let levels[0] = qa_sae - expect_a * supply
  let levels[1] = qa_end - expect_a * supply
  let levels[2] = qa_hold - expect_a * supply
  let levels[3] = qb_sae - expect_b * supply
  let levels[4] = qb_end - expect_b * supply
  let levels[5] = qb_hold - expect_b * supply
  let j = 0
  while j < 6
    if abs(levels[j]) > 0.1 * supply
      let sense_errors = sense_errors + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* standby, precharge on and every select low
meas tran i_vdd avg i(vdd) from=7u to=8u
let idd_column_na = -i_vdd * 1e9

let errors = errors + sense_errors + missing
echo "write_bl_low_mv = $&write_bl_low_mv"
echo "write_bl_high_droop_mv = $&write_bl_high_droop_mv"
echo "write_q1_mv = $&write_q1_mv"
echo "separation_mv = $&separation_mv"
echo "rbl_at_sae_mv = $&rbl_at_sae_mv"
echo "read_ns = $&read_ns"
echo "restore_ns = $&restore_ns"
echo "sae_ns = $&sae_ns"
echo "sense_errors = $&sense_errors"
echo "idd_column_na = $&idd_column_na"
echo "missing_measures = $&missing"
echo "errors = $&errors"
.endc
.end
