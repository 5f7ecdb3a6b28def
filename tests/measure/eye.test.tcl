# An NRZ signal of +/- amplitude with linear edges of 40 ps, delayed by delay
proc nrz {bits ui amplitude delay} {
    set times {0.0}
    set values [list [expr {-$amplitude}]]
    set level [expr {-$amplitude}]
    set k 0
    foreach bit $bits {
        set target [expr {$bit ? $amplitude : -$amplitude}]
        set edge [expr {$k * $ui + $delay}]
        lappend times $edge [expr {$edge + 40e-12}]
        lappend values $level $target
        set level $target
        incr k
    }
    lappend times [expr {[llength $bits] * $ui + $delay + 1e-9}]
    lappend values $level
    return [list $times $values]
}

check "prbs7: period, weight and longest runs" {
    set bits [eye::prbs7]
    if {[llength $bits] != 127} { error "[llength $bits] bits" }
    near [tcl::mathop::+ {*}$bits] 64 0
    set text [join $bits ""]
    if {[string first 1111111 $text] < 0 || [string first 11111111 $text$text] >= 0} { error "longest run of ones is not 7" }
    if {[string first 000000 $text$text] < 0 || [string first 0000000 $text$text] >= 0} { error "longest run of zeros is not 6" }
}
check "prbs7: first bits from the all-ones state" {
    if {[join [lrange [eye::prbs7] 0 7] ""] ne "00000010"} { error [lrange [eye::prbs7] 0 7] }
}

check "eye: full opening of a clean NRZ" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    set eye [eye::widest $times $values 0 200e-12 $bits]
    near [dict get $eye height] 10e-3 1e-9
    set delay [dict get $eye delay]
    if {$delay < 110e-12 || $delay > 270e-12} { error "delay $delay is not inside the flat part" }
}
check "eye: a swapped sign gives a closed eye" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 -5e-3 70e-12] times values
    near [dict get [eye::widest $times $values 0 200e-12 $bits] height] -10e-3 1e-9
}
check "eye: latency over one bit is found" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 330e-12] times values
    set eye [eye::widest $times $values 0 200e-12 $bits]
    near [dict get $eye height] 10e-3 1e-9
    near [dict get $eye delay] 470e-12 100e-12
}
check "eye: a pattern of one level fails" {
    fails {eye::opening {1 2 3} {1 1 1}} "*both ones and zeros*"
}
check "eye: a window past the run fails" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 0] times values
    fails {eye::widest $times $values 1e-9 200e-12 $bits} "*outside*"
}

proc shifted {values offset} {
    return [lmap v $values {expr {$v + $offset}}]
}

check "errors: none on the clean signal, all when inverted" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    near [eye::errors $times $values 0 200e-12 $bits 170e-12 0] 0 0
    lassign [nrz $bits 200e-12 -5e-3 70e-12] times values
    near [eye::errors $times $values 0 200e-12 $bits 170e-12 0] 127 0
}
check "errors: decided against the period mean, not zero" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    near [eye::errors $times [shifted $values 20e-3] 0 200e-12 $bits 170e-12 0] 0 0
}
check "errors: a dark offset left by the trim moves the threshold" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    near [eye::errors $times [shifted $values 7e-3] 0 200e-12 $bits 170e-12 7e-3] 63 0
    near [eye::errors $times [shifted $values -7e-3] 0 200e-12 $bits 170e-12 -7e-3] 64 0
}
check "errors: a dark offset under half the eye costs no bit" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    near [eye::errors $times [shifted $values 3e-3] 0 200e-12 $bits 170e-12 3e-3] 0 0
}
check "errors: a wrong phase is caught" {
    set bits [eye::prbs7]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    if {[eye::errors $times $values 0 200e-12 $bits 370e-12 0] == 0} { error "a bit late still decided cleanly" }
}

check "identical bits: one PRBS7 period, then each run and its alternating tail" {
    set bits [eye::identical_bits]
    if {[llength $bits] != 319} { error "[llength $bits] bits" }
    if {[lrange $bits 0 126] ne [eye::prbs7]} { error "the pattern does not start with PRBS7" }
    if {[lrange $bits 127 198] ne [lrepeat 72 1] || [lrange $bits 223 294] ne [lrepeat 72 0]} { error "runs misplaced" }
    if {[join [lrange $bits 199 202] ""] ne "0101" || [join [lrange $bits 295 298] ""] ne "1010"} { error "tails do not start opposite their run" }
}
check "closure: a tenth lost, and the swapped order" {
    near [eye::closure 20e-3 18e-3] 10.0 1e-9
    near [eye::closure 18e-3 9e-3] 50.0 1e-9
    near [eye::closure 18e-3 20e-3] -11.111111 1e-5
}
check "closure: a closed reference or a missing height fails" {
    fails {eye::closure 0 1e-3} "*reference eye is closed*"
    fails {eye::closure 20e-3 {}} "*not numbers*"
}
check "closure: a droop after a run of ones closes the eye by its depth" {
    set bits [eye::identical_bits]
    lassign [nrz $bits 200e-12 5e-3 70e-12] times values
    # the last twenty ones of the run sag by 2 mV
    set sagged {}
    foreach t $times value $values {
        if {$t >= 179 * 200e-12 && $t < 199 * 200e-12 + 70e-12} {
            set value [expr {$value - 2e-3}]
        }
        lappend sagged $value
    }
    set reference [eye::widest $times $sagged [expr {8 * 200e-12}] 200e-12 [lrange $bits 8 126]]
    set runs [eye::widest $times $sagged [expr {8 * 200e-12}] 200e-12 [lrange $bits 8 end]]
    near [eye::closure [dict get $reference height] [dict get $runs height]] 20.0 0.5
}
