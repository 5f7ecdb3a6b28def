namespace eval options {}

# Options of a script as a dict, from its argv of -key value pairs. Every key
# must be one of the defaults', the required or the other optional keys, and
# every required key must be given with a value. A slip prints the usage and
# exits 2.
proc options::parse {argv usage defaults required {optional {}}} {
    set options $defaults
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    dict for {key value} $argv {
        if {![dict exists $defaults $key] && $key ni [concat $required $optional]} {
            puts stderr "unknown option $key\n$usage"
            exit 2
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key] || [string trim [dict get $options $key]] eq ""} {
            puts stderr "missing $key\n$usage"
            exit 2
        }
    }
    return $options
}
