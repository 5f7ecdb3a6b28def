set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure flow.tcl]

exec tclsh [file join $root flow run.tcl] >@ stdout 2>@ stderr

set figures [flow::figures [file join $root build flow]]
puts [format "flow: worst setup at %s, worst hold at %s, %d router DRC and %d antenna violations" \
    [dict get $figures setup_corner] [dict get $figures hold_corner] \
    [dict get $figures drc] [dict get $figures antenna]]
puts "setup_slack_ns = [dict get $figures setup]"
puts "hold_slack_ns = [dict get $figures hold]"
puts "violations = [dict get $figures violations]"
