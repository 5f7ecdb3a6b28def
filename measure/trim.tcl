source [file join [file dirname [info script]] waveform.tcl]

namespace eval trim {}

# Settling time after the supply ramp: the last time in [ramp_end, read] at which
# either signal leaves its band around its mean over the last ns before read.
# A signal still drifting by half its band over the last 50 ns has not settled,
# and the whole window is returned.
proc trim::startup {times signals tolerances ramp_end read} {
    if {$read <= $ramp_end + 60e-9} {
        error "the read time must lie more than 60 ns after the ramp"
    }
    set last $ramp_end
    foreach values $signals tolerance $tolerances {
        set final [waveform::mean $times $values [expr {$read - 1e-9}] $read]
        set early [waveform::mean $times $values [expr {$read - 51e-9}] [expr {$read - 50e-9}]]
        if {abs($early - $final) > 0.5 * $tolerance} {
            return [expr {$read - $ramp_end}]
        }
        foreach t $times v $values {
            if {$t >= $ramp_end && $t <= $read && abs($v - $final) > $tolerance && $t > $last} {
                set last $t
            }
        }
    }
    return [expr {$last - $ramp_end}]
}

# The DAC adds unit * (63.5 - k) to outp - outn, where k = 2 code + half counts
# half units on the outp side. Two readings at known k give the offset at the
# balanced point k = 63.5 and the unit.
proc trim::balanced_offset {reading1 k1 reading2 k2} {
    if {$k1 == $k2} {
        error "two readings at the same DAC setting can't give a slope"
    }
    foreach k [list $k1 $k2] {
        if {$k < 0 || $k > 127 || $k != int($k)} {
            error "DAC setting $k is not a count of half units from 0 to 127"
        }
    }
    set unit [expr {-($reading2 - $reading1) / double($k2 - $k1)}]
    return [dict create offset [expr {$reading1 - $unit * (63.5 - $k1)}] unit $unit]
}

# The code that rounding keeps for an offset and unit, with the half unit moved to outp
proc trim::rounded_code {offset unit} {
    set code [expr {round(($offset / $unit + 62.5) / 2.0)}]
    return [expr {max(0, min(63, $code))}]
}
