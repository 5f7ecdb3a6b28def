source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]
source [file join [file dirname [info script]] trim.tcl]

set folder [post::folder]
set log [file join $folder run.log]
set table [waveform::read [file join $folder system.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]
set ui [post::printed $log unit_interval]
set threshold [expr {0.5 * [post::printed $log supply]}]
set trimmed_from [post::printed $log trimmed_from]
set low_start [post::printed $log low_start]
set pd_fall [post::printed $log pd_fall]
set data_start [post::printed $log data_start]
set bits [eye::prbs7]

# TRIMMED LEVEL
# Dark, with done high and the loop slow, for 20 ns before the first data
post::done_by $table $trimmed_from $threshold
post::slow_by $table $trimmed_from $threshold
set trimmed [waveform::mean $times $diff $trimmed_from [expr {$trimmed_from + 20e-9}]]

# 10 UA PP
set start [expr {$low_start + 127 * $ui}]
set low_eye [eye::widest $times $diff $start $ui $bits]
set low_errors [eye::errors $times $diff $start $ui $bits [dict get $low_eye delay] $trimmed]

# WAKE
# From pd falling until the dark output stays within 1 mV of its trimmed level,
# up to the second data. done must still be high and the loop slow before them.
set dark_from [expr {$data_start - 20e-9}]
post::done_by $table $dark_from $threshold
post::slow_by $table $dark_from $threshold
# A level that has not returned by the data prints no wake_ns, so the row fails
# as not measured while the bench's other figures are still printed.
if {[catch {trim::return_time $times $diff $trimmed 1e-3 $pd_fall $data_start} wake]} {
    puts "wake: $wake"
    set wake {}
}
set dark [waveform::mean $times $diff $dark_from $data_start]

# 50 UA PP AFTER THE WAKE
set start [expr {$data_start + 127 * $ui}]
set eye [eye::widest $times $diff $start $ui $bits]
set errors [eye::errors $times $diff $start $ui $bits [dict get $eye delay] $dark]

post::say trimmed_level_mv [expr {1e3 * $trimmed}]
post::say low_bit_errors $low_errors
post::say low_height_mv [expr {1e3 * [dict get $low_eye height]}]
if {$wake ne {}} {
    post::say wake_ns [expr {1e9 * $wake}]
}
post::say bit_errors $errors
post::say dark_offset_mv [expr {1e3 * abs($dark)}]
post::say system_height_mv [expr {1e3 * [dict get $eye height]}]
