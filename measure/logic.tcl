namespace eval logic {}

proc logic::lines_matching {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# Failed checks of one logic_tb run. Its closing count must agree with the FAIL
# lines it printed, so a run cut short or a count out of step fails.
proc logic::bench_failures {text} {
    set summaries [regexp -all -inline -line \
        {^logic_tb group (\d+): (\d+) cases, (\d+) failed checks$} $text]
    if {[llength $summaries] == 0} {
        error "the logic bench printed no closing count"
    }
    if {[llength $summaries] > 4} {
        error "the logic bench printed more than one closing count"
    }
    lassign $summaries whole group cases count
    if {$cases == 0} {
        error "the logic bench ran no case"
    }
    set printed [logic::lines_matching $text {^FAIL }]
    if {$printed != $count} {
        error "the logic bench counts $count failed checks but printed $printed"
    }
    return $count
}

# Outputs of sar_fsm that reset_tb saw unknown after reset was asserted. Some
# outputs must have been unknown before reset, or the test could not see one.
proc logic::unknown_outputs {text} {
    set summaries [regexp -all -inline -line \
        {^reset_tb: (\d+) of (\d+) outputs unknown before reset, (\d+) unknown after it, (\d+) samples$} $text]
    if {[llength $summaries] == 0} {
        error "the reset test printed no closing count"
    }
    if {[llength $summaries] > 5} {
        error "the reset test printed more than one closing count"
    }
    lassign $summaries whole before outputs after samples
    if {$before == 0 || $samples == 0} {
        error "the reset test saw $before unknown outputs before reset in $samples samples, so it can't tell an unknown"
    }
    set printed [logic::lines_matching $text {^FAIL reset_tb: }]
    if {$printed != $after} {
        error "the reset test counts $after unknown outputs but printed $printed"
    }
    return $after
}
