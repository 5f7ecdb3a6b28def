source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] trim.tcl]

set log [file join [post::folder] run.log]
set release [post::printed $log reset_release]
set rearm [post::printed $log rearm]
set rearm_release [post::printed $log rearm_release]
set rearm2 [post::printed $log rearm2]
set rearm2_release [post::printed $log rearm2_release]
set threshold [expr {0.5 * [post::printed $log supply]}]

set table [waveform::read [file join [post::folder] trim.txt]]
set times [waveform::column $table time]
set diff [waveform::column $table diff]
set end [lindex $times end]

# Each trim is read 10 ns before the next reset, and must have raised done.
proc kept {t} {
    global table threshold
    post::done_by $table $t $threshold
    return [trim::code_at $table $t $threshold]
}

proc reading {from to} {
    global times diff
    return [waveform::mean $times $diff $from $to]
}

# DARK TRIM
set dark_zero [reading [expr {$release - 10e-9}] $release]
set dark_kept [reading [expr {$rearm - 20e-9}] [expr {$rearm - 10e-9}]]
lassign [kept [expr {$rearm - 10e-9}]] dark_code dark_half
set dark_k [expr {2 * $dark_code + $dark_half}]

# SHIFTED TRIMS
set cases [list \
    first [reading [expr {$rearm_release - 10e-9}] $rearm_release] [expr {$rearm2 - 10e-9}] \
    second [reading [expr {$rearm2_release - 10e-9}] $rearm2_release] $end]
set worst 0
foreach {name lit_zero read} $cases {
    set prediction [trim::lit_prediction $dark_zero $dark_kept $dark_k $lit_zero]
    lassign [kept $read] code half
    set k [expr {2 * $code + $half}]
    set worst [expr {max($worst, [trim::setting_error $k [dict get $prediction null]])}]
    post::say ${name}_kept_code $code
    post::say ${name}_kept_setting $k
    post::say ${name}_predicted_code [dict get $prediction code]
    post::say ${name}_null_setting [dict get $prediction null]
    post::say ${name}_position [dict get $prediction position]
    post::say ${name}_offset_after_mv [expr {1e3 * abs([reading [expr {$read - 10e-9}] $read])}]
    set position($name) [dict get $prediction position]
}

# The second case exists to lie above one half; one that no longer does tests nothing.
set fraction [expr {$position(second) - floor($position(second))}]
if {$fraction < 0.6 || $fraction > 0.9} {
    error "the second case lies at [format %.3f $fraction] of a code, not between 0.6 and 0.9"
}
post::say setting_error $worst
