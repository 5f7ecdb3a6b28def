namespace eval harness {
    variable passed 0
    variable failed 0
    variable names {}
}

proc harness::check {name script} {
    variable passed
    variable failed
    variable names
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        lappend names $name
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc harness::near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, want $want within $tolerance"
    }
}

proc harness::fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, where one matching '$pattern' was due"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc harness::file_with {text} {
    set path [file join [file dirname [info script]] .. .. build tests [incr ::harness::files].txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [file normalize $path]
}
