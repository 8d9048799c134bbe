# Design failures

Each entry is a failure met in simulation, with its cause and the fix. Open ones say so.

## Bit cell

- **Write of 1 does not complete at tt or fs 0 C.** A cell bench at 0.55 V wrote Q from BL through MAR and MAW, two nfet_01v8_lvt source followers in series, and Q reached only about 0.29 V in 3 us at tt (0.28 V in 0.5 us at tt 0.6 V). Inverter A's nfet_01v8 carries tens of pA at that gate voltage, so QB fell a few tens of mV at most, with or without the VDDA droop, and also with MNA at 3/0.25 and a weak MPA. Fix in progress: WL and WWL of the selected row and position are boosted above VDD by a capacitive kick in the decoder.
- **The VDDA droop costs column-half-select SNM at fs 0 C.** A 77 mV droop (charge sharing onto a 6 x 6 um MIM capacitor) took the half-select SNM from 125.8 mV to 76.5 mV at fs 0 C, 0.55 V, because the column-half-selected cells that store 0 hold QB at the drooped rail. Open, listed in signoff/pending.
- **A uic transient showed a false droop.** Starting the rails at 0 V with `uic` gave VDDA a droop to 375 mV that was only the rails charging. Fix: `.ic` with an operating point.
- **Threshold sweep too short.** Long pfet_01v8 at ss did not reach the constant-current threshold below 1.0 V. Fix: the sweep runs to 1.4 V.

## Column and sense amplifier

- **Sense amplifier read 1 at SN = VDD (tt, sf 0 C)** with the cross-coupled nfets stacked above the input pair, because the extra input width also loaded that node. Fix: inputs on the output nodes, latch pair on a shared tail.
- **Next read disturbed after reading a 1.** With no precharge on the sense node, it stayed low after a 1 and pulled the next selected bit line (reading 0) down 117 mV at tt, which read as 1. Fix: a precharge pfet on each sense node.
- **Reads of 0 fail at fs 0 C.** The single-ended amplifier trips only about 40 mV below VDD there, and SAE's kick through the input gate plus 21 mV of bit-line droop crosses it. Raising the input ratio to 6 or 8 did not move the fs 0 C trip. Open, listed in signoff/pending.

## Decoder

- **Word lines fell in 372 ns (WL) and 746 ns (WWL) at sf 0 C** because one NOR2 or inverter pre-driver fed the paralleled line drivers. Fix: three NOR2 in parallel and inv_x4 pre-drivers, now 183 ns and 212 ns.
- **Decode-done came 101 ns before the new WL at sf 0 C** because the margin inverter trips low at sf. Fix: the dummy word line load was doubled to 120 fF, which gives 150 ns of margin but moves decode-done to 625 ns, over the 0.4 us budget. Open at sf 0 C.
- **Decode-done 27 ns early at fs 0 C** in a bench that holds RP high while the address changes. Open, listed.
- **Decoder standby 878 nA at ff 0.65 V 70 C**, from 17 inv_x4 line drivers and static decode gates with 0.42/0.5 pfets. Open, listed with the standby row.
