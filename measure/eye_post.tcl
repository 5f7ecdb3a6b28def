source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set folder [post::folder]
set log [file join $folder run.log]
set table [waveform::read [file join $folder eye.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]

# SECOND PRBS7 PERIOD
set ui [post::printed $log unit_interval]
set start [expr {[post::printed $log data_start] + 127 * $ui}]
set eye [eye::widest $times $diff $start $ui [eye::prbs7]]

post::say height_mv [expr {1e3 * [dict get $eye height]}]
post::say eye_delay_ps [expr {1e12 * [dict get $eye delay]}]
