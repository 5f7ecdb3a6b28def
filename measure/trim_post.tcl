source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] trim.tcl]

set folder [post::folder]
set log [file join $folder run.log]
set table [waveform::read [file join $folder trim.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]
set common [waveform::column $table common]

set ramp_end [post::printed $log ramp_end]
set release [post::printed $log reset_release]
set end [lindex $times end]

# START-UP
# Settled means within a quarter of a DAC step differentially and 5 mV in common mode.
set startup [trim::startup $times [list $diff $common] {0.5e-3 5e-3} $ramp_end $release]

# OFFSET BEFORE AND AFTER
# Code 0 with the half unit on outn holds from reset; the kept code holds after done.
set before [waveform::mean $times $diff [expr {$release - 10e-9}] $release]
set after [waveform::mean $times $diff [expr {$end - 10e-9}] $end]
set threshold [expr {0.5 * [post::printed $log supply]}]
post::done_by $table $end $threshold
post::slow_by $table [expr {$end - 10e-9}] $threshold
lassign [trim::code_at $table $end $threshold] code half
set balance [trim::balanced_offset $before 0 $after [expr {2 * $code + $half}]]
set offset [dict get $balance offset]
set unit [dict get $balance unit]

# TWO SEARCHES
# Read a quarter of the 10 ns clock away from each edge
lassign [trim::search_codes $table $threshold 2.5e-9] straight crossed

post::say startup_ns [expr {1e9 * $startup}]
post::say offset_before_mv [expr {1e3 * $offset}]
post::say offset_after_mv [expr {1e3 * abs($after)}]
post::say trim_code $code
post::say straight_code $straight
post::say crossed_code $crossed
post::say unit_mv [expr {1e3 * $unit}]
