# March C- BIST

The BIST (`rtl/bist.sv`) is the only logic of the project. It runs March C- over the 64
words of the macro through the macro's own pins and reports pass or fail with the first
failing address. It runs on the macro's clock, one access a cycle, so a passing run takes
642 cycles from start to done (about 0.64 ms at 1 MHz).

| Element | Order | Operations |
|---|---|---|
| 0 | up | w0 |
| 1 | up | r0, w1 |
| 2 | up | r1, w0 |
| 3 | down | r0, w1 |
| 4 | down | r1, w0 |
| 5 | up | r0 |

Every bit of a word is written with the element's value XOR A[0] (a column-stripe
background), so neighbouring columns of a row hold opposite data. Neighbouring rows and
neighbouring columns always belong to different words, so each bit sees a bit-wise March
C-, and stuck-at, transition, inversion coupling and idempotent coupling faults between
neighbours are caught at the victim's address. The stripe also makes successive reads of an
element expect opposite data, so a read that the macro cuts off at the next edge (Q keeps
its old value) fails as well. The first reads of elements 2 and 4 are the exception.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | The macro's CLK |
| rst_n | input | Asynchronous reset, active low |
| start | input | High for a cycle, or held, starts a run from idle |
| mem_cen, mem_wen, mem_a[5:0], mem_d[3:0] | output | To CEN, WEN, A and D of the macro |
| mem_q[3:0] | input | From Q of the macro |
| busy | output | High while a run is in progress |
| done | output | Rises at the end of a run and stays until reset |
| pass, fail | output | Verdict, valid with done |
| fail_addr[5:0] | output | First failing address, valid with fail |

After reset every output is 0 except mem_cen and mem_wen, which are 1, so the macro is
deselected in reset and between runs. A new run needs a reset.

## Timing

An access is set up on a rising edge and the memory pins change on the following falling
edge, half a cycle away from the macro's capture edge. The macro captures the access on the
next rising edge, and the BIST compares the read data on the rising edge after that. A read
is compared with `==`, so an unknown Q counts as a mismatch. The run stops at the first
mismatch.

## Verification

`tb/bist.tcl` (the `bist` bench) compiles and runs two benches in Icarus against the model
at its default parameters, with the clock at 1 MHz and trim code 4 (both set by
`+period_ns=` and `+trim=`).

`tb/bist_tb.sv` runs the BIST once per case and checks the verdict and the address. Faults
are imposed on the model's `cell` array right after each write (`@(dut.written)`). A case
without a verdict after 1000 cycles counts as a failure.

| Cases | Count |
|---|---|
| fault-free (start pulsed, start held, after every fault) | 3 |
| stuck-at 0 and 1 | 4 |
| transition up and down | 4 |
| inversion and idempotent coupling, neighbouring rows, both orders | 12 |
| inversion and idempotent coupling, neighbouring columns, both orders | 12 |
| read cut off at one address | 2 |

The column pairs include the step from A[1:0] = 3 of one bit to A[1:0] = 0 of the next,
where the victim has the lower address. `tb/bist_reset_tb.sv` samples all 22 output bits
twice a cycle during reset, with start low, through a whole run with start held high,
and around a second reset in the middle of a run. It prints `unknown_outputs` (every X or
Z seen) and `wrong_reset_values`.

`signoff sim signoff/sram64x4.toml bist` on this revision, against the model, ran all 37
cases with `failures = 0`, and the reset test saw `unknown_outputs = 0` in 33726 samples.
Both benches together take about a second.

The planted fault `tests/faults/bist_one_bit_compare.patch` compares bit 0 of Q only. A
fault-free memory still passes on it, and the bench reports 21 of the 37 cases wrong.

## Flow

`flow/flow.tcl` (`make flow`, and the `flow` bench) runs the stock OpenROAD flow for
sky130hd on the BIST with `flow/config.mk` and `flow/bist.sdc`, then times the routed
design with OpenSTA one corner at a time, with the flow's own SPEF. A corner whose
`check_setup` finds an unconstrained endpoint, an unclocked register or a loop fails. The slow corner is
ss -40 C 1.28 V and the fast one ff -40 C 1.95 V. The PDK has no library near 0.6 V, so
the BIST's supply and any level shifting at the macro's pins belong to the chip.

| Constraint | Value | Reason |
|---|---|---|
| clock period | 1000 ns | the macro's clock, at most 1 MHz at 0.6 V |
| derate | 5 %, early and late | on-chip variation |
| mem_q input delay | 700 ns max, 0 min | the macro's access ends within 0.6 us at tt 0.6 V |
| start, rst_n input delay | 200 ns max, 0 min | registers of the chip's test control |
| memory pins output delay | 100 ns max, -50 ns min | setup of the macro's input flops, and hold because CLK reaches them through two inverters |
| status output delay | 500 ns max, 0 min | the chip's test control |

The figures are from `signoff sim signoff/sram64x4.toml flow` on this revision, which
took 104 s on 2 cores (102 s of it in the flow) and held 0.66 GB at its peak. The routed
BIST has 187 cells after synthesis and 3538 um2 of cells in the core at 59 % utilization.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 279.63 ns | 298.10 ns |
| hold slack | 5.40 ns | 0.12 ns |

Detailed routing ends with 0 violations. The setup slack is set by mem_q, whose 700 ns
budget leaves the BIST's compare about 20 ns of logic at the slow corner.

`doc/bist_layout.png` shows the routed BIST (li1 to met5, `make flow-plot` after
`make flow`).

![Routed BIST](bist_layout.png)
