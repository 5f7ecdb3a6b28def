set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure results.tcl]
source [file join $root scripts options.tcl]

# ARGUMENTS
set usage "usage: tclsh scripts/datasheet.tcl -values CSV -run NAME \[-version VERSION\] \[-date YYYY-MM-DD\] \[-config TOML\] \[-figures LIST\] \[-template MD\] \[-out MD\]"
set options [dict create -config signoff/ponrxtia.toml -figures build/datasheet/figures.txt \
    -template doc/datasheet.template.md -out doc/datasheet.md]
set options [options::parse $argv $usage $options {-values -run} {-version -date}]
set values [dict get $options -values]
set config [dict get $options -config]

# THE RUN
# values.csv carries no name, date or version. A sign-off run leaves report.json
# beside its spec folder, and that gives the version and verdict, but only if it
# was written after values.csv: an older report would belong to another run.
set records [results::read_values $values]
set rows [results::read_rows $config]
set found [results::collect $rows $records]

set run [dict create name [dict get $options -run] config $config]
set report [file join [file dirname [file dirname $values]] report.json]
if {[file readable $report] && [file mtime $report] >= [file mtime $values]} {
    set channel [open $report r]
    set text [read $channel]
    close $channel
    foreach key {version verdict} {
        if {[regexp "\"$key\": \"(\[^\"\]*)\"" $text -> value]} {
            dict set run $key $value
        }
    }
}
if {![dict exists $run version]} {
    if {![dict exists $options -version]} {
        error "the run left no report.json newer than $values, so give its signoff version with -version"
    }
    dict set run version [dict get $options -version]
}
dict set run date [expr {[dict exists $options -date] ? [dict get $options -date] : [clock format [file mtime $values] -format %Y-%m-%d]}]

# FIGURES AND FACTS FROM THE CURVE RUNS
set figures [dict create]
set facts [dict create]
set path [dict get $options -figures]
if {![file readable $path]} {
    error "$path is missing: the curve step (scripts/curves.tcl) writes it"
}
set channel [open $path r]
foreach line [split [string trim [read $channel]] "\n"] {
    set fields [split $line "\t"]
    switch -- [lindex $fields 0] {
        figure { dict set figures [lindex $fields 1] [lrange $fields 2 3] }
        fact { dict set facts [lindex $fields 1] [lindex $fields 2] }
        default { error "$path: cannot read '$line'" }
    }
}
close $channel

# SOURCE OF EACH FIGURE
# Benches that simulate the afe or the receiver hold the drawn macro, extracted. Command benches are the model and the logic.
set drawn [lmap cell [results::toml_tables $config cell] {
    expr {[dict exists $cell layout] ? [dict get $cell name] : [continue]}
}]
set benches [dict create]
foreach bench [results::toml_tables $config bench] {
    dict set benches [dict get $bench name] $bench
}

proc deck_text {deck} {
    set text ""
    set channel [open $deck r]
    set body [read $channel]
    close $channel
    append text $body
    foreach {whole name} [regexp -all -inline -line {^\.include\s+(\S+)} $body] {
        set included [file join [file dirname $deck] $name]
        if {[file readable $included]} {
            set channel [open $included r]
            append text [read $channel]
            close $channel
        }
    }
    return $text
}

proc source_of {figure} {
    global benches drawn
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model { return "model" }
        logic { return "RTL in Icarus" }
        flow { return "routed FSM" }
    }
    if {![dict exists $benches $bench]} {
        return "no bench yet"
    }
    set entry [dict get $benches $bench]
    if {![dict exists $entry deck]} {
        error "bench $bench is a command whose source the datasheet does not know"
    }
    set text [deck_text [dict get $entry deck]]
    set held {}
    foreach cell $drawn {
        if {[regexp -line -nocase "^\\s*x\\S+\\s.*\\s$cell\\s*$" $text]} {
            lappend held $cell
        }
    }
    if {"afe" in $held} {
        return "whole extracted receiver"
    }
    if {[llength $held]} {
        return "extracted leaves"
    }
    return "schematic"
}

# TABLES
proc results_table {} {
    global found
    set lines {
        "| Figure | Limit | Worst | Unit | Where | Range over the run | Status | Simulated from |"
        "|---|---|---|---|---|---|---|---|"
    }
    foreach result $found {
        set about [string map {| \\|} [dict get $result about]]
        set limit [results::limit_text $result]
        set status [dict get $result status]
        if {[dict get $result stretch]} {
            append status " (stretch)"
        }
        if {[dict get $result count]} {
            set worst [results::number [dict get $result value]]
            set where [dict get $result where]
            set least [results::number [dict get $result least]]
            set greatest [results::number [dict get $result greatest]]
            set range [expr {$least eq $greatest ? $least : "$least to $greatest"}]
        } else {
            lassign {"" "" ""} worst where range
        }
        lappend lines "| $about | $limit | $worst | [dict get $result unit] | $where | $range | $status | [source_of [dict get $result figure]] |"
    }
    return [join $lines "\n"]
}

proc corners_table {} {
    global config
    set lines {
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |"
        "|---|---|---|---|---|"
    }
    foreach corner [results::toml_tables $config corner] {
        set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V | [dict get $corner temp] C | $passives |"
    }
    return [join $lines "\n"]
}

proc run_paragraph {} {
    global run
    set text "The figures below are those of the run \"[dict get $run name]\" (configuration [dict get $run config], values.csv of [dict get $run date], signoff [dict get $run version])."
    if {[dict exists $run verdict]} {
        append text " Its verdict was SIGNOFF [dict get $run verdict]."
    } else {
        append text " That run left no verdict, so it is not a sign-off."
    }
    return $text
}

proc figure_text {name} {
    global figures
    if {![dict exists $figures $name]} {
        error "the curve step made no entry for the figure $name"
    }
    lassign [dict get $figures $name] png caption
    if {$png eq "-"} {
        return "**Not shown.** $caption"
    }
    return "!\[$name\]($png)\n\n$caption"
}

proc result_of {name} {
    global found
    foreach result $found {
        if {[dict get $result name] eq $name} {
            if {![dict get $result count]} {
                error "the run did not measure the row $name, which the datasheet quotes"
            }
            return $result
        }
    }
    error "the configuration has no row $name"
}

proc value_at {name corner} {
    set records [results::at_corner [result_of $name] $corner]
    if {[llength $records] != 1} {
        error "the row $name has [llength $records] values at $corner, where the datasheet quotes one"
    }
    return [results::number [dict get [lindex $records 0] value]]
}

proc range_of {name} {
    set result [result_of $name]
    set least [results::number [dict get $result least]]
    set greatest [results::number [dict get $result greatest]]
    return [expr {$least eq $greatest ? $least : "$least to $greatest"}]
}

proc fact {name} {
    global facts
    if {![dict exists $facts $name]} {
        error "the curve step recorded no $name"
    }
    return [dict get $facts $name]
}

# FILL THE TEMPLATE
set template [dict get $options -template]
if {![file readable $template]} {
    error "template $template is missing"
}
set channel [open $template r]
set text [read $channel]
close $channel

set generated "This file is generated by scripts/datasheet.tcl (make datasheet) from $template, the values.csv of the run named under Results and fresh bench runs for the curves. Edit the template or the generator, not this file."
set text [string map [list @GENERATED@ $generated @RUN@ [run_paragraph] @CORNERS@ [corners_table] @RESULTS@ [results_table]] $text]

set output ""
while {[regexp -indices {@([A-Z]+):([^@\s]+)@} $text whole kind argument]} {
    set kind [string range $text {*}$kind]
    set argument [string range $text {*}$argument]
    switch -- $kind {
        FIGURE { set filled [figure_text $argument] }
        VALUE { set filled [value_at {*}[split $argument :]] }
        RANGE { set filled [range_of $argument] }
        FACT { set filled [fact $argument] }
        default { error "$template: unknown placeholder @$kind:$argument@" }
    }
    append output [string range $text 0 [expr {[lindex $whole 0] - 1}]] $filled
    set text [string range $text [expr {[lindex $whole 1] + 1}] end]
}
append output $text
if {[regexp {@[A-Z]+[@:]} $output leftover]} {
    error "$template: placeholder $leftover was left unfilled"
}

set channel [open [dict get $options -out] w]
puts -nonewline $channel $output
close $channel
puts "wrote [dict get $options -out] from $values ([llength $records] values, [llength $found] rows)"
