check "printed: plain and prefixed lines, last one wins" {
    set log [harness::file_with "ramp_end = 1.0e-07\nconst.unit_interval = 2.0000000000e-10\ntran1.power_mw = 1.06e+01\nramp_end = 2e-07\n"]
    near [post::printed $log unit_interval] 2e-10 1e-22
    near [post::printed $log power_mw] 10.6 1e-9
    near [post::printed $log ramp_end] 2e-7 1e-20
}
check "printed: a name that only starts alike is not taken" {
    set log [harness::file_with "ramp_end_late = 5\n"]
    fails {post::printed $log ramp_end} "*no number for ramp_end*"
}
check "printed: a missing log or a garbled value fails" {
    fails {post::printed /nonexistent/run.log ramp_end} "*missing*"
    set log [harness::file_with "ramp_end = failed\n"]
    fails {post::printed $log ramp_end} "*no number*"
}
check "folder: no SIGNOFF_DIR fails" {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set caught [catch {post::folder} message]
    array set ::env $saved
    if {!$caught || ![string match "*SIGNOFF_DIR*" $message]} { error "no failure: $message" }
}
check "second period: start one PRBS7 period after data_start" {
    set saved [array get ::env SIGNOFF_DIR]
    set folder [file dirname [harness::file_with ""]]
    set ::env(SIGNOFF_DIR) $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "const.data_start = 1.0e-08\nconst.unit_interval = 2.0e-10"
    close $channel
    set channel [open [file join $folder data.txt] w]
    puts $channel "time diff\n0 1e-3\n1e-7 2e-3"
    close $channel
    set data [post::second_period data.txt]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    near [dict get $data start] [expr {10e-9 + 127 * 200e-12}] 1e-18
    near [dict get $data ui] 200e-12 1e-22
    near [lindex [dict get $data diff] 1] 2e-3 1e-12
}
check "done by: low before the rise fails, high after passes" {
    set table [dict create time {0 1e-7 2e-7} done {0 0 1.2}]
    post::done_by $table 2e-7 0.6
    fails {post::done_by $table 1e-7 0.6} "*not raised done by 100.0 ns*"
}
check "done by: a table without done fails" {
    fails {post::done_by [dict create time {0 1e-7} diff {0 0}] 1e-7 0.6} "*no vector done*"
}
