set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. .. measure eye.tcl]
source [file join $here .. .. measure trim.tcl]
source [file join $here .. .. measure post.tcl]
source [file join $here .. .. measure model.tcl]
source [file join $here .. .. measure results.tcl]
source [file join $here .. .. measure curves.tcl]
source [file join $here .. .. measure logic.tcl]
source [file join $here .. .. measure flow.tcl]
namespace eval harness { namespace export check near fails }
namespace import harness::*

foreach test [lsort [glob -directory $here *.test.tcl]] {
    puts "# [file tail $test]"
    source $test
}
puts "measure: $harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
