# What a bench's post step reads: the deck's printed settings in run.log and its
# wrdata table, both in the run folder that signoff names in SIGNOFF_DIR.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval post {}

proc post::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name the run folder"
    }
    return $::env(SIGNOFF_DIR)
}

# The last value printed as "name = number", with or without ngspice's plot
# prefix (const.name, tran1.name); a name that was never printed fails
proc post::printed {log name} {
    if {![file readable $log]} {
        error "log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {whole value} [regexp -all -inline -line "^\\s*(?:\[a-z\]+\[0-9\]*\\.)?$name\\s*=\\s*(\\S+)" $text] {
        set found $value
    }
    if {$found eq "" || ![string is double -strict $found]} {
        error "$log prints no number for $name"
    }
    return $found
}

proc post::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The differential output and the second PRBS7 period of a data bench, whose
# deck prints data_start and unit_interval and writes the vector diff. The
# whole table comes along for the bench's other vectors.
proc post::second_period {file} {
    set folder [post::folder]
    set log [file join $folder run.log]
    set table [waveform::read [file join $folder $file]]
    set ui [post::printed $log unit_interval]
    return [dict create table $table times [waveform::column $table time] diff [waveform::column $table diff] \
        ui $ui start [expr {[post::printed $log data_start] + 127 * $ui}]]
}

# A trim bench's vector done must be above threshold at time t
proc post::done_by {table t threshold} {
    if {[waveform::at [waveform::column $table time] [waveform::column $table done] $t] < $threshold} {
        error "the FSM had not raised done by [format %.1f [expr {1e9 * $t}]] ns"
    }
}

# The loop must have left its fast mode by time t, so that what a row reads
# after it includes whatever the switch to slow changes
proc post::slow_by {table t threshold} {
    if {[waveform::at [waveform::column $table time] [waveform::column $table fast] $t] > $threshold} {
        error "the loop was still fast at [format %.1f [expr {1e9 * $t}]] ns"
    }
}
