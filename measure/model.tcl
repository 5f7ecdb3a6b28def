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

# Low -3 dB frequency of a high-pass: the first point below the reference where
# the magnitude falls through the reference's, less 3.01 dB, going down. The
# crossing is interpolated in dB against log frequency.
proc model::low_corner {freqs mags reference_hz} {
    set threshold [expr {20.0 * log10([model::at $freqs $mags $reference_hz]) - 10.0 * log10(2.0)}]
    set previous_f {}
    foreach f [lreverse $freqs] mag [lreverse $mags] {
        set level [expr {20.0 * log10($mag)}]
        if {$f < $reference_hz && $previous_f ne "" && $previous_level >= $threshold && $level < $threshold} {
            set share [expr {($previous_level - $threshold) / ($previous_level - $level)}]
            return [expr {$previous_f * pow($f / $previous_f, $share)}]
        }
        if {$f <= $reference_hz} {
            set previous_f $f
            set previous_level $level
        }
    }
    error "the response never falls 3 dB below its value at $reference_hz Hz on the low side"
}

proc model::check_record {times values} {
    if {[llength $times] < 10 || [llength $times] != [llength $values]} {
        error "a record needs ten or more samples, each with a time"
    }
    set previous -Inf
    foreach t $times value $values {
        if {![model::number $t] || ![model::number $value]} {
            error "'$t $value' is not a pair of numbers"
        }
        if {$t <= $previous} {
            error "times must rise, $t follows $previous"
        }
        set previous $t
    }
}

proc model::mean_after {times values from} {
    set sum 0.0
    set count 0
    foreach t $times value $values {
        if {$t >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample after $from s"
    }
    return [expr {$sum / $count}]
}

# Return of the output after pd falls at fall_s, fitted as
#   v(t) = final + (idle - final) exp(-(t - fall_s) / tau)
# with idle the last sample before the fall and final the mean of the record's
# last tenth. tau is the least-squares slope of ln|v - final| against t over the
# part of the return between 80 % and 5 % of the whole step, which leaves out
# the first slewing and the noise at the end.
# Returns a dict: tau, idle, final, points.
proc model::wake_tau {times values fall_s} {
    model::check_record $times $values
    set end [lindex $times end]
    if {$fall_s <= [lindex $times 0] || $fall_s >= $end} {
        error "pd falls at $fall_s s, outside the record"
    }
    set idle {}
    foreach t $times value $values {
        if {$t < $fall_s} {
            set idle $value
        }
    }
    set final [model::mean_after $times $values [expr {$end - 0.1 * ($end - $fall_s)}]]
    set step [expr {$idle - $final}]
    if {abs($step) < 1e-4} {
        error "the output moves [expr {abs($step) * 1e3}] mV over the wake, too little to fit"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach t $times value $values {
        if {$t <= $fall_s} {
            continue
        }
        set share [expr {($value - $final) / $step}]
        if {$share < 0.8 && $share > 0.05} {
            set x [expr {$t - $fall_s}]
            set y [expr {log($share)}]
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
    }
    if {$n < 5} {
        error "$n samples on the return between 80 % and 5 % of the step, too few for a fit"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "the output moves away from its final level after pd falls"
    }
    # The final level is only as good as the return is complete where it is read
    set tau [expr {-1.0 / $slope}]
    set left [expr {exp(-0.9 * ($end - $fall_s) / $tau)}]
    if {$left > 0.02} {
        error "the output is still [format %.1f [expr {100.0 * $left}]] % of the step from its final level where that is read"
    }
    return [dict create tau $tau idle $idle final $final points $n]
}

# Largest average photocurrent at which the output stays within tolerance_v of
# its dark value, interpolated between the last point inside and the first one
# outside. The sweep starts in the dark.
proc model::loop_range {currents outputs tolerance_v} {
    if {[llength $currents] < 3 || [llength $currents] != [llength $outputs]} {
        error "a current sweep needs three or more points, each with an output"
    }
    set previous -Inf
    foreach current $currents output $outputs {
        if {![model::number $current] || ![model::number $output]} {
            error "'$current $output' is not a pair of numbers"
        }
        if {$current <= $previous} {
            error "currents must rise, $current follows $previous"
        }
        set previous $current
    }
    if {[lindex $currents 0] != 0} {
        error "the sweep starts at [lindex $currents 0] A, not in the dark"
    }
    set dark [lindex $outputs 0]
    set last_current 0.0
    set last_move 0.0
    foreach current [lrange $currents 1 end] output [lrange $outputs 1 end] {
        set move [expr {abs($output - $dark)}]
        if {$move >= $tolerance_v} {
            set share [expr {($tolerance_v - $last_move) / ($move - $last_move)}]
            return [expr {$last_current + $share * ($current - $last_current)}]
        }
        set last_current $current
        set last_move $move
    }
    error "the output stays within [expr {$tolerance_v * 1e3}] mV up to [lindex $currents end] A, the end of the sweep"
}

# Time from step_s until the output stays within tolerance_v of its final level,
# the mean of the record's last twentieth. The output must have settled well
# before the record ends.
proc model::settling_time {times values step_s tolerance_v} {
    model::check_record $times $values
    set end [lindex $times end]
    if {$step_s < [lindex $times 0] || $step_s >= $end} {
        error "the step at $step_s s lies outside the record"
    }
    set final [model::mean_after $times $values [expr {$end - 0.05 * ($end - $step_s)}]]
    set last_outside {}
    foreach t $times value $values {
        if {$t >= $step_s && abs($value - $final) > $tolerance_v} {
            set last_outside $t
        }
    }
    if {$last_outside eq ""} {
        error "the output never leaves [expr {$tolerance_v * 1e3}] mV of its final level after the step"
    }
    if {$last_outside > $step_s + 0.8 * ($end - $step_s)} {
        error "the output has not settled within the record's first 80 % after the step"
    }
    return [expr {$last_outside - $step_s}]
}

# Vertical eye against a fixed threshold: twice the nearer distance of the ones'
# lowest and the zeros' highest sample from it. A wander of the baseline, which
# the plain opening does not see, closes this eye.
proc model::threshold_eye {samples bits threshold} {
    if {[llength $samples] != [llength $bits]} {
        error "[llength $samples] samples for [llength $bits] bits"
    }
    set ones {}
    set zeros {}
    foreach value $samples bit $bits {
        if {![model::number $value]} {
            error "sample '$value' is not a number"
        }
        if {$bit} {
            lappend ones $value
        } else {
            lappend zeros $value
        }
    }
    if {![llength $ones] || ![llength $zeros]} {
        error "the pattern needs both ones and zeros"
    }
    return [expr {2.0 * min([tcl::mathfunc::min {*}$ones] - $threshold, $threshold - [tcl::mathfunc::max {*}$zeros])}]
}
