source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] trim.tcl]

set log [file join [post::folder] run.log]
set release [post::printed $log reset_release]
set rearm [post::printed $log rearm]
set rearm_release [post::printed $log rearm_release]
set threshold [expr {0.5 * [post::printed $log supply]}]

# Each run: dark trim, reset with light, lit trim. Returns the kept code, the
# predicted one and the rounding position.
proc lit_case {file} {
    global release rearm rearm_release threshold
    set table [waveform::read [file join [post::folder] $file]]
    set times [waveform::column $table time]
    set diff [waveform::column $table diff]
    set done [waveform::column $table done]
    set end [lindex $times end]
    set dark_read [expr {$rearm - 10e-9}]
    foreach t [list $dark_read $end] {
        if {[waveform::at $times $done $t] < $threshold} {
            error "$file: the FSM had not raised done by [expr {1e9 * $t}] ns"
        }
    }

    set dark_zero [waveform::mean $times $diff [expr {$release - 10e-9}] $release]
    set dark_kept [waveform::mean $times $diff [expr {$rearm - 20e-9}] $dark_read]
    lassign [trim::code_at $table $dark_read $threshold] dark_code dark_half
    set lit_zero [waveform::mean $times $diff [expr {$rearm_release - 10e-9}] $rearm_release]
    set prediction [trim::lit_prediction $dark_zero $dark_kept [expr {2 * $dark_code + $dark_half}] $lit_zero]
    lassign [trim::code_at $table $end $threshold] code half
    return [dict merge $prediction [dict create kept $code after [waveform::mean $times $diff [expr {$end - 10e-9}] $end]]]
}

set first [lit_case trim_dc_first.txt]
set second [lit_case trim_dc_second.txt]

# The second current is meant to put the rounding position three quarters of
# the way to the next code; a case that misses that band tests nothing.
set fraction [expr {[dict get $second position] - floor([dict get $second position])}]
if {$fraction < 0.6 || $fraction > 0.9} {
    error "the second case lies at [format %.3f $fraction] of a code, not above one half"
}

foreach name {first second} {
    set case [set $name]
    post::say ${name}_kept_code [dict get $case kept]
    post::say ${name}_predicted_code [dict get $case code]
    post::say ${name}_position [dict get $case position]
    post::say ${name}_offset_after_mv [expr {1e3 * abs([dict get $case after])}]
}
post::say code_error [expr {max(abs([dict get $first kept] - [dict get $first code]), abs([dict get $second kept] - [dict get $second code]))}]
