set cases [file join $here .. cases]
set project [file join $here .. ..]

proc row_with {limits} {
    return [dict merge {name test about test unit mV stretch 0} $limits]
}
proc records {pairs} {
    return [lmap {where value} $pairs {dict create row test where $where value $value unit mV netlist schematic}]
}

# VALUES FILE
check "values: known answer from a small file" {
    set found [results::read_values [file join $cases datasheet_values.csv]]
    near [llength $found] 12 0
    set first [lindex $found 0]
    if {[dict get $first row] ne "bandwidth" || [dict get $first where] ne "tt"} { error $first }
    near [dict get $first value] 4.0137 0
    set sigma [lindex $found 6]
    if {[dict get $sigma where] ne "ff_cold, sigma of 20 samples"} { error "quoted field read as '[dict get $sigma where]'" }
    near [dict get $sigma value] 0.97411 0
    near [dict get [lindex $found 9] value] -7.767 0
}
check "values: missing file fails" {
    fails {results::read_values /nonexistent/spec/values.csv} "*missing*"
}
check "values: garbled number fails" {
    fails {results::read_values [file join $cases datasheet_values_garbled.csv]} "*line 3*not a number*"
}
check "values: wrong header fails" {
    fails {results::read_values [harness::file_with "name,value\nbandwidth,3.2\n"]} "*header*"
}
check "values: header alone fails" {
    fails {results::read_values [harness::file_with "row,where,value,unit,netlist\n"]} "*no values*"
}
check "values: short record fails" {
    fails {results::read_values [harness::file_with "row,where,value,unit,netlist\nbandwidth,tt,3.2\n"]} "*3 fields*"
}
check "values: unclosed quote fails" {
    fails {results::read_values [harness::file_with "row,where,value,unit,netlist\nnoise,\"tt, sigma,0.8,uA,schematic\n"]} "*quote*"
}

# CONFIGURATION
check "rows: include read first, project rows after" {
    set rows [results::read_rows [file join $cases datasheet_rows.toml] $project]
    if {[dict keys $rows] ne {bandwidth noise dac_step comparator_offset offset_untrimmed model_bandwidth booster_q}} { error [dict keys $rows] }
    near [dict get $rows bandwidth min] 3.0 0
    near [dict get $rows booster_q max] 1.3 0
    if {![dict get $rows offset_untrimmed stretch] || [dict get $rows noise stretch]} { error "stretch misread" }
    if {[results::limit_text [dict get $rows dac_step]] ne "at least 1.9, at most 2.1"} { error [results::limit_text [dict get $rows dac_step]] }
    if {[results::limit_text [dict get $rows offset_untrimmed]] ne "no limit"} { error "offset_untrimmed has a limit" }
}
check "rows: missing configuration fails" {
    fails {results::read_rows /nonexistent/signoff/ponrxtia.toml} "*missing*"
}
check "rows: unreadable line fails" {
    fails {results::read_rows [harness::file_with "\[\[spec\]\]\nname = \"noise\"\nmax 1.5\n"]} "*cannot read*"
}
check "rows: value over several lines fails" {
    fails {results::read_rows [harness::file_with "\[\[spec\]\]\nname = \"noise\"\ncorners = \[\"tt\",\n\"ss_hot\"\]\n"]} "*several lines*"
}

# WORST
check "worst: least of a min row, both orders" {
    set row [row_with {min 3.0}]
    set worst [results::worst $row [records {tt 4.0137 ss_hot 3.2066 ff_cold 3.9}]]
    near [dict get $worst value] 3.2066 0
    if {[dict get $worst where] ne "ss_hot"} { error [dict get $worst where] }
    set worst [results::worst $row [records {ff_cold 3.9 ss_hot 3.2066 tt 4.0137}]]
    near [dict get $worst value] 3.2066 0
    near [dict get $worst least] 3.2066 0
    near [dict get $worst greatest] 4.0137 0
}
check "worst: greatest of a max row, both orders" {
    set row [row_with {max 1.5}]
    near [dict get [results::worst $row [records {tt 0.76 ss_hot 0.81}]] value] 0.81 0
    near [dict get [results::worst $row [records {ss_hot 0.81 tt 0.76}]] value] 0.81 0
}
check "worst: nearer limit of a window, both orders" {
    set row [row_with {min 1.9 max 2.1}]
    near [dict get [results::worst $row [records {a 1.93 b 2.08}]] value] 2.08 0
    near [dict get [results::worst $row [records {b 2.08 a 1.93}]] value] 2.08 0
}
check "worst: a value outside a limit is worse than any inside" {
    set row [row_with {max 5}]
    near [dict get [results::worst $row [records {a 4.9 b 5.2 c 0.1}]] value] 5.2 0
}
check "worst: largest magnitude of a signed row without limit, both orders" {
    set row [row_with {stretch 1}]
    near [dict get [results::worst $row [records {a 5.4 b -12.7 c 12.6}]] value] -12.7 0
    near [dict get [results::worst $row [records {c 12.6 b -12.7 a 5.4}]] value] -12.7 0
}
check "worst: no value fails" {
    fails {results::worst [row_with {max 1}] {}} "*no value*"
}

# TABLE
check "collect: known results from the small run" {
    set rows [results::read_rows [file join $cases datasheet_rows.toml] $project]
    set found [results::collect $rows [results::read_values [file join $cases datasheet_values.csv]]]
    set by [dict create]
    foreach result $found { dict set by [dict get $result name] $result }
    near [dict get $by bandwidth value] 3.2066 0
    near [dict get $by bandwidth count] 3 0
    near [dict get $by comparator_offset value] 0.97411 0
    if {[dict get $by comparator_offset where] ne "ff_cold, sigma of 20 samples"} { error [dict get $by comparator_offset where] }
    near [dict get $by offset_untrimmed value] -7.767 0
    foreach {name status} {bandwidth met noise met dac_step met offset_untrimmed measured model_bandwidth {not measured} booster_q missed} {
        if {[dict get $by $name status] ne $status} { error "$name is [dict get $by $name status], not $status" }
    }
    near [dict get $by booster_q value] 1.4 0
    near [llength [results::at_corner [dict get $by bandwidth] ss_hot]] 1 0
    near [llength [results::at_corner [dict get $by comparator_offset] ff_cold]] 1 0
    near [llength [results::at_corner [dict get $by offset_untrimmed] tt]] 2 0
}
check "collect: a value of a row the configuration lacks fails" {
    set rows [results::read_rows [file join $cases datasheet_rows.toml] $project]
    fails {results::collect $rows [records {tt 1.0}]} "*does not name*"
}

# NUMBERS
check "number: three significant digits, sign kept" {
    foreach {value text} {53.071 53.1 3.2066 3.21 0.25794 0.258 -7.767 -7.77 169 169 1234.4 1234 0.050363 0.0504 8.3526 8.35 2.0 2 0 0} {
        if {[results::number $value] ne $text} { error "$value printed as [results::number $value], not $text" }
    }
}
