set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure logic.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) logic]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set fsm [file join $root rtl sar_fsm.sv]
set gate [file join $root tb strobe_gate.sv]
set model [file join $root model ponrxtia_model.sv]

# Compiles and runs one bench, keeping its log. exec fails on a non-zero exit of
# either tool.
proc simulate {name top sources args} {
    global work
    set image [file join $work $name.vvp]
    exec iverilog -g2012 -o $image -s $top {*}$args {*}$sources 2>@1
    set output [exec vvp -n $image 2>@1]
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    puts $output
    return $output
}

# TRIMS AND RESETS
set failures 0
foreach group {0 1 2} {
    set output [simulate logic_tb_$group logic_tb \
        [list [file join $root tb logic_tb.sv] [file join $root tb logic_case.sv] \
            [file join $root tb power_case.sv] $gate $model $fsm] \
        -P logic_tb.GROUP=$group]
    incr failures [logic::bench_failures $output]
}

# UNKNOWN OUTPUTS
set output [simulate reset_tb reset_tb [list [file join $root tb reset_tb.sv] $gate $fsm]]
set unknown [logic::unknown_outputs $output]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
