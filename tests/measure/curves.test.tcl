set cases [file join $here .. cases]

# A record of bits at +/- amplitude about offset with 40 ps linear edges, each
# bit's edge at k*ui + delay
proc square_record {bits ui amplitude offset delay} {
    set level [expr {$offset - $amplitude}]
    set times {0.0}
    set values [list $level]
    set k 0
    foreach bit $bits {
        set target [expr {$offset + ($bit ? $amplitude : -$amplitude)}]
        set edge [expr {$k * $ui + $delay}]
        lappend times $edge [expr {$edge + 40e-12}]
        lappend values $level $target
        set level $target
        incr k
    }
    lappend times [expr {[llength $bits] * $ui + $delay}]
    lappend values $level
    return [list $times $values]
}

# RECORDS
# The model bench writes its eyes as wrdata tables, read by waveform::read, whose
# own tests hold its reading of numbers and times.
check "model record: made-up record of time and diff" {
    set record [waveform::read [file join $cases model_eye_small.txt]]
    near [llength [waveform::column $record time]] 82 0
    near [lindex [waveform::column $record time] end] 8.05e-9 1e-15
    near [lindex [waveform::column $record diff] 0] -1e-3 1e-12
}
check "model record: missing record fails" {
    fails {waveform::read /nonexistent/eye_10ua.txt} "*missing*"
}
check "model record: a record without its header has no diff and fails" {
    set record [waveform::read [harness::file_with "0 1e-3\n1e-10 -2e-3\n2e-10 1e-3\n"]]
    fails {waveform::column $record diff} "*no vector diff*"
}
check "model record: garbled value fails" {
    fails {waveform::read [harness::file_with "time diff\n0 1e-3\n1e-10 1e-3x\n2e-10 0\n"]} "*not a number*"
}
check "model record: time running backwards fails" {
    fails {waveform::read [harness::file_with "time diff\n0 1\n2e-10 1\n1e-10 1\n"]} "*backwards*"
}

# WINDOW AND PHASE
check "last period: 40 bits give 38 whole windows" {
    set window [curves::last_period {0 8.05e-9} 200e-12]
    near [dict get $window count] 38 0
    near [dict get $window start] 0.25e-9 1e-15
}
check "last period: too short a record fails" {
    fails {curves::last_period {0 1e-9} 200e-12} "*too few*"
}
check "phase: opening and flat part of a clean record" {
    lassign [square_record [eye::prbs7] 200e-12 5e-3 0 70e-12] times values
    set eye [curves::phase $times $values 200e-12 0 120]
    near [dict get $eye opening] 10e-3 1e-9
    near [dict get $eye phase] 190e-12 5e-12
}
check "phase: one level alone fails" {
    fails {curves::phase {0 1e-9} {1 1} 200e-12 0 4} "*one level*"
}

# FOLDING
check "fold: centre of each trace is its own bit, sign kept" {
    set bits [eye::prbs7]
    lassign [square_record $bits 200e-12 5e-3 1e-3 70e-12] times values
    set traces [curves::fold $times $values 200e-12 0 126 150e-12]
    near [llength $traces] 125 0
    set trace [lindex $traces 0]
    near [lindex $trace 0 0] -200e-12 1e-18
    near [lindex $trace end 0] 200e-12 1e-18
    set k 1
    foreach trace $traces {
        set centre [waveform::at [lmap point $trace {lindex $point 0}] [lmap point $trace {lindex $point 1}] 0]
        near $centre [expr {1e-3 + ([lindex $bits $k] ? 5e-3 : -5e-3)}] 1e-12
        incr k
    }
}
check "fold: made-up model record at its widest phase" {
    set record [waveform::read [file join $cases model_eye_small.txt]]
    set times [waveform::column $record time]
    set values [waveform::column $record diff]
    set window [curves::last_period $times 200e-12]
    set eye [curves::phase $times $values 200e-12 [dict get $window start] [dict get $window count]]
    near [dict get $eye opening] 4e-3 1e-9
    set phase [dict get $eye phase]
    near $phase 120e-12 5e-12
    set traces [curves::fold $times $values 200e-12 [dict get $window start] [dict get $window count] $phase]
    near [llength $traces] 38 0
}
check "fold: a window past the record gives no trace and fails" {
    fails {curves::fold {0 1e-9} {0 1} 200e-12 2e-9 3 0} "*no bit*"
}
