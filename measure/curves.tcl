source [file join [file dirname [info script]] waveform.tcl]

namespace eval curves {}

# The last whole unit intervals of a record, at most a PRBS7 period of them, with
# one interval left at each end for the folded traces. Returns a dict: start count.
proc curves::last_period {times ui} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set count [expr {min(127, int(floor($span / $ui)) - 2)}]
    if {$count < 8} {
        error "the record spans [format %.3g [expr {$span / $ui}]] unit intervals, too few for an eye"
    }
    return [dict create start [expr {[lindex $times end] - ($count + 1) * $ui}] count $count]
}

# Sampling phase of the widest vertical eye when the bit pattern is not known.
# Each phase's samples are split at their own mean, and the opening is the lowest
# sample above it less the highest below. A clean record is equally open over the
# whole flat part of a bit, so the phase returned is the middle of the longest run
# of phases within 5 % of the widest. Returns a dict: phase opening.
proc curves::phase {times values ui start count {steps 64}} {
    if {$ui <= 0 || $count < 2 || $steps < 1} {
        error "unit interval, count and steps must be positive"
    }
    set openings {}
    for {set i 0} {$i < $steps} {incr i} {
        set phase [expr {$i * $ui / $steps}]
        set samples {}
        for {set k 0} {$k < $count} {incr k} {
            lappend samples [waveform::at $times $values [expr {$start + $k * $ui + $phase}]]
        }
        set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
        set above {}
        set below {}
        foreach sample $samples {
            if {$sample > $mean} {
                lappend above $sample
            } else {
                lappend below $sample
            }
        }
        if {[llength $above] && [llength $below]} {
            lappend openings [expr {[tcl::mathfunc::min {*}$above] - [tcl::mathfunc::max {*}$below]}]
        } else {
            lappend openings -Inf
        }
    }
    set best [tcl::mathfunc::max {*}$openings]
    if {$best == -Inf} {
        error "the record holds one level only, so it has no eye"
    }

    # LONGEST RUN NEAR THE WIDEST, ROUND THE UNIT INTERVAL
    # Runs are counted from their first phase only. When every phase is near the
    # widest there is no first phase, and phase 0 is as good as any.
    set floor [expr {$best - 0.05 * abs($best)}]
    set longest 0
    set middle 0
    for {set first 0} {$first < $steps} {incr first} {
        set before [expr {($first + $steps - 1) % $steps}]
        if {[lindex $openings $first] < $floor || [lindex $openings $before] >= $floor} {
            continue
        }
        set length 0
        while {$length < $steps && [lindex $openings [expr {($first + $length) % $steps}]] >= $floor} {
            incr length
        }
        if {$length > $longest} {
            set longest $length
            set middle [expr {($first + ($length - 1) / 2.0)}]
        }
    }
    set phase [expr {fmod($middle, $steps) * $ui / $steps}]
    return [dict create phase $phase opening $best]
}

# Traces of two unit intervals, each centred on the sampling instant of bit k
# (start + k*ui + phase), as lists of {time-from-centre value}. Bits whose window
# leaves the record are dropped.
proc curves::fold {times values ui start count phase} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set traces {}
    for {set k 0} {$k < $count} {incr k} {
        set centre [expr {$start + $k * $ui + $phase}]
        set from [expr {$centre - $ui}]
        set to [expr {$centre + $ui}]
        if {$from < $first || $to > $last} {
            continue
        }
        set trace [list [list [expr {-$ui}] [waveform::at $times $values $from]]]
        foreach t $times v $values {
            if {$t > $from && $t < $to} {
                lappend trace [list [expr {$t - $centre}] $v]
            }
        }
        lappend trace [list $ui [waveform::at $times $values $to]]
        lappend traces $trace
    }
    if {![llength $traces]} {
        error "no bit of the record has a whole window of two unit intervals"
    }
    return $traces
}

# Traces for gnuplot, one block each, time and value scaled
proc curves::write_traces {path traces time_scale value_scale} {
    set channel [open $path w]
    foreach trace $traces {
        foreach point $trace {
            lassign $point t v
            puts $channel [format "%.6g %.6g" [expr {$t * $time_scale}] [expr {$v * $value_scale}]]
        }
        puts $channel ""
    }
    close $channel
}
