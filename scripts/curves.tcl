set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure curves.tcl]
source [file join $root measure results.tcl]
source [file join $root scripts options.tcl]
source [file join $root measure post.tcl]

# ARGUMENTS
set usage "usage: tclsh scripts/curves.tcl -runs DIR -values CSV -run NAME -version VERSION -commit COMMIT \[-config TOML\] \[-corners LIST\] \[-out DIR\]"
set options [dict create -config signoff/ponrxtia.toml -corners {tt ss_hot ss_cold ff_cold} -out doc]
set options [options::parse $argv $usage $options {-runs -values -run -version -commit}]
set runs [dict get $options -runs]
set out [dict get $options -out]
set corners [dict get $options -corners]
set config [dict get $options -config]
set plots [file join $runs plots]
file mkdir $plots $out

set core "whole afe macro extracted"

# The fresh run of one bench under build/datasheet, named for the plot's footer
proc run_name {bench} {
    global runs options
    set folder [file join $runs $bench spec $bench]
    if {![file isdirectory $folder]} {
        error "no run of bench $bench in [file join $runs $bench]: make datasheet starts it"
    }
    set date [clock format [file mtime $folder] -format %Y-%m-%d]
    return "signoff sim [dict get $options -config] $bench, $date, signoff [dict get $options -version], commit [dict get $options -commit]"
}

proc corner_folder {bench corner} {
    global runs
    set folder [file join $runs $bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "bench $bench has no run at $corner in [file join $runs $bench]"
    }
    return $folder
}

proc gnuplot {name script} {
    global plots
    set path [file join $plots $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@ stderr
}

proc quoted {text} {
    return "\"[string map {\" \\\"} $text]\""
}

# Two lines under the plot: the run, then what was simulated
proc footer {run source} {
    return "set label 11 [quoted $run] at screen 0.01, screen 0.055 font ',7'
set label 12 [quoted $source] at screen 0.01, screen 0.02 font ',7'"
}

# Plain text throughout, because enhanced text turns every underscore in a corner
# or file name into a subscript.
set terminal "set terminal pngcairo noenhanced size 640,420 font 'DejaVu Sans,9'"
set decades "set xtics ('1 MHz' 1e6, '10 MHz' 1e7, '100 MHz' 1e8, '1 GHz' 1e9, '10 GHz' 1e10)"
set colours {#1f4e9c #c0392b #2e8b57 #8e44ad}
set manifest {}

# TRANSIMPEDANCE
set lines {}
set rises {}
set shelves {}
foreach corner $corners colour $colours {
    set table [waveform::read [file join [corner_folder ac $corner] ac.txt]]
    set data [file join $plots transimpedance_$corner.dat]
    set channel [open $data w]
    foreach f [waveform::column $table frequency] z [waveform::column $table zt_ohm] {
        if {$z <= 0} {
            error "ac.txt at $corner holds a transimpedance of $z ohm"
        }
        puts $channel [format "%.6g %.6g" $f [expr {20 * log10($z)}]]
    }
    close $channel
    set log [file join [corner_folder ac $corner] run.log]
    set title [format "%s, %.1f GHz" $corner [post::printed $log bw_ghz]]
    lappend rises [post::printed $log hf_peak_db]
    lappend shelves [post::printed $log shelf_mhz]
    lappend lines "'$data' using 1:2 with lines lw 2 lc rgb '$colour' title [quoted $title]"
}
set footer [footer [run_name ac] "Transistors: $core"]
gnuplot transimpedance "$terminal
set output '[file join $out transimpedance.png]'
set logscale x
set xrange \[1e6:2e10\]
set yrange \[30:60\]
$decades
set xlabel 'Frequency'
set ylabel 'Differential transimpedance (dBohm)'
set grid
set key bottom left
set bmargin 6
$footer
set arrow 1 from 1e6, 50 to 2e10, 50 nohead dt 2 lc rgb '#555555'
set label 2 'limit 50 dBohm' at 2e6, 51 font ',8'
plot [join $lines ", \\\n    "]"
lappend manifest [list fact hf_peak_db [results::number [tcl::mathfunc::max {*}$rises]] [run_name ac]]
lappend manifest [list fact shelf_mhz "[results::number [tcl::mathfunc::min {*}$shelves]] to [results::number [tcl::mathfunc::max {*}$shelves]]" [run_name ac]]
lappend manifest [list figure transimpedance transimpedance.png "Differential transimpedance at each corner, with each corner's -3 dB bandwidth in the key (ac bench, $core; [run_name ac])."]

# INPUT NOISE DENSITY
set lines {}
foreach corner $corners colour $colours {
    set table [waveform::read [file join [corner_folder noise $corner] noise.txt]]
    set data [file join $plots noise_$corner.dat]
    set channel [open $data w]
    foreach f [waveform::column $table frequency] density [waveform::column $table inoise_spectrum] {
        puts $channel [format "%.6g %.6g" $f [expr {1e12 * $density}]]
    }
    close $channel
    set log [file join [corner_folder noise $corner] run.log]
    set title [format "%s, %.2f uA rms" $corner [post::printed $log irn_ua]]
    lappend lines "'$data' using 1:2 with lines lw 2 lc rgb '$colour' title [quoted $title]"
}
set footer [footer [run_name noise] "Transistors: $core"]
gnuplot input_noise "$terminal
set output '[file join $out input_noise.png]'
set logscale x
set xrange \[1e6:3e9\]
set yrange \[0:*\]
$decades
set xlabel 'Frequency'
set ylabel 'Input-referred noise density (pA/sqrt(Hz))'
set grid
set key top left
set bmargin 6
$footer
plot [join $lines ", \\\n    "]"
lappend manifest [list figure input_noise input_noise.png "Input-referred noise current density from .noise at each corner, with the total from 1 MHz to 3 GHz in the key (noise bench, $core; [run_name noise])."]

# EYE FROM THE TRANSISTORS
proc eye_plot {name traces ui title footer} {
    global plots out terminal
    set data [file join $plots $name.dat]
    curves::write_traces $data $traces 1e12 1e3
    set half [expr {1e12 * $ui}]
    gnuplot $name "$terminal
set output '[file join $out $name.png]'
set xrange \[-$half:$half\]
set offsets 0, 0, graph 0.08, graph 0.08
set xlabel 'Time from the sampling instant (ps)'
set ylabel 'outp - outn (mV)'
set grid
set key off
set bmargin 6
set title [quoted $title]
$footer
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dt 2 lc rgb '#555555'
plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e9c'"
}

set folder [corner_folder eye tt]
set log [file join $folder run.log]
set table [waveform::read [file join $folder eye.txt]]
set ui [post::printed $log unit_interval]
set start [expr {[post::printed $log data_start] + 127 * $ui}]
set height [post::printed [file join $folder post.log] height_mv]
set delay [expr {1e-12 * [post::printed [file join $folder post.log] eye_delay_ps]}]
set traces [curves::fold [waveform::column $table time] [waveform::column $table diff] $ui $start 127 $delay]
set footer [footer [run_name eye] "Transistors: $core"]
eye_plot eye_tt $traces $ui [format "tt, 50 uA pp PRBS7 at 5 Gb/s, second period: eye height %.1f mV" $height] $footer
lappend manifest [list figure eye_tt eye_tt.png "Eye at tt for 50 uA pp PRBS7 at 5 Gb/s, the second pattern period folded about the eye bench's sampling phase, height [results::number $height] mV (eye bench, $core; [run_name eye])."]

# EYES FROM THE MODEL
# The model bench writes eye_10ua.txt and eye_100ua.txt (time, outp - outn) into
# its run folder. Without a model run there is no plot, and the datasheet says so.
set model [file join $runs model spec model tt]
foreach current {10 100} {
    set name eye_model_${current}ua
    file delete [file join $out $name.png]
    if {![file isdirectory $model]} {
        lappend manifest [list figure $name - "There is no run of the model bench, so the model's eye at $current uA is not shown."]
        continue
    }
    set record [waveform::read [file join $model eye_${current}ua.txt]]
    set times [waveform::column $record time]
    set values [waveform::column $record diff]
    set window [curves::last_period $times 200e-12]
    set eye [curves::phase $times $values 200e-12 [dict get $window start] [dict get $window count]]
    set traces [curves::fold $times $values 200e-12 [dict get $window start] [dict get $window count] [dict get $eye phase]]
    set printed [file join $model command.log]
    if {![catch {post::printed $printed eye_${current}ua_mv} height]} {
        set said "eye height [format %.2f $height] mV from the model bench"
    } else {
        set height [expr {1e3 * [dict get $eye opening]}]
        set said "opening at the widest phase of this record [format %.2f $height] mV"
    }
    set footer [footer [run_name model] "Real-number SystemVerilog model"]
    eye_plot $name $traces 200e-12 "Model, $current uA pp PRBS7 at 5 Gb/s at tt: $said" $footer
    lappend manifest [list figure $name $name.png "Eye of the real-number model at tt for $current uA pp PRBS7 at 5 Gb/s, the last [dict get $window count] bits of the record, $said (model bench; [run_name model])."]
}

# TRIMMED OFFSETS
# Each sample's value is in values.csv for a sign-off run. A run that holds only
# the trim bench's folders is read from their post logs.
proc sample_offsets {values} {
    set found {}
    foreach record [results::read_values $values] {
        set row [dict get $record row]
        if {$row ni {offset_trimmed offset_untrimmed}} {
            continue
        }
        if {![regexp {^(\w+) sample ([0-9]+)$} [dict get $record where] -> corner sample]} {
            error "$values: $row at '[dict get $record where]' names no sample"
        }
        dict set found $corner $sample [expr {$row eq "offset_trimmed" ? "after" : "before"}] [dict get $record value]
    }
    if {![dict size $found]} {
        set folders [glob -nocomplain -type d [file join [file dirname $values] trim *_sample_*]]
        foreach folder [lsort -dictionary $folders] {
            if {![regexp {^(\w+)_sample_([0-9]+)$} [file tail $folder] -> corner sample]} {
                continue
            }
            set log [file join $folder post.log]
            dict set found $corner $sample after [post::printed $log offset_after_mv]
            dict set found $corner $sample before [post::printed $log offset_before_mv]
        }
    }
    if {![dict size $found]} {
        error "neither $values nor the trim runs beside it hold the offsets of the mismatch samples"
    }
    return $found
}

set offsets [sample_offsets [dict get $options -values]]
set data [file join $plots offsets.dat]
set channel [open $data w]
set position 0
set tics {}
dict for {corner samples} $offsets {
    set first $position
    foreach sample [lsort -integer [dict keys $samples]] {
        incr position
        set pair [dict get $samples $sample]
        if {![dict exists $pair after] || ![dict exists $pair before]} {
            error "sample $sample at $corner lacks its offset before or after trim"
        }
        puts $channel "$position [dict get $pair before] [dict get $pair after]"
    }
    lappend tics "'$corner' [expr {($first + 1 + $position) / 2.0}]"
    incr position 2
}
close $channel
set footer [footer [dict get $options -run] "Transistors: $core"]
gnuplot offsets "$terminal
set output '[file join $out offsets.png]'
set xrange \[0:$position\]
set xtics ([join $tics ", "])
set ylabel 'Differential output offset (mV)'
set grid ytics
set key outside top center horizontal
set bmargin 6
$footer
set arrow 1 from 0, 5 to $position, 5 nohead dt 2 lc rgb '#c0392b'
set arrow 2 from 0, 2 to $position, 2 nohead dt 3 lc rgb '#555555'
set label 2 'limit 5 mV' at 9.5, 5.6 center font ',8'
set label 3 'stretch 2 mV' at 9.5, 2.6 center font ',8'
plot '$data' using 1:2 with points pt 6 ps 1.2 lc rgb '#555555' title 'before trim, signed', \\
    '$data' using 1:3 with points pt 7 ps 1.2 lc rgb '#1f4e9c' title 'after trim, magnitude'"
lappend manifest [list figure offsets offsets.png "Differential output offset of each mismatch sample before trim (signed) and after the FSM's trim (magnitude), over the corners that the run holds (trim bench, $core; [dict get $options -run])."]

# PIN LEVELS
set inputs {}
set outputs {}
foreach corner $corners {
    set log [file join [corner_folder levels $corner] run.log]
    lappend inputs [post::printed $log level_in_mv]
    lappend outputs [expr {([post::printed $log level_outp_mv] + [post::printed $log level_outn_mv]) / 2}]
}
foreach {name levels} [list level_in_mv $inputs level_outp_mv $outputs] {
    lappend manifest [list fact $name "[format %.0f [tcl::mathfunc::min {*}$levels]] to [format %.0f [tcl::mathfunc::max {*}$levels]]" [run_name levels]]
}
lappend manifest [list fact levels_run "[run_name levels]; $core" ""]

# BOOSTER
foreach name {booster_q booster_f0_ghz booster_gain booster_rin_ohm} {
    set found {}
    foreach corner $corners {
        lappend found [post::printed [file join [corner_folder booster $corner] run.log] $name]
    }
    lappend manifest [list fact $name "[results::number [tcl::mathfunc::min {*}$found]] to [results::number [tcl::mathfunc::max {*}$found]]" [run_name booster]]
}
lappend manifest [list fact booster_run "[run_name booster]; $core" ""]

# LOOP CORNERS
# loop_stability simulates the bias, frontend and loop leaves, each extracted.
set slow {}
set fast {}
foreach corner $corners {
    set log [file join [corner_folder loop_stability $corner] run.log]
    lappend slow [post::printed $log slow_least_khz] [post::printed $log slow_greatest_khz]
    lappend fast [post::printed $log fast_dark_mhz]
}
lappend manifest [list fact loop_slow_khz "[format %.0f [tcl::mathfunc::min {*}$slow]] to [format %.0f [tcl::mathfunc::max {*}$slow]]" [run_name loop_stability]]
lappend manifest [list fact loop_fast_mhz "[format %.1f [tcl::mathfunc::min {*}$fast]] to [format %.1f [tcl::mathfunc::max {*}$fast]]" [run_name loop_stability]]

# LOOP RANGE
# The model bench's DC sweep of light at tt, loop fast, read where the output has
# moved 5 mV from the dark.
set log [file join $runs model spec model tt command.log]
lappend manifest [list fact loop_range_ma [format %.1f [expr {[post::printed $log loop_range_ua] / 1e3}]] [run_name model]]

# OUTPUT LEVEL IN POWER-DOWN
set levels {}
foreach corner $corners {
    set log [file join [corner_folder sleep $corner] run.log]
    lappend levels [post::printed $log pd_outp_mv] [post::printed $log pd_outn_mv]
}
lappend manifest [list fact pd_out_mv "[format %.0f [tcl::mathfunc::min {*}$levels]] to [format %.0f [tcl::mathfunc::max {*}$levels]]" [run_name sleep]]

# EYE AGAINST AMPLITUDE
# The sweep's runs are named corner_amplitude_VALUE, VALUE in SPICE units of A.
proc amplitude_ua {text} {
    if {![regexp {^([0-9.]+)([um])$} $text - number unit]} {
        error "amplitude '$text' is not a number in u or m"
    }
    return [expr {$number * ($unit eq "m" ? 1000.0 : 1.0)}]
}
set sweep [file join $runs amplitudes spec eye]
if {![file isdirectory $sweep]} {
    error "no amplitude sweep in $sweep: make datasheet starts it"
}
set sweep_run "signoff sim sweeps/amplitudes.toml eye, [clock format [file mtime $sweep] -format %Y-%m-%d], signoff [dict get $options -version], commit [dict get $options -commit]"
set lines {}
set largest {}
set shifts {}
foreach corner $corners colour $colours {
    set points {}
    foreach folder [glob -nocomplain -directory $sweep -type d ${corner}_amplitude_*] {
        set amplitude [amplitude_ua [string range [file tail $folder] [string length ${corner}_amplitude_] end]]
        set log [file join $folder post.log]
        lappend points [list $amplitude [post::printed $log height_mv] [post::printed $log bit_errors] [post::printed $log mean_shift_mv]]
    }
    if {[llength $points] < 3} {
        error "the amplitude sweep has [llength $points] runs at $corner"
    }
    set points [lsort -real -index 0 $points]
    set clean [file join $plots amplitude_${corner}_clean.dat]
    set errored [file join $plots amplitude_${corner}_errors.dat]
    set clean_channel [open $clean w]
    set errored_channel [open $errored w]
    set best {}
    foreach point $points {
        lassign $point amplitude height errors
        if {$errors == 0} {
            puts $clean_channel "$amplitude $height"
            set best $amplitude
        } else {
            puts $errored_channel "$amplitude $height"
        }
    }
    close $clean_channel
    close $errored_channel
    set last [lindex $points end 0]
    lappend shifts [lindex $points end 3]
    if {$best eq {}} {
        dict set largest $corner "none"
    } elseif {$best == $last} {
        dict set largest $corner "[format %.0f $best] uA pp or more (the sweep's end)"
    } else {
        dict set largest $corner "[format %.0f $best] uA pp"
    }
    lappend lines "'$clean' using 1:2 with linespoints pt 7 lw 2 lc rgb '$colour' title [quoted $corner]"
    if {[file size $errored] > 0} {
        lappend lines "'$errored' using 1:2 with points pt 6 ps 1.5 lc rgb '$colour' notitle"
    }
}
set footer [footer $sweep_run "Transistors: $core"]
gnuplot eye_amplitude "$terminal
set output '[file join $out eye_amplitude.png]'
set logscale x
set xrange \[8:1200\]
set xtics (10, 20, 50, 100, 200, 500, 1000)
set xlabel 'PRBS7 amplitude (uA pp)'
set ylabel 'Vertical differential eye (mV)'
set grid
set key top left
set bmargin 6
$footer
plot [join $lines ", \\\n    "]"
# One phrase for every corner when the corners agree
if {[llength [lsort -unique [dict values $largest]]] == 1} {
    set largest_text "[lindex [dict values $largest] 0] at every corner"
} else {
    set largest_text [join [lmap {corner text} $largest {string cat $text " at " $corner}] ", "]
}
lappend manifest [list fact largest_amplitude $largest_text $sweep_run]
lappend manifest [list fact largest_amplitude_mean_shift_mv "[results::number [tcl::mathfunc::min {*}$shifts]] to [results::number [tcl::mathfunc::max {*}$shifts]]" $sweep_run]
lappend manifest [list figure eye_amplitude eye_amplitude.png "Vertical eye against the PRBS7 amplitude at each corner, the light's average taken by the loop in its fast window and the trim code at mid scale; filled points had no bit error, open points had errors ($sweep_run; eye bench, $core)."]

# LAYOUTS
# make pictures draws them from the GDS that make layout has just built.
foreach block {afe frontend postamp trim_dac buffer bias comparator sense loop} {
    set picture [file join $out ${block}_layout.png]
    if {![file readable $picture]} {
        error "$picture is missing: run make pictures"
    }
    set date [clock format [file mtime $picture] -format %Y-%m-%d]
    lappend manifest [list figure ${block}_layout ${block}_layout.png "Drawn layout of $block (layout/$block.tcl in Magic, make layout and make pictures, $date, commit [dict get $options -commit])."]
}

# MANIFEST
set channel [open [file join $runs figures.txt] w]
foreach entry $manifest {
    puts $channel [join $entry "\t"]
}
close $channel
puts "wrote [llength [lsearch -all -not -index 2 [lsearch -all -inline -index 0 $manifest figure] -]] plots into $out"
