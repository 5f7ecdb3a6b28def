# READING
check "read: header and columns" {
    set table [waveform::read [harness::file_with "time v(a) diff\n0 1 2\n1e-9 3 -4e-3\n"]]
    near [lindex [waveform::column $table diff] 1] -4e-3 1e-12
    near [lindex [waveform::column $table v(a)] 0] 1 0
}
check "read: missing file fails" {
    fails {waveform::read /nonexistent/trim.txt} "*missing*"
}
check "read: garbled value fails" {
    fails {waveform::read [harness::file_with "time diff\n0 1\n1e-9 1.2.3\n2e-9 1\n"]} "*not a number*"
}
check "read: short row fails" {
    fails {waveform::read [harness::file_with "time a b\n0 1 2\n1e-9 3\n2e-9 1 1\n"]} "*header names 3*"
}
check "read: time running backwards fails" {
    fails {waveform::read [harness::file_with "time a\n0 1\n2e-9 3\n1e-9 1\n"]} "*backwards*"
}
check "read: unknown vector fails" {
    set table [waveform::read [harness::file_with "time a\n0 1\n1 2\n"]]
    fails {waveform::column $table diff} "*no vector diff*"
}

# SAMPLING
check "at: interpolates between points" {
    near [waveform::at {0 1 3} {0 10 30} 2.0] 20 1e-12
    near [waveform::at {0 1 3} {0 10 -30} 0.25] 2.5 1e-12
}
check "at: outside the run fails" {
    fails {waveform::at {0 1} {0 1} 1.5} "*outside*"
}
check "mean: ramp over a window" {
    near [waveform::mean {0 1 2} {0 1 2} 0 2] 1.0 1e-12
    near [waveform::mean {0 1 2} {0 1 2} 1 2] 1.5 1e-12
    near [waveform::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
}
check "mean: empty window fails" {
    fails {waveform::mean {0 1} {0 1} 1 1} "*empty*"
}
