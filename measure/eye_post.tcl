source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set data [post::second_period eye.txt]
set data_start [post::printed [file join [post::folder] run.log] data_start]

# Dark level over the 5 ns before the data, against which bits are decided
dict with data {
    set dark [waveform::mean $times $diff [expr {$data_start - 5e-9}] $data_start]
    set eye [eye::widest $times $diff $start $ui [eye::prbs7]]
    set errors [eye::errors $times $diff $start $ui [eye::prbs7] [dict get $eye delay] $dark]
}

post::say height_mv [expr {1e3 * [dict get $eye height]}]
post::say bit_errors $errors
post::say eye_delay_ps [expr {1e12 * [dict get $eye delay]}]
