Design review
=============

The plan of sram64x4 was reviewed against the specification before design work, and a
second set of cases came later from reading the plan again. Each row below is a failing
case that held for the plan, with its severity, the fix, and the run that covers it. The
last column says what that run showed on the schematic. Runs named ``signoff sim`` use
``signoff/sram64x4.toml``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 28 34

   * - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - Write of 1: Q rises only through the MAW source follower, so it reaches
       inverter A's threshold too slowly at ss and fs 0 C, and a WWL drop of
       50 mV plus 3 sigma makes it far worse. Rows 2 and 3 cannot both be met
       by sizing alone.
     - blocks rows 1 and 3
     - VDDA droop on the written position, wider access devices, long write
       pulse at the slow corners. The cell window was found empty (table below),
       so WL and WWL are now boosted above VDD during a write.
     - Cell window runs at tt, fs 0 C and sf 70 C (table below); ``write`` bench
       at every corner.
   * - The kit's sf section is fast nMOS and slow pMOS, against its header comment.
     - blocks rows 1 to 4 at the wrong corner
     - fs is taken cold, sf hot; sf 0 C and fs 70 C go to the crossing runs.
     - Locked corners; device survey in ``benches/vth_length.sp``.
   * - The kit scales corner shift and nfet mismatch by a size factor, so small
       storage devices lose most of their margin.
     - blocks rows 2 and 3
     - Storage devices 1 um wide, nfet L of 0.5 um, chosen from ``vth_length``.
     - ``make vth`` draws ``doc/vth_length.png``; ``snm`` and ``write`` rows at
       every corner.
   * - RP and WP start from the capture flops while the static decoder still selects
       the old address.
     - blocks rows 1 and 4
     - A dummy decode path with matched load gives a decode-done edge that alone
       starts the pulses, releases precharge and enables mux and drivers.
     - ``march`` changes row and position on every cycle, and each read of its
       middle pass checks a word that the previous access did not address.
   * - End of write: WWL falling closes the loop while WWLB rises at the same
       time, so a marginal write of 1 is undone.
     - blocks row 3
     - Two-phase end of write: WP falls first (WL, WWL), then WE (WWLB, VDDA,
       precharge, drivers).
     - ``write`` judges each write by reading it back.
   * - Write of 0 at sf: QB must rise through a small pfet before the loop closes.
     - blocks row 1 at sf
     - MPA and MPB are 1 um wide at L = 0.15 um. Write pulse ends on write replica
       cells that flip through their own pMOS.
     - ``march`` at sf 70 C; crossing run at sf 0 C.
   * - pfet_01v8_lvt moves 209 mV at sf, so rising edges at sf 0 C overrun the cycle.
     - blocks row 1 at sf 0 C
     - Line drivers and pre-drivers sized at sf 0 C.
     - ``benches/decoder.sp`` at sf 0 C: decode-done 625 ns against 0.4 us, and with
       the boost the word line settles in 439 ns against 0.15 us. Both open; sf 0 C
       is a crossing run, not a CI corner.
   * - Standby at ff 70 C: pfet_01v8_lvt leakage grows 400 to 800 times from tt.
     - blocks standby_ff
     - Shared pulse lines with tgate muxes, so only a few line drivers can leak;
       long or stacked pull-ups off the timed path.
     - ``march`` idd at ff; ``benches/decoder.sp`` at ff 70 C gave 913 nA for the
       decoder alone.
   * - One guard step of trim buys little WWL margin, and two steps above a long
       pulse overrun the cycle.
     - blocks row 3
     - WP has a code-independent floor and ends on the write replicas.
     - ``write`` prints the margin at the trimmed code. The mid-code search was
       dropped to keep its 150 mismatch runs within CI time, so the stretch row
       write_margin_mid prints as not measured.
   * - CI time and memory of whole-macro decks.
     - blocks every macro row
     - One macro load per condition, trim probes inside one transient, then
       ``alter`` and the pattern; ``-j`` from the measured peak memory. The decks
       start from ``.ic`` with ``uic`` (load 15 s), the march ends its probes at the
       first passing pair and moves the pattern up after it with ``alter`` on the
       pins' PWL points, in one transient, and the write bench stops after its last
       step. No run is stopped by an allowance.
     - README table of run time and peak memory. The earlier end of the probes cut a
       march's simulated time by 14 to 17 % when a code passes. The separation at
       the chosen code now comes from the pattern's own read, and the idle cycle
       starts the standby, so 65 cycles follow the probes instead of 67. Still
       open: CI takes over the 60 minutes of its target, because the pattern alone
       is 64 of those cycles, and the later standby window below made the march at
       tt 0.6 V 1 MHz take 25.2 minutes against 21.4.
   * - Standby current read before the cells' read-port nodes settle. The window
       10 us after the clock stops read 20.2 nA at tt, and the figure depended on
       how early the pattern ended.
     - degrades standby_tt
     - The window starts 40 us after the clock stops, chosen from a march with
       80 us of standby at tt 0.6 V and at ff 0.65 V 70 C.
     - ``march`` at tt 0.6 V 1 MHz: 17.8 nA, where the current settles near
       17.7 nA from 40 us. At ff 0.65 V 70 C: 2,515 nA, settled from 5 us.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 28 34

   * - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - The VDDA droop also weakens column-half-selected cells storing 0, so rows 2
       and 3 still pull against each other, worst at the skewed corners.
     - blocks rows 2 and 3
     - A second assist that only the selected row and position receive: WL and
       WWL are boosted above VDD during the write, and the droop is gone.
     - Cell window: a 77 mV droop cut the column half-select SNM from 125.8 to
       76.5 mV at fs 0 C. With the boost, ``write`` wrote 1 at every corner but sf
       70 C; ``snm`` shows the boosted WWL costs column half-select instead.
   * - Benches search the trim code at their own temperature, while a shipped die
       keeps one code found at the test temperature.
     - blocks rows 1, 3 and 4 across temperature
     - The production trim searches once per die at 25 C and 0.55 V and holds that
       code at every other temperature and supply. The transistor benches still
       search at their own corner.
     - Not built yet: the trim procedure is listed in ``signoff/pending``.
   * - One write replica cannot time writes of both 0 and 1.
     - blocks row 1 at sf 0 C and fs 0 C
     - Two write replica cells, one written 0 to 1 and one 1 to 0, preset between
       writes; the delay line starts when both have switched.
     - ``benches/timing.sp``; ``march`` at every corner.
   * - Rows 2 and 3 can pass with different VDDA droops, neither of them the
       macro's.
     - blocks rows 2 and 3
     - ``snm`` takes the lowest VDDA that the real driver reaches with a 64-cell
       load; the ``write`` bench loads the real VDDA and WWL drivers with the
       equivalent of 64 cells.
     - With the droop gone, ``snm`` takes the highest WWL that the real boost leaf
       reaches with a third of a position's load (the decoder puts three leaves on
       each line): 385 mV above VDD at tt and 0.55 V. ``write`` loads the real WWL
       drivers with the equivalent of 64 cells.

Review of the word-line boost
-----------------------------

The cell window below was empty, so the plan changed: WL and WWL of the addressed row and
position are bootstrapped above VDD during the access, and the VDDA droop was removed.
That change was worked through the same way, and these cases held.

.. list-table::
   :header-rows: 1
   :widths: 28 10 28 34

   * - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - A pfet whose gate sits at VDD while its other end is boosted conducts as if
       its Vsg were the boost, and bleeds the boosted line.
     - blocks the boost
     - The line is driven from its own boost rail VB through a header whose pfets sit
       in an n-well tied to VB; the row muxes use pfet_01v8 at L = 0.5 um, which
       leaks 0.1 nA at 0.35 V above VDD at fs 0 C, and an nMOS-only idle pull-down.
     - ``benches/decoder.sp``: WL boost 359 mV at tt, 319 mV at sf 0 C; it falls by
       3 mV over a 3 us pulse at fs 0 C.
   * - With the droop, QB of a cell written to 0 rises through MPA from the drooped
       rail, and the write replica's write of 0 never finished.
     - blocks row 1
     - Droop removed; VDDA is VDD in every mode.
     - ``benches/timing.sp`` at tt: write pulse 391 ns at code 4, errors 0.
   * - Column-half-selected cells see the boosted WWL, so MAW ties Q to X, whose
       junction leakage pulls a stored 1 down while only MNN closes the loop.
     - blocks row 2
     - MNN changed from nfet_01v8 0.42/0.5 to nfet_01v8_lvt 2/0.5.
     - ``snm`` at 0.55 V, nominal: snm_half_mv 2.4 before, 92.8 after at tt; still 0 at
       fs 0 C and 61 at ss 0 C, so row 2 stays open.
   * - Rails above VDD could overstress devices.
     - device reliability
     - Boost set by the kick capacitor against the line load.
     - ``benches/decoder.sp`` at ff 0.65 V 70 C: rail peak 1.146 V, under 1.8 V.
   * - The decode-done set pulse was one delay stage wide and sometimes failed to set
       the write latch, so a second write in a row never started.
     - blocks row 1
     - The pulse is two full-current stages wide.
     - ``write`` at tt: every probe write completes; ``march`` at tt. Open: in
       ``march`` at tt four writes in the first pass lose the precharge-off (access
       latch set and cleared again), listed with function_tt.

Cell window
-----------

Cell bench at 0.55 V with the real VDDA driver and 64-cell load, schematic. Write
margin is the largest WWL drop at which a write of 1 completes in a 3 us pulse.

.. list-table::
   :header-rows: 1

   * - Sizing
     - VDDA droop
     - Corner
     - VDDA low (mV)
     - snm_half_mv
     - snm_hold_mv
     - margin_mv
   * - S1
     - none
     - tt 25 C
     - 550
     - 120.3
     - 198.2
     - write of 1 fails
   * - S1
     - none
     - fs 0 C
     - 550
     - 125.8
     - 153.4
     - write of 1 fails
   * - S1
     - none
     - sf 70 C
     - 550
     - 200.6
     - 219.3
     - 110
   * - S1
     - 6 x 6 um MIM
     - tt 25 C
     - 473
     - 124.8
     - 198.2
     - write of 1 fails
   * - S1
     - 6 x 6 um MIM
     - fs 0 C
     - 471
     - 76.5
     - 153.4
     - write of 1 fails
   * - S1
     - 6 x 6 um MIM
     - sf 70 C
     - 476
     - 154.9
     - 219.3
     - 159
   * - S1
     - 9 x 9 um MIM
     - tt 25 C
     - 403
     - 56.3
     - 198.2
     - write of 1 fails
   * - S2
     - 9 x 9 um MIM
     - tt 25 C
     - 429
     - 93.6
     - 208.3
     - write of 1 fails
   * - S2
     - 9 x 9 um MIM
     - fs 0 C
     - 426
     - 45.5
     - 165.5
     - write of 1 fails
   * - S2
     - 9 x 9 um MIM
     - sf 70 C
     - 431
     - 124.2
     - 221.7
     - 209

S1 is the cell as drawn in ``xschem/bitcell.sch`` before the boost. S2 widens MNA and
MNB to 2/0.35, MAW to 2/0.5 and MAR to 2.5/0.5. With S1 and the 6 x 6 um droop, 12
mismatch samples at tt gave snm_half_mv with a mean of 124.1 mV and a sigma of 7.3 mV.
No droop depth or sizing gave both rows, so the window without a boost is empty.

Review of the first landing
---------------------------

The landed macro was read against the specification's own terms, and these cases held.
Rows 11 to 17 came from the macro with the boosted word lines, rows 18 to 21 from a
negative source rail for inverter A, worked as a candidate write assist. The last column
gives the runs of this revision (schematic, 0.55 V unless named).

.. list-table::
   :header-rows: 1
   :widths: 28 10 28 34

   * - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 11. ``write`` lowered the boost leaves' supply, so the boosted WWL never fell
       below VDD and the printed margin was not the row's figure.
     - blocks row 3
     - ``write`` records the WWL0 peak of every write and prints ``wwl_pass_mv``,
       the peak of the lowest passing write of 1, and ``margin_mv``, the supply
       minus that peak. A write assist that completes at VDD minus 50 mV is still
       to be chosen.
     - ``write`` in the CI run of this revision, 30 samples, mean minus 3 sigma:
       -298 mV at tt, -342 at ss 0 C, -269 at ff 70 C, -288 at sf 70 C (28
       samples wrote) and -339 at fs 0 C. Every corner now ends its writes within
       the cycle (finding 16). Row 3 is pending.
   * - 12. gmin of 1e-12 S hid the cell's own leakage and moved column half-select
       SNM by 100 mV.
     - blocks row 2
     - ``gmin=1e-15`` in ``[spice] options``.
     - At 1e-16 the ``snm`` figures at tt moved by at most 0.7 %, and a 12-cycle
       march deck's bit lines, supply charge and idle current by at most 1.6 %.
       ``retention`` at tt with gmin at 1e-16 S kept every bit (0 errors, hold at
       400 mV), as at 1e-15 S in CI.
   * - 13. ``snm`` held the bit line at VDD in column half-select.
     - blocks row 2
     - Column half-select is taken with the bit line where the column's own
       precharge, mux and write driver leave it in a write of 0 and of 1;
       ``snm_half_mv`` is the least of row half-select and the two.
     - ``snm`` nominal: 123.5 mV at tt, 149.1 at ss, 75.0 at fs, 160.0 at sf,
       88.1 at ff, each set by the bit line at 0. With 50 samples the mean minus
       3 sigma is 95.8 mV at tt, 120.7 at ss, 61.6 at ff, 133.5 at sf and 47.4 at
       fs (96.0, 120.7, 69.3, 133.5 and 54.6 before the column's leakage fix of
       row 23). Row 2 is pending.
   * - 14. Energy per pair 2.67 to 2.98 pJ, mostly the boost leaves, the delay
       line's MIM loads and the dummy decode.
     - blocks row 5
     - An energy budget by block that sums to 0.7 pJ.
     - ``make energy`` splits ``march`` at tt by block supply, and its sum agrees
       with energy_pair_pj. After the dummy-decode and delay-line cuts: 2.50 pJ,
       of which boost leaves 0.84, delay stages 0.41, dummy decode 0.16, other
       timing 0.48, other decoder 0.29, column 0.28, array 0.04. After the timing
       and column changes of findings 16, 17 and 23, 2.58 pJ in the CI run's
       ``march`` at tt. A stage at half the starving current with a 19 fF load,
       ten stage firings a pair instead of 19, and dummy lines of 25 and 36 fF
       (Design failures, Timing and Decoder): ``make energy`` gives 2.25 pJ, of
       which boost leaves 0.83, delay stages 0.10 (0.38 before), dummy decode
       0.12 (0.15), other timing 0.55 (0.55), other decoder 0.31, column 0.30,
       array 0.04. ``march`` at tt, 0.6 V, 1 MHz: 0 errors, energy_pair_pj 2.25,
       and 2.19 after the sense-amplifier repair of row 24. Row 5 is pending.
   * - 15. The access latch's set pulse came from delay stages whose delay
       depends on their history, under solver settings that changed answers.
     - blocks row 1 (function_tt)
     - A set pulse that ends once the latches have flipped. trtol back to the
       default; bypass kept only where it reads the same (table below); the step
       capped at a two-hundredth of the cycle.
     - ``timing`` at tt: 0 errors. ``march`` at tt, 0.6 V, 1 MHz: 0 errors.
   * - 16. A spilled access at ss 0 C can leave the old row's line boosted while
       the new row's WWLB falls.
     - blocks row 1 at ss 0 C
     - Writes that end within the cycle: WP starts with WE and the guard after the
       write replicas is two trimmed stages. A latch behind each address flop stays
       shut until RP, WP, WE and the replicas' word line are down, and START waits
       for it, so a spilled access is cleared before the new row decodes.
     - ``timing`` at 0.55 V, 250 kHz, 0 errors at each corner. Time left in the cycle
       after the last of WL, WWL, RP, WP and SAE falls, write and read at code 4:
       22.3 and 44.7 % at ss 0 C (19.2 and 41.6 % at code 7, which the later write
       end on the replicas' word line raised to 20.5 and 42.6 %), 79.6 and 85.1 % at tt,
       82.9 and 85.3 % at sf 70 C, 92.8 and 94.3 % at ff 70 C, 51.5 and 75.9 % at
       fs 0 C. ``march`` at ss 0 C, 0.55 V, 250 kHz: 0 errors at trim code 0, separation
       561.5 mV. ``march`` at tt, 0.6 V, 1 MHz: 0 errors, energy_pair_pj 2.56
       (2.50 before). ``write`` at ss 0 C, 2 samples: a 1 written within the cycle,
       margin_mv -314 and -304 mV. A copy of ``timing`` at ss 0 C and 400 kHz with a write of row 9
       spilling into a read of row 6: the new address reached the decoder 748 ns after
       the edge, after WWL1 of the write fell at 558 ns (without the hold, WL6 rose at
       366 ns, before WWL1 fell at 381 ns).
   * - 17. The write replica's word line bypasses the data lines' row mux.
     - degrades rows 1 and 3 at sf
     - The replicas' line is a third of a position: a boost leaf driven from WP,
       one open and three idle ``boost_mux`` on its line, and a third of a WWL's
       load behind the open one.
     - A copy of ``timing`` that saved the replicas' line, ss 0 C, code 4: it rose
       within 1 ns of WWL1 of the addressed position and fell 6 ns before it.
       ``write`` at sf 70 C, 2 samples: margin_mv -228 and -190 mV at code 0.
       ``march`` at sf 70 C, 0.55 V in the CI run of this revision: 6 errors at trim code 1, not traced. The crossing run of ``timing`` at
       sf 0 C, 250 kHz ends every write now (it found no write end before), with
       13.9 % of the cycle left at code 4, but PCHB returns after the next edge at
       codes 4 and 7 (22 faults), so sf 0 C stays open (Design failures, Timing).
   * - 18 to 21. A negative inverter-A source rail set by a kick depends on the
       stored data, a diode clamp cannot hold it, the window at fs 0 C is a few
       millivolts, and the plate's return lifts the rail above ground.
     - block rows 2 and 3
     - A regulated rail, or another assist, chosen from a window table with
       mismatch.
     - Write-assist window (below): a rail regulated at -0.2 V meets both rows at tt,
       sf 70 C and ff 70 C with mismatch, and a level that follows the corner meets
       them at all five in the bench, with windows of a few millivolts at fs 0 C and
       ss 0 C. Not built into the macro, and rows 2 and 3 stay pending.
   * - 22. The single-ended sense amplifier compared the sense node with VDD on a
       4:1 input ratio, so it tripped 40 to 50 mV below VDD, inside the droop of a
       bit line reading 0 (charge sharing with X, then SAE's kick through the input
       gate). Found by a rerun of the tt 0.55 V march that saved every cell node:
       the cells held the right data and the reads of 0 came out as 1.
     - blocks rows 1 and 4
     - Two inverters restore the sense node to full swing before the input device,
       so the trip sits near mid-supply.
     - ``march`` at tt and at fs 0 C (0.55 V, 250 kHz): 0 errors at trim code 0,
       separation 550 and 402 mV. Before the fix: 25 and 66 errors in the CI run.
   * - 23. At fs 70 C and 0.55 V (crossing run), lvt pfets at L = 0.35 um leak
       about what a cell reads (241 nA against 255 nA), so a bit line reading 1
       stayed at 0.51 V, a written 0 at 160 mV and the selected WWLB at 87 mV.
     - blocks rows 1 and 4 at fs 70 C
     - Precharge at L = 0.5 um, write-driver pull-ups at L = 1 um, column muxes and
       the WWLB idle mux as series pairs, eight LWWLB drivers, and a restoring
       inverter in the sense amplifier that trips at 0.40 V at fs 70 C.
     - ``column`` and ``decoder`` in ``benches/crossings.toml`` at fs 70 C: 0
       errors, separation 461 mV (9 and 1 errors, 18.8 mV before). Both give 0
       errors at the five locked corners at 0.55 V, tt 0.6 V, ff 0.65 V and the
       other crossings. ``march`` at tt, 0.6 V, 1 MHz: 0 errors, 2.55 pJ a pair,
       16.7 nA standby. ``march`` at fs 0 C (0.55 V, 250 kHz): 0 errors at trim
       code 0, separation 506 mV (402 mV in row 22), and at ff 70 C (0.55 V,
       250 kHz) 0 errors, separation 513 mV. ``make energy`` puts the 0.05 pJ
       increase in the decoder (0.309 pJ), column (0.296) and array (0.050). Nominal ``snm`` falls by 8.5 mV at fs 0 C and 8.2 mV at ff
       70 C, because a written 0 now sits lower (Design failures, Column and sense
       amplifier).
   * - 24. The sense amplifier's reference gate sat on VDD, so reads of 0 left both
       latch outputs low during SAE.
     - blocks row 1
     - Inputs on SNF and SNB below the cross-coupled pair.
     - sense_read, sense_read_mismatch, function_ff

Review of the model, BIST and trim
----------------------------------

The model, the BIST with its flow and the trim procedure were worked through the same way
before they were relied on, on their benches and by hand runs on copies. The last column
gives the runs of this revision.

.. list-table::
   :header-rows: 1
   :widths: 28 10 28 34

   * - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - A model timed from typed-in delays agrees at the corner they came from and
       drifts elsewhere: the read access runs from 107 ns at ff 70 C to 2117 ns at
       ss 0 C.
     - blocks model_access_time
     - ``model_parameters`` runs the stage, path and trip decks at the bench's own
       corner and passes every parameter by plusarg, so the defaults never reach a
       figure.
     - ``model`` at every corner, schematic: 0.60, 0.64, 2.82, 0.86 and 0.81 % at tt,
       ss, ff, sf and fs.
   * - A 10 ns step ceiling in the path deck moved the ff access by 5 % (115.7
       against 110.0 ns at 2 ns).
     - degrades model_access_time
     - The path deck caps its step at 2 ns, and the macro read at a two-hundredth of
       the model's access time over each timed read.
     - Halving that window step at ff moved the figure by 0.04 %. Without device
       bypass at ss 0 C the transistors' access moved by 0.05 % at code 0 and 0.12 %
       at code 4, and the error went from 0.64 to 0.72 %.
   * - The macro read was first sampled 2 us after its edge, before the ss 0 C read
       (2.12 us) had ended.
     - blocks model_access_time at ss
     - Each timed read runs to the end of its 4 us cycle.
     - ``model`` at ss 0 C: 2117.1 ns at code 0, 2218.7 ns at code 4.
   * - With a solid data background, a read that the macro cuts off at the next edge
       leaves Q at the previous word's value, which is the expected value, so the
       BIST passes a memory that never finished its read.
     - blocks bist_bench
     - A column-stripe background (element value XOR A[0]), so successive reads of an
       element expect opposite data. The first reads of elements 2 and 4 still follow
       a read of the same value.
     - ``bist``: the two cut-off cases fail as they must, 0 wrong verdicts in 37 cases.
   * - The macro's input flops take CLK through two inverters that A, D, CEN and WEN
       do not pass, so pins launched on the rising edge can break their hold.
     - blocks row 1 under the BIST
     - The BIST launches the memory pins on the falling edge, half a cycle from the
       capture edge, and the SDC holds them to a -50 ns output hold budget.
     - ``flow``: hold slack 5.40 ns at the slow library and 0.12 ns at the fast one.
   * - Outputs reset to 0 put CEN and WEN low, so the macro writes word 0 on every
       clock edge during reset.
     - blocks row 1 under the BIST
     - mem_cen and mem_wen reset to 1; every other output resets to 0.
     - ``bist`` reset test: 0 unknown outputs and 0 wrong reset values in 33726
       samples.
   * - The stock flow repairs one corner, so hold at the fast library is not repaired.
     - blocks bist_hold_slack_fast
     - CORNERS = slow fast with both libraries and a hold margin of 0.1 ns, and
       OpenSTA times the routed design one corner at a time with the flow's SPEF.
     - ``flow``: 0 route violations, every slack positive.
   * - At a corner without a row's samples the header loads the kit without mismatch,
       so every simulated die would be the nominal one.
     - blocks trim_share
     - The die decks take their own copy of the header with the kit's mismatch switch
       on and the header's fixed seed, and fail when the spread is under 0.1 % of the
       mean.
     - ``trim``: replica delay sigma 1.4 to 25.1 ns and cell current sigma 16 to
       102 nA over 100 dies at each corner.
   * - The dies differ only in their read, which has a large margin at code 0, so
       the trim chooses code 1 for every die and cannot see a die's write time,
       delay-line mismatch or sense amplifier.
     - degrades trim_share
     - None in this revision. The write time and the delay line are not drawn per die.
     - ``trim``: 100 % trimmed at every corner, the weakest die at 2.5 (fs 0 C) to 14
       (sf 70 C) times the read-current floor.
   * - A planted delay-line fault that the block decks do not see moves the macro's
       read by only a part of the access, because the line is two stages of the path.
     - degrades the fault's catch
     - The fault turns off the base device of both line stages in the timing block.
     - Faults check of the ``.ci/run`` of 29b4d0b: 17.59 % at tt, 19.44 % at ss 0 C,
       15.61 % at fs 0 C, 11.30 % at sf 70 C and 6.22 % at ff 70 C, so the row fails
       at three corners, by 0.6 to 4.4 %.

Write-assist window
-------------------

Rows 2 and 3 pull against each other through one device ratio. A write of 1 completes
only when MNA, with Q on its gate, pulls QB below inverter B's threshold against MPA,
while a column-half-selected cell that stores 0 keeps its hold margin only as long as
MNA, with 0 V on its gate, stays weak against MPA. We took the candidate assists on the
specification's terms in ``benches/window.sp``. No row uses that bench, so CI does not
run it. A typical run is::

    signoff sim signoff/sram64x4.toml window --corner fs --at vdd=0.55 \
        --at assist=1 --at depth=0.3 --at data=2 --samples 30 -j 2

The bench holds one written cell, its position's VSSA rail and one write-half-selected
cell, all from the schematic, and its parameters come through ``--at``.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Parameter
     - Meaning
   * - ``assist``
     - 0 is the landed design, with WL from one boost leaf (60 fF of line), WWL from
       three boost leaves sharing 195 fF, and VSSA tied to VSS. 1 is a negative VSSA
       rail, with WL, WWL and WWLB at the supply through 1 kOhm and 40 ns edges.
   * - ``depth``
     - Regulated rail level below ground, in volts.
   * - ``data``
     - What the position's other 63 cells store: 0 all zeros, 1 mixed, 2 all ones.
   * - ``tpulse``
     - Write pulse, 2.5 us unless named. Up to 3.0 us leaves room for decode and the
       second phase in the 4 us cycle at 250 kHz.
   * - ``variant``, ``maw_w``, ``maw_l``, ``mna_w``
     - 1 puts a bench-local cell with these sizes in place of the landed one, for the
       written and the half-selected cell alike.
   * - ``search``
     - 0 leaves out the WWL search, for the SNM samples beyond the write's 30.

The rail is a circuit, not a kick. A 5 pF reservoir (``cap_mim_m3_1``, 50 x 50 um) is
held at the level by a stand-in regulator, a source behind 20 kOhm that tops it up
between writes. The rail carries 20 fF of wire and the other 63 cells, modelled as
inverter A and the gates of inverter B with Q held at the stored data. An nfet_01v8_lvt
8/0.5 ground switch and a like switch to the reservoir are each driven by an ``inv_x4``
between VDD and the reservoir. The ground switch opens as WWLB falls and the reservoir is
connected 30 ns later. It is released 60 ns after WL and WWL fall, and the ground switch
closes 30 ns after that, so the reservoir never sees ground.

Each sample prints three groups of figures.

- ``margin_mv``: the selected WWL alone is driven to a level, and the write is judged
  0.7 us after WWL has fallen and the loop has closed, as Q at 80 % of the supply or
  more. The level is bisected from the supply down to 0.3 V below it, or up to 0.45 V
  above it, until pass and fail are within 6 mV. ``margin_mv`` is the supply minus the
  WWL peak of the lowest passing write, so a design that needs WWL above the supply
  prints a negative margin.
- ``snm_half_mv``: the least of row half-select (WL up, WWLB low, the other position's
  rail at ground) and column half-select with the written bit line at 0
  (``snm_col_low_mv``) and at VDD (``snm_col_high_mv``). The levels are those of the
  nominal write, taken as the WL and WWL peaks, the lowest rail level in the pulse and
  the bit lines 50 ns before the pulse ends. ``benches/snm_square.tcl`` takes the squares.
- ``energy_write_fj``: the energy from every source over the 3.5 us sequence, the
  regulator's at its own level (``energy_rail_fj``). It includes the leakage of every
  device in the bench over that time. At ff 70 C the figure is 0.9 to 1.0 pJ for the
  rail at -0.2 V against 0.1 pJ at tt, and we have not split it.

Nominal window
~~~~~~~~~~~~~~

Schematic, 0.55 V, no mismatch, 2.5 us pulse, other cells all ones. Each cell gives
``snm_half_mv`` / ``margin_mv`` in mV. The runs were ``signoff sim`` of ``window`` at each
corner with ``--at vdd=0.55 --samples 0`` and either ``--at assist=0`` or ``--at assist=1
--at depth=0.2,0.25,0.3 --at data=0,1,2``.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 14 12

   * - Candidate
     - tt 25 C
     - ss 0 C
     - sf 70 C
     - ff 70 C
     - fs 0 C
     - Energy at tt (fJ)
   * - Boosted WL and WWL, as landed
     - 123.7 / -91.8
     - 149.1 / no write
     - 160.0 / 88.8
     - 96.2 / -0.4
     - 83.5 / no write
     - 1103
   * - VSSA at -0.2 V
     - 142.8 / 121.6
     - 136.2 / 37.2
     - 118.3 / 281.1
     - 134.1 / 182.6
     - 137.6 / no write
     - 118
   * - VSSA at -0.25 V
     - 112.2 / 173.2
     - 99.0 / 102.9
     - 82.8 / 300 or more
     - 117.8 / 229.5
     - 125.1 / 23.1
     - 140
   * - VSSA at -0.3 V
     - 77.2 / 224.8
     - 59.9 / 163.9
     - 46.8 / 300 or more
     - 96.6 / 276.4
     - 104.8 / 84.1
     - 170

"No write" means that no level up to 0.45 V above the supply wrote a 1 in the pulse.
With the boost, WL itself only reaches about 0.97 V at tt, so a higher WWL does not help.
"300 or more" means that the write passed at the floor of the search. The boosted
candidate's SNM matches the ``snm`` bench's nominal figures within 0.1 mV.

The stored data moves ``snm_half_mv`` by at most 3.5 mV wherever it is above 80 mV (8.9 mV
at sf 70 C and -0.3 V), and ``margin_mv`` by at most 4.7 mV, because the reservoir holds
the level. All ones gives the least SNM wherever the data moves it by more than 1 mV,
and the least margin where the margin is small (ss 0 C at -0.25 V, 102.9 mV against 107.6 mV for all zeros). With all
ones the rail sits up to 25 mV above its level as the pulse starts, and recovers in
about 0.1 us.
The data moves the energy much more, because every cell storing 0 drains the rail
through its own MNA. At tt the write takes 76, 98 and 118 fJ at -0.2 V for all zeros,
mixed and all ones, and 365, 272 and 170 fJ at -0.3 V. At sf 70 C and -0.3 V the all-zeros
write takes 1663 fJ, and the leaking cells lift the rail by 13 mV through the
regulator's 20 kOhm.

No fixed depth meets both rows at every corner even without mismatch. fs 0 C needs the
rail near -0.3 V to write, while at that depth ss 0 C, sf 70 C and tt lose the
half-select SNM.

With mismatch
~~~~~~~~~~~~~

Schematic, 0.55 V, other cells all ones (``--at data=2``). Each figure is the mean minus
3 sigma of the per-sample figures, with the mean and sigma in brackets. ``margin_mv``
comes from a run with ``--samples 30``, and ``snm_half_mv`` from a second run with
``--samples 50 --at search=0`` where the column says 50, else from the same 30. The SNM
is taken at the nominal write's levels, which the pulse length does not move, so the
3.0 us rows reuse the 2.5 us SNM run where they say so. Margins that reached the floor of the search count at the floor, which
only lowers the mean. The energy is the mean of the write at that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 24 22 14

   * - Candidate
     - Corner
     - Pulse (us)
     - snm_half_mv (samples)
     - margin_mv (30)
     - Energy (fJ)
   * - VSSA at -0.2 V
     - tt 25 C
     - 2.5
     - 127.7 (50) [142.3, 4.9]
     - 85.6 [124.4, 13.0]
     - 119
   * - VSSA at -0.2 V
     - sf 70 C
     - 2.5
     - 99.2 (50) [118.0, 6.3]
     - 247.6 [284.4, 12.3]
     - 119
   * - VSSA at -0.2 V
     - ff 70 C
     - 2.5
     - 121.5 (30) [133.4, 4.0]
     - 146.8 [185.9, 13.0]
     - 1044
   * - VSSA at -0.25 V
     - ss 0 C
     - 2.5
     - 78.6 (50) [98.9, 6.8]
     - 69.4 [107.2, 12.6]
     - 118
   * - VSSA at -0.23 V
     - ss 0 C
     - 3.0
     - 94.1 (50, a 2.5 us run) [114.1, 6.7]
     - 54.4 [91.5, 12.4]
     - 110
   * - VSSA at -0.3 V
     - fs 0 C
     - 2.5
     - 90.7 (50) [104.2, 4.5]
     - 44.6 [84.9, 13.4]
     - 295
   * - VSSA at -0.3 V
     - fs 0 C
     - 3.0
     - 90.7 (50, a 2.5 us run) [104.2, 4.5]
     - 53.2 [92.5, 13.1]
     - 321
   * - VSSA at -0.3 V, MAW 2/0.5
     - fs 0 C
     - 2.5
     - 88.1 (30) [103.6, 5.2]
     - 69.0 [108.3, 13.1]
     - 294
   * - VSSA at -0.285 V, MAW 2/0.5
     - fs 0 C
     - 2.5
     - 95.7 (30) [110.7, 5.0]
     - 52.6 [92.2, 13.2]
     - 281

Not run with mismatch: the rail at -0.25 V at tt, sf 70 C, ff 70 C and fs 0 C, at -0.3 V
at tt, ss 0 C, sf 70 C and ff 70 C, at -0.2 V at ss 0 C and fs 0 C, and the 3.0 us pulse
at tt, sf 70 C and ff 70 C. Each of the rail's omitted cells already misses a row
without mismatch, except -0.25 V at tt and ff 70 C and -0.3 V at ff 70 C.

For the boosted candidate the ``snm`` bench's CI run gives the mean minus 3 sigma of 50
samples (96.0 mV at tt, 120.7 at ss, 69.3 at ff, 133.5 at sf and 54.6 at fs), at the same
nominal levels as this bench. Its write was not run with mismatch here, because it
misses row 3 at four corners without it.

Choice
~~~~~~

The negative VSSA rail at a regulated level, with WL and WWL at the supply, replaces the
boost. At a fixed -0.2 V it meets rows 2 and 3 at tt, sf 70 C and ff 70 C, the most
corners of any fixed candidate, for about 120 fJ a write at tt and 0.55 V against
1103 fJ for the boosted lines. The boost misses row 3 at four corners without mismatch
and row 2 at ff 70 C and fs 0 C with it, and its margin at sf 70 C (88.8 mV) was not run
with mismatch.

No fixed level serves ss 0 C and fs 0 C as well. A level that follows the corner does:
-0.3 V at fs 0 C and -0.23 V at ss 0 C, each with a 3.0 us pulse, and -0.2 V at tt, sf
70 C and ff 70 C meet both rows at all five corners in the runs above. The windows are
narrow, though. By the slopes of the nominal runs, the level must sit between about
-0.297 and -0.302 V at fs 0 C and between about -0.227 and -0.235 V at ss 0 C. Both are
cold corners with slow nMOS that differ in pMOS, so the level has to follow the ratio of
MNA to MPA, for example by regulating against a replica of inverter A, and not
temperature alone. MAW at 2/0.5 widens the fs 0 C window to about -0.283 to -0.297 V
with the 2.5 us pulse, but that cell was not run at the other corners.

Such a regulator, its accuracy over process and temperature, and a 3.0 us write pulse at
the trimmed code are the next steps before the assist goes into the macro. Until they
are shown, rows 2 and 3 stay pending, and the attempts at fs 0 C and ss 0 C are recorded
in Design failures, Write assist.

The regulator was then built and run in the macro: a 5 pF reservoir topped up by a
two-phase pump from CLK, regulated on a replica of a half-selected cell's inverter A (24
stacked MPA-like pfets against 14 MNA-like nfets), with a wide ground switch and a
reservoir switch for each position. Alone at 0.55 V it settled at -222.8 mV at tt, -307.9
at fs 0 C, -258.3 at ss 0 C, -195.0 at sf 70 C and -226.2 at ff 70 C, close to the window
except at ss 0 C. With 4 samples its level spread by 15.6 mV sigma at tt, so ``snm`` gave
82.5 mV at tt and 75.4 mV at fs 0 C at mean minus 3 sigma, and ``write`` gave 18.4 mV at
tt, with one fs 0 C sample that wrote no 1 in the trimmed pulse. The march read every word
right at tt (0.6 V, 1 MHz, 2.08 pJ a pair), fs 0 C and ff 70 C, but misread 9 words right
after their writes at ss 0 C, so the rail is kept out of this revision (Design failures,
Write assist).

Solver settings
---------------

A 12-cycle march deck (trim probe pairs at codes 0 to 5, tt, 0.6 V, 1 MHz, no
mismatch) was run with each setting, one thread each, against KLU with ngspice's
defaults and gmin at 1e-15 S. Every run read all six words right.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Setting, step ceiling
     - Worst bit line at SAE
     - Supply charge
     - Idle current
     - Time
   * - bypass, a fiftieth of the cycle
     - 8.8 mV
     - -0.04 %
     - +1.4 %
     - -28 %
   * - sparse solver, a fiftieth
     - 5.7 mV
     - +0.09 %
     - -2.5 %
     - +120 %
   * - gmin 1e-16, a fiftieth
     - 5.9 mV
     - +0.21 %
     - -1.6 %
     - not compared
   * - defaults, a hundredth, against a fiftieth
     - 8.6 mV
     - +0.62 %
     - -0.8 %
     -
   * - bypass, a hundredth
     - 3.9 mV
     - -0.34 %
     - +1.25 %
     -
   * - bypass, a two-hundredth
     - 1.4 mV
     - +0.014 %
     - +2.7 %
     - -25 %

At a fiftieth of the cycle the step ceiling itself moved the SAE edge by up to 18 ns,
so every setting failed the 5 mV test there. At a two-hundredth, bypass reads the same
bits with the bit lines within 1.4 mV and the charge within 0.014 %, and it stays. Its
idle current reads 1.3 to 2.7 % high at every ceiling, which the standby rows carry
(16 nA against 200 nA at tt).

The cell benches were checked the same way at tt, 0.55 V. ``snm`` with 50 samples gave
the same mean minus 3 sigma with and without bypass (95.97 mV). ``write`` without
mismatch gave ``margin_mv`` of -257.7 mV with bypass and -254.6 mV without, a 3 mV move
inside the search's 8 mV bracket. The drawn array's read bench is different: there,
at ss 0 C, bypass moved ``separation_mv`` by up to 21 mV and made it follow the step
ceiling, so ``signoff/array.toml`` runs without it (Design failures, Layout).
The whole macro on the drawn array's extraction (``benches/extracted.toml``) was then run
at ss 0 C, 0.55 V, 250 kHz with and without bypass, on the design before the timing and
column changes of this revision. Both read every word right at trim code 0, with
separation 560.8 and 560.5 mV, mid-code separation 560.9 and 560.6 mV and energy
2.225 and 2.221 pJ a pair. The standby current, under 1 nA at that corner, read 0.53 and
0.32 nA, and it moves by a quarter between windows of one run. Bypass saved only 7 % of
the run time there (80 against 86 minutes), and it stays in the macro's configuration.

Crossing runs
-------------

``make crossings`` runs the block benches at corners that the specification's ranges
allow beside the locked ones (``benches/crossings.toml``): slow and cold with fast
passives, fast and hot at the low supply with slow passives, sf at 0 C, fs at 70 C, and
fast and hot at 0.65 V with slow passives. It is run by hand, outside CI. The figures
below are from its runs of this revision, schematic, nominal devices, 0.55 V unless
named, with ``timing`` at 250 kHz. The timing column gives the share of the cycle left
after a write at code 4.

.. list-table::
   :header-rows: 1
   :widths: 22 14 24 20 20

   * - Corner
     - ``snm_half_mv``
     - ``decoder`` errors, decode-done / margin (ns)
     - ``column`` errors, separation (mV)
     - ``timing`` errors, write cycle left
   * - ss 0 C, low RC
     - 149.1
     - 0, 619.7 / 391.1
     - 0, 557.2
     - 0, 15.8 %
   * - ff 70 C, low supply, high RC
     - 88.0
     - 0, 50.4 / 14.0
     - 0, 511.1
     - 0, 92.8 %
   * - sf 0 C
     - 191.6
     - 0, 639.5 / 199.2
     - 0, 559.2
     - 22, 13.9 %
   * - fs 70 C
     - 47.4
     - 0, 70.0 / 9.5
     - 0, 461.5
     - 0, 85.8 %
   * - ff 70 C, 0.65 V, high RC
     - 128.6
     - 0, 35.7 / 7.9
     - 0, 611.7
     - 0, 96.1 %

The first crossing runs found the column reading every 0 as 1 at fs 70 C (9 errors,
18.8 mV) and the decoder's WWLB held above 10 % of the supply there. Both came from
pMOS leakage at fast pMOS and 70 C, and both are mended (Design failures, Column and
sense amplifier, and Decoder). Three cases stay open. The half-select SNM is under the
90 mV of the row at fs 70 C and ff 70 C at the low supply even before mismatch, because
a written 0 now holds its bit line at 0 V where leakage used to lift it. Writes at ss 0 C
with low RC and at sf 0 C end within the cycle but leave less than the fifth of it that
the timing needs, and at sf 0 C the precharge returns after the next edge (22 faults).
Each is listed in ``signoff/pending`` under ``crossing_fs_hot`` and
``crossing_cold_writes`` until it is mended.
