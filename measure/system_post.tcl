source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set data [post::second_period system.txt]
set log [file join [post::folder] run.log]
set data_start [post::printed $log data_start]
set threshold [expr {0.5 * [post::printed $log supply]}]

# TRIM HELD
# done must be high over the dark window, which ends where the data begin.
set dark_from [expr {$data_start - 20e-9}]
dict with data {
    post::done_by $table $dark_from $threshold
    set dark [waveform::mean $times $diff $dark_from $data_start]
}

# DECISIONS AT THE WIDEST PHASE
set bits [eye::prbs7]
dict with data {
    set eye [eye::widest $times $diff $start $ui $bits]
    set errors [eye::errors $times $diff $start $ui $bits [dict get $eye delay] $dark]
}

post::say bit_errors $errors
post::say dark_offset_mv [expr {1e3 * abs($dark)}]
post::say system_height_mv [expr {1e3 * [dict get $eye height]}]
