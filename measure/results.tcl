namespace eval results {}

# One CSV record, with Python's quoting ("a, b" and doubled quotes inside)
proc results::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Every record of values.csv as a dict (row where value unit netlist), in file order
proc results::read_values {path} {
    if {![file readable $path]} {
        error "values file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }

    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        set fields [results::split_csv $line]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields where the header names 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row]} {
            error "$path line $number: '$row' is not a row name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path line $number: '$value' is not a number"
        }
        if {$where eq ""} {
            error "$path line $number: the value of $row says nowhere where it was measured"
        }
        lappend records [dict create row $row where $where value [expr {double($value)}] unit $unit netlist $netlist]
    }
    return $records
}

# TOML VALUES
# Only what the [[spec]] and [[bench]] tables use: strings, numbers, booleans,
# and arrays or inline tables on one line, which are kept as text.
proc results::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [string map {\\" \" \\\\ \\} $body]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> word]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)\s*(#.*)?$} $text -> body]} {
        set body [string map {_ ""} $body]
        if {![string is double -strict $body]} {
            error "$where: '$text' is not a number"
        }
        return $body
    }
    if {[regexp {^[\[\{]} $text]} {
        set open [regexp -all {[\[\{]} $text]
        set close [regexp -all {[\]\}]} $text]
        if {$open != $close} {
            error "$where: a value over several lines is not read here"
        }
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# The tables of one kind ([[spec]], [[bench]] or [[cell]]) of a configuration and
# the files that it includes, each a dict of its keys, in the order signoff reads
# them. An include is a path from the project's root.
proc results::toml_tables {path kind {root .}} {
    if {![file readable $path]} {
        error "configuration $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set found {}
    set current ""
    set inside 0
    set top 1
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$name eq $kind}]
            set current [dict create]
            set top 0
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]$} $line]} {
            if {$inside} {
                lappend found $current
            }
            set inside 0
            set top 0
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path line $number: cannot read '$line'"
        }
        set value [results::toml_value $text "$path line $number"]
        if {$inside} {
            dict set current $key $value
        } elseif {$key eq "include" && $top} {
            lappend found {*}[results::toml_tables [file join $root $value] $kind $root]
        }
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# The rows of a configuration as an ordered dict name -> row
proc results::read_rows {config {root .}} {
    set rows [dict create]
    foreach table [results::toml_tables $config spec $root] {
        if {![dict exists $table name]} {
            error "$config: a \[\[spec\]\] row has no name"
        }
        set row [dict merge {about "" unit "" stretch 0 figure "" statistic worst} $table]
        if {[dict get $row about] eq ""} {
            dict set row about [dict get $row name]
        }
        if {[dict exists $rows [dict get $row name]]} {
            error "$config: the row [dict get $row name] is written twice"
        }
        dict set rows [dict get $row name] $row
    }
    if {![dict size $rows]} {
        error "$config holds no \[\[spec\]\] row"
    }
    return $rows
}

# LIMITS
proc results::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [results::number [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [results::number [dict get $row max]]"
    }
    if {![llength $parts]} {
        return "no limit"
    }
    return [join $parts ", "]
}

# Distance inside the nearer limit, negative when the value is outside it
proc results::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The worst of a row's values: the least margin, or the largest magnitude for a
# row without a limit. Returns a dict: value where least greatest count.
proc results::worst {row records} {
    set limited [expr {[dict exists $row min] || [dict exists $row max]}]
    set best ""
    set values {}
    foreach record $records {
        set value [dict get $record value]
        lappend values $value
        set score [expr {$limited ? -[results::margin $row $value] : abs($value)}]
        if {$best eq "" || $score > $best} {
            set best $score
            set chosen $record
        }
    }
    if {$best eq ""} {
        error "no value for the row [dict get $row name]"
    }
    return [dict create value [dict get $chosen value] where [dict get $chosen where] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values] count [llength $values]]
}

# One result a row of the configuration, in its order; a row that the run did
# not measure has count 0. A value whose row the configuration lacks fails.
proc results::collect {rows records} {
    set by_row [dict create]
    foreach record $records {
        set name [dict get $record row]
        if {![dict exists $rows $name]} {
            error "values.csv holds the row $name, which the configuration does not name"
        }
        dict lappend by_row $name $record
    }
    set found {}
    dict for {name row} $rows {
        if {[dict exists $by_row $name]} {
            set result [results::worst $row [dict get $by_row $name]]
            set margin [results::margin $row [dict get $result value]]
            if {[results::limit_text $row] eq "no limit"} {
                set status measured
            } elseif {[tcl::mathfunc::min {*}[lmap record [dict get $by_row $name] {results::margin $row [dict get $record value]}]] >= 0} {
                set status met
            } else {
                set status missed
            }
            dict set result status $status
            dict set result records [dict get $by_row $name]
        } else {
            set result [dict create count 0 status "not measured" records {}]
        }
        lappend found [dict merge $row $result]
    }
    return $found
}

# Three significant digits, no exponent, for the figures a datasheet prints
proc results::number {value} {
    set value [expr {double($value)}]
    if {$value == 0} {
        return 0
    }
    set digits [expr {2 - int(floor(log10(abs($value))))}]
    if {$digits < 0} {
        set digits 0
    }
    set text [format "%.${digits}f" $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# The records of one row whose where starts with a corner name
proc results::at_corner {result corner} {
    set found {}
    foreach record [dict get $result records] {
        if {[regexp "^${corner}(\$|\[ ,\])" [dict get $record where]]} {
            lappend found $record
        }
    }
    return $found
}
