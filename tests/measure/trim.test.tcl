# A settling exponential from 10 mV with the given time constant, after the ramp at 100 ns
proc settle {tau amplitude} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? $amplitude : $amplitude * exp(-($t - 100e-9) / $tau)}]
    }
    return [list $times $values]
}

check "startup: exponential settling time" {
    lassign [settle 20e-9 10e-3] times values
    # 10 mV to 0.5 mV takes tau ln 20
    near [trim::startup $times [list $values] {0.5e-3} 100e-9 400e-9] [expr {20e-9 * log(20)}] 0.2e-9
}
check "startup: the slower of two signals counts, in either order" {
    lassign [settle 10e-9 10e-3] times fast
    lassign [settle 20e-9 10e-3] times slow
    set want [expr {20e-9 * log(20)}]
    near [trim::startup $times [list $fast $slow] {0.5e-3 0.5e-3} 100e-9 400e-9] $want 0.2e-9
    near [trim::startup $times [list $slow $fast] {0.5e-3 0.5e-3} 100e-9 400e-9] $want 0.2e-9
}
check "startup: a drift still under way takes the whole window" {
    lassign [settle 400e-9 10e-3] times values
    near [trim::startup $times [list $values] {0.5e-3} 100e-9 400e-9] 300e-9 1e-15
}
check "startup: a read too soon after the ramp fails" {
    fails {trim::startup {0 1e-7} [list {0 0}] {1e-3} 100e-9 120e-9} "*60 ns*"
}

check "balanced offset: known offset and unit" {
    # -10 mV offset and 1.025 mV unit, read at code 0 and at code 37 with the half unit on outp
    set result [trim::balanced_offset [expr {-10e-3 + 1.025e-3 * 63.5}] 0 [expr {-10e-3 + 1.025e-3 * (63.5 - 75)}] 75]
    near [dict get $result offset] -10e-3 1e-9
    near [dict get $result unit] 1.025e-3 1e-9
}
check "balanced offset: the readings in either order agree" {
    set a [trim::balanced_offset 55e-3 0 -20e-3 75]
    set b [trim::balanced_offset -20e-3 75 55e-3 0]
    near [dict get $a offset] [dict get $b offset] 1e-12
}
check "balanced offset: code 0 alone is not the offset" {
    set result [trim::balanced_offset [expr {4e-3 + 1.025e-3 * 63.5}] 0 [expr {4e-3 - 1.025e-3 * 0.5}] 64]
    near [dict get $result offset] 4e-3 1e-9
}
check "balanced offset: equal settings or a setting out of range fail" {
    fails {trim::balanced_offset 1e-3 10 2e-3 10} "*same DAC setting*"
    fails {trim::balanced_offset 1e-3 0 2e-3 128} "*0 to 127*"
    fails {trim::balanced_offset 1e-3 0 2e-3 3.5} "*0 to 127*"
}

check "rounding: +10.9 mV keeps code 37" {
    near [trim::rounded_code 10.9e-3 1.025e-3] 37 0
}
check "rounding: sign and clamp" {
    near [trim::rounded_code -10.9e-3 1.025e-3] 26 0
    near [trim::rounded_code 1 1.025e-3] 63 0
    near [trim::rounded_code -1 1.025e-3] 0 0
}

check "position: three quarters between two codes" {
    # 62.5 + 2 * 36.75 - 125 = 11 half units of 1 mV above balance
    near [trim::position 11.0e-3 1e-3] 36.75 1e-9
    near [trim::rounded_code 11.0e-3 1e-3] 37 0
    near [trim::position -11.0e-3 1e-3] 25.75 1e-9
}
check "position: a unit of zero or below fails" {
    fails {trim::position 1e-3 0} "*not positive*"
    fails {trim::position 1e-3 -1e-3} "*not positive*"
}

check "lit prediction: +10.9 mV after light keeps code 37" {
    # Dark offset +2 mV, unit 1.025 mV, dark trim kept k = 66 half units,
    # light adds 8.9 mV at code 0
    set unit 1.025e-3
    set dark_zero [expr {2e-3 + $unit * 63.5}]
    set dark_kept [expr {2e-3 + $unit * (63.5 - 66)}]
    set lit_zero [expr {$dark_zero + 8.9e-3}]
    set result [trim::lit_prediction $dark_zero $dark_kept 66 $lit_zero]
    near [dict get $result offset] 10.9e-3 1e-9
    near [dict get $result unit] $unit 1e-9
    near [dict get $result code] 37 0
    near [dict get $result position] 36.567 1e-3
}
check "lit prediction: light that lowers the output lowers the code" {
    set unit 1.025e-3
    set dark_zero [expr {2e-3 + $unit * 63.5}]
    set dark_kept [expr {2e-3 + $unit * (63.5 - 66)}]
    set result [trim::lit_prediction $dark_zero $dark_kept 66 [expr {$dark_zero - 8.9e-3}]]
    near [dict get $result offset] -6.9e-3 1e-9
    near [dict get $result code] 28 0
}
check "lit prediction: dark readings at one setting fail" {
    fails {trim::lit_prediction 1e-3 1e-3 0 2e-3} "*same DAC setting*"
}

# A trim table holding code 37 (100101) with the half unit, levels at 0 and 1.2 V
proc code_table {} {
    set levels {code5 1.2 code4 0 code3 0 code2 1.2 code1 0 code0 1.2 half 1.2}
    set table [dict create time {0 1e-6}]
    foreach {name level} $levels {
        dict set table $name [list 0 $level]
    }
    return $table
}
check "code at: bits read MSB first, half apart" {
    lassign [trim::code_at [code_table] 1e-6 0.6] code half
    near $code 37 0
    near $half 1 0
    lassign [trim::code_at [code_table] 0 0.6] code half
    near $code 0 0
    near $half 0 0
}
check "code at: a missing bit fails" {
    set table [code_table]
    dict unset table code3
    fails {trim::code_at $table 1e-6 0.6} "*no vector code3*"
}

check "setting error: both settings beside the null are kept" {
    near [trim::setting_error 74 74.13] 0 0
    near [trim::setting_error 75 74.13] 0 0
}
check "setting error: half units beyond the window on either side" {
    near [trim::setting_error 73 74.13] 1 0
    near [trim::setting_error 72 74.13] 2 0
    near [trim::setting_error 76 74.13] 1 0
    near [trim::setting_error 78 74.13] 3 0
}
check "setting error: null of +10.9 mV lies between settings 74 and 75" {
    near [trim::null 10.9e-3 1.025e-3] 74.134 0.001
    near [trim::null -10.9e-3 1.025e-3] 52.866 0.001
}
check "setting error: a setting out of range or not whole fails" {
    fails {trim::setting_error 128 74.13} "*not a count of half units*"
    fails {trim::setting_error 74.5 74.13} "*not a count of half units*"
    fails {trim::setting_error x 74.13} "*not a count of half units*"
}

# A trim table sampled each ns: swap rises at 30 ns with the straight code 37 on
# the bus until 40 ns, the last crossed trial holds 25 from 70 ns, and done rises
# with the sum at 80 ns. decision is high (1.2 V) from 75 ns when decided is 1.
proc search_table {decided} {
    set table [dict create]
    for {set ns 0} {$ns <= 100} {incr ns} {
        if {$ns < 30} {
            set bus 16
        } elseif {$ns < 40} {
            set bus 37
        } elseif {$ns < 70} {
            set bus 32
        } elseif {$ns < 80} {
            set bus 25
        } else {
            set bus 31
        }
        dict lappend table time [expr {$ns * 1e-9}]
        foreach bit {5 4 3 2 1 0} {
            dict lappend table code$bit [expr {($bus >> $bit) & 1 ? 1.2 : 0.0}]
        }
        dict lappend table swap [expr {$ns >= 30 && $ns < 80 ? 1.2 : 0.0}]
        dict lappend table done [expr {$ns >= 80 ? 1.2 : 0.0}]
        dict lappend table decision [expr {$decided && $ns >= 75 ? 1.2 : 0.0}]
        dict lappend table half 0.0
    }
    return $table
}
check "search codes: straight from the swap, crossed LSB kept on a low decision" {
    lassign [trim::search_codes [search_table 0] 0.6 2.5e-9] straight crossed
    near $straight 37 0
    near $crossed 25 0
}
check "search codes: a high decision drops the crossed LSB" {
    lassign [trim::search_codes [search_table 1] 0.6 2.5e-9] straight crossed
    near $straight 37 0
    near $crossed 24 0
}
check "search codes: rise time interpolated, never a fall" {
    near [trim::rise_time {0 1e-9 2e-9 3e-9} {1.2 0 0 1.2} 0.6] 2.5e-9 1e-15
    fails {trim::rise_time {0 1e-9} {1.2 0} 0.6} "*never rises*"
}
check "search codes: no swap, no decision vector, or done too early fails" {
    set table [search_table 0]
    dict set table swap [lrepeat 101 0.0]
    fails {trim::search_codes $table 0.6 2.5e-9} "*never rises*"
    set table [search_table 0]
    dict unset table decision
    fails {trim::search_codes $table 0.6 2.5e-9} "*no vector decision*"
    fails {trim::search_codes [search_table 0] 0.6 60e-9} "*before the crossed search*"
}
check "search codes: a bus without its LSB trial before done fails" {
    set table [search_table 0]
    set bits [dict get $table code0]
    dict set table code0 [lreplace $bits 70 79 {*}[lrepeat 10 0.0]]
    fails {trim::search_codes $table 0.6 2.5e-9} "*not a trial of the LSB*"
}

check "return time: an exponential from 10 mV back within 1 mV" {
    lassign [settle 20e-9 10e-3] times values
    # from 100 ns: 10 mV to 1 mV takes tau ln 10; a 2 mV band takes tau ln 5
    near [trim::return_time $times $values 0 1e-3 100e-9 400e-9] [expr {20e-9 * log(10)}] 0.2e-9
    near [trim::return_time $times $values 0 2e-3 100e-9 400e-9] [expr {20e-9 * log(5)}] 0.2e-9
}
check "return time: an undershoot counts as much as an overshoot" {
    lassign [settle 20e-9 -10e-3] times values
    near [trim::return_time $times $values 0 1e-3 100e-9 400e-9] [expr {20e-9 * log(10)}] 0.2e-9
}
check "return time: a level that never comes back has no return time" {
    lassign [settle 20e-9 10e-3] times values
    fails {trim::return_time $times $values 3e-3 1e-3 100e-9 400e-9} "*not returned*"
}
check "return time: an empty window or no tolerance fails" {
    lassign [settle 20e-9 10e-3] times values
    fails {trim::return_time $times $values 0 1e-3 400e-9 100e-9} "*too short*"
    fails {trim::return_time $times $values 0 0 100e-9 400e-9} "*positive*"
}
