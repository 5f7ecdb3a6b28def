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

# Return time after a wake: the last time in [from, to] at which the signal lies
# outside target +/- tolerance, counted from from. A signal still outside the band
# over the last ns of the window has not returned, and has no return time: that
# is an error, since the whole window would read as a time within it.
proc trim::return_time {times values target tolerance from to} {
    if {$to <= $from + 1e-9} {
        error "the window from $from to $to s is too short"
    }
    if {$tolerance <= 0} {
        error "the tolerance must be positive"
    }
    set end [waveform::mean $times $values [expr {$to - 1e-9}] $to]
    if {abs($end - $target) > $tolerance} {
        error "the signal has not returned within $tolerance of $target by $to s: it ends at $end"
    }
    set last $from
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && abs($v - $target) > $tolerance} {
            set last $t
        }
    }
    return [expr {$last - $from}]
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

# Where an offset lies on the scale of kept codes: the code that rounding keeps
# is the nearest whole number, with the half unit moved to outp
proc trim::position {offset unit} {
    if {$unit <= 0} {
        error "the DAC unit $unit is not positive"
    }
    return [expr {($offset / $unit + 62.5) / 2.0}]
}

proc trim::rounded_code {offset unit} {
    set code [expr {round([trim::position $offset $unit])}]
    return [expr {max(0, min(63, $code))}]
}

# The DAC setting k = 2 code + half at which outp - outn would be zero
proc trim::null {offset unit} {
    return [expr {2.0 * [trim::position $offset $unit] + 1.0}]
}

# Half units by which a kept setting lies outside (null - 1, null + 1], the
# settings that the two crossed searches can keep whatever the comparator's
# offset; 0 inside
proc trim::setting_error {k null} {
    if {![string is integer -strict $k] || $k < 0 || $k > 127} {
        error "DAC setting $k is not a count of half units from 0 to 127"
    }
    if {$k <= $null - 1.0} {
        return [expr {int(floor($null - 1.0 - $k)) + 1}]
    }
    if {$k > $null + 1.0} {
        return [expr {int(ceil($k - $null - 1.0))}]
    }
    return 0
}

# The code and half unit that a trim table holds at time t, each level read
# against threshold
proc trim::code_at {table t threshold} {
    set times [waveform::column $table time]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [waveform::at $times [waveform::column $table code$bit] $t]
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    set half [expr {[waveform::at $times [waveform::column $table half] $t] > $threshold}]
    return [list $code $half]
}

# The first time at which values rises through threshold, interpolated
proc trim::rise_time {times values threshold} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne "" && $previous_v <= $threshold && $v > $threshold} {
            return [expr {$previous_t + ($threshold - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "the vector never rises through $threshold"
}

# The codes that the straight and the crossed search keep. The straight code
# stands on the bus from the swap's rise to the next clock edge. The crossed code
# never reaches the bus, since the FSM loads the sum at once: its upper bits stand
# there through the last trial, and its LSB is kept when that trial's decision is
# low (decision xor swap). Each is read settle after or before the edge.
proc trim::search_codes {table threshold settle} {
    set times [waveform::column $table time]
    set swap_rise [trim::rise_time $times [waveform::column $table swap] $threshold]
    set done_rise [trim::rise_time $times [waveform::column $table done] $threshold]
    if {$done_rise <= $swap_rise + $settle} {
        error "done rose before the crossed search"
    }
    lassign [trim::code_at $table [expr {$swap_rise + $settle}] $threshold] straight
    set last_trial [expr {$done_rise - $settle}]
    lassign [trim::code_at $table $last_trial $threshold] trial
    if {($trial & 1) == 0} {
        error "the bus holds $trial before done, not a trial of the LSB"
    }
    set decision [waveform::at $times [waveform::column $table decision] $last_trial]
    set crossed [expr {$trial - ($decision > $threshold)}]
    return [list $straight $crossed]
}

# The code that a trim with light must keep, from readings that exclude that
# trim's own result: the dark reading at code 0 and after the dark trim (at k
# half units) give the balanced offset and the unit, and the reading at code 0
# with light adds the photocurrent times the DC transimpedance.
proc trim::lit_prediction {dark_zero dark_kept k lit_zero} {
    set dark [trim::balanced_offset $dark_zero 0 $dark_kept $k]
    set unit [dict get $dark unit]
    set offset [expr {[dict get $dark offset] + $lit_zero - $dark_zero}]
    return [dict create unit $unit offset $offset position [trim::position $offset $unit] \
        code [trim::rounded_code $offset $unit] null [trim::null $offset $unit]]
}
