set bench_clean "logic_tb: model at 450 ohm\nr5 sweep: 1321 cases, 0 failed checks\nlogic_tb group 0: 1823 cases, 0 failed checks\n"
set bench_failing "FAIL r5 sweep offset 10.9 mV: half unit moved across at done (half 0)\nFAIL r5 sweep offset 10.9 mV: residual within half a step and the allowance (1.562 mV against 1.025 mV)\nFAIL reset offset 10.9 mV reset at cycle 3: done rises once (never rose within 20 cycles)\nlogic_tb group 1: 14 cases, 3 failed checks\n"

check "logic bench: a clean run and a run with three failed checks" {
    near [logic::bench_failures $bench_clean] 0 0
    near [logic::bench_failures $bench_failing] 3 0
}
check "logic bench: a count out of step with the FAIL lines fails" {
    fails {logic::bench_failures "FAIL x: y (z)\nlogic_tb group 0: 10 cases, 2 failed checks\n"} "*counts 2*printed 1*"
    fails {logic::bench_failures "FAIL x: y (z)\nlogic_tb group 0: 10 cases, 0 failed checks\n"} "*counts 0*printed 1*"
}
check "logic bench: a run cut short, a garbled count or no case fails" {
    fails {logic::bench_failures "logic_tb: model at 450 ohm\nFAIL x: y (z)\n"} "*no closing count*"
    fails {logic::bench_failures ""} "*no closing count*"
    fails {logic::bench_failures "logic_tb group 0: 1823 cases, none failed checks\n"} "*no closing count*"
    fails {logic::bench_failures "logic_tb group 0: 0 cases, 0 failed checks\n"} "*no case*"
    fails {logic::bench_failures "logic_tb group 0: 5 cases, 0 failed checks\nlogic_tb group 1: 5 cases, 0 failed checks\n"} "*more than one*"
}

check "reset test: clean and with two unknown outputs" {
    near [logic::unknown_outputs "reset_tb: 10 of 10 outputs unknown before reset, 0 unknown after it, 1447 samples\n"] 0 0
    set text "FAIL reset_tb: half is x at 23.0 ns\nFAIL reset_tb: code\[2\] is z at 80.5 ns\nreset_tb: 10 of 10 outputs unknown before reset, 2 unknown after it, 1447 samples\n"
    near [logic::unknown_outputs $text] 2 0
}
check "reset test: no unknown before reset means it can't see one" {
    fails {logic::unknown_outputs "reset_tb: 0 of 10 outputs unknown before reset, 0 unknown after it, 1447 samples\n"} "*can't tell*"
    fails {logic::unknown_outputs "reset_tb: 10 of 10 outputs unknown before reset, 0 unknown after it, 0 samples\n"} "*can't tell*"
}
check "reset test: a missing, garbled or inconsistent count fails" {
    fails {logic::unknown_outputs ""} "*no closing count*"
    fails {logic::unknown_outputs "reset_tb: 10 of 10 outputs unknown before reset, some unknown after it, 1447 samples\n"} "*no closing count*"
    fails {logic::unknown_outputs "reset_tb: 10 of 10 outputs unknown before reset, 1 unknown after it, 1447 samples\n"} "*counts 1*printed 0*"
}
