source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set data [post::second_period eye.txt]
set light_on [post::printed [file join [post::folder] run.log] light_on]

# Dark level over the 4 ns before the light, against which bits are decided
dict with data {
    set dark [waveform::mean $times $diff [expr {$light_on - 4e-9}] $light_on]
    set eye [eye::widest $times $diff $start $ui [eye::prbs7]]
    set errors [eye::errors $times $diff $start $ui [eye::prbs7] [dict get $eye delay] $dark]
    set mean [waveform::mean $times $diff $start [expr {$start + 127 * $ui}]]
}

post::say height_mv [expr {1e3 * [dict get $eye height]}]
post::say bit_errors $errors
post::say eye_delay_ps [expr {1e12 * [dict get $eye delay]}]
post::say mean_shift_mv [expr {1e3 * abs($mean - $dark)}]
