# Trim bench: model parameters, die draws and the trim procedure at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model parameters.tcl]
source [file join $root trim dies.tcl]
source [file join $root trim trim.tcl]

set die_count 100

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "trim bench: $name is not set" }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# bins 0 to 7 are the trimmed dies by chosen code, 8 and 9 the two kinds counted apart
proc histogram {path corner counts} {
    set out [open $path w]
    puts $out "# trim bench at $corner, 0.55 V: BIST on the model, dies from mismatch runs of the schematic blocks"
    puts $out "# bin label dies"
    for {set code 0} {$code < 8} {incr code} {
        puts $out "$code $code [dict get $counts dies_code_$code]"
    }
    puts $out "8 first_pass_7 [dict get $counts dies_first_pass_7]"
    puts $out "9 no_pass [dict get $counts dies_failed]"
    close $out
}

proc main {} {
    global root die_count
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set directory [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]

    set parameters [model_parameters $header $netlist [file join $directory model]]
    set out [open [file join $directory model_parameters.txt] w]
    dict for {name value} $parameters { puts $out "$name $value" }
    close $out

    set draws [dies::draw $header $netlist [file join $directory dies] $die_count]

    set replica_ns [dies::scale [dict get $draws replica_ns] [dict get $draws nominal_replica_ns] [dict get $parameters t_replica_ns]]
    set cell_na [dies::scale [dict get $draws cell_na] [dict get $draws nominal_cell_na] [dict get $parameters i_cell_na]]
    set replica_sigma [trim::sigma $replica_ns]
    set cell_sigma [trim::sigma $cell_na]
    # Copies without mismatch come out equal to every digit, so a spread under 0.1 % of
    # the mean means the kit's mismatch never came on.
    if {$replica_sigma < 1e-3 * [trim::mean $replica_ns] || $cell_sigma < 1e-3 * [trim::mean $cell_na]} {
        error "trim bench: the die draws do not spread ($replica_sigma ns, $cell_sigma nA)"
    }

    set image [trim::compile [file join $directory trim]]
    set choices [trim::run $image $parameters $replica_ns $cell_na]
    set counts [trim::tally $choices]
    set nominal [trim::trim_die $image [model_plusargs $parameters]]
    histogram [file join $directory trim_histogram.txt] $corner $counts

    set dies [open [file join $directory dies.txt] w]
    puts $dies "# die t_replica_ns i_cell_na first_pass chosen_code"
    set die 0
    foreach delay $replica_ns current $cell_na choice $choices {
        puts $dies [format "%d %.4f %.2f %d %d" $die $delay $current [dict get $choice first] [dict get $choice code]]
        incr die
    }
    close $dies

    figure share_trimmed_pct [dict get $counts share_trimmed_pct]
    foreach name {dies dies_code_0 dies_code_1 dies_code_2 dies_code_3 dies_code_4 dies_code_5 dies_code_6 dies_code_7 dies_first_pass_7 dies_failed} {
        figure $name [dict get $counts $name]
    }
    figure t_replica_sigma_ns $replica_sigma
    figure i_cell_sigma_na $cell_sigma
    figure t_replica_mean_ns [trim::mean $replica_ns]
    figure i_cell_mean_na [trim::mean $cell_na]
    figure t_replica_model_ns [dict get $parameters t_replica_ns]
    figure i_cell_model_na [dict get $parameters i_cell_na]
    figure t_replica_nominal_ns [dict get $draws nominal_replica_ns]
    figure i_cell_nominal_na [dict get $draws nominal_cell_na]
    figure t_replica_row_ns [dict get $draws row_replica_ns]
    figure i_cell_row_na [dict get $draws row_cell_na]

    # read-current floor of the nominal die at its first passing code
    figure nominal_first_pass [dict get $nominal first]
    if {[dict get $nominal first] >= 0} {
        figure i_cell_floor_na [trim::current_floor $image $parameters [dict get $nominal first]]
    }
}

if {[catch main message]} {
    puts stderr "trim bench: $message"
    exit 1
}
