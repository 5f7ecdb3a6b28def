source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] eye.tcl]

# DECISIONS AT THE WIDEST PHASE
set data [post::second_period system.txt]
set bits [eye::prbs7]
dict with data {
    set eye [eye::widest $times $diff $start $ui $bits]
    set errors [eye::errors $times $diff $start $ui $bits [dict get $eye delay]]
}

post::say bit_errors $errors
post::say system_height_mv [expr {1e3 * [dict get $eye height]}]
