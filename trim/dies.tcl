# Mismatch draws of the replica delay and the cell read current of simulated dies

namespace eval ::dies {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable start_ns 40.0
    variable cells_per_die 4
}

# deck readers and loads shared with the model's block decks
source [file join $::dies::root model parameters.tcl]
foreach name {read_results crossing array_wire_ff cell_pin_ff} {
    interp alias {} ::dies::$name {} ::model::$name
}

# kit header with mismatch
# At a corner without samples the header loads the kit with MC_MM_SWITCH at 0. The die
# decks take their own copy with it at 1 and keep the header's fixed seed, so every run
# at a corner draws the same dies. Each device instance then draws its own mismatch.
proc ::dies::mismatch_header {header workdir} {
    set in [open $header]
    set text [read $in]
    close $in
    if {![regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text {.param MC_MM_SWITCH=1} text]} {
        error "dies: $header sets no MC_MM_SWITCH=0 line to turn mismatch on"
    }
    if {![regexp -line -nocase {^\.option.*\mseed\s*=\s*\d+} $text]} {
        error "dies: $header gives ngspice no fixed seed"
    }
    set path [file join $workdir header_mismatch.spice]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# deck running
# A deck echoes "result NAME VALUE" for each figure and "deck done" at its end.
proc ::dies::write_deck {workdir name text} {
    set out [open [file join $workdir $name.sp] w]
    puts -nonewline $out $text
    close $out
    set init [open [file join $workdir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    close $init
}

# Runs the named decks in WORKDIR side by side and returns their outputs, in order.
proc ::dies::run_decks {workdir names} {
    set pipes {}
    foreach name $names {
        set pipe [open "|[list sh -c "cd [list $workdir] && exec ngspice -b $name.sp >$name.log 2>&1"]" r]
        lappend pipes $pipe
    }
    set failures {}
    foreach name $names pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            lappend failures "ngspice stopped on $name.sp ([string range $message 0 200])"
        }
    }
    set outputs {}
    foreach name $names {
        set log [file join $workdir $name.log]
        if {![file exists $log]} {
            lappend failures "no log of $name.sp"
            continue
        }
        set in [open $log]
        set output [read $in]
        close $in
        if {[regexp -line {^Error.*$} $output line]} {
            lappend failures "ngspice on $name.sp: $line"
        } elseif {![regexp -line {^deck done\s*$} $output]} {
            lappend failures "ngspice did not finish $name.sp"
        }
        lappend outputs $output
    }
    if {[llength $failures]} {
        error "dies: [join $failures {; }] (logs in $workdir)"
    }
    return $outputs
}

# Waveform points from a wrdata file of one vector, as a PWL list. A point is kept once the
# value has moved by STEP volts or 20 ns have passed, because every PWL corner is a
# breakpoint and the raw 0.1 ns points tripled the die deck's transient.
proc ::dies::read_wave {path {step 0.001}} {
    set in [open $path]
    set points {}
    set last_time -1
    set last_value 0
    set previous {}
    while {[gets $in line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        lassign $words time value
        if {[llength $words] != 2 || ![string is double -strict $time] || ![string is double -strict $value]} {
            close $in
            error "dies: unreadable line in $path: $line"
        }
        if {$last_time < 0 || abs($value - $last_value) >= $step || $time - $last_time >= 20e-9} {
            if {$time > $last_time} {
                lappend points $time $value
                set last_time $time
                set last_value $value
            }
        }
        set previous [list $time $value]
    }
    close $in
    if {[llength $points] < 20} { error "dies: $path holds too few points" }
    if {[lindex $previous 0] > $last_time} { lappend points {*}$previous }
    return $points
}

proc ::dies::pwl {name node points} {
    set text "$name $node 0 pwl("
    set count 0
    foreach {time value} $points {
        if {$count % 4 == 0} { append text "\n+" }
        append text [format " %.6g %.6g" $time $value]
        incr count
    }
    return "$text)\n"
}

# replica path of one die
# The replica on RBL, loaded by the wire, the other 15 replicas' pins and the held-off mux
# pair, with its precharge and the detector, whose output drives a nand3 input. The die
# decks stand the mux pair and the nand3 in as their pin charge from the nominal row, to
# keep 16 devices a die.
proc ::dies::replica_path {suffix {loads {}}} {
    set rbl [expr {[array_wire_ff RBL] + 15 * [cell_pin_ff BL]}]
    set text [format "xreplica%1\$s rbl%1\$s wl vvss vdd 0 bitcell_replica
xprecharge%1\$s pchb%1\$s rbl%1\$s vdd 0 precharge
crbl%1\$s rbl%1\$s 0 %2\$.2ff
xdetect%1\$s rbl%1\$s det%1\$s vdd 0 rbl_detect
" $suffix $rbl]
    if {[llength $loads]} {
        append text [format "cmux%1\$s rbl%1\$s 0 %2\$.3ff\ncline%1\$s det%1\$s 0 %3\$.3ff\n" \
            $suffix [dict get $loads mux_ff] [dict get $loads line_ff]]
    } else {
        append text [format "xmux%1\$s rbl%1\$s muxr%1\$s 0 vdd vdd 0 tgate
xmux_stack%1\$s muxr%1\$s vdd 0 vdd vdd 0 tgate
xline%1\$s det%1\$s vdd vdd linrb%1\$s vdd 0 nand3
" $suffix]
    }
    return $text
}

# read path of a cell holding 1
# MAR, MRB and MAW taken line by line from the bitcell in the netlist, with Q at VDD and
# WWL at VSS as in a read of a 1. The other six devices only hold Q there, and leaving
# them out brings a path to three devices.
proc ::dies::read_path {netlist} {
    set in [open $netlist]
    set text [regsub -all {\n\+\s*} [read $in] " "]
    close $in
    if {![regexp -nocase {\n\.subckt\s+bitcell\s+([^\n]*)\n(.*?)\n\.ends} "\n$text" -> ports body]} {
        error "dies: no bitcell in $netlist"
    }
    set lines {}
    foreach name {XMAR XMRB XMAW} {
        if {![regexp -nocase -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" $body -> drain gate source bulk rest]} {
            error "dies: no $name in the bitcell of $netlist"
        }
        set nets [lmap net [string toupper [list $drain $gate $source $bulk]] {
            expr {$net eq "Q" ? "VDD" : $net eq "WWL" ? "VSS" : $net}
        }]
        lappend lines "$name [join $nets] $rest"
    }
    return ".subckt read_path BL WL VVSS VDD VSS\n[join $lines \n]\n.ends read_path\n"
}

proc ::dies::cell_path {suffix} {
    return [format "vbitline%1\$s bitline%1\$s 0 {vdd}
xcell%1\$s bitline%1\$s wl vdd 0 vvss vdd vdd 0 0 bitcell
.ic v(xcell%1\$s.q)={vdd} v(xcell%1\$s.qf)={vdd} v(xcell%1\$s.qb)=0
" $suffix]
}

# nominal row
# Row 0 as the macro reads it, without mismatch: the word-line line and its boost leaf
# behind three nor2, the row muxes, the footer-enable drivers and muxes, the footer, and
# 16 data cells holding 1 (most footer current) with precharged bit lines. Cell 0 has its
# bit line on a source at VDD, and the replica has the die decks' path, so this deck
# gives the nominal of both figures and the WL and VVSS waveforms that the die decks
# replay.
proc ::dies::row_deck {header netlist} {
    variable start_ns
    set wordline [array_wire_ff WL0]
    set bitline [expr {[array_wire_ff BL0] + 15 * [cell_pin_ff BL]}]
    set text "sram64x4 trim: nominal row read, word line and footer as driven in the macro\n"
    append text ".include $header\n.include $netlist\n.option num_threads=1\n.csparam supply={vdd}\n\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text "vrp rp_source 0 pwl(0 0 ${start_ns}n 0 [expr {$start_ns + 2}]n {vdd})\nrrp rp_source rp 1k\n"
    append text "vpchb pchb_source 0 pwl(0 0 [expr {$start_ns - 10}]n 0 [expr {$start_ns - 8}]n {vdd})\nrpchb pchb_source pchb 1k\nrpchb_0 pchb_source pchb_0 1k\n\n"

    append text "* word-line line\n"
    for {set i 0} {$i < 3} {incr i} { append text "xline_rpwp$i rp 0 rpwpb vdd 0 nor2\n" }
    append text "xline_wl rpwpb lwl vbl vdd 0 boost\nclwl lwl 0 9.2f\n"
    append text "xwl0 lwl wl vdd 0 vdd 0 boost_mux\n"
    for {set row 1} {$row < 16} {incr row} {
        append text "xwl$row lwl wl_idle$row 0 vdd vdd 0 boost_mux\ncwl$row wl_idle$row 0 ${wordline}f\n"
    }
    append text "cwl0 wl 0 ${wordline}f\n\n"

    append text "* footer enable and footer\n"
    append text "xline_rpb rp rpb vdd 0 inv_x4\nxline_fen0 rpb lfen vdd 0 inv_x4\nxline_fen1 rpb lfen vdd 0 inv_x4\nclfen lfen 0 9.2f\n"
    append text "xfen0 lfen fen vdd 0 vdd 0 tgate\nxfen0_idle fen 0 0 vdd vdd 0 tgate\n"
    for {set row 1} {$row < 16} {incr row} {
        append text "xfen$row lfen fen_idle$row 0 vdd vdd 0 tgate\nxfen${row}_idle fen_idle$row 0 vdd 0 vdd 0 tgate\n"
    }
    append text "xfooter fen vvss vdd 0 footer\ncvvss vvss 0 [array_wire_ff VVSS0]f\n\n"

    append text "* data cells, cell 0 on a held bit line\n"
    append text [cell_path _0]
    for {set column 1} {$column < 16} {incr column} {
        append text "xcell_$column bl$column wl vdd 0 vvss vdd vdd 0 0 bitcell\n"
        append text ".ic v(xcell_$column.q)={vdd} v(xcell_$column.qf)={vdd} v(xcell_$column.qb)=0\n"
        append text "xprecharge_$column pchb bl$column vdd 0 precharge\ncbl$column bl$column 0 ${bitline}f\n"
    }
    append text "\n* replica path\n[replica_path _0]\n"

    # The charge is taken over the 20 ns ramp and 5 ns after it only, because the off mux
    # pair leaks from VDD and over 200 ns read 3.2 fF at fs 0 C against 1.3 fF at tt.
    append text "* pin charge of the mux pair on RBL and of the nand3 input on DET, swept apart at 1 us\n"
    append text "vmux_pin mux_pin 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)\n"
    append text "xmux_pin mux_pin muxr_pin 0 vdd vdd 0 tgate\nxmux_pin_stack muxr_pin vdd 0 vdd vdd 0 tgate\n"
    append text "vline_pin line_pin 0 pwl(0 0 1u 0 1.02u {vdd})\nxline_pin line_pin vdd vdd linrb_pin vdd 0 nand3\n\n"

    append text ".control
save v(wl) v(vvss) v(det_0) v(rbl_0) i(vbitline_0) i(vmux_pin) i(vline_pin)
tran 0.1n 3u 0 0.5n
let half = supply/2
[crossing wl_rise wl half rise 0][crossing det_rise det_0 half rise 0]
let stop = -1
let cell = 1
if wl_rise gt 0 and det_rise gt 0
  let stop = wl_rise + 4*(det_rise - wl_rise)
  meas tran cell avg i(vbitline_0) from=\$&wl_rise to=\$&det_rise
end
let cell_na = -cell*1e9
let replica_ns = (det_rise - wl_rise)*1e9
meas tran mux_charge integ i(vmux_pin) from=0.999u to=1.025u
meas tran line_charge integ i(vline_pin) from=0.999u to=1.025u
let mux_ff = mux_charge/supply*1e15
let line_ff = -line_charge/supply*1e15
wrdata wordline.txt v(wl)
wrdata footer.txt v(vvss)
echo \"result wl_rise \$&wl_rise\"
echo \"result det_rise \$&det_rise\"
echo \"result stop \$&stop\"
echo \"result replica_ns \$&replica_ns\"
echo \"result cell_na \$&cell_na\"
echo \"result mux_ff \$&mux_ff\"
echo \"result line_ff \$&line_ff\"
echo \"deck done\"
.endc
.end
"
    return $text
}

# die decks
# WL and VVSS replay the nominal row's waveforms, so every copy sees the macro's word line
# and footer level. The drivers and the footer are large devices, and their mismatch is
# left out to keep each deck near 1,600 devices, whose load takes about half a minute.
proc ::dies::die_header {header netlist title row} {
    set text "$title\n.include $header\n.include $netlist\n.option num_threads=1\n.csparam supply={vdd}\n\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text [pwl vwl wl [dict get $row wordline]]
    append text [pwl vvss vvss [dict get $row footer]]
    return $text
}

proc ::dies::replica_deck {header netlist count row} {
    variable start_ns
    set text [die_header $header $netlist "sram64x4 trim: replica delay of $count dies with mismatch" $row]
    append text "vpchb pchb_source 0 pwl(0 0 [expr {$start_ns - 10}]n 0 [expr {$start_ns - 8}]n {vdd})\n"
    for {set die 0} {$die < $count} {incr die} {
        append text "rpchb_$die pchb_source pchb_$die 1k\n"
        append text [replica_path _$die $row]
    }
    append text ".control\nsave v(wl)"
    for {set die 0} {$die < $count} {incr die} { append text " v(det_$die)" }
    append text "\ntran 0.1n [dict get $row stop] 0 1n\nlet half = supply/2\n"
    append text [crossing wl_rise wl half rise 0]
    append text "echo \"result wl_rise \$&wl_rise\"\n"
    for {set die 0} {$die < $count} {incr die} {
        append text [crossing detect_$die det_$die half rise 0]
        append text "echo \"result detect_$die \$&detect_$die\"\n"
    }
    append text "echo \"deck done\"\n.endc\n.end\n"
    return $text
}

# The cell current is averaged over the nominal replica delay after WL rises, the window
# in which the replica column times the read. Each die gets CELLS read paths, each on a
# bit line held at VDD.
proc ::dies::cell_deck {header netlist count cells row} {
    set text [die_header $header $netlist "sram64x4 trim: cell read current of $count dies with mismatch" $row]
    append text "[read_path $netlist]\n"
    set paths [expr {$count * $cells}]
    for {set path 0} {$path < $paths} {incr path} {
        append text "vbitline_$path bitline_$path 0 {vdd}\nxpath_$path bitline_$path wl vvss vdd 0 read_path\n"
    }
    set from [dict get $row wl_rise]
    set to [dict get $row det_rise]
    append text ".control\nsave"
    for {set path 0} {$path < $paths} {incr path} { append text " i(vbitline_$path)" }
    append text "\ntran 0.1n [expr {$to + 10e-9}] 0 0.5n\n"
    for {set path 0} {$path < $paths} {incr path} {
        append text "let cell_$path = 1\nmeas tran cell_$path avg i(vbitline_$path) from=$from to=$to\n"
        append text "let cell_na_$path = -cell_$path*1e9\necho \"result cell_na_$path \$&cell_na_$path\"\n"
    }
    append text "echo \"deck done\"\n.endc\n.end\n"
    return $text
}

# The weakest of each die's group of CELLS currents, in die order
proc ::dies::weakest {currents cells} {
    if {$cells < 1 || [llength $currents] % $cells} {
        error "dies: [llength $currents] cell currents do not group by $cells"
    }
    set weakest {}
    for {set first 0} {$first < [llength $currents]} {incr first $cells} {
        lappend weakest [tcl::mathfunc::min {*}[lrange $currents $first [expr {$first + $cells - 1}]]]
    }
    return $weakest
}

# Each die keeps the ratio of its draw to the nominal of its deck, applied to the
# corner's model parameter, so the dies centre on the model's own block runs.
proc ::dies::scale {draws nominal model} {
    if {$nominal <= 0} { error "dies: nominal figure $nominal" }
    return [lmap draw $draws { expr {$model * $draw / double($nominal)} }]
}

# die draws
# Returns a dict with the nominal figures of the die decks (nominal_replica_ns,
# nominal_cell_na) and of the row (row_replica_ns, row_cell_na), and the lists
# replica_ns and cell_na of COUNT dies. Die i takes replica copy i and the
# weakest of read paths 4i to 4i + 3. The model gives every cell of a die one read
# current, and the die's weakest cell is the one that fails a read first, so a die takes
# the weakest of four cells of its column. The whole column (16 cells) would put 4,800
# devices in the deck, and such a deck took about 290 s to load against about 15 s for
# 1,200, because the load grows near the square of the count.
proc ::dies::draw {header netlist workdir count} {
    variable cells_per_die
    file mkdir $workdir
    write_deck $workdir row [row_deck $header $netlist]
    set output [lindex [run_decks $workdir row] 0]
    set row [read_results $output {wl_rise det_rise stop replica_ns cell_na mux_ff line_ff} "nominal row"]
    foreach name {mux_ff line_ff} {
        if {[dict get $row $name] <= 0} { error "nominal row: pin charge $name came out [dict get $row $name]" }
    }
    if {[dict get $row det_rise] <= [dict get $row wl_rise]} { error "nominal row: the detector fired before WL rose" }
    if {[dict get $row cell_na] <= 0} { error "nominal row: no cell read current" }
    dict set row wordline [read_wave [file join $workdir wordline.txt]]
    dict set row footer [read_wave [file join $workdir footer.txt]]

    # The same decks with one die and no mismatch give the nominal that each die is
    # scaled by, so the stand-in loads of the die decks do not shift the dies.
    set mismatch [mismatch_header $header $workdir]
    write_deck $workdir replica_nominal [replica_deck $header $netlist 1 $row]
    write_deck $workdir cell_nominal [cell_deck $header $netlist 1 1 $row]
    write_deck $workdir replica [replica_deck $mismatch $netlist $count $row]
    write_deck $workdir cell [cell_deck $mismatch $netlist $count $cells_per_die $row]
    lassign [run_decks $workdir {replica_nominal cell_nominal}] replica_output cell_output
    set nominal_replica [read_results $replica_output {wl_rise detect_0} "nominal replica"]
    set nominal_replica_ns [expr {([dict get $nominal_replica detect_0] - [dict get $nominal_replica wl_rise]) * 1e9}]
    set nominal_cell_na [dict get [read_results $cell_output {cell_na_0} "nominal cell"] cell_na_0]
    if {$nominal_replica_ns <= 0 || $nominal_cell_na <= 0} { error "dies: nominal figures $nominal_replica_ns ns and $nominal_cell_na nA" }
    lassign [run_decks $workdir {replica cell}] replica_output cell_output

    set names {wl_rise}
    for {set die 0} {$die < $count} {incr die} { lappend names detect_$die }
    set replica [read_results $replica_output $names "replica dies"]
    set names {}
    for {set path 0} {$path < $count * $cells_per_die} {incr path} { lappend names cell_na_$path }
    set cell [read_results $cell_output $names "cell dies"]
    set paths [lmap name $names { dict get $cell $name }]
    foreach current $paths {
        if {$current <= 0} { error "cell dies: a read path carries no current" }
    }
    set weakest [weakest $paths $cells_per_die]

    set replica_ns {}
    set wl_rise [dict get $replica wl_rise]
    for {set die 0} {$die < $count} {incr die} {
        set delay [expr {([dict get $replica detect_$die] - $wl_rise) * 1e9}]
        if {$delay <= 0} { error "replica dies: die $die detected before WL rose" }
        lappend replica_ns $delay
    }
    return [dict create nominal_replica_ns $nominal_replica_ns nominal_cell_na $nominal_cell_na \
        row_replica_ns [dict get $row replica_ns] row_cell_na [dict get $row cell_na] \
        replica_ns $replica_ns cell_na $weakest paths_na $paths]
}
