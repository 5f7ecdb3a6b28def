source [file join [file dirname [info script]] waveform.tcl]

namespace eval model {}

# A finite number, as ngspice and the testbench write it; nan and inf are not
proc model::number {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

proc model::check_sweep {freqs values} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $values]} {
        error "a sweep needs two or more frequencies, each with one value"
    }
    set previous 0.0
    foreach f $freqs value $values {
        if {![model::number $f] || ![model::number $value]} {
            error "'$f $value' is not a pair of numbers"
        }
        if {$f <= $previous} {
            error "frequencies must be positive and rising, $f follows $previous"
        }
        if {$value <= 0} {
            error "magnitude $value at $f Hz is not positive"
        }
        set previous $f
    }
}

# Magnitude at f, linear in log frequency between the points
proc model::at {freqs mags f} {
    model::check_sweep $freqs $mags
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "$f Hz lies outside the sweep"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $f} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set m0 [lindex $mags [expr {$i - 1}]]
            set m1 [lindex $mags $i]
            return [expr {$m0 + ($m1 - $m0) * log($f / $f0) / log($f1 / $f0)}]
        }
    }
    return [lindex $mags end]
}

# -3 dB frequency: the first point above the reference where the magnitude falls
# through the reference's, less 3.01 dB. The crossing is interpolated in dB
# against log frequency.
proc model::bandwidth {freqs mags reference_hz} {
    set threshold [expr {20.0 * log10([model::at $freqs $mags $reference_hz]) - 10.0 * log10(2.0)}]
    set previous_f {}
    foreach f $freqs mag $mags {
        set level [expr {20.0 * log10($mag)}]
        if {$f > $reference_hz && $previous_f ne "" && $previous_level >= $threshold && $level < $threshold} {
            set share [expr {($previous_level - $threshold) / ($previous_level - $level)}]
            return [expr {$previous_f * pow($f / $previous_f, $share)}]
        }
        if {$f >= $reference_hz} {
            set previous_f $f
            set previous_level $level
        }
    }
    error "the response never falls 3 dB below its value at $reference_hz Hz"
}

# Highest point above the reference against the reference, in dB, never negative
proc model::peaking {freqs mags reference_hz} {
    set reference [model::at $freqs $mags $reference_hz]
    set highest $reference
    foreach f $freqs mag $mags {
        if {$f >= $reference_hz && $mag > $highest} {
            set highest $mag
        }
    }
    return [expr {20.0 * log10($highest / $reference)}]
}

# Magnitude of a complex pole pair, unity at DC
proc model::pair {f f0 q} {
    set x [expr {$f / $f0}]
    return [expr {1.0 / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
}

proc model::misfit {freqs mags gain f0 q} {
    set sum 0.0
    foreach f $freqs mag $mags {
        set sum [expr {$sum + (20.0 * log10($gain * [model::pair $f $f0 $q] / $mag)) ** 2}]
    }
    return [expr {sqrt($sum / [llength $freqs])}]
}

# F0 and Q of a pole pair under the gain, by least squares on the magnitude in dB
# between from_hz and to_hz. Nelder-Mead over log f0 and log Q, from the band's
# -3 dB point (or its top) and Q = 0.7.
# Returns a dict: f0, q, rms_db (the residual), points.
proc model::fit_pair {freqs mags gain from_hz to_hz} {
    model::check_sweep $freqs $mags
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    set band_f {}
    set band_m {}
    foreach f $freqs mag $mags {
        if {$f >= $from_hz && $f <= $to_hz} {
            lappend band_f $f
            lappend band_m $mag
        }
    }
    if {[llength $band_f] < 5} {
        error "[llength $band_f] points between $from_hz and $to_hz Hz, too few for a fit"
    }
    set start_f0 [lindex $band_f end]
    foreach f $band_f mag $band_m {
        if {$mag < $gain / sqrt(2.0)} {
            set start_f0 $f
            break
        }
    }

    set cost {{point} {
        upvar 1 band_f band_f band_m band_m gain gain
        lassign $point u v
        return [model::misfit $band_f $band_m $gain [expr {exp($u)}] [expr {exp($v)}]]
    }}
    set simplex {}
    foreach point [list [list [expr {log($start_f0)}] [expr {log(0.7)}]] \
                       [list [expr {log($start_f0) + 0.2}] [expr {log(0.7)}]] \
                       [list [expr {log($start_f0)}] [expr {log(0.7) + 0.2}]]] {
        lappend simplex [list [apply $cost $point] $point]
    }
    for {set iteration 0} {$iteration < 400} {incr iteration} {
        set simplex [lsort -real -index 0 $simplex]
        lassign [lindex $simplex 0] best_cost best
        lassign [lindex $simplex 1] middle_cost middle
        lassign [lindex $simplex 2] worst_cost worst
        if {$worst_cost - $best_cost < 1e-12 && abs([lindex $worst 0] - [lindex $best 0]) < 1e-9
                && abs([lindex $worst 1] - [lindex $best 1]) < 1e-9} {
            break
        }
        set centre [lmap a $best b $middle {expr {0.5 * ($a + $b)}}]
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflected_cost [apply $cost $reflected]
        if {$reflected_cost < $best_cost} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_cost [apply $cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset simplex 2 [list $expanded_cost $expanded]
            } else {
                lset simplex 2 [list $reflected_cost $reflected]
            }
        } elseif {$reflected_cost < $middle_cost} {
            lset simplex 2 [list $reflected_cost $reflected]
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_cost [apply $cost $contracted]
            if {$contracted_cost < $worst_cost} {
                lset simplex 2 [list $contracted_cost $contracted]
            } else {
                foreach i {1 2} {
                    set point [lmap b $best p [lindex $simplex $i 1] {expr {0.5 * ($b + $p)}}]
                    lset simplex $i [list [apply $cost $point] $point]
                }
            }
        }
    }
    lassign [lindex [lsort -real -index 0 $simplex] 0] rms point
    return [dict create f0 [expr {exp([lindex $point 0])}] q [expr {exp([lindex $point 1])}] \
        rms_db $rms points [llength $band_f]]
}

# Amplitude of the tone at frequency_hz in a uniformly sampled record, by
# correlation over the whole periods that the record holds. The record's mean is
# removed first, so a DC level does not leak in.
proc model::tone_amplitude {times values frequency_hz} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a tone record needs two or more samples, each with a time"
    }
    if {$frequency_hz <= 0} {
        error "tone frequency $frequency_hz is not positive"
    }
    set t0 [lindex $times 0]
    set step [expr {([lindex $times end] - $t0) / ([llength $times] - 1)}]
    set periods [expr {int(($step * [llength $times]) * $frequency_hz * (1.0 + 1e-9))}]
    if {$periods < 1} {
        error "the record is shorter than one period of $frequency_hz Hz"
    }
    set count [expr {int(round($periods / ($frequency_hz * $step)))}]
    set count [expr {min($count, [llength $times])}]
    set used [lrange $values 0 [expr {$count - 1}]]
    set mean [expr {[tcl::mathop::+ {*}$used] / double($count)}]
    set in_phase 0.0
    set quadrature 0.0
    set omega [expr {2.0 * acos(-1.0) * $frequency_hz}]
    foreach t [lrange $times 0 [expr {$count - 1}]] value $used {
        set angle [expr {$omega * ($t - $t0)}]
        set in_phase [expr {$in_phase + ($value - $mean) * sin($angle)}]
        set quadrature [expr {$quadrature + ($value - $mean) * cos($angle)}]
    }
    return [expr {2.0 / $count * hypot($in_phase, $quadrature)}]
}

# White input-referred current density that gives the same integral over the band
proc model::white_density {total_a from_hz to_hz} {
    if {![model::number $total_a] || $total_a <= 0} {
        error "integrated noise '$total_a' is not a positive number"
    }
    if {$to_hz <= $from_hz} {
        error "empty noise band $from_hz to $to_hz Hz"
    }
    return [expr {$total_a / sqrt($to_hz - $from_hz)}]
}

# Log-spaced frequencies from from_hz to to_hz, per_decade points a decade
proc model::frequencies {from_hz to_hz per_decade} {
    if {$from_hz <= 0 || $to_hz <= $from_hz || $per_decade < 1} {
        error "no frequency grid from $from_hz to $to_hz Hz"
    }
    set count [expr {int(ceil($per_decade * log10($to_hz / $from_hz)))}]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$from_hz * pow($to_hz / $from_hz, double($i) / $count)}]
    }
    return $grid
}
