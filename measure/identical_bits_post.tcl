source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set folder [post::folder]
set log [file join $folder run.log]
set table [waveform::read [file join $folder identical_bits.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]
set ui [post::printed $log unit_interval]
set data_start [post::printed $log data_start]

# The first eight bits leave the preamble, so both eyes start after them. The
# reference is the rest of the PRBS7 period, and the runs' eye holds it too.
set skip 8
set start [expr {$data_start + $skip * $ui}]
set bits [eye::identical_bits]
set reference [eye::widest $times $diff $start $ui [lrange $bits $skip 126]]
set runs [eye::widest $times $diff $start $ui [lrange $bits $skip end]]

post::say reference_height_mv [expr {1e3 * [dict get $reference height]}]
post::say runs_height_mv [expr {1e3 * [dict get $runs height]}]
post::say closure_pct [eye::closure [dict get $reference height] [dict get $runs height]]
