source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

set data [post::second_period eye.txt]
dict with data {
    set eye [eye::widest $times $diff $start $ui [eye::prbs7]]
}

post::say height_mv [expr {1e3 * [dict get $eye height]}]
post::say eye_delay_ps [expr {1e12 * [dict get $eye delay]}]
