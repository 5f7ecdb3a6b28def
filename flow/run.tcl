set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
file delete -force $work
file mkdir $work
cd $work

# FLOW
# Its log stays in build/flow, and only its tail is shown when it stops.
set log [file join $work flow.log]
if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root WORK_HOME=$work \
        NUM_CORES=2 OR_SEED=11 > $log 2>@1} message]} {
    puts stderr [exec tail -n 30 $log]
    error "the flow stopped: $message"
}

# CORNERS
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set ::env(FLOW_RESULTS) [file join $work results ihp-sg13g2 sar_fsm base]
set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set ::env(FLOW_LIBERTY) [file join $platform $liberty]
    exec openroad -no_init -exit [file join $root flow timing.tcl] > [file join $work timing_$corner.rpt] 2>@1
}
puts "flow: routed and timed in $work"

