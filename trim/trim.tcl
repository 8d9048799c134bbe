# Production trim of simulated dies: March C- BIST on the model, code stepped up from 0

namespace eval ::trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes 8
    variable period_ns 4000.0
}

proc ::trim::compile {workdir} {
    variable root
    file mkdir $workdir
    set image [file join $workdir trim_tb.vvp]
    set sources [lmap path {trim/trim_tb.sv rtl/bist.sv model/sram64x4.sv} { file join $root $path }]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "trim: the harness does not compile: $message"
    }
    return $image
}

# One BIST run at CODE, as pass or fail. A run that ends without a verdict is an error.
proc ::trim::bist {image plusargs code} {
    variable period_ns
    set status [catch {exec vvp -n $image +period_ns=$period_ns +trim=$code {*}$plusargs 2>@1} output]
    return [bist_verdict $output $status]
}

proc ::trim::bist_verdict {output {status 0}} {
    set verdicts [regexp -all -inline -line {^bist_result = (pass|fail)\M.*$} $output]
    if {$status || [llength $verdicts] != 2} {
        error "trim: the BIST run gave no single verdict: [string range $output 0 300]"
    }
    return [lindex $verdicts 1]
}

# Code choice from the verdicts of codes 0, 1, ... up to the first pass. Returns a dict:
# first (first passing code, or -1), code (first plus the guard step, or -1) and class,
# which is trimmed, first_pass_7 (no guard step left) or failed.
proc ::trim::choose {verdicts} {
    variable codes
    if {[llength $verdicts] > $codes} { error "trim: verdicts for more than $codes codes" }
    set first -1
    foreach verdict $verdicts {
        if {$verdict ni {pass fail}} { error "trim: unknown verdict $verdict" }
    }
    set first [lsearch -exact $verdicts pass]
    if {$first >= 0 && $first != [llength $verdicts] - 1} {
        error "trim: verdicts run on past the first pass"
    }
    if {$first < 0} {
        if {[llength $verdicts] != $codes} { error "trim: no pass in [llength $verdicts] of $codes codes" }
        return [dict create first -1 code -1 class failed]
    }
    if {$first == $codes - 1} {
        return [dict create first $first code $first class first_pass_7]
    }
    return [dict create first $first code [expr {$first + 1}] class trimmed]
}

# Steps the code up from 0 until the BIST passes, and chooses the code.
proc ::trim::trim_die {image plusargs} {
    variable codes
    set verdicts {}
    for {set code 0} {$code < $codes} {incr code} {
        set verdict [bist $image $plusargs $code]
        lappend verdicts $verdict
        if {$verdict eq "pass"} { break }
    }
    return [dict merge [choose $verdicts] [dict create verdicts $verdicts]]
}

# Counts of the dies' choices: dies, dies_code_0 ... dies_code_7 (trimmed dies by chosen
# code), dies_first_pass_7, dies_failed and share_trimmed_pct.
proc ::trim::tally {choices} {
    variable codes
    if {[llength $choices] == 0} { error "trim: no dies to count" }
    set counts [dict create dies [llength $choices]]
    for {set code 0} {$code < $codes} {incr code} { dict set counts dies_code_$code 0 }
    dict set counts dies_first_pass_7 0
    dict set counts dies_failed 0
    foreach choice $choices {
        switch -- [dict get $choice class] {
            trimmed { dict incr counts dies_code_[dict get $choice code] }
            first_pass_7 { dict incr counts dies_first_pass_7 }
            failed { dict incr counts dies_failed }
            default { error "trim: unknown class [dict get $choice class]" }
        }
    }
    set trimmed [expr {[dict get $counts dies] - [dict get $counts dies_first_pass_7] - [dict get $counts dies_failed]}]
    dict set counts share_trimmed_pct [expr {100.0 * $trimmed / [dict get $counts dies]}]
    return $counts
}

# The procedure over every die. PARAMETERS are the corner's model parameters, and each die
# replaces t_replica_ns and i_cell_na with its own.
proc ::trim::run {image parameters replica_ns cell_na} {
    if {[llength $replica_ns] != [llength $cell_na]} { error "trim: [llength $replica_ns] replica delays for [llength $cell_na] cell currents" }
    foreach name {t_replica_ns i_cell_na} {
        if {![dict exists $parameters $name]} { error "trim: the model parameters have no $name" }
    }
    set choices {}
    foreach delay $replica_ns current $cell_na {
        set die [dict merge $parameters [dict create t_replica_ns $delay i_cell_na $current]]
        lappend choices [trim_die $image [model_plusargs $die]]
    }
    return $choices
}

proc ::trim::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "trim: a spread needs two values or more" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc ::trim::mean {values} {
    if {[llength $values] == 0} { error "trim: a mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Smallest cell current at which the BIST still passes at CODE, by bisection between no
# current (which must fail) and the corner's own (which must pass).
proc ::trim::current_floor {image parameters code {steps 10}} {
    set high [dict get $parameters i_cell_na]
    set low 0.0
    if {[bist $image [model_plusargs [dict replace $parameters i_cell_na $high]] $code] ne "pass"} {
        error "trim: the corner's own cell current fails at code $code"
    }
    if {[bist $image [model_plusargs [dict replace $parameters i_cell_na $low]] $code] ne "fail"} {
        error "trim: the BIST passes at code $code with no cell current"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[bist $image [model_plusargs [dict replace $parameters i_cell_na $middle]] $code] eq "pass"} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}
