# Magnitude of gain times a pole pair over a log grid, per_decade points a decade
proc pair_sweep {gain f0 q from to per_decade} {
    set freqs [model::frequencies $from $to $per_decade]
    return [list $freqs [lmap f $freqs {expr {$gain * [model::pair $f $f0 $q]}}]]
}

proc single_pole {freqs corner} {
    return [lmap f $freqs {expr {1.0 / sqrt(1.0 + ($f / $corner) ** 2)}}]
}

# Analytic -3 dB point of a pole pair
proc pair_bandwidth {f0 q} {
    set a [expr {1.0 - 0.5 / ($q * $q)}]
    return [expr {$f0 * sqrt($a + sqrt($a * $a + 1.0))}]
}

# A flat response with one dip of depth_db (a narrow Gaussian in log frequency)
proc dip {freqs centre depth_db} {
    return [lmap f $freqs {expr {pow(10.0, -$depth_db / 20.0 * exp(-1.0 * (log10($f / $centre) / 0.05) ** 2))}}]
}

proc tone {frequency amplitude phase offset periods} {
    set times {}
    set values {}
    set count [expr {int(round($periods / $frequency / 1e-12))}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {2e-9 + $i * 1e-12}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * acos(-1.0) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

check "fit: f0 5 GHz and Q 0.8 recovered within 1 %" {
    lassign [pair_sweep 480.0 5e9 0.8 1e6 20e9 50] freqs mags
    set bw [model::bandwidth $freqs $mags 100e6]
    set pair [model::fit_pair $freqs $mags 480.0 100e6 [expr {1.5 * $bw}]]
    near [dict get $pair f0] 5e9 50e6
    near [dict get $pair q] 0.8 0.008
    if {[dict get $pair rms_db] > 1e-3} { error "residual [dict get $pair rms_db] dB on an exact pair" }
}
check "fit: an overdamped pair at 3 GHz, Q 0.55" {
    lassign [pair_sweep 300.0 3e9 0.55 1e6 20e9 50] freqs mags
    set pair [model::fit_pair $freqs $mags 300.0 100e6 [expr {1.5 * [model::bandwidth $freqs $mags 100e6]}]]
    near [dict get $pair f0] 3e9 30e6
    near [dict get $pair q] 0.55 0.0055
}
check "fit: a peaked pair, Q 1.5, from a start near Q 0.7" {
    lassign [pair_sweep 500.0 4e9 1.5 1e6 20e9 50] freqs mags
    set pair [model::fit_pair $freqs $mags 500.0 100e6 [expr {1.5 * [model::bandwidth $freqs $mags 100e6]}]]
    near [dict get $pair f0] 4e9 40e6
    near [dict get $pair q] 1.5 0.015
}
check "fit: a gain twice too high shows in the residual" {
    lassign [pair_sweep 480.0 5e9 0.8 1e6 20e9 50] freqs mags
    set pair [model::fit_pair $freqs $mags 960.0 100e6 7.5e9]
    if {[dict get $pair rms_db] < 3.0} { error "residual [dict get $pair rms_db] dB for a 6 dB gain error" }
}
check "fit: too few points, a garbled value or a falling grid fails" {
    lassign [pair_sweep 480.0 5e9 0.8 1e6 20e9 50] freqs mags
    fails {model::fit_pair $freqs $mags 480.0 1e9 1.05e9} "*too few*"
    fails {model::fit_pair $freqs [lreplace $mags 3 3 nan] 480.0 100e6 7e9} "*not a pair of numbers*"
    fails {model::fit_pair [lreverse $freqs] $mags 480.0 100e6 7e9} "*rising*"
    fails {model::fit_pair $freqs [lreplace $mags 3 3 0.0] 480.0 100e6 7e9} "*not positive*"
    fails {model::fit_pair $freqs [lrange $mags 1 end] 480.0 100e6 7e9} "*each with one value*"
}

check "bandwidth: single pole at 3 GHz" {
    set freqs [model::frequencies 1e6 20e9 50]
    near [model::bandwidth $freqs [single_pole $freqs 3e9] 100e6] 3e9 6e6
}
check "bandwidth: pole pairs against the formula, Q 0.8 and 1.2" {
    foreach q {0.8 1.2} {
        lassign [pair_sweep 1.0 5e9 $q 1e6 30e9 50] freqs mags
        set want [pair_bandwidth 5e9 $q]
        near [model::bandwidth $freqs $mags 100e6] $want [expr {0.002 * $want}]
    }
}
check "bandwidth: taken against the reference, not the first point" {
    set freqs [model::frequencies 1e6 20e9 50]
    set mags [lmap f $freqs m [single_pole $freqs 3e9] {expr {$f < 30e6 ? 2.0 * $m : $m}}]
    near [model::bandwidth $freqs $mags 100e6] 3e9 6e6
}
check "bandwidth: the first dip below -3 dB wins, in either order" {
    set freqs [model::frequencies 1e6 20e9 100]
    set shallow_first [lmap a [dip $freqs 1e9 2.0] b [dip $freqs 4e9 6.0] {expr {$a * $b}}]
    set deep_first [lmap a [dip $freqs 1e9 6.0] b [dip $freqs 4e9 2.0] {expr {$a * $b}}]
    set late [model::bandwidth $freqs $shallow_first 100e6]
    set early [model::bandwidth $freqs $deep_first 100e6]
    if {$late < 3e9 || $late > 4e9} { error "shallow dip first: $late" }
    if {$early < 0.7e9 || $early > 1e9} { error "deep dip first: $early" }
}
check "bandwidth: a dip below the reference is not a crossing" {
    set freqs [model::frequencies 1e6 20e9 100]
    set mags [lmap a [dip $freqs 20e6 10.0] b [single_pole $freqs 3e9] {expr {$a * $b}}]
    near [model::bandwidth $freqs $mags 100e6] 3e9 6e6
}
check "bandwidth: a rising response or a reference off the sweep fails" {
    set freqs [model::frequencies 1e6 20e9 50]
    fails {model::bandwidth $freqs [lmap m [single_pole $freqs 3e9] {expr {1.0 / $m}}] 100e6} "*never falls*"
    fails {model::bandwidth $freqs [single_pole $freqs 3e9] 50e9} "*outside the sweep*"
    fails {model::bandwidth {} {} 100e6} "*two or more*"
}

check "peaking: a pole pair of Q 2 against the formula" {
    lassign [pair_sweep 1.0 5e9 2.0 1e6 30e9 400] freqs mags
    near [model::peaking $freqs $mags 100e6] [expr {20.0 * log10(2.0 / sqrt(1.0 - 1.0 / 16.0))}] 0.01
}
check "peaking: none for Q 0.5, never negative" {
    lassign [pair_sweep 1.0 5e9 0.5 1e6 30e9 50] freqs mags
    near [model::peaking $freqs $mags 100e6] 0.0 1e-12
}
check "peaking: the higher of two humps, in either order" {
    set freqs [model::frequencies 1e6 20e9 100]
    set a [lmap x [dip $freqs 1e9 -2.0] y [dip $freqs 4e9 -5.0] {expr {$x * $y}}]
    set b [lmap x [dip $freqs 1e9 -5.0] y [dip $freqs 4e9 -2.0] {expr {$x * $y}}]
    near [model::peaking $freqs $a 100e6] 5.0 0.05
    near [model::peaking $freqs $b 100e6] 5.0 0.05
}

check "tone: amplitude with a DC level and a phase" {
    lassign [tone 1e9 3e-3 0.7 5e-3 3] times values
    near [model::tone_amplitude $times $values 1e9] 3e-3 1e-8
}
check "tone: a part period past the whole ones is left out" {
    lassign [tone 1e9 3e-3 1.9 -4e-3 2.4] times values
    near [model::tone_amplitude $times $values 1e9] 3e-3 3e-8
}
check "tone: each of two tones is read alone" {
    lassign [tone 1e9 3e-3 0.3 0 4] times first
    lassign [tone 2e9 1e-3 1.1 0 8] times second
    set values [lmap a $first b $second {expr {$a + $b}}]
    near [model::tone_amplitude $times $values 1e9] 3e-3 1e-8
    near [model::tone_amplitude $times $values 2e9] 1e-3 1e-8
}
check "tone: a record under one period or of unequal lengths fails" {
    lassign [tone 1e9 3e-3 0 0 0.5] times values
    fails {model::tone_amplitude $times $values 1e9} "*shorter than one period*"
    lassign [tone 1e9 3e-3 0 0 2] times values
    fails {model::tone_amplitude $times [lrange $values 1 end] 1e9} "*each with a time*"
    fails {model::tone_amplitude $times $values 0} "*not positive*"
}

check "density: 1 uA over 1 MHz to 3 GHz" {
    near [model::white_density 1e-6 1e6 3e9] [expr {1e-6 / sqrt(2.999e9)}] 1e-17
    near [model::white_density 1e-6 1e6 3e9] 18.26e-12 0.01e-12
}
check "density: a zero, a garbled total or an empty band fails" {
    fails {model::white_density 0 1e6 3e9} "*not a positive number*"
    fails {model::white_density nan 1e6 3e9} "*not a positive number*"
    fails {model::white_density 1e-6 3e9 1e6} "*empty*"
}

check "interpolation: linear in log frequency" {
    near [model::at {1e9 4e9} {10.0 20.0} 2e9] 15.0 1e-9
    fails {model::at {1e9 4e9} {10.0 20.0} 5e9} "*outside the sweep*"
}
check "grid: ends and points a decade" {
    set grid [model::frequencies 1e9 10e9 50]
    near [llength $grid] 51 0
    near [lindex $grid 0] 1e9 1
    near [lindex $grid end] 10e9 10
    fails {model::frequencies 1e9 1e9 50} "*no frequency grid*"
}

# A first-order high-pass at corner under a pole at 4 GHz
proc high_pass {freqs corner} {
    return [lmap f $freqs {expr {($f / $corner) / sqrt(1.0 + ($f / $corner) ** 2) / sqrt(1.0 + ($f / 4e9) ** 2)}}]
}

# Exponential from idle to final with tau, from fall on, sampled every step
proc wake_record {idle final tau fall stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $fall ? $idle : $final + ($idle - $final) * exp(-($t - $fall) / $tau)}]
    }
    return [list $times $values]
}

check "low corner: slow and fast corners recovered within 1 %" {
    set freqs [model::frequencies 1e3 10e9 20]
    foreach corner {300e3 15e6} {
        near [model::low_corner $freqs [high_pass $freqs $corner] 300e6] $corner [expr {0.01 * $corner}]
    }
}
check "low corner: the first dip below -3 dB going down wins, in either order" {
    set freqs [model::frequencies 1e3 10e9 100]
    set near_first [lmap a [dip $freqs 1e6 6.0] b [dip $freqs 1e4 2.0] {expr {$a * $b}}]
    set far_first [lmap a [dip $freqs 1e6 2.0] b [dip $freqs 1e4 6.0] {expr {$a * $b}}]
    set high [model::low_corner $freqs $near_first 300e6]
    set low [model::low_corner $freqs $far_first 300e6]
    if {$high < 1e6 || $high > 1.2e6} { error "deep dip near the reference: $high" }
    if {$low < 1e4 || $low > 1.2e4} { error "deep dip far from the reference: $low" }
}
check "low corner: a flat response, a garbled value or a reference off the sweep fails" {
    set freqs [model::frequencies 1e3 10e9 20]
    fails {model::low_corner $freqs [lmap f $freqs {expr {1.0}}] 300e6} "*never falls*"
    fails {model::low_corner $freqs [lreplace [high_pass $freqs 300e3] 5 5 x] 300e6} "*not a pair of numbers*"
    fails {model::low_corner $freqs [high_pass $freqs 300e3] 20e9} "*outside the sweep*"
}

check "wake: tau 80 ns on a rising and on a falling return" {
    foreach {idle final} {-40e-3 2e-3 60e-3 0.0} {
        lassign [wake_record $idle $final 80e-9 100e-9 1.1e-6 1e-9] times values
        set fit [model::wake_tau $times $values 100e-9]
        near [dict get $fit tau] 80e-9 0.8e-9
        near [dict get $fit idle] $idle 1e-12
        near [dict get $fit final] $final 1e-5
    }
}
check "wake: tau 160 ns is told from 80 ns" {
    lassign [wake_record -40e-3 0.0 160e-9 100e-9 2.1e-6 1e-9] times values
    near [dict get [model::wake_tau $times $values 100e-9] tau] 160e-9 1.6e-9
}
check "wake: no move, no end of the return, a fall off the record or a garbled sample fails" {
    lassign [wake_record 1e-3 1e-3 80e-9 100e-9 1.1e-6 1e-9] times values
    fails {model::wake_tau $times $values 100e-9} "*too little*"
    lassign [wake_record -40e-3 0.0 800e-9 100e-9 1.1e-6 1e-9] times values
    fails {model::wake_tau $times $values 100e-9} "*still*"
    lassign [wake_record -40e-3 0.0 80e-9 100e-9 1.1e-6 1e-9] times values
    fails {model::wake_tau $times $values 2e-6} "*outside the record*"
    fails {model::wake_tau $times [lreplace $values 3 3 nan] 100e-9} "*not a pair of numbers*"
    fails {model::wake_tau [lrange $times 0 5] [lrange $values 0 5] 100e-9} "*ten or more*"
}

check "range: a loop that takes 1 mA, the output moving either way beyond it" {
    set currents [lmap i [lrange [model::frequencies 1 201 1000] 0 end] {expr {round($i - 1) * 10e-6}}]
    set currents [lsort -unique -real $currents]
    foreach sign {1.0 -1.0} {
        set outputs [lmap i $currents {expr {3e-3 + ($i > 1e-3 ? $sign * 450.0 * ($i - 1e-3) : 0.0)}}]
        near [model::loop_range $currents $outputs 5e-3] [expr {1e-3 + 5e-3 / 450.0}] 1e-9
    }
}
check "range: a sweep not from the dark, one the loop takes whole, or a garbled point fails" {
    fails {model::loop_range {1e-6 2e-6 3e-6} {0 0 0} 5e-3} "*not in the dark*"
    fails {model::loop_range {0 1e-3 2e-3} {0 1e-3 2e-3} 5e-3} "*end of the sweep*"
    fails {model::loop_range {0 1e-3 2e-3} {0 x 2e-3} 5e-3} "*not a pair of numbers*"
    fails {model::loop_range {0 2e-3 1e-3} {0 0 1} 5e-3} "*must rise*"
}

check "settling: 450 mV with tau 1 us takes ln 90 tau to 5 mV, either sign" {
    foreach start {0.45 -0.45} {
        lassign [wake_record [expr {$start + 0.002}] 0.002 1e-6 1e-6 30e-6 10e-9] times values
        near [model::settling_time $times $values 1e-6 5e-3] [expr {1e-6 * log(90.0)}] 20e-9
    }
}
check "settling: a record that ends unsettled or never moves fails" {
    lassign [wake_record 0.45 0.0 10e-6 1e-6 12e-6 10e-9] times values
    fails {model::settling_time $times $values 1e-6 5e-3} "*not settled*"
    lassign [wake_record 1e-3 1e-3 1e-6 1e-6 12e-6 10e-9] times values
    fails {model::settling_time $times $values 1e-6 5e-3} "*never leaves*"
    fails {model::settling_time $times $values 20e-6 5e-3} "*outside the record*"
}

check "threshold eye: centred, then moved either way" {
    set bits {1 0 1 1 0 0 1 0}
    set samples [lmap bit $bits {expr {$bit ? 10e-3 : -10e-3}}]
    near [model::threshold_eye $samples $bits 0.0] 20e-3 1e-12
    near [model::threshold_eye [lmap v $samples {expr {$v + 3e-3}}] $bits 0.0] 14e-3 1e-12
    near [model::threshold_eye [lmap v $samples {expr {$v - 3e-3}}] $bits 0.0] 14e-3 1e-12
    near [model::threshold_eye [lreplace $samples 0 0 4e-3] $bits 0.0] 8e-3 1e-12
}
check "threshold eye: no zeros, unequal lengths or a garbled sample fails" {
    fails {model::threshold_eye {1e-3 2e-3} {1 1} 0.0} "*both ones and zeros*"
    fails {model::threshold_eye {1e-3 2e-3} {1 0 1} 0.0} "*samples for*"
    fails {model::threshold_eye {1e-3 x} {1 0} 0.0} "*not a number*"
}
