# Counts printed by the BIST benches

# The value of "name = N" in a bench's output, which must appear exactly once.
proc bench_count {text name} {
    set found [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $found] == 0} { error "no '$name' line" }
    if {[llength $found] > 2} { error "more than one '$name' line" }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} { error "'$name' is not a count: $value" }
    return [scan $value %d]
}
