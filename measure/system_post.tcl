source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set folder [post::folder]
set log [file join $folder run.log]
set table [waveform::read [file join $folder system.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]

# DECISIONS IN THE SECOND PRBS7 PERIOD
set ui [post::printed $log unit_interval]
set start [expr {[post::printed $log data_start] + 127 * $ui}]
set bits [eye::prbs7]
set eye [eye::widest $times $diff $start $ui $bits]
set errors [eye::errors $times $diff $start $ui $bits [dict get $eye delay]]

post::say bit_errors $errors
post::say system_height_mv [expr {1e3 * [dict get $eye height]}]
