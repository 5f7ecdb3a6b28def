# Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set: one
# header line of vector names, then one row of numbers a time point.

namespace eval waveform {}

proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two rows"
    }

    set names [string tolower [lindex $lines 0]]
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row: [llength $line] values where the header names $width"
        }
        foreach name $names value $line {
            if {![regexp $number $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }

    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "$path: time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

proc waveform::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no vector $name in the waveform (it holds [dict keys $table])"
    }
    return [dict get $table $name]
}

# Linear interpolation of one vector at time t
proc waveform::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time average over [from, to], trapezoidal between the points
proc waveform::mean {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set points [list [list $from [waveform::at $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [waveform::at $times $values $to]]
    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] ta va
        lassign [lindex $points $i] tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($to - $from)}]
}
