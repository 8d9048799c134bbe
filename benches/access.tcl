# Read access times of the model bench: from the model's testbench, by trim code, and
# the error of the model against the transistors.

# "access INDEX CODE WORD NS" lines of model/access_tb.sv, as a dict of INDEX to
# {code word ns}. A read that changed no Q bit, or a line that does not parse, is an error.
proc model_access_lines {output} {
    set times [dict create]
    foreach line [split $output \n] {
        if {![string match "access *" $line]} continue
        if {![regexp {^access (\d+) ([0-7]) ([0-9a-fA-F]) (\S+)$} [string trim $line] -> index code word ns]} {
            error "model testbench: unread line '$line'"
        }
        if {$ns eq "none"} { error "model testbench: read $index at code $code changed no Q bit" }
        if {![string is double -strict $ns] || $ns <= 0} { error "model testbench: read $index gave '$ns' ns" }
        if {[dict exists $times $index]} { error "model testbench: read $index printed twice" }
        dict set times $index [list $code [scan $word %x] $ns]
    }
    if {[dict size $times] == 0} { error "model testbench: no access lines" }
    return $times
}

# The slowest of the reads INDICES at each code, from a dict of index to {code word ns}.
proc access_by_code {times indices} {
    set worst [dict create]
    foreach index $indices {
        if {![dict exists $times $index]} { error "no access time for read $index" }
        lassign [dict get $times $index] code word ns
        if {![dict exists $worst $code] || $ns > [dict get $worst $code]} { dict set worst $code $ns }
    }
    return $worst
}

# 100 x |model - transistors| / transistors at each code, and the worst of them, from two
# dicts of code to access time. Both must hold the same codes.
proc access_error {model transistors} {
    if {[dict size $transistors] == 0} { error "no transistor access times" }
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "the model's codes ([lsort [dict keys $model]]) are not the transistors' ([lsort [dict keys $transistors]])"
    }
    set errors [dict create]
    set worst 0.0
    dict for {code reference} $transistors {
        if {![string is double -strict $reference] || $reference <= 0} { error "transistor access time at code $code is $reference" }
        set value [dict get $model $code]
        if {![string is double -strict $value] || $value <= 0} { error "model access time at code $code is $value" }
        set error [expr {100.0 * abs($value - $reference) / $reference}]
        dict set errors $code $error
        if {$error > $worst} { set worst $error }
    }
    return [list $worst $errors]
}

# ngspice control lines that time read INDEX: CLK rising through half the supply after
# the time vector FROM, then each Q bit crossing half the supply in the direction from
# word PREVIOUS to word WORD. They print "result access_INDEX NS", -1 when an edge is
# missing, and "result word_INDEX W", the word that Q holds at time SAMPLE. The vector
# half must hold half the supply.
proc access_control {index word previous from sample} {
    set text "let clock_$index = -1\nmeas tran clock_$index when v(clk)=\$&half rise=1 from=\$&$from\n"
    append text "let access_$index = -1\nlet word_$index = 0\nif clock_$index gt 0\n  let last = clock_$index\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set new [expr {($word >> $bit) & 1}]
        if {$new == (($previous >> $bit) & 1)} { error "read $index does not change Q$bit" }
        set edge [expr {$new ? "rise" : "fall"}]
        append text "  let q${bit}_$index = -1\n  meas tran q${bit}_$index when v(q$bit)=\$&half $edge=1 from=\$&clock_$index\n"
        append text "  if q${bit}_$index lt 0\n    let last = -1\n  end\n"
        append text "  if last gt 0 and q${bit}_$index gt last\n    let last = q${bit}_$index\n  end\n"
    }
    append text "  if last gt 0\n    let access_$index = (last - clock_$index)*1e9\n  end\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "  meas tran level find v(q$bit) at=$sample\n  if level gt half\n    let word_$index = word_$index + [expr {1 << $bit}]\n  end\n"
    }
    append text "end\necho \"result access_$index \$&access_$index\"\necho \"result word_$index \$&word_$index\"\n"
    return $text
}
