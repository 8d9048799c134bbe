#!/usr/bin/env tclsh
# Types out the decks benches/march.sp, benches/energy.sp, benches/retention.sp and benches/write.sp.

set here [file dirname [file normalize [info script]]]
source [file join $here stimulus.tcl]
source [file join $here control.tcl]
source [file join $here write_control.tcl]

set rows 16
set columns 16
set positions 4

set macro_pins "clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0"

# TRIM steps through the codes during the probes from PWL sources, then a DC source
# in series carries the chosen code
proc trim_sources {probe_cycles_per_code} {
    set text "* TRIM: probe steps, then the chosen code\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        set levels {}
        for {set code 0} {$code < 8} {incr code} {
            for {set i 0} {$i < $probe_cycles_per_code} {incr i} { lappend levels [expr {($code >> $bit) & 1}] }
        }
        lappend levels 0
        append text "[pwl_source trim${bit}_probe trim${bit}_probe $levels vdd]\n"
        append text "vtrim${bit}_code trim${bit}_code trim${bit}_probe_source dc 0\n"
        append text "rtrim$bit trim${bit}_code trim$bit 1k\n"
    }
    return $text
}

# Cells start in a known state. Column 0 holds 0 and column 4 holds 1 throughout,
# which the pattern keeps, so a read of row 0 position 0 sees bit 0 as a 0 beside
# fifteen other 0s and bit 1 as a 1 beside fifteen 1s, the leakiest case for each.
proc initial_state {row column} {
    if {$column == 0} { return 0 }
    if {$column == 4} { return 1 }
    expr {($row + $column) % 2}
}

# The transient starts from these values (.ic with uic, no operating point), so each
# cell starts in the state given. With .nodeset, gmin stepping lost every state: the
# operating point of the whole macro left all cells at Q = 0.15 V after about four
# minutes. Nodes without a value start at 0 V and settle within the first nanoseconds.
#
# The drawn array's extraction names a cell's nets xcell_0_0_q, and the schematic array
# is written out flat with the same names, so one macro deck runs on either. The write
# deck's one-column array keeps its cells (xcell_0_0.q). ngspice 45 stopped with an .ic
# syntax error on nodes that did not exist.
proc initial_conditions {cells rows columns {flat 0}} {
    set text "* idle array lines\n"
    for {set row 0} {$row < $rows} {incr row} {
        append text ".ic v(xdut.wl$row)=0 v(xdut.fen$row)=0 v(xdut.wwlb$row)={vdd} v(xdut.xarray.vvss$row)={vdd}\n"
    }
    for {set column 0} {$column < $columns} {incr column} {
        append text ".ic v(xdut.bl$column)={vdd}\n"
    }
    append text ".ic v(xdut.rbl)={vdd}\n\n"
    append text "* known starting state of every cell\n"
    foreach {cell q} $cells {
        set level [expr {$q ? "{vdd}" : 0}]
        set inverse [expr {$q ? 0 : "{vdd}"}]
        set node [expr {$flat ? "${cell}_" : "$cell."}]
        append text ".ic v(${node}q)=$level v(${node}qf)=$level v(${node}qb)=$inverse\n"
    }
    return $text
}

# march
set probes [probe_cycles 1]
set pattern [pattern_cycles $rows $positions]
set tail [list [cycle R 0 0 0xA] [cycle N]]
set march_cycles [concat $probes $pattern $tail]
set separation [separation_read $pattern]
set cells {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend cells "xdut.xarray.xcell_${row}_$column" [initial_state $row $column]
    }
}
write_deck [file join $here march.sp] \
    "sram64x4 march: trim probes, checkerboard and inverse, bit-line separation, standby" \
    {spice/sram64x4.sp spice/timing.sp spice/decoder.sp spice/column.sp spice/array.sp} \
    ".param tcycle={1/fclk} tedge={0.005/fclk}\n.csparam tcycle={1/fclk}" \
    "xdut $macro_pins sram64x4" \
    $march_cycles \
    "[trim_sources 2]\n* supply\nvsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\n" \
    [initial_conditions $cells $rows $columns 1] \
    [march_phase_control $probes $pattern $tail $separation] 1

# energy: the march on the macro copy with a supply net for each block group
# (spice/sram64x4_energy.sp, typed out by benches/energy.tcl)
set blocks {boost delay dummy timing decoder column array}
# Each block takes the bench source through its own zero-volt source and 0.5 Ohm. Zero-volt
# sources hung from a shared resistor made the transient about 25 times slower.
set block_sources "* supply, one branch for each block\nvsupply supply_source 0 {vdd}\n"
foreach block $blocks {
    append block_sources "vblock_$block supply_source vdd_${block}_feed dc 0\nrblock_$block vdd_${block}_feed vdd_$block 0.5\n"
}
write_deck [file join $here energy.sp] \
    "sram64x4 energy by block: the march with a supply net for each block group" \
    {spice/sram64x4_energy.sp spice/timing.sp spice/decoder.sp spice/column.sp spice/array.sp} \
    ".param tcycle={1/fclk} tedge={0.005/fclk}\n.csparam tcycle={1/fclk}" \
    "xdut [lrange $macro_pins 0 end-2] 0 vdd_[join $blocks " vdd_"] sram64x4_energy" \
    $march_cycles \
    "[trim_sources 2]\n$block_sources" \
    [initial_conditions $cells $rows $columns 1] \
    [march_phase_control $probes $pattern $tail $separation $blocks] 1

# retention
set writes [lrange $pattern 0 [expr {$rows - 1}]]
set reads {}
for {set row 0} {$row < $rows} {incr row} {
    lappend reads [cycle R $row [expr {$row % $positions}] [checker $row]]
}
set hold_cycles 25
set idle [lrepeat $hold_cycles [cycle N]]
set retention_cycles [concat $writes $idle $reads [list [cycle N]]]
set low_start [expr {$rows + 1}]
set low_end [expr {$rows + $hold_cycles - 1}]
write_deck [file join $here retention.sp] \
    "sram64x4 retention: pattern written, supply held at vret, read back" \
    {spice/sram64x4.sp spice/timing.sp spice/decoder.sp spice/column.sp spice/array.sp} \
    "* 250 kHz, the slowest clock of the specification\n.param tcycle=4u tedge=20n\n.csparam tcycle=4u" \
    "xdut $macro_pins sram64x4" \
    $retention_cycles \
    "* TRIM held at code 7, the longest pulses, because this bench judges holding, not timing
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}

* supply lowered to vret over the idle cycles between the writes and the reads
vsupply supply_source 0 pwl(0 {vdd} {$low_start*tcycle} {vdd} {($low_start+1)*tcycle} {vret}
+ {($low_end-1)*tcycle} {vret} {$low_end*tcycle} {vdd})
rsupply supply_source vdd 0.5
" \
    [initial_conditions $cells $rows $columns 1] \
    [retention_control [read_vectors $reads [expr {$rows + $hold_cycles}] read] [llength $retention_cycles]]

# write: one data column (column 0, bit 0 at position 0) with the timing, decoder
# and column periphery of the macro, and the WWL boost leaves on their own supply VDDW.
# Cycle k writes a 1 into row k; the control decides which cycles probe a code and
# which step the WWL search, and stops after the last step. Sixteen cycles use every row.
set write_probes 8
set search_steps 8
set write_cycles {}
for {set row 0} {$row < $write_probes + $search_steps} {incr row} { lappend write_cycles [cycle W $row 0 0x1] }
set cells {}
for {set row 0} {$row < $rows} {incr row} { lappend cells "xdut.xarray.xcell_${row}_0" 0 }
write_deck [file join $here write.sp] \
    "sram64x4 write margin: trim probes, then writes of 1 with the selected WWL lowered through VDDW" \
    {benches/write_column.sp spice/timing.sp spice/decoder.sp spice/column.sp benches/array_column.sp} \
    "* 250 kHz, the slowest clock of the specification\n.param tcycle=4u tedge=20n\n.csparam tcycle=4u" \
    "xdut $macro_pins vddw write_column" \
    $write_cycles \
    "[code_sources]* supply, and VDDW of the WWL boost leaves, which the search lowers
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vwordline vddw_source 0 dc {vdd}
rwordline vddw_source vddw 0.5

[judged_cell $rows]" \
    [initial_conditions $cells $rows $columns] \
    [write_control $write_probes $search_steps]
