# Design failures

Each entry is a failure met in simulation, with its cause and the fix. Open ones say so.

## Bit cell

- **Write of 1 does not complete at tt or fs 0 C.** A cell bench at 0.55 V wrote Q from BL through MAR and MAW, two nfet_01v8_lvt source followers in series, and Q reached only about 0.29 V in 3 us at tt (0.28 V in 0.5 us at tt 0.6 V). Inverter A's nfet_01v8 carries tens of pA at that gate voltage, so QB fell a few tens of mV at most, with or without the VDDA droop, and also with MNA at 3/0.25 and a weak MPA. Fix: WL and WWL of the addressed row and position are bootstrapped about 0.37 V above VDD by a kick capacitor in the decoder, and Q now reaches 0.58 V at tt in 0.3 us.
- **The VDDA droop costs column-half-select SNM at fs 0 C.** A 77 mV droop (charge sharing onto a 6 x 6 um MIM capacitor) took the half-select SNM from 125.8 mV to 76.5 mV at fs 0 C, 0.55 V, because the column-half-selected cells that store 0 hold QB at the drooped rail. Fix: the droop was removed once the boost carried the write of 1.
- **A uic transient showed a false droop.** Starting the rails at 0 V with `uic` gave VDDA a droop to 375 mV that was only the rails charging. Fix: `.ic` with an operating point.
- **Threshold sweep too short.** Long pfet_01v8 at ss did not reach the constant-current threshold below 1.0 V. Fix: the sweep runs to 1.4 V.

## Write assist

Figures in this section come from `benches/window.sp` on the schematic at 0.55 V, with the
other cells of the written position all ones, a 2.5 us write pulse unless named, 30
samples for the write margin and 50 for the half-select SNM (Design review, Write-assist
window).

- **No fixed VSSA depth meets rows 2 and 3 at every corner.** Without mismatch, fs 0 C
  writes no 1 at -0.2 V and gives 23 mV of margin at -0.25 V, while at -0.3 V the
  half-select SNM is 77 mV at tt, 60 mV at ss 0 C and 47 mV at sf 70 C. The depth that the
  write needs grows where nMOS is slow and pMOS fast, and the SNM that it costs is worst
  where nMOS is fast and pMOS slow, so one level serves at most three corners (-0.2 V: tt,
  sf 70 C and ff 70 C). Open.
- **The 0 C corners miss a row by mismatch at the depths that serve them.** At fs 0 C and
  -0.3 V the margin is 44.6 mV at 3 sigma (mean 84.9, sigma 13.4) with the SNM at 90.7 mV.
  A deeper rail costs about 0.4 mV of SNM a millivolt there and gains about 1.2 mV of
  margin, so row 3 needs the rail 4.4 mV deeper while row 2 allows only 1.7 mV, and the
  window is closed. At ss 0 C and -0.25 V the SNM is 78.6 mV at 3 sigma (mean 98.9, sigma
  6.8) with the margin at 69.4 mV, and at -0.2 V the margin is 37 mV even without mismatch.
  Attempts, with mismatch:
  1. A 3.0 us write pulse at fs 0 C and -0.3 V, the longest that the 250 kHz cycle
     leaves. The margin rose to 53.2 mV at 3 sigma (mean 92.5, sigma 13.1) and the SNM,
     taken at the same levels, did not move. fs 0 C meets both rows, in a window from
     about -0.297 to -0.302 V.
  2. MAW at 2/0.5 in place of 1/0.5 at fs 0 C (`variant=1 maw_w=2`). At -0.3 V the margin
     rose to 69.0 mV at 3 sigma (mean 108.3, sigma 13.1), but the SNM of 30 samples fell
     to 88.1 mV (mean 103.6, sigma 5.2 against 4.2 for the landed cell, which we have not
     traced). At -0.285 V the same cell gave 52.6 mV of margin (mean 92.2, sigma 13.2)
     and 95.7 mV of SNM (mean 110.7, sigma 5.0), so fs 0 C meets both rows with the
     2.5 us pulse, in a window of about -0.283 to -0.297 V. The wider MAW was not run at
     the other corners.
  3. ss 0 C at -0.23 V with the 3.0 us pulse. The margin is 54.4 mV at 3 sigma (mean
     91.5, sigma 12.4) and the SNM of 50 samples 94.1 mV (mean 114.1, sigma 6.7), so
     ss 0 C meets both rows 70 mV shallower than fs 0 C, in a window from about -0.227
     to -0.235 V.
  Open: no fixed level serves both 0 C corners, and a level that follows the ratio of MNA
  to MPA over process and temperature, within a few millivolts at fs 0 C, is not designed.
- **A regulated rail built into the macro broke the march at ss 0 C, and its SNM bench was
  too slow for CI.** The block held a 5 pF reservoir at a level set by a replica of a
  half-selected cell's inverter A (24 stacked MPA-like pfets against 14 MNA-like nfets on
  the reservoir), topped up by a two-phase pump clocked from CLK, with a wide ground switch
  and a reservoir switch for each position and for the write replicas' rail. The WWL was
  no longer boosted. Alone, at 0.55 V and all-ones data, the reservoir settled at -222.8 mV
  at tt, -307.9 at fs 0 C, -258.3 at ss 0 C, -195.0 at sf 70 C and -226.2 at ff 70 C, so it
  followed the corner, but 30 mV deeper than the window wants at ss 0 C. With 4 samples,
  `snm` gave 82.5 mV at tt and 75.4 mV at fs 0 C at mean minus 3 sigma (the level spread
  by 15.6 mV sigma with the detector's mismatch), and `write` 18.4 mV at tt, with one fs
  0 C sample that wrote no 1. The march at tt, 0.6 V, 1 MHz read every word right with
  2.08 pJ a pair, and at fs 0 C and ff 70 C (0.55 V, 250 kHz) it read every word right.
  At ss 0 C it missed two bits in 9 reads (18 errors), each a read right after the write
  of its word, while every later read of those words was right. At sf 70 C it gave 15
  errors and at ff 0.65 V, 1 MHz 4. Every run but the one at fs 0 C had the delay-stage
  rework of this revision in as well, but this revision's CI march at ss 0 C, with the
  rework and without the rail, reads every word right, so the misses come with the rail.
  Their cause is not traced. The `snm` bench took the rail level from the block's own write
  after ten clock cycles, 1 to 3.5 minutes a sample against 4 to 9 s, which would have
  added more than an hour to CI. The rail is kept out of this revision. Open: trace the
  read after a write at ss 0 C, and take the rail level for `snm` from a shorter run.

## Column and sense amplifier

- **Sense amplifier read 1 at SN = VDD (tt, sf 0 C)** with the cross-coupled nfets stacked above the input pair, because the extra input width also loaded that node. Fix: inputs on the output nodes, latch pair on a shared tail.
- **Next read disturbed after reading a 1.** With no precharge on the sense node, it stayed low after a 1 and pulled the next selected bit line (reading 0) down 117 mV at tt, which read as 1. Fix: a precharge pfet on each sense node.
- **Reads of 0 fail at fs 0 C, and at tt at 0.55 V.** The single-ended amplifier compared the sense node with VDD on a 4:1 input ratio, so in subthreshold it tripped only 40 to 50 mV below VDD. A bit line reading 0 droops about 15 mV when MAR shares charge with X and another 20 mV from SAE's kick through the input gate, so reads of 0 came out as 1: 25 pattern errors at tt 0.55 V 250 kHz in the CI run, 39 in a rerun that saved more nodes, and every read at fs 0 C, ff 70 C 0.55 V and tt 0.50 V. The cells held the right data throughout (the rerun's cell nodes). Fix: two inverters restore the sense node to full swing before the input device (SNF), so the trip sits near mid-supply while a bit line reading 1 falls to within tens of millivolts of 0 V. `march` at tt and fs 0 C, 0.55 V, 250 kHz then gave 0 errors at trim code 0.
- **Bit line reading 1 stuck near VDD at fs 70 C, 0.55 V (crossing run).** Every pfet_01v8_lvt at L = 0.35 um on a bit line or sense node leaked with its gate at VDD, 241 nA for 0.84 um at fs 70 C, against 255 nA through MAR and MRB of a cell reading 1 (operating point, kit models). A selected bit line saw its own precharge and the sense node's, three off mux pfets and the write driver's 1.26/0.35 pull-up, so the bit line reading 1 stayed at 0.51 V, a written 0 stayed at 160 mV, and the column bench gave 9 errors with 18.8 mV of separation. Fix: the precharge pfet at L = 0.5 um (45 nA), the write driver's pull-up pair at L = 1 um (9 nA), and every mux as two transmission gates in series (about 80 nA for an off pair). The replica bit line's dummy mux is a pair too, so it leaks like a data bit line. The precharge now restores a written-0 bit line in 137 ns at sf 0 C (42 ns before) and in 60 ns at ss 0 C (24 ns).
- **Every read at fs 70 C came out 1 once that leakage was gone.** The sense node reading 0 sat at 0.44 V at SAE, below the 0.45 V trip of the restoring inverter at fast pMOS. Fix: that inverter's nfet is 0.84/0.5 and its pfet 0.42/1, so it trips at 0.40 V at fs 70 C and 0.19 V at sf 0 C. The column bench then gives 0 errors and 461 mV of separation at fs 70 C, and 0 errors at every locked corner and the other crossings, with separation between 511 mV (ff 70 C, 0.55 V) and 612 mV (ff 0.65 V).
- **A written 0 now sits lower, and column half-select SNM pays for it.** Nominal snm_half_mv at 0.55 V fell from 96.3 to 88.1 mV at ff 70 C and from 83.5 to 75.0 mV at fs 0 C, with the written-0 bit line at 1.3 and 0.8 mV instead of 11.3 and 11.4 mV, and at fs 70 C from 82.8 to 47.4 mV (bit line at 9.5 mV instead of 109 mV). The old figures leaned on the leakage that held the bit line up. Open, with the write assist and row 2.

- **Reads of 0 set Q only after SAE fell.** MNR, the reference device of the amplifier,
  had its gate on VDD against the input MNI on the restored node SNF. On a read of 1
  (SNF low) MNR pulled OB down as intended. On a read of 0, MNI pulled OA down and the
  cross-coupled MPB had to hold OB up against MNR, which stayed on for the whole of SAE,
  and it could not. Both inputs of the output NAND latch went low, so Q and QB were both
  high during SAE, and a Q reading 0 fell only after SAE fell, by a race between OA and
  OB as the reset pfets raised them. In a copy of the model's path deck with inv_x4 and
  5 fF on each Q, at tt 0.6 V, the bits reading 0 were still at 0.60 V when the 47.7 ns
  SAE fell. The column bench judged Q 300 ns after SAE and the march at the end of the
  cycle, so both saw only the outcome of the race. It came out wrong in the 0.55 V
  marches at tt and sf 70 C, in the ff 0.65 V, 1 MHz march and in the tt 0.50 V march,
  each time a 0 read as 1 while every cell held its data, and these misses had been put
  down to marginal writes of 1. Fix: MNR takes SNB, the complement of SNF, and both
  inputs sit in series below the cross-coupled nMOS, so the side that reads the other
  way has no path down and a decided latch ignores a later change of its inputs. With
  full-swing complementary inputs the input devices stay at the minimum width, which
  keeps clear of the loading that failed the stacked amplifier above. The output latch
  has a wider Q pull-down (MNQ1 and MNQ2 at 1.68 um), a wider pull-up on OB (MPQ1 at
  0.84 um) and a narrower feedback device on Q (MNB2 at 0.42 um), so that Q settles into
  inv_x4 and 5 fF within SAE at fs 0 C and ss 0 C. The column bench now judges Q as SAE
  starts to fall, with SAE ended by a copy of the timing block's own end-of-read gates
  and each Q loaded by inv_x4 and 5 fF. Before the fix it read 3 to 8 of its 24 levels
  wrong at tt, ss 0 C, ff 70 C and sf 70 C at 0.55, 0.6 and 0.65 V, and 19 to 30 of 30
  mismatch samples failed at every corner and supply. After it, none of 775 runs read a
  level wrong (the 15 locked conditions and the 10 crossings of
  `benches/crossings.toml`, each without mismatch and with 30 samples). The marches on
  the schematic then read every word right at 0.55 V, 250 kHz at all five corners, at tt
  0.6 V and ff 0.65 V, 1 MHz and at tt 0.50 V, 100 kHz. In that copy of the path deck
  the last Q settled 118 ns after SAE rose at ss 0 C (SAE 331 ns wide) and 71 ns after
  it at fs 0 C (149 ns).

## Decoder

- **Word lines fell in 372 ns (WL) and 746 ns (WWL) at sf 0 C** because one NOR2 or inverter pre-driver fed the paralleled line drivers. Fix: three NOR2 in parallel and inv_x4 pre-drivers, now 183 ns and 212 ns.
- **Decode-done came 101 ns before the new WL at sf 0 C** because the margin inverter trips low at sf. Fix: the dummy word line load was doubled to 120 fF, which gives 150 ns of margin but moves decode-done to 625 ns, over the 0.4 us budget. Open at sf 0 C.
- **Decode-done 27 ns early at fs 0 C** in a bench that holds RP high while the address changes. Open, listed.
- **Series dummy muxes delayed decode-done at sf 0 C.** To cut the dummy decode's charge, its two dummy word lines were driven through two and four row-gated muxes in series with a third and a quarter of the load. decode-done moved from 623 to 714 to 802 ns at sf 0 C, because the extra mux gates loaded ROW, whose pull-up is slow there. Fix: each dummy line keeps one row-gated mux and the series muxes are held on, so ROW sees its old load. With 60 fF and 66 fF the decoder bench gives decode-done 131 ns with a 10.8 ns margin at fs 0 C (130 and 10.0 before) and 626 ns with 188 ns at sf 0 C (623 and 185). The held-on muxes are slower at ss 0 C and tt, where decode-done moved from 530 to 613 ns and from 78 to 91 ns, with the margin up by the same amount. The dummy lines were then cut to 25 fF behind three held-on muxes and 36 fF behind five, which a deck of the dummy decode alone put within 5 ns of the 60 and 66 fF lines at tt, ss 0 C, fs 0 C, sf 0 C, sf 70 C and ff 70 C. The decoder bench at 0.55 V gives 0 errors and decode-done margins of 8.9 ns at fs 0 C (9.5 ns before), 388 ns at ss 0 C, 84 ns at tt, 57 ns at sf 70 C, 15 ns at ff 70 C and 191 ns at sf 0 C (crossing run).
- **Decoder standby 878 nA at ff 0.65 V 70 C**, from 17 inv_x4 line drivers and static decode gates with 0.42/0.5 pfets. Open, listed with the standby row.
- **Selected WWLB held at 87 mV in a write at fs 70 C, 0.55 V (crossing run), above a tenth of the supply.** The row's idle mux leaked 219 nA from VDD through its pfet into WWLB, the row mux passed it to LWWLB with a 47 mV drop, and LWWLB itself sat at 40 mV against the 15 off row muxes, which leaked 209 nA each. Fix: the idle mux is two tgates in series, and LWWLB has eight inv_x4 drivers instead of five, so WWLB falls to 30 mV. The dummy decode carries the extra idle gate on its ROW load. The decoder bench gives 0 errors at fs 70 C, at the locked corners and at the other crossings. The decode margin at fs 0 C is 9.5 ns (10.8 before), and WWLB falls in 203 ns at ss 0 C (192 before), because WEH drives three more inverters.

## Word-line boost

- **A regular-Vt pfet pull-up bled the boost.** With its gate at VDD and the line 0.4 V above VDD, a pfet_01v8 at L = 0.15 um leaked about as much as it conducts when on. Fix: the line is driven from its own rail VB behind a header, in an n-well tied to VB.
- **lvt pfets on VB leaked with their body on VDD.** The boosted source forward-biased the body. Fix: the n-well of every pfet on VB is tied to VB.
- **A mux pfet with its body on VB carried four to five times less current.** Fix: the row mux pfets keep their body on VDD and are pfet_01v8 at L = 0.5 um.
- **An idle tgate to VSS faced the boost with its pfet.** Fix: nMOS-only idle pull-down.
- **The line-sensed kick fired late at sf 0 C and the boost was short with a 10 x 10 um capacitor.** Fix: the header opens at the pulse start, the kick is timed on the header gate, and the capacitor is 16 x 16 um.
- **Column half-select SNM collapsed with the boosted WWL (2.4 mV at tt).** MAW ties Q to X, whose junction leakage pulls a stored 1 down, and only the minimum nfet_01v8 MNN held Q high. Fix: MNN is nfet_01v8_lvt 2/0.5 (92.8 mV at tt). Still 0 mV at fs 0 C, open.
- **A read word line without the kick reached only 0.25 V.** A boost leaf with a gate on its kick (header held on and no kick while WE is low) drove the WL line to VDD in reads, but WL5 reached 0.25 V at tt in the decoder bench and the bench failed at tt, ss, sf and fs. The row mux passes VDD poorly: its pfet_01v8 at L = 0.5 um has little overdrive with its source at VDD, and its nfet_01v8_lvt stops a threshold below VDD. The kick gives the pfet its drive. The gated leaf was withdrawn and WL stays boosted in reads. Open: a read without the boost needs a row mux that passes VDD and still holds off a boosted line.
- **Write of 1 fails at sf 70 C, 0.55 V.** No trim code writes a 1 in the write bench. QF must rise through MPB, a pfet_01v8 at slow pMOS, before the loop closes. Open.

## Timing

- **The write replica never finished, so WP ended only at the next clock edge.** Its Q stalled at 0.23 to 0.30 V like the data cell's, and with the droop its write of 0 was slow too. Fix: the replica's word line comes from its own boost leaf and the droop is gone.
- **The decode-done set pulse did not flip the loaded latches at three gate delays.** Fix: the pulse is a full-current delay stage wide, with buffered latch outputs.
- **A second write in a row never started.** The set pulse, one delay stage wide, came out 20 to 50 ns wide at tt and sometimes failed to set the write latch. Fix then: two full-current stages, since replaced by a pulse that ends when the latches have flipped (below).
- **The clock-edge clear reached only 0.24 V at fs 0 C** with a nand2 driving three nand3 inputs. Fix: a delay-stage-wide clear and an inv_x4 buffer.
- **Trim barely moved the stage delay.** The input nMOS limited the discharge and the starving node sat at 4 mV. Fix: input 2.0/0.5 and starving devices at L = 16 um.

- **Writes of 0 lost in the pattern at tt 0.6 V 1 MHz.** In the first pattern pass the writes of rows 4, 5, 8 and 9 (cycles 41, 43, 49, 51) raised PCHB to 0.46 V, and it fell back to 0 within about 50 ns while WE stayed high. The access latch was set and cleared again, the precharge stayed on against the write driver, BL0 reached only 0.53 V, and the cells kept their 1s (12 errors). A run that differed only in the probe cycles gave 2 errors, so the race was marginal. Cause, from a 52-cycle run with the timing block's nodes saved: DND, two delay stages after DONE, started to rise about 25 ns early in those cycles, because a delay stage's delay depends on its recent history. The set pulse DP held SETAB low for about 16 ns instead of 40, and the latch fell back before it regenerated. Fix: DP is held until the access latch's feedback side ACTB has fallen and the read or write latch has flipped, and a small latch (ACK) then ends it until DONE falls. The timing bench at tt and the march at tt, 0.6 V, 1 MHz now give 0 errors.
- **Accesses at ss 0 C, 0.55 V spilled into the next cycle.** In the write bench WE rose 940 ns after CLK and the boosted WWL stayed up until 4.2 us after it, so the write of cycle 0 completed only in cycle 1 and the write of cycle 1 was lost. The crossing run of `timing` at 250 kHz found no end of the writes at ss 0 C and sf 0 C. Cause, from the timing bench at ss 0 C, 0.55 V, code 4: WE rose 0.99 us after the clock edge, WP a full-current delay stage later at 1.28 us, the write replicas had switched at 2.44 us, and the six trimmed stages after them and the six-stage floor took WP down only at 3.92 us. WE, three stages later still, fell only when the next edge cleared it. Fix: WP starts with WE, the write's guard after the replicas is the read's two trimmed stages (L3 to L6 are gone), and WP has two drivers. The replicas now see the data lines' own word-line edge (below), so the guard no longer has to cover it. With the address hold below, `timing` at ss 0 C, 0.55 V, 250 kHz leaves 22.3 % of the cycle after the last of WL, WWL, RP, WP and SAE falls in a write at code 4 (25.4 % at code 0, 19.2 % at code 7) and 44.7 % in a read, with 0 errors. Open at code 7, which misses the fifth of the cycle by 0.8 % of it. The write bench at ss 0 C with 2 samples now writes a 1 within the cycle (margin_mv -314 and -304 mV at trim codes 0 and 2), where no sample wrote one before.
- **The delay stages and the dummy decode drew 0.54 pJ of the 2.58 pJ pair.** `make energy` at tt, 0.6 V, 1 MHz gave the 14 delay stages 0.385 pJ, the dummy decode 0.153 pJ and the rest of the timing block 0.551 pJ. A stage draws its load's charge each time it fires, 16 fJ at 0.55 V whatever the code, and a pair fired 19: the clear and the idle pair in both cycles, the two line stages in both accesses, and in the write the six floor stages and the three before WE fell. Fix: the stage carries about half the starving current (MN1 1.0 um, MB1 1.15 um, MB2 0.85 um, the TRIM1 weights at 0.42 um and each TRIM0 weight as two 0.42/16 devices in series) and its MIM is 2.95 x 2.95 um instead of 4.5 x 4.5 um, for 8.5 fJ. One stage on its own gives 32, 42 and 58 ns at codes 0, 4 and 7 at tt (33, 46 and 64 before) and 97, 133 and 178 ns at ss 0 C (93, 137 and 184). The base device now has its own gate pin KB, so a stage can run on the weights alone. The idle hold is one stage on the TRIM0 and TRIM1 weights (305 ns at ss 0 C, 232 ns for the two full-current stages before), the write floor is one stage on the TRIM0 weight and one at the code-7 current (280 ns at tt and 1.09 us at ss 0 C, 334 ns and 1.10 us for the six mid-code stages), and WE falls on WPR (below). A pair now fires ten stages. The new floor is shorter where the old one was set by its stages' slow pMOS edges: at sf 70 C, where the floor set WP at codes 0 and 4 (322 ns, and 343 ns at code 7), WP now follows the trim at 270, 288 and 315 ns for codes 0, 4 and 7. A floor of two stages on the TRIM0 weight alone, tried to restore it, held WP at 2.14 us at every code at ss 0 C and left 12.8 % of the cycle, so it was not kept. A copy of the timing bench with each group of the timing block on its own supply (tt, 0.6 V, 1 MHz, code 0, one write and one read) gave the delay stages 104 fJ (388 fJ before) and the dummy decode 121 fJ (155 fJ), while the rest of the block stayed at 484 fJ, led by the access and pulse latches with their drivers (130 fJ), the input flops (104 fJ) and the write replicas (56 fJ). The timing bench at 0.55 V, 250 kHz gives 0 errors at the five locked corners, and at ss 0 C a write leaves 20.5 % of the cycle at code 7 (19.0 % before), 23.4 % at code 4 and 26.0 % at code 0. At tt, 0.6 V, 1 MHz it gives RP of 128, 144 and 169 ns at codes 0, 4 and 7 (134, 155 and 184 before) and WP of 206, 221 and 247 ns (211, 233 and 262), so the trim still spans about four fifths of its old range. `make energy` then gives 0.104 pJ for the delay stages, 0.119 pJ for the dummy decode and 0.545 pJ for the rest of the timing block, 2.254 pJ in all, and `march` at tt, 0.6 V, 1 MHz gives 0 errors and 2.25 pJ a pair. Open: the rest of the timing block, which the stage rework did not touch.
- **Writes at sf 0 C still end late.** The crossing run of `timing` at sf 0 C, 0.55 V, 250 kHz ended every write, but WP was 1.82 us long at code 4, because the replicas write slowly through the slow pMOS and wait for the data lines' 439 ns word-line edge, and WE fell three full-current stages (0.78 us) after WP. WL, WWL and WP were down with 13.9 % of the cycle left at code 4 (15.2 % at code 0, 12.4 % at code 7), and at codes 4 and 7 PCHB returned just after the next edge (22 faults). Fix: WE now falls once WP has ended and the replicas' word line WPR is down, and the three stages are gone. The same crossing run now gives 0 faults, with WP 1.74 us long at code 4 and 16.7 % of the cycle left (17.8 % at code 0, 15.4 % at code 7). WE still falls 0.92 us after WP there, because WPRN must rise through a slow pMOS once WPR is low. Reads leave 34 to 37 %. The crossing at ss 0 C with low RC leaves 17.1 % at code 4, 18.9 % at code 0 and 14.8 % at code 7 (15.8 and 13.4 % at codes 4 and 7 before), with 0 faults. Open: writes at sf 0 C and at ss 0 C with low RC leave less than a fifth of the cycle.
- **The write replica's word line bypassed the row mux.** The replicas took WL and WWL from their own boost leaf straight onto a 100 fF estimate, while a data cell's WWL comes from three boost leaves on the shared line LWWL through three pfet row muxes (boost_mux), which settle in 439 ns at sf 0 C, so WP could end before the data cell's write. Fix: the replicas' line is one third of a position, as each of its three leaves sees it: a boost leaf driven from WP by its own inv_x4, a line with one open and three idle boost_mux and 4.2 fF, and 58 fF behind the open mux (a third of 64 cells at 2.3 fF and 49.5 fF of wire, less the replicas' own pins). In a copy of the timing bench that saved the replicas' line, at ss 0 C and code 4, it rose within 1 ns of the data line WWL1 (1323 and 1324 ns after the clock edge) and fell 6 ns before it.
- **The clock-edge clear was too short at sf 70 C.** At full current its delay stage gave a clear of 25 ns, in which the read latch's slow pMOS raised RPQB only to 0.35 V, so a read latch left set by the operating point never cleared. With the address hold below, RP stuck high also held the decode, and `timing` at sf 70 C, 0.55 V saw RP high at every clock edge. Fix: the clear's stage runs at the code-7 current, about twice as long, and the same run gave 0 errors.
- **A spilled access could reach the new row.** The next-edge clear takes RP and WP down within a few gates, but the row word line follows about 205 ns later at ss 0 C, while the new address decodes in about nine gates, so a spilled access could leave the old pulse line up as the new row's mux opens. Fix: a latch behind each address flop shuts while RP, WP, WE or the replicas' word line is up, and opens again two full-current stages after RP and WP have fallen. START waits for it, and a latch (GO) set by decode-done and cleared by the clock-edge clear lets START fire once a cycle. After an access that ended in its cycle the latch is already open at the edge, so the decode gains only the latch's delay, which two more skew inverters cover. Decode-done moved from 730 to 779 ns at ss 0 C, mostly because the clear of GO now sets START at ss and fs. A copy of the timing bench at ss 0 C, 0.55 V and 400 kHz, with the write of row 9 followed by a read of row 6, shows it: the old write's WL9 and WWL1 fell 507 and 558 ns after the next edge, the new address reached the decoder at 748 ns, and WL6 rose only with its own read at 1776 ns. Without the hold the address changed at 125 ns and WL6 rose at 366 ns, before WWL1 fell at 381 ns. No project bench clocks the macro faster than its accesses.

## Benches

- **The whole-macro operating point took minutes of gmin stepping** with `.ic` on every cell. Fix: `.nodeset` on the cells and array lines; the operating point then converges at once.
- **`.nodeset` lost every cell state and cost four minutes a run.** The march deck's operating point failed direct iteration and dynamic gmin stepping; true gmin stepping converged with all 256 cells at Q = 0.15 V (tt, 0.6 V), so the background data that the separation read relies on was never set, and each cell settled at random in the first cycle. ngspice also walks every node for each nodeset in every operating-point iteration, so 768 nodesets took the operating point from 29 s to about 250 s. Fix: `.ic` on the same nodes with `uic`, no operating point; at tt the cells then start at 0.10 V and 0.78 V and settle to the rails, and the load takes 15 s.
- **With `uic`, the timing block never started an access in the write bench** (an earlier timing block). Fix then: the benches started from the operating point. With the present timing block `uic` starts every access; the nodeset failure above brought it back.
- **One whole-macro cycle took about 20 s.** Fix then: KLU with device bypass and trtol = 15 in `[spice] options`. trtol at 15 flipped a read that ngspice's defaults and sparse solving agreed on, so it was dropped. KLU with bypass stays, because on a 12-cycle march deck at tt it reads the same bits as KLU with the defaults, with the bit lines at SAE within 1.4 mV and the supply charge within 0.014 %.
- **The step ceiling changed the figures.** With the step capped at a fiftieth of the cycle, the SAE edge moved by up to 18 ns and the bit lines at SAE by up to 10 mV against runs capped at a hundredth or a two-hundredth (12-cycle march deck, tt, 0.6 V, 1 MHz), and at that ceiling bypass, sparse solving and gmin at 1e-16 each moved a bit line by 6 to 9 mV. Fix: every macro deck caps its step at a two-hundredth of the cycle, which cost about 12 % more time, since rejected steps fell from 490 to 142.
- **gmin hid the cell's own leakage.** ngspice's default gmin of 1e-12 S across every junction is the size of a near-threshold cell's leakage, and column half-select SNM read 92.8 mV at tt with it and 193.7 mV at 1e-15 S. Fix: `gmin=1e-15` in `[spice] options`. At 1e-16 the SNM figures at tt moved by at most 0.7 % and the short march deck's bit lines, charge and idle current by at most 1.6 %.
- **The write bench judged cells that were still resolving.** Judged at 0.98 of the cycle, a cell at fs 0 C read 350 mV on Q and later fell back to 0, and at ss 0 C the WWL was still high. Fix: each write is judged 0.2 cycles into the next one, Q must have reached 80 % of the supply, and WWL0 must be low at both ends of the window.
- **The write bench lowered the boost leaves' supply, not the WWL.** The boosted WWL stayed above VDD over the whole search, so the printed margin was the supply drop, not the WWL drop below the supply that the specification defines. Fix: the bench records the WWL0 peak of each write and prints margin_mv as the supply minus the peak of the lowest passing write. The present design prints -239 mV at tt.
- **The SNM bench held the bit line at VDD in column half-select.** A column-half-selected cell on a bit line written to 0 leaks X towards it through MAR, which costs 70 mV at tt. Fix: column half-select is taken with the bit line at the level of a write of 0 and of a write of 1, and snm_half_mv is the least of row half-select and the two.
- **The energy deck ran about 25 times slower than the march.** With each block's supply a zero-volt source hung from the shared 0.5 Ohm, the first 100 ns at tt took 8,706 iterations at 309 timepoints against 274 at 46, and a whole run had reached only the first probe pair after 30 minutes. The cause was not traced. Fix: each block takes the bench source through its own zero-volt source and 0.5 Ohm, which ran the first 100 ns in 387 iterations.
- **The whole CI did not finish in two hours.** The march runs at ss, sf and fs (0.55 V, 250 kHz) take 56 to over 60 minutes each, the one at tt over 40 in CI, the march at 0.50 V and 100 kHz over 60, and the 150 write runs took about 2.5 minutes each. Fixes: the write bench stops after its last step (probes from code 0 up, then five bisection steps, one row a write: 54 s at tt), the march stops the clock over the probe cycles after the first passing code, and the march bench's allowance is 40 minutes, so the slow-corner runs stop there and their rows are listed. With gmin at 1e-15 S, the step capped at a two-hundredth of the cycle and the write bench's longer search (2.2 to 4 minutes a run), `.ci/run` took 127 minutes with a 55-minute march allowance, and the march runs at fs 0.55 V and tt 0.50 V stopped there. Alone, or beside one or two other runs, those two runs take 28 and 39 minutes, and a write run takes 73 s alone and 78 to 88 s beside seven others: the six whole-macro runs at the start of CI, each 2.1 GB resident, slow each other about twofold, while the smaller write runs barely slow. Fix: the march allowance is 110 minutes, so that it stops only a hung run. With it, `.ci/run` on a clean clone took 86 minutes with no run stopped: the six first marches took 19 to 33 minutes at once, the write runs 19 to 90 s each and ended at 42 minutes, and the march at tt 0.50 V 100 kHz, which the order of the rows starts after them, took 44 minutes and set the end. The march deck is the same as in the 127-minute run, where the fs run went past 55 minutes and the write runs took 2.2 to 4 minutes; why that run was slower was not traced, and the machine had been restarted between the two.
- **CI still takes over an hour.** A rerun of the tt 0.55 V march that saved every node kept 22,372 time points over 347 us, against 17,350 that the step cap of a two-hundredth of the cycle forces on its own, so an idle cycle costs nearly as much as a busy one. About a sixth of a run at a corner that passes its first probe is idle probe cycles with the clock stopped. Attempt: the probes ran in a first transient that ended at the first passing code, and the pattern started afresh in a second one after `alterparam` and `reset`, with every pin driven by a probe source and a pattern source in series. The second transient ran at about half the speed per simulated microsecond of the single-transient deck (over 40 minutes for less than 66 us at tt, 0.6 V, 1 MHz, where the whole old run took 19 minutes in CI), and the energy bench's zero-volt supply sources off one shared node slowed a run in the same way. We did not trace the cause, and the deck went back to one transient. Open, with the 60-minute target. Attempt: the pattern's own read gives the separation at the chosen code (below), and the idle cycle after the mid-code read is now the start of the standby, so 65 cycles follow the probes instead of 67. The later standby window (below) costs more than that at 1 MHz. Side by side at tt, 0.6 V, 1 MHz, the old deck took 21.4 minutes for 84 us and the new one 25.2 minutes for 112 us. At 100 kHz the two changes about cancel, with 715 us simulated against 705, of which 670 us are clocked against 680. Still open.
- **CI ran past two hours after the sense-amplifier repair.** The `.ci/run` of 60a7e7a was stopped at its 7,200 s limit during the planted faults, after 5,868 s of macro rows, where the run before the repair had taken 62 minutes for them. The repaired amplifier is not the cause. On one machine, with signoff's own ngspice start-up file, the march at tt, 0.6 V, 1 MHz took 1,794 s with it and 1,827 s with the old amplifier, the model bench's macro read 387 s against 400 s, and two write samples 166 and 193 s against 171 and 172 s, with the same march figures as in CI. The marches, the model bench and the write runs all ran 1.3 to 1.5 times longer in that CI and in the `.ci/run` of 29b4d0b than in the run before the repair, so the machine's speed sets most of the spread. Fix: the write search no longer writes the floor of VDDW second. It bisects between the floor and the full level at once and writes the floor only after a lower write has taken, so a search that fails at the first bisection, as every one does at the present corners, spends one cycle less, and the stand-in tests of the search give the same figures as before. Running the two configurations side by side from the start was tried and dropped, because the array's five reads at 1.6 GB each beside the macro's first eight runs left 160 MB of memory free. With the write search's saving, `.ci/run` on a clean clone of c230f27 passed in 133 minutes on a machine that ran the march at tt, 0.6 V, 1 MHz in 37 minutes (22 in the run before the repair): 103 minutes of macro rows and 26 of planted faults, where the model fault ran its five model benches on two cores in three rounds while at most two other cores were busy. signoff shares a configuration's cores among its faults, so the decoder, sense and BIST faults and their rows moved to `signoff/periphery.toml`, and the model fault now has all eight cores. `.ci/run` starts the drawn array's and the periphery's configurations once the macro's faults start. Beside the faults of the c230f27 run, `periphery.toml` ended in SIGNOFF PASS in 254 s with its three faults caught, and `array.toml` in 266 s. Open, with the 60-minute target.
- **Standby is not settled 10 us after the clock stops.** Ending the march's probes at the first passing pair moved the pattern and the standby window 14 cycles earlier, and idd_na at tt, 0.6 V, 1 MHz rose from 16.6 to 18.6 nA while separation held within 0.1 mV and energy within 0.7 %. The old deck's figure sat near the settled value only through its history. At fs 0 C, 0.55 V the mid-code separation rose by 7.3 mV, which is not traced. A march with 80 us of standby, averaged over 5 us windows from the clock stop, shows the settling. At tt, 0.6 V, 1 MHz the current read 20.2 nA from 5 to 20 us, fell through 19.4, 18.4 and 17.9 nA, and read 17.7 nA from 40 to 55 us and 17.4 to 17.6 nA up to 80 us, while the read-port node X of the cells storing 1 rose from 0.38 V to 0.44 V at 40 us and 0.46 V at 80 us. At ff, 0.65 V, 70 C it read 2,516 nA within 0.1 % from 5 us on. Fix: the window starts 40 us after the clock stops. The march at tt, 0.6 V, 1 MHz then read 17.8 nA against 20.2 nA with the old window, and at ff, 0.65 V, 70 C 2,515 nA (2,516 nA before).
- **The pattern's own read gives a lower separation.** To save a cycle, the separation at the chosen code is now taken in the pattern's first read of row 0 position 0 after its last write, which sees the same stored data as the old separation read after the pattern, and the mid-code read follows the pattern at once. At tt, 0.6 V, 1 MHz separation_mv fell from 603.6 to 586.8 mV, because the bit line reading 0 stood at 586.8 mV at SAE against 603.7 mV, and at ff, 0.65 V, 70 C from 626.4 to 619.3 mV. That read follows a write to row 15 position 3, where the old one followed a read. A read after a write is an ordinary access, so the lower figure stays. The mid-code separation moved from 605.4 to 602.9 mV. Not traced further.
- **The macro decks lost their starting state on the drawn array.** On the array's extraction, whose cell nets are flat (xcell_0_0_q), the decks' `.ic` lines named the schematic's nets inside each cell (xcell_0_0.q). ngspice 45 warned of 512 of them, then stopped on an `.ic` syntax error. Fix: `spice/array.tcl` writes the schematic array out flat with the extraction's net names, and `benches/decks.tcl` names the cell nodes that way, so one deck runs on either netlist. The write deck's one-column array keeps its cells. The march at tt, 0.6 V, 1 MHz read the same on the flat schematic as before (0 errors, 601.5 mV, 2.501 pJ, 16.6 nA).
- **A march on the drawn array takes three times as long.** The march at tt, 0.6 V, 1 MHz on the extraction took 64 minutes against 21 on the schematic array beside the same load. The extraction adds 16,563 capacitors, 15,397 of them couplings between nets. Grounding every coupling under 1 fF at both its ends sped the array's own read bench by only 15 % and moved its separation by 8.6 mV, so it is not used, and the cause of the rest is not traced. CI keeps the schematic array for the macro rows, and `make extracted` runs them on the drawn one by hand.

## Layout

- **Drawn cell larger than the estimate.** The bit cell is drawn at 5.84 by 4.85 um, against the 4.4 by 3.2 um behind the wire loads in `spice/array.tcl`, because the cell carries nine devices (MNN alone is 2 um wide), four column lines on met2 and five row tracks on met3. The extracted wire capacitance is about twice the estimate (bit line 18.6 against 9.2 fF, WL 30 against 13.5 fF, a position line 97 to 114 against 49.5 fF). Open: the macro's schematic runs still use the estimates, so their line loads are low until the extracted array replaces the schematic one.
- **Array bench started from a false operating point at fs 0 C.** Dynamic gmin stepping failed, and true gmin stepping ended with the precharged bit lines at 0.22 V and VVSS at 0.02 V, so the column reading 1 never discharged (separation -3 mV). Starting from zero with `uic` instead left the cells near their metastable point for microseconds (Q, QB and QF between 0.25 and 0.36 V at tt), and the forced rails did not set them. Fix: the bench powers up with `uic` and writes every row with WL and WWL at 1.2 V before the read.
- **Replica cell reads faster than a data cell at ss 0 C.** The replica's MRB gate is tied to VDD, while a data cell's Q holding 1 sits below VDD at ss 0 C and 0.55 V (0.540 V in hold, 0.537 V during the read), because MAW leaks Q towards X and only MNP and MNN restore it. When RBL has fallen by half the supply (0.275 V), the bit line reading 1 has fallen only 0.19 V, and the separation at the detect is 167 mV against the 150 mV limit, the least of the five corners (extracted array alone, no mismatch). Open: no mismatch run was made, and with mismatch the row may miss at ss 0 C. A replica whose MRB gate sees the same droop as a data cell's Q, or a later detect level, are the fixes to try.
- **Device bypass moved the array read figure.** With the macro's solver options (KLU with device bypass), `separation_mv` at ss 0 C followed the step ceiling, 162, 159, 153 and 146 mV at 2, 1, 0.5 and 0.25 ns. Without bypass it read 167.30 and 167.28 mV at 0.5 and 0.25 ns. Fix: `signoff/array.toml` runs without bypass and the bench caps its step at 0.5 ns. The macro's configuration still uses bypass, which was checked only on the march deck.


## Model, BIST and trim

- **The model's path deck moved the ff access with its step ceiling.** With the step capped at 10 ns the access at ff 70 C came out 115.7 ns against 110.0 ns at 2 ns. Fix: the path deck caps its step at 2 ns, and the bench's macro read at a two-hundredth of the model's access time over each timed read.
- **The model bench sampled the ss read before it ended.** The first version stopped each read 2 us after its edge, and the ss 0 C read takes 2.12 us. Fix: every timed read runs to the end of its 4 us cycle.
- **The path deck lost the held cell's current at sf 70 C.** An early version averaged the held cell's current over the time bit line 0 took from 90 % to half the supply, and at sf 70 C that measure failed (`cell_slope` out of interval), so the bench exited 1 there as it must. Fix: the current is read at the middle of that window.
- **A solid data background passed reads that never finished.** A read that the macro cuts off at the next edge leaves Q at the previous word, and with every word holding the same data the BIST compared equal. Fix: a column-stripe background (element value XOR A[0]). The first reads of elements 2 and 4 still follow a read of the same value, so a cut-off read there is not seen.
- **The BIST's reset missed recovery at the falling-edge flops.** With a 500 ns input budget on rst_n the first flow run gave -0.30 ns of recovery slack. Fix: rst_n and start come from the chip's test control with a 200 ns budget.
- **Verilog keeps `cell` as a keyword.** `logic cell[...]` did not compile in Icarus. Fix: the model declares the escaped identifier `\cell`, and testbenches write `dut.\cell [r][c]`.
