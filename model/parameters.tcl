# Block simulations that set the parameters of model/sram64x4.sv at one corner.

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes 8
}

# deck running
# Each deck prints its figures as "result NAME VALUE" and ends with "deck done", so a
# run that stopped early, or a figure that never came, is an error here.
proc ::model::run_deck {workdir name text} {
    set deck [file join $workdir $name.sp]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    set init [open [file join $workdir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $init
    set log [file join $workdir $name.log]
    set here [pwd]
    cd $workdir
    set status [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $here
    set in [open $log]
    set output [read $in]
    close $in
    if {$status} {
        error "ngspice stopped on $name.sp: [string range $message 0 300] (log in $log)"
    }
    if {[regexp -line {^Error.*$} $output line]} {
        error "ngspice on $name.sp: $line (log in $log)"
    }
    if {![regexp -line {^deck done$} $output]} {
        error "ngspice did not finish $name.sp (log in $log)"
    }
    return $output
}

# Figures NAMES from ngspice output; each must be there once, as a number, and not be
# the sentinel that a measure keeps when it finds no event.
proc ::model::read_results {output names {context deck}} {
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^result\s+(\S+)\s+(\S+)\s*$} $output] {
        if {[dict exists $found $name]} { error "$context: $name printed twice" }
        dict set found $name $value
    }
    set results [dict create]
    foreach name $names {
        if {![dict exists $found $name]} { error "$context: no value for $name" }
        set value [dict get $found $name]
        if {![string is double -strict $value]} { error "$context: $name is not a number ($value)" }
        if {$value == -1} { error "$context: the measure of $name found no event" }
        dict set results $name $value
    }
    return $results
}

proc ::model::header {header netlist title {blocks {}}} {
    variable root
    set text "$title\n.include $header\n.include $netlist\n"
    foreach block $blocks { append text ".include [file join $root spice $block.sp]\n" }
    return "$text.option num_threads=1\n.csparam supply={vdd}\n\n"
}

# Lines that measure a crossing time into NAME and check that it was found.
# EDGE is rise or fall, AFTER a time or vector from which to look.
proc ::model::crossing {name node level edge after} {
    return "let $name = -1\nmeas tran $name when v($node)=\$&$level $edge=1 from=$after\n"
}

proc ::model::print {names} {
    set text ""
    foreach name $names { append text "echo \"result $name \$&$name\"\n" }
    return $text
}

# trimmed delay line
# Two stages as in the timing block, fed by its nand2 and trim decode and loaded by the
# SAE nand3 and the write-end nand2. TRIM steps through the codes, one 4 us slot each.
proc ::model::stage_deck {header netlist} {
    variable codes
    set slot 4e-6
    set text [header $header $netlist "sram64x4 model: delay line stage delay at each trim code"]
    append text "vsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\n\n"
    append text "* trim pins, one code a slot\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        set points "0 0"
        set level 0
        for {set code 1} {$code < $codes} {incr code} {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                append points " [expr {$code * $slot}] [expr {$level ? "{vdd}" : 0}] [expr {$code * $slot + 20e-9}] [expr {$next ? "{vdd}" : 0}]"
                set level $next
            }
        }
        append text "vtrim$bit trim${bit}_source 0 pwl($points)\nrtrim$bit trim${bit}_source trim$bit 1k\n"
    }
    append text {
* trim decode
xk0 trim0 k0 vdd 0 inv
xk1 trim1 k1 vdd 0 inv
xk2 trim2 k2 vdd 0 inv
xk02 trim0 trim2 k02 vdd 0 nor2
xk12 trim1 trim2 k12 vdd 0 nor2

* line start, as LINRB and LIN of the read
}
    set points "0 0"
    for {set code 0} {$code < $codes} {incr code} {
        set start [expr {$code * $slot + 1e-6}]
        set stop [expr {$code * $slot + 3e-6}]
        append points " $start 0 [expr {$start + 20e-9}] {vdd} $stop {vdd} [expr {$stop + 20e-9}] 0"
    }
    append text "vstart start_source 0 pwl($points)\nrstart start_source start 1k\n"
    append text {xlinrb start linrb vdd 0 inv
xlin linrb vdd lin vdd 0 nand2

* two line stages
xline1 lin l1 k2 k0 k02 k1 k12 vdd vdd 0 delay_stage
xline2 l1 l2 k2 k0 k02 k1 k12 vdd vdd 0 delay_stage

* loads of L2, and 20 fF of sense-enable wire and inputs (estimate)
xsae l2 vdd vdd saeb vdd 0 nand3
xsaeo saeb sae vdd 0 inv_x4
csae sae 0 20f
xwend l2 vdd wendb vdd 0 nand2
xwen wendb wend vdd 0 inv

}
    set stop [expr {$codes * $slot}]
    append text ".control\nsave v(lin) v(l1) v(l2)\ntran 0.1n $stop 0 0.5n uic\nlet half = supply/2\n"
    for {set code 0} {$code < $codes} {incr code} {
        set from [expr {$code * $slot + 0.9e-6}]
        append text [crossing lin_$code lin half rise $from]
        append text [crossing l1_$code l1 half rise $from]
        append text [crossing l2_$code l2 half rise $from]
        append text "let first_$code = (l1_$code - lin_$code)*1e9\n"
        append text "let second_$code = (l2_$code - l1_$code)*1e9\n"
        foreach node {lin l1 l2} {
            append text "if ${node}_$code lt 0\n  let first_$code = -1\n  let second_$code = -1\nend\n"
        }
        append text [print [list first_$code second_$code]]
    }
    append text "echo \"deck done\"\n.endc\n.end\n"
    return $text
}

proc ::model::stage_parameters {header netlist workdir} {
    variable codes
    set output [run_deck $workdir stage [stage_deck $header $netlist]]
    set names {}
    for {set code 0} {$code < $codes} {incr code} { lappend names first_$code second_$code }
    set figures [read_results $output $names "stage deck"]
    set parameters [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set first [dict get $figures first_$code]
        set second [dict get $figures second_$code]
        if {$first <= 0 || $second <= 0} { error "stage deck: code $code gave a stage delay of $first / $second ns" }
        dict set parameters t_stage_ns_$code [expr {($first + $second) / 2.0}]
    }
    return $parameters
}

# wire loads of the array, read from its netlist (fF)
proc ::model::array_wire_ff {net} {
    variable root
    set in [open [file join $root spice array.sp]]
    set text [read $in]
    close $in
    if {![regexp -line -nocase "^cwire_$net\\s+$net\\s+VSS\\s+(\[0-9.\]+)f\\s*$" $text -> value]} {
        error "spice/array.sp has no wire load on $net"
    }
    return $value
}

# pin charge of a cell on each line, as spice/array.tcl takes it for cells it leaves out (fF)
proc ::model::cell_pin_ff {pin} {
    variable root
    set in [open [file join $root spice array.tcl]]
    set text [read $in]
    close $in
    if {![regexp {array set cell_pin_ff \{([^\}]*)\}} $text -> pairs] || ![dict exists $pairs $pin]} {
        error "spice/array.tcl gives no pin charge for $pin"
    }
    return [dict get $pairs $pin]
}

proc ::model::range {name count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} { lappend names $name$i }
    return [join $names]
}

# read path and write pulse
# The timing block, decoder and column as in the macro, with row 0 of the array built
# from its cells, the whole replica column with its footers, and the other rows and the
# position lines as their wire and pin loads. Cycle 0 writes 0x5 over 0xA at address 0,
# cycle 1 reads it back, at trim code 0 and 250 kHz. One more cell on row 0 holds 1 with
# its bit line on a source at VDD, which reads the cell current.
proc ::model::path_deck {header netlist {step 2e-9}} {
    set period 4e-6
    set edge 20e-9
    set text [header $header $netlist "sram64x4 model: read path and write pulse of the timing block, decoder, row and column" {timing decoder column}]
    append text "vsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\n\n"

    append text "* pins through 1 kOhm; a write of 0x5 to address 0, then a read of it, at trim code 0\n"
    set clock [expr {0.25 * $period}]
    append text "vclk clk_source 0 pwl(0 0 $clock 0 [expr {$clock + $edge}] {vdd} [expr {$clock + $period / 2}] {vdd} [expr {$clock + $period / 2 + $edge}] 0\n"
    append text "+ [expr {$clock + $period}] 0 [expr {$clock + $period + $edge}] {vdd} [expr {$clock + 1.5 * $period}] {vdd} [expr {$clock + 1.5 * $period + $edge}] 0)\n"
    append text "rclk clk_source clk 1k\n"
    append text "vwen wen_source 0 pwl(0 0 $period 0 [expr {$period + $edge}] {vdd})\nrwen wen_source wen 1k\n"
    foreach pin {cen a0 a1 a2 a3 a4 a5 d1 d3 trim0 trim1 trim2} {
        append text "v$pin ${pin}_source 0 dc 0\nr$pin ${pin}_source $pin 1k\n"
    }
    foreach pin {d0 d2} {
        append text "v$pin ${pin}_source 0 dc {vdd}\nr$pin ${pin}_source $pin 1k\n"
    }

    append text "
* blocks
xtiming clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 rbl
+ aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 rp wp we pchb sae vdd 0 timing
xdecoder aq0 aq1 aq2 aq3 aq4 aq5 rp wp we
+ [range wl 16]
+ [range wwlb 16]
+ [range fen 16]
+ [range wwl 4] [range cs 4] vdd vdd 0 decoder
xcolumn [range bl 16] rbl
+ [range cs 4] pchb we dq0 dq1 dq2 dq3 sae q0 q1 q2 q3 vdd 0 column
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

* row 0, and the cell whose bit line is held at VDD
"
    for {set column 0} {$column < 16} {incr column} {
        append text "xcell_0_$column bl$column wl0 wwlb0 wwl[expr {$column % 4}] vvss0 vdd vdd 0 0 bitcell\n"
    }
    append text "xcell_read bl_read wl0 wwlb0 0 vvss0 vdd vdd 0 0 bitcell\nvread bl_read 0 {vdd}\n\n"

    append text "* replica column and footers\n"
    for {set row 0} {$row < 16} {incr row} {
        append text "xreplica_$row rbl wl$row vvss$row vdd 0 bitcell_replica\nxfooter_$row fen$row vvss$row vdd 0 footer\n"
    }

    set bitline [array_wire_ff BL0]
    set wordline [array_wire_ff WL0]
    set vvss [array_wire_ff VVSS0]
    set position [array_wire_ff WWL0]
    append text "\n* wire loads from spice/array.sp, and pin loads of the cells left out\n"
    append text "crbl rbl 0 [array_wire_ff RBL]f\n"
    for {set column 0} {$column < 16} {incr column} {
        append text [format "cbl%d bl%d 0 %.2ff\n" $column $column [expr {$bitline + 15 * [cell_pin_ff BL]}]]
    }
    append text [format "cwl0 wl0 0 %.2ff\ncwwlb0 wwlb0 0 %.2ff\ncvvss0 vvss0 0 %.2ff\n" $wordline $wordline $vvss]
    for {set row 1} {$row < 16} {incr row} {
        append text [format "cwl%d wl%d 0 %.2ff\n" $row $row [expr {$wordline + 16 * [cell_pin_ff WL]}]]
        append text [format "cwwlb%d wwlb%d 0 %.2ff\n" $row $row [expr {$wordline + 16 * [cell_pin_ff WWLB]}]]
        append text [format "cvvss%d vvss%d 0 %.2ff\n" $row $row $vvss]
    }
    for {set line 0} {$line < 4} {incr line} {
        append text [format "cwwl%d wwl%d 0 %.2ff\n" $line $line [expr {$position + 60 * [cell_pin_ff WWL]}]]
    }

    append text "\n* starting state: row 0 holds 0xA at address 0 and a checkerboard elsewhere, Q holds 0xA\n"
    for {set row 0} {$row < 16} {incr row} {
        append text ".ic v(wl$row)=0 v(fen$row)=0 v(wwlb$row)={vdd} v(vvss$row)={vdd}\n"
    }
    append text ".ic v(rbl)={vdd}\n"
    for {set column 0} {$column < 16} {incr column} {
        if {$column % 4 == 0} {
            set q [expr {(0xA >> ($column / 4)) & 1}]
        } else {
            set q [expr {$column % 2}]
        }
        set level [expr {$q ? "{vdd}" : 0}]
        set inverse [expr {$q ? 0 : "{vdd}"}]
        append text ".ic v(bl$column)={vdd} v(xcell_0_$column.q)=$level v(xcell_0_$column.qf)=$level v(xcell_0_$column.qb)=$inverse\n"
    }
    append text ".ic v(xcell_read.q)={vdd} v(xcell_read.qf)={vdd} v(xcell_read.qb)=0\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set q [expr {(0xA >> $bit) & 1}]
        append text ".ic v(q$bit)=[expr {$q ? "{vdd}" : 0}] v(xcolumn.xsense$bit.qb)=[expr {$q ? 0 : "{vdd}"}]\n"
    }

    set stop [expr {2 * $period}]
    append text "
.control
save v(clk) v(rp) v(wl0) v(xtiming.det) v(xtiming.lin) v(xtiming.l2) v(sae) v(q0) v(q1) v(q2) v(q3)
+ v(bl0) v(bl4) v(bl8) v(bl12) i(vread) v(wp) v(xtiming.wdone) v(xtiming.f2)
+ v(xcell_0_0.qf) v(xcell_0_4.qf) v(xcell_0_8.qf) v(xcell_0_12.qf)
tran 0.1n $stop 0 $step uic
let half = supply/2
let read_start = $period

* write
* The latches settle in the first nanoseconds after the uic start, so every write
* event is looked for after the clock edge.
[crossing clock_write clk half rise 0]
let write_start = clock_write
[crossing wp_rise wp half rise write_start][crossing wdone xtiming.wdone half rise write_start]
let wp_from = wp_rise + 1n
[crossing wp_fall wp half fall wp_from][crossing line_write xtiming.lin half rise write_start]
[crossing end_write xtiming.l2 half rise write_start][crossing floor xtiming.f2 half rise write_start]
[crossing cell0 xcell_0_0.qf half rise write_start][crossing cell4 xcell_0_4.qf half fall write_start]
[crossing cell8 xcell_0_8.qf half rise write_start][crossing cell12 xcell_0_12.qf half fall write_start]

* read
[crossing clock_read clk half rise read_start][crossing rp_rise rp half rise read_start][crossing wl_rise wl0 half rise read_start]
[crossing det_rise xtiming.det half rise read_start][crossing line_read xtiming.lin half rise read_start]
[crossing end_read xtiming.l2 half rise read_start][crossing sae_rise sae half rise read_start]
[crossing q0_read q0 half rise read_start][crossing q1_read q1 half fall read_start]
[crossing q2_read q2 half rise read_start][crossing q3_read q3 half fall read_start]
let high = 0.9*supply
[crossing bl0_high bl0 high fall read_start][crossing bl0_half bl0 half fall read_start]
let cell_slope = 1
if bl0_high gt 0 and bl0_half gt 0
  let slope_time = (bl0_high + bl0_half)/2
  meas tran cell_slope find i(vread) at=\$&slope_time
end
let slope_na = -cell_slope*1e9
let bl0_sae = -1
let bl4_sae = -1
let bl8_sae = -1
let bl12_sae = -1
let cell_current = 1
if sae_rise gt 0
  meas tran bl0_sae find v(bl0) at=\$&sae_rise
  meas tran bl4_sae find v(bl4) at=\$&sae_rise
  meas tran bl8_sae find v(bl8) at=\$&sae_rise
  meas tran bl12_sae find v(bl12) at=\$&sae_rise
  if wl_rise gt 0
    meas tran cell_current avg i(vread) from=\$&wl_rise to=\$&sae_rise
  end
end
let cell_na = -cell_current*1e9
[print {clock_write wp_rise wdone wp_fall line_write end_write floor cell0 cell4 cell8 cell12}]
[print {clock_read rp_rise wl_rise det_rise line_read end_read sae_rise q0_read q1_read q2_read q3_read}]
[print {bl0_sae bl4_sae bl8_sae bl12_sae bl0_high bl0_half cell_na slope_na supply}]
echo \"deck done\"
.endc
.end
"
    return $text
}

proc ::model::path_parameters {header netlist workdir} {
    set names {clock_write wp_rise wdone wp_fall line_write end_write floor cell0 cell4 cell8 cell12
        clock_read rp_rise wl_rise det_rise line_read end_read sae_rise q0_read q1_read q2_read q3_read
        bl0_sae bl4_sae bl8_sae bl12_sae bl0_high bl0_half cell_na slope_na supply}
    set output [run_deck $workdir path [path_deck $header $netlist]]
    set f [read_results $output $names "path deck"]
    foreach name $names { set $name [dict get $f $name] }
    set ns 1e9

    # read
    set wl_to_sae [expr {$sae_rise - $wl_rise}]
    set last_q [tcl::mathfunc::max $q0_read $q1_read $q2_read $q3_read]
    set p [dict create]
    dict set p vdd_v $supply
    dict set p t_decode_ns [expr {($rp_rise - $clock_read) * $ns}]
    dict set p t_wordline_ns [expr {($wl_rise - $rp_rise) * $ns}]
    dict set p t_replica_ns [expr {($det_rise - $wl_rise) * $ns}]
    dict set p t_start_ns [expr {($line_read - $det_rise) * $ns}]
    dict set p t_enable_ns [expr {($sae_rise - $end_read) * $ns}]
    dict set p t_sense_ns [expr {($last_q - $sae_rise) * $ns}]
    dict set p i_cell_na $cell_na

    # The fall of bit line 0 from 90 % to half the supply, with the held cell's current
    # halfway through it, gives the capacitance that a cell discharges. The bit lines
    # reading 0 (columns 4 and 12) give the current that droops them by SAE.
    set drop0 [expr {$supply - ($bl4_sae + $bl12_sae) / 2.0}]
    if {$bl0_half <= $bl0_high || $slope_na <= 0} { error "path deck: no bit-line discharge" }
    set c_ff [expr {$slope_na * 1e-9 * ($bl0_half - $bl0_high) / (0.4 * $supply) * 1e15}]
    dict set p c_bitline_ff $c_ff
    dict set p i_leak_na [expr {max(0.0, $drop0) * $c_ff * 1e-15 / $wl_to_sae * 1e9}]

    # write
    set cell_done [tcl::mathfunc::max $cell0 $cell4 $cell8 $cell12]
    dict set p t_write_decode_ns [expr {($wp_rise - $clock_write) * $ns}]
    dict set p t_floor_ns [expr {($floor - $wp_rise) * $ns}]
    dict set p t_write_replica_ns [expr {($wdone - $wp_rise) * $ns}]
    dict set p t_write_start_ns [expr {($line_write - $wdone) * $ns}]
    dict set p t_write_end_ns [expr {($wp_fall - max($end_write, $floor)) * $ns}]
    dict set p t_write_ns [expr {($cell_done - $wp_rise) * $ns}]
    dict for {name value} $p {
        if {$name ne "t_start_ns" && $name ne "i_leak_na" && $value <= 0} { error "path deck: $name came out $value" }
    }
    return $p
}

# sense trip
# The sense node level at which the restoring inverters hand the latch's input device
# half the supply, from a DC sweep of one sense amplifier with SAE low.
proc ::model::trip_deck {header netlist} {
    set text [header $header $netlist "sram64x4 model: sense amplifier trip"]
    append text {vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vsense sense_source 0 dc 0
rsense sense_source sn 1k
vsae sae_source 0 dc 0
rsae sae_source sae 1k
xsense sn sae q vdd 0 sense
cq q 0 5f

.control
save v(xsense.snf) v(sn)
dc vsense 0 $&supply 1m
let half = supply/2
let trip = -1
meas dc trip when v(xsense.snf)=$&half rise=1
echo "result trip $&trip"
echo "deck done"
.endc
.end
}
    return $text
}

proc ::model::trip_parameters {header netlist workdir} {
    set output [run_deck $workdir trip [trip_deck $header $netlist]]
    set trip [dict get [read_results $output trip "trip deck"] trip]
    if {$trip <= 0} { error "trip deck: trip at $trip V" }
    return [dict create v_trip_v $trip]
}

# every parameter of the model at the corner that HEADER loads
proc ::model::parameters {header netlist workdir} {
    file mkdir $workdir
    set parameters [stage_parameters $header $netlist $workdir]
    set parameters [dict merge $parameters [path_parameters $header $netlist $workdir]]
    set parameters [dict merge $parameters [trip_parameters $header $netlist $workdir]]
    return $parameters
}

proc model_parameters {header netlist workdir} {
    return [::model::parameters [file normalize $header] [file normalize $netlist] [file normalize $workdir]]
}

proc model_plusargs {parameters} {
    set words {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} { error "model parameter $name is not a number ($value)" }
        lappend words [format "+%s=%.6g" $name $value]
    }
    return $words
}
