# sram64x4 datasheet

sram64x4 stores 64 words of 4 bits in a 16 by 16 array of 9T cells, with 4-to-1 bit
interleaving. It runs from one supply of 0.55 to 0.65 V between 0 and 70 C. Every figure
below comes from the schematic (leaf netlists from xschem, blocks in SPICE, estimated wire
loads), with the SKY130 models, and names the run that made it. Nothing here is from an
extracted layout yet: the array is drawn, but the macro's benches still simulate the
schematic array.

## Operation

A rising edge of CLK with CEN low captures A, D and WEN in the macro's own flip-flops. A
dummy decode path, built from the same gates and loads as the slowest row path, then gives
the decode-done edge, and only that edge starts an access, releases precharge and enables
the column mux and write drivers.

In a read, the addressed row's WL rises and its footer pulls the row's VVSS low. A cell
holding 1 discharges its bit line through MAR and MRB. The row's replica cell discharges
RBL at the same time, an RBL detector starts the trimmed delay line, and the line's output
raises SAE. The four sense amplifiers latch, RP ends, and the bit lines are precharged
again. Q holds until the next read.

In a write, WWLB of the row falls first, then WL of the row and WWL of the addressed
position rise. Both are bootstrapped about 0.37 V above VDD by a kick capacitor, so that Q
of a cell being written to 1 rises close to the bit-line level through the two lvt access
devices. Two write replica cells, one written 0 to 1 and one 1 to 0, time the pulse: WP
ends once both have switched and the trimmed delay has run out, with a floor that does
not depend on the code. WE falls once WP has ended and the replicas' word line is down,
which raises WWLB, closes the loop of the written cell and releases the drivers.

| Signal | Meaning |
|---|---|
| RP | read pulse: WL and FEN of the addressed row |
| WE | write window: WWLB of the addressed row low, write drivers on |
| WP | write pulse inside WE: WL and WWL high, boosted |
| PCHB | precharge off from decode-done to the end of the access |
| SAE | sense enable, rises at the end of the trimmed read delay |

## Trim

TRIM sets the starving current of every delay stage. Code 0 gives the shortest pulses and
code 7 the longest. The benches search the code on their own circuit, inside one transient: they probe the
codes from 0 up, stop at the first passing code (the march bench stops its clock over the
probe cycles left), and run their pattern or margin search at that code plus one step of
guard.

| Run | RP at code 0 / 4 / 7 | WP at code 0 / 4 / 7 |
|---|---|---|
| `timing`, tt 0.6 V 25 C, 1 MHz | 128 / 144 / 169 ns | 206 / 221 / 247 ns |

## Figures

| Figure | Condition | Value | Run |
|---|---|---|---|
| pattern errors | tt 0.6 V 25 C, 1 MHz | 0 of 132 bits and 33 SAE checks | `march`, tt |
| bit-line separation at SAE | tt 0.6 V 25 C, 1 MHz | 584.4 mV (602.1 mV at mid-code) | `march`, tt |
| energy per write-and-read pair | tt 0.6 V 25 C, 1 MHz | 2.25 pJ | `march`, tt; by block in `make energy` |
| standby current | tt 0.6 V 25 C | 17.6 nA, 40 us after the clock stops | `march`, tt |
| standby current | ff 0.65 V 70 C | 2.48 uA | `march`, ff |
| retention | tt, hold at 0.40 V | 0 errors | `retention`, tt |
| WL and WWL boost above VDD | tt 0.6 V / sf 0.55 V 0 C | 359 / 319 mV | `decoder` |
| write margin (supply minus WWL peak), mean minus 3 sigma of 30 samples | 0.55 V, tt / fs 0 C / ss 0 C | -292 / -349 / -344 mV | `write` |
| half-select SNM, mean minus 3 sigma of 50 samples | 0.55 V, tt / fs 0 C | 95.8 / 47.4 mV | `snm` |

These are schematic figures from the CI run of this revision, except the boost levels, which are from an earlier `decoder` run. The rows that the specification sets, with mismatch at every
corner, come from `signoff run`; the ones not met are listed in `signoff/pending`.

## Cell

| Device | Kind | W/L (um) | Reason |
|---|---|---|---|
| MPA, MPB | pfet_01v8 | 1 / 0.15 | strongest pull-up, for a write of 0 at slow pMOS |
| MNA, MNB | nfet_01v8 | 1 / 0.5 | low corner and mismatch spread |
| MNN | nfet_01v8_lvt | 2 / 0.5 | carries Q high alone in column half-select |
| MNP | pfet_01v8 | 1 / 0.15 | closes the loop in row half-select |
| MAR | nfet_01v8_lvt | 1.26 / 0.5 | three times MRB, for a write of 0 |
| MAW | nfet_01v8_lvt | 1 / 0.5 | write access, boosted gate |
| MRB | nfet_01v8_lvt | 0.42 / 0.5 | read buffer |

The lengths come from `benches/vth_length.sp` (plot below, `make vth`, schematic, all five
corners with three mismatch seeds). At 0.5 um nfet_01v8_lvt sits within 30 mV of its
long-channel threshold, and pfet_01v8 has its lowest threshold, by 150 mV or more, at
0.15 um.

![Threshold against length](vth_length.png)
