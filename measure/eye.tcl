source [file join [file dirname [info script]] waveform.tcl]

namespace eval eye {}

# PRBS7, x^7 + x^6 + 1, from the all-ones state; one period of 127 bits
proc eye::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < 127} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        lappend bits $bit
        set state [expr {(($state << 1) | $bit) & 0x7f}]
    }
    return $bits
}

# One PRBS7 period, then a run of 72 ones and one of 72 zeros, each followed by
# 24 alternating bits that start with the opposite bit
proc eye::identical_bits {} {
    set bits [eye::prbs7]
    foreach {run first} {1 0 0 1} {
        lappend bits {*}[lrepeat 72 $run]
        for {set i 0} {$i < 24} {incr i} {
            lappend bits [expr {$i % 2 ? 1 - $first : $first}]
        }
    }
    return $bits
}

# Samples of bit k at start + k*ui + delay, for every bit of the list
proc eye::samples {times values start ui bits delay} {
    set found {}
    set k 0
    foreach bit $bits {
        lappend found [waveform::at $times $values [expr {$start + $k * $ui + $delay}]]
        incr k
    }
    return $found
}

proc eye::opening {samples bits} {
    set ones {}
    set zeros {}
    foreach value $samples bit $bits {
        if {$bit} {
            lappend ones $value
        } else {
            lappend zeros $value
        }
    }
    if {![llength $ones] || ![llength $zeros]} {
        error "the pattern needs both ones and zeros"
    }
    return [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]
}

# Vertical eye at the widest phase. The delay is searched over [0, span) in
# steps of ui/steps, so the receiver's latency needs no guess.
# Returns a dict: height (V), delay (s).
proc eye::widest {times values start ui bits {span_ui 3} {steps 64}} {
    if {$ui <= 0 || $steps < 1} {
        error "unit interval and steps must be positive"
    }
    set best -Inf
    set best_delay 0.0
    for {set i 0} {$i < $span_ui * $steps} {incr i} {
        set delay [expr {$i * $ui / $steps}]
        set height [eye::opening [eye::samples $times $values $start $ui $bits $delay] $bits]
        if {$height > $best} {
            set best $height
            set best_delay $delay
        }
    }
    return [dict create height $best delay $best_delay]
}

# Bit errors at one phase. The limiting amplifier's own offset loop removes the
# photocurrent's average (the period mean less the dark level) and nothing else,
# so an offset left by the trim still moves the threshold.
proc eye::errors {times values start ui bits delay dark} {
    set mean [waveform::mean $times $values $start [expr {$start + [llength $bits] * $ui}]]
    set threshold [expr {$mean - $dark}]
    set errors 0
    foreach value [eye::samples $times $values $start $ui $bits $delay] bit $bits {
        if {($value > $threshold) != $bit} {
            incr errors
        }
    }
    return $errors
}

# How much an eye closes against a reference eye, in percent of the reference
proc eye::closure {reference height} {
    if {![string is double -strict $reference] || ![string is double -strict $height]} {
        error "eye heights '$reference' and '$height' are not numbers"
    }
    if {$reference <= 0} {
        error "the reference eye is closed ($reference V)"
    }
    return [expr {100.0 * (1.0 - $height / $reference)}]
}
