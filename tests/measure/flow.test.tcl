set slow_report "OpenROAD 26Q2\nworst slack max 3.8012\nworst slack min 0.3033\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
set fast_report "worst slack max 6.5120\nworst slack min 0.0675\n\[INFO ANT-0002\] Found 0 net violations.\n"

check "slacks: one corner's setup and hold" {
    set slacks [flow::corner_slacks $slow_report]
    near [dict get $slacks setup] 3.8012 1e-9
    near [dict get $slacks hold] 0.3033 1e-9
}
check "slacks: the worst of each over corners, in either order" {
    foreach reports [list [dict create slow $slow_report fast $fast_report] [dict create fast $fast_report slow $slow_report]] {
        set worst [flow::worst_slacks $reports]
        near [dict get $worst setup] 3.8012 1e-9
        near [dict get $worst hold] 0.0675 1e-9
        if {[dict get $worst setup_corner] ne "slow" || [dict get $worst hold_corner] ne "fast"} {
            error "worst setup at [dict get $worst setup_corner], hold at [dict get $worst hold_corner]"
        }
    }
}
check "slacks: a negative slack is the worst" {
    set worst [flow::worst_slacks [dict create slow "worst slack max -0.2500\nworst slack min 0.1\n" fast $fast_report]]
    near [dict get $worst setup] -0.25 1e-9
}
check "slacks: a missing, doubled, infinite or garbled line fails" {
    fails {flow::corner_slacks "worst slack max 3.8\n"} "*0 worst min slack lines*"
    fails {flow::corner_slacks "worst slack max 3.8\nworst slack max 2.0\nworst slack min 0.1\n"} "*2 worst max slack lines*"
    fails {flow::corner_slacks "worst slack max INF\nworst slack min 0.1\n"} "*not a finite number*"
    fails {flow::corner_slacks "worst slack max 3.8ns\nworst slack min 0.1\n"} "*not a finite number*"
    fails {flow::worst_slacks [dict create slow $slow_report fast ""]} "*corner fast*"
    fails {flow::worst_slacks [dict create]} "*no corner*"
}

check "DRC report: empty when clean, one count for each three-line entry" {
    near [flow::drc_violations ""] 0 0
    set text "violation type: Short\n\tsrcs: net:_025_ net:_027_\n\tbbox = ( 44.56, 60.39 ) - ( 44.78, 60.56 ) on Layer Metal2\n"
    append text "violation type: Metal Spacing\n\tsrcs: net:_011_ obs:VDD\n\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal3\n"
    near [flow::drc_violations $text] 2 0
}
check "DRC report: a line out of place or a cut entry fails" {
    fails {flow::drc_violations "violation type: Short\n\tsrcs: net:a\n"} "*ends inside*"
    fails {flow::drc_violations "Number of violations = 3\n"} "*unparsed*"
    fails {flow::drc_violations "violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"} "*unparsed*"
}
check "antennas: the net count, and a missing count fails" {
    near [flow::antenna_violations $slow_report] 0 0
    near [flow::antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n"] 3 0
    fails {flow::antenna_violations "worst slack max 1\n"} "*0 antenna counts*"
}
check "figures: a folder without reports fails" {
    fails {flow::figures /nonexistent/flow} "*missing*"
}
check "figures: known reports add DRC and antenna violations" {
    set folder [file dirname [harness::file_with ""]]
    set work [file join $folder flow]
    file mkdir [file join $work reports ihp-sg13g2 sar_fsm base]
    foreach {name text} [list timing_slow.rpt "worst slack max 3.8\nworst slack min 0.3\n\[INFO ANT-0002\] Found 2 net violations.\n" \
            timing_fast.rpt $fast_report \
            reports/ihp-sg13g2/sar_fsm/base/5_route_drc.rpt "violation type: Short\n srcs: net:a\n bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"] {
        set channel [open [file join $work $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set figures [flow::figures $work]
    near [dict get $figures violations] 3 0
    near [dict get $figures setup] 3.8 1e-9
    near [dict get $figures hold] 0.0675 1e-9
}
