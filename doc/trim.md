# Production trim

Every die is trimmed once in production at 0.55 V. The tester steps TRIM up from code 0,
runs the March C- BIST at each code, and stops at the first code that passes. The die is
then set one code higher as a guard against drift. A die whose first pass is code 7 has no
code left and is counted apart, and a die that passes at no code fails trim.

The step of guard is not the same at every code, because TRIM0 and TRIM1 take about the
same current from a stage. In the model's tt stage table (`t_stage_ns_0` to `_7`: 18.37,
20.70, 20.64, 25.06, 25.56, 30.06, 30.02 and 38.03 ns) codes 1 and 2, and 5 and 6, give the
same pulse within 0.1 ns, so a die whose first pass is code 1 or 5 keeps no guard. From
code 3 the guard is about 1 ns of read pulse, and from codes 0, 2, 4 and 6 it is 4.7 to
16 ns.

We simulate this on the real-number model (`model/sram64x4.sv`) with the BIST
(`rtl/bist.sv`) in Icarus, through `trim/trim_tb.sv`. The clock runs at 250 kHz. Each die
differs from the corner's model in two parameters, its replica delay (`t_replica_ns`)
and its cell read current (`i_cell_na`), which come from mismatch runs of the schematic
blocks. The other parameters are the corner's own, from the model's block simulations
(`model_parameters`).

## Die draws

`trim/dies.tcl` runs three kinds of deck at the corner.

| Deck | Contents | Gives |
|---|---|---|
| row | row 0 as the macro reads it, without mismatch: the word-line line with its boost leaf and row muxes, the footer enable and footer, 16 cells holding 1, the replica path | WL and VVSS waveforms, the pin charge of the RBL mux pair and of the detector's nand3 |
| replica | 100 replica paths: `bitcell_replica` on RBL with its wire and pin loads and precharge, `rbl_detect` and its load | WL rising to DET rising, one die a copy |
| cell | 400 read paths (MAR, MRB and MAW of the bitcell netlist, Q at VDD) on bit lines held at VDD | current averaged from WL rising over the nominal replica delay |

The replica and cell decks replay the row's WL and VVSS waveforms, so the word-line
driver and the footer are held at nominal. They are large devices, and leaving them out
keeps each deck near 1,600 devices. The decks take a copy of the kit header with
`MC_MM_SWITCH` at 1 and the header's fixed seed, so every device draws its own mismatch
and a rerun at the same corner draws the same dies.

Die i takes replica copy i and the weakest of read paths 4i to 4i + 3. The model gives
every cell of a die one read current, and the die's weakest cell fails a read first. The
16 cells of a column would need 4,800 devices in the cell deck, which took about 290 s to
load, against about 15 s for the 1,200 devices of four cells a die.

Each draw is divided by the same deck's figure with one die and no mismatch, and applied
to the model's own parameter. For example, a replica copy at 60.0 ns against a nominal
of 55.1 ns, at a corner where the model has 57.7 ns, gives the die 62.8 ns.

## Results

From `make trim` (`signoff sim signoff/sram64x4.toml trim --corner tt,ss,ff,sf,fs --at
vdd=0.55 -j 1 --out build/signoff/trim`), model with dies from the schematic blocks, at
0.55 V. The read-current floor is the smallest `i_cell_na` at which the nominal die
still passes at its first code.

| Corner | Trimmed | Code 1 | Replica delay, mean and sigma | Cell current, mean and sigma | Weakest die | Floor |
|---|---|---|---|---|---|---|
| tt 25 C | 100 % | 100 | 56.5, 6.6 ns | 389, 56 nA | 280 nA | 56 nA |
| ss 0 C | 100 % | 100 | 176.2, 25.1 ns | 141, 24 nA | 96 nA | 15 nA |
| ff 70 C | 100 % | 100 | 22.0, 1.7 ns | 932, 102 nA | 728 nA | 165 nA |
| sf 70 C | 100 % | 100 | 36.6, 1.4 ns | 1287, 91 nA | 1100 nA | 78 nA |
| fs 0 C | 100 % | 100 | 121.5, 25.0 ns | 88, 16 nA | 58 nA | 24 nA |

Every die passes at code 0 at every corner, so every die is set to code 1. The weakest die
still carries 2.5 times (fs 0 C) to 14 times (sf 70 C) the floor. Note that the dies
differ only in their replica delay and cell read current, so the trim cannot see a die's
write time, the mismatch of its delay line or its sense amplifier.
`doc/trim_histogram.png` is drawn from these runs by `make trim-plot` (`trim/plot.tcl`).

![Chosen trim codes](trim_histogram.png)

## Bench

The `trim` bench prints these figures at each corner.

| Figure | Meaning |
|---|---|
| share_trimmed_pct | dies whose first pass is at code 6 or below, in % of all dies |
| dies, dies_code_0 ... dies_code_7 | dies, and trimmed dies by chosen code (code 0 is never chosen) |
| dies_first_pass_7, dies_failed | dies counted apart |
| t_replica_sigma_ns, i_cell_sigma_na | spread of the dies' parameters |
| t_replica_mean_ns, i_cell_mean_na | mean of the dies' parameters |
| t_replica_model_ns, i_cell_model_na | the corner's model parameters |
| t_replica_nominal_ns, i_cell_nominal_na | die decks with one die and no mismatch |
| t_replica_row_ns, i_cell_row_na | the nominal row |
| nominal_first_pass, i_cell_floor_na | first pass and read-current floor of the model's own die |

It writes `trim_histogram.txt`, `dies.txt` (each die's parameters and codes) and
`model_parameters.txt` in its run folder. A corner takes 100 to 130 s and about 2.2
CPU-minutes, of which the model's block runs take 60 to 75 s, the die decks 35 to 70 s
(two ngspice runs side by side, 1.2 GB at most) and the BIST runs 2 to 3 s.
