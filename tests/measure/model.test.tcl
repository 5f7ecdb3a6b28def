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
