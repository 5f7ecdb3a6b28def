# Compiles the trim FSM for Icarus, which d_cosim loads in the receiver benches.
set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build rtl sar_fsm.vvp]
file mkdir [file dirname $output]
exec iverilog -g2012 -Wall -o $output [file join $root rtl sar_fsm.sv] >@ stdout 2>@ stderr
puts "built $output"
