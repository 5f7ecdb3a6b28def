namespace eval flow {}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Setup and hold slack of one corner's session, from OpenSTA's
# "worst slack max" and "worst slack min" lines
proc flow::corner_slacks {text} {
    set result [dict create]
    foreach {kind figure} {max setup min hold} {
        set found [regexp -all -inline -line "^worst slack $kind (\\S+)$" $text]
        if {[llength $found] != 2} {
            error "the timing report has [expr {[llength $found] / 2}] worst $kind slack lines, where one is due"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
            error "the worst $kind slack '$value' is not a finite number"
        }
        dict set result $figure $value
    }
    return $result
}

# The least setup and hold slack over corners, from a dict of corner names and
# their reports, with the corner where each was found
proc flow::worst_slacks {reports} {
    if {[dict size $reports] == 0} {
        error "no corner's timing report was given"
    }
    set worst [dict create]
    dict for {corner text} $reports {
        if {[catch {flow::corner_slacks $text} slacks]} {
            error "corner $corner: $slacks"
        }
        foreach figure {setup hold} {
            set value [dict get $slacks $figure]
            if {![dict exists $worst $figure] || $value < [dict get $worst $figure]} {
                dict set worst $figure $value
                dict set worst ${figure}_corner $corner
            }
        }
    }
    return $worst
}

# Violations left in the detailed router's DRC report, which holds three lines
# for each (type, sources, box) and nothing for a clean block
proc flow::drc_violations {text} {
    set patterns {{^\s*violation type:\s*\S} {^\s*srcs:} {^\s*bbox = \(}}
    set count 0
    set field 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp [lindex $patterns $field] $line]} {
            error "unparsed line in the DRC report: $line"
        }
        set field [expr {($field + 1) % 3}]
        if {$field == 0} {
            incr count
        }
    }
    if {$field != 0} {
        error "the DRC report ends inside an entry"
    }
    return $count
}

# Nets with antenna violations, from check_antennas in a timing session
proc flow::antenna_violations {text} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $found] != 2} {
        error "the timing report has [expr {[llength $found] / 2}] antenna counts, where one is due"
    }
    return [lindex $found 1]
}

# Every figure of a flow run in build/flow
proc flow::figures {work} {
    set reports [dict create]
    foreach corner {slow fast} {
        dict set reports $corner [flow::read_file [file join $work timing_$corner.rpt]]
    }
    set result [flow::worst_slacks $reports]
    set drc [flow::drc_violations [flow::read_file \
        [file join $work reports ihp-sg13g2 sar_fsm base 5_route_drc.rpt]]]
    set antenna [flow::antenna_violations [dict get $reports slow]]
    dict set result drc $drc
    dict set result antenna $antenna
    dict set result violations [expr {$drc + $antenna}]
    return $result
}
