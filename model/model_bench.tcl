set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure post.tcl]
source [file join $root measure eye.tcl]
source [file join $root measure trim.tcl]
source [file join $root measure model.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set folder [post::folder]
set vdd [setting SIGNOFF_VDD]

# The loop's inner nodes as the netlist names them: flat inside the extracted
# macro, one level down in the schematic
set channel [open [setting SIGNOFF_NETLIST]]
set netlist_text [read $channel]
close $channel
if {[regexp {\mxloop_slow_sw\M} $netlist_text]} {
    set loop_nodes xdut.xloop_
} elseif {[regexp {(?n)^\.subckt loop .*$} $netlist_text] && [regexp {\mslow_sw\M} $netlist_text]} {
    set loop_nodes xdut.xloop.
} else {
    error "no node slow_sw of the loop in [setting SIGNOFF_NETLIST]"
}
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
}

# TRANSISTOR DECK
# Surroundings as in the ac bench. The sense gates stay open except for the last
# runs, because closed they load the outputs with the hold capacitors.
set surroundings {

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* CODE, SENSE AND STROBE
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
vbit5 drive5 0 {vdd}
vhalf drive_half 0 0
vsense drive_sense 0 0
vswap drive_swap 0 0
vstrobe drive_strobe 0 0
rbit0 drive0 b0 100
rbit1 drive1 b1 100
rbit2 drive2 b2 100
rbit3 drive3 b3 100
rbit4 drive4 b4 100
rbit5 drive5 b5 100
rhalf drive_half half 100
rsense drive_sense sense_on 100
rswap drive_swap swap 100
rstrobe drive_strobe strobe 100

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd_pin fast_pin afe
vpd pd_pin 0 dc 0 pwl(0 0 1u 0)
vfast fast_pin 0 0
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

* The loop's integrator makes the operating point ill-conditioned: at ss_cold and
* ff_cold the solve with every DAC bit high fails unless M5's gate starts near
* its level and the first Newton solve has more than 100 iterations.
.nodeset v(xdut.sink)=0.45
.options itl1=500
}
set includes {.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/la_input.spice
}
set deck [string map [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] \
    @ROOT@ $root @VDD@ $vdd @LOOP@ $loop_nodes] "ponrxtia model: block runs that set the real-number model's parameters
$includes$surroundings
* The loop stays slow in this deck, so its mirror's mode inverters start in
* their slow state. Without this start the solves after the first failed at
* ss_cold; a start on fast_gate alone (vss) did not carry the first.
.nodeset v(@LOOP@mode_n)={vdd} v(@LOOP@slow_sw)={vdd} v(@LOOP@fast_sw)=0
[string trimleft {
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* TRANSIMPEDANCE AT MID SCALE
ac dec 50 1meg 20g
let zt_ohm = mag(v(outp) - v(outn))
wrdata transimpedance.txt zt_ohm

* INPUT NOISE
noise v(outp,outn) iphotodiode dec 20 1meg 3g 1
let input_noise_a = inoise_total
print input_noise_a

* DAC AT BOTH ENDS
* Code 0 and code 63 with the half unit, so 0 and 127 half units on outp
alter vbit5 dc = 0
op
let reading_low = v(outp) - v(outn)
print reading_low
alter vbit0 dc = @VDD@
alter vbit1 dc = @VDD@
alter vbit2 dc = @VDD@
alter vbit3 dc = @VDD@
alter vbit4 dc = @VDD@
alter vbit5 dc = @VDD@
alter vhalf dc = @VDD@
op
let reading_high = v(outp) - v(outn)
print reading_high

* SENSE PATH AT MID SCALE
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vhalf dc = 0
alter vsense dc = @VDD@
noise v(xdut.cmp_p,xdut.cmp_n) iphotodiode dec 20 1meg 10g 1
let sense_noise_v = onoise_total
print sense_noise_v
ac dec 50 10meg 20g
let sense_gain = mag(v(xdut.cmp_p) - v(xdut.cmp_n)) / mag(v(outp) - v(outn))
wrdata sense.txt sense_gain
.endc
.end
}]"]

# The loop's corners from 1 kHz with pd low and fast low then high; its range,
# loop fast, from a sweep of dark to 8 mA; and the wake, loop slow as after an
# ordinary wake, from a transient with pd high from 200 to 300 ns, read for 3 us
# after it so that the loop's slow return is complete where the fit reads the
# final level.
set loop_deck [string map [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] \
    @ROOT@ $root @VDD@ $vdd] "ponrxtia model: loop and wake runs for the real-number model
$includes$surroundings
[string trimleft {
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* LOOP CORNERS
ac dec 20 1k 10g
let zt_ohm = mag(v(outp) - v(outn))
wrdata loop_slow.txt zt_ohm
alter vfast dc = @VDD@
ac dec 20 1k 10g
let zt_ohm = mag(v(outp) - v(outn))
wrdata loop_fast.txt zt_ohm

* LOOP RANGE
* The output leaves the 5 mV band near 3 mA at tt, so the sweep runs to 8 mA.
dc iphotodiode 0 8m 50u
let diff = v(outp) - v(outn)
wrdata loop_range.txt diff

* WAKE
* Four DAC steps above mid scale, so that the output returns over about 8 mV
* whatever the design's own offset at mid scale (at ss_hot that offset sits
* within 0.1 mV of the power-down level). The DAC is off in power-down, so the
* idle level does not depend on the code.
alter vfast dc = 0
alter vbit2 dc = @VDD@
alter @vpd[pwl] = [ 0 0 200n 0 200.1n @VDD@ 300n @VDD@ 300.1n 0 ]
tran 0.1n 3.3u 0 1n
* At some corners the front end returns within a few ns, so the record is
* interpolated on to a 0.1 ns grid for the fit to find its samples there.
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
wrdata wake.txt diff
.endc
.end
}]"]

proc run_deck {name text} {
    global folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            error "$name.log: $line"
        }
    }
    return $log
}

cd $folder
set log [run_deck transistor $deck]

# TRANSISTOR READINGS
set table [waveform::read transimpedance.txt]
set freqs [waveform::column $table frequency]
set zt [waveform::column $table zt_ohm]
set zt_ohm [model::at $freqs $zt 100e6]
set transistor_bw [model::bandwidth $freqs $zt 100e6]
set pair [model::fit_pair $freqs $zt $zt_ohm 100e6 [expr {1.5 * $transistor_bw}]]

set input_noise [post::printed $log input_noise_a]
set density [model::white_density $input_noise 1e6 3e9]

set dac [trim::balanced_offset [post::printed $log reading_low] 0 [post::printed $log reading_high] 127]
if {[dict get $dac unit] <= 0} {
    error "the DAC moves outp - outn the wrong way: unit [dict get $dac unit] V"
}

set sense_noise [post::printed $log sense_noise_v]
set table [waveform::read sense.txt]
set sense_hz [model::bandwidth [waveform::column $table frequency] [waveform::column $table sense_gain] 10e6]
set sense_tau [expr {1.0 / (2.0 * acos(-1.0) * $sense_hz)}]

# MODEL BUILDS
# One quiet build for the tones and one with noise for the eyes
set parameters [list \
    ZT_OHM $zt_ohm F0_HZ [dict get $pair f0] Q [dict get $pair q] \
    OFFSET_V [dict get $dac offset] DAC_UNIT_V [dict get $dac unit] \
    CMP_NOISE_V $sense_noise SENSE_TAU_S $sense_tau SEED $seed]
proc build {name parameters} {
    global root
    set options {}
    foreach {key value} $parameters {
        lappend options -P ponrxtia_model_tb.$key=[format %.10g $value]
    }
    if {[catch {exec iverilog -g2012 -o $name.vvp {*}$options \
            [file join $root model ponrxtia_model.sv] [file join $root model ponrxtia_model_tb.sv] 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
}
build quiet [concat $parameters NOISE_A_RTHZ 0.0]
build noisy [concat $parameters NOISE_A_RTHZ $density]

proc simulate {name args} {
    if {[catch {exec vvp -n $name.vvp {*}$args 2>@1} message] || [string match "*ERROR*" $message]} {
        error "vvp $name failed: $message"
    }
}

# MODEL TONES
# Each tone settles for 2 ns and is read over whole periods, 2 ns or more.
set amplitude 10e-6
set tone_freqs [concat 100e6 [model::frequencies 1e9 [expr {2.5 * $transistor_bw}] 50]]
set gains {}
foreach f $tone_freqs {
    set periods [expr {int(ceil(2e-9 * $f))}]
    set stop [expr {2e-9 + $periods / $f + 2e-12}]
    simulate quiet +table=tone.txt +tone=$f +amplitude=$amplitude +write_from=2e-9 +stop=$stop
    set record [waveform::read tone.txt]
    lappend gains [expr {[model::tone_amplitude [waveform::column $record time] \
        [waveform::column $record diff] $f] / $amplitude}]
}
set model_bw [model::bandwidth $tone_freqs $gains 100e6]
set model_peaking [model::peaking $tone_freqs $gains 100e6]

# MODEL EYES
# PRBS7 at 5 Gb/s with 8 ps edges. The first period is left to settle, and four
# are read at the widest phase.
set ui 200e-12
set bits [eye::prbs7]
set channel [open bits.txt w]
puts $channel [join $bits "\n"]
close $channel
set start [expr {127 * $ui}]
set stop [expr {$start + (4 * 127 + 4) * $ui}]
set read_bits [concat $bits $bits $bits $bits]
foreach {name current} {eye_10ua 10e-6 eye_100ua 100e-6} {
    simulate noisy +table=$name.txt +bits=bits.txt +unit_interval=$ui +edge=8e-12 \
        +amplitude=$current +write_from=[expr {$start - $ui}] +stop=$stop
    set record [waveform::read $name.txt]
    set eye [eye::widest [waveform::column $record time] [waveform::column $record diff] $start $ui $read_bits]
    set height($name) [dict get $eye height]
}

# LOOP AND WAKE
# The long slow-mode records run on the model built with the fitted loop: a step
# of average light from 1 mA to dark with the loop settled at 1 mA, and a run of
# 72 identical ones in PRBS7 at 50 uA pp with the loop settled at the data's
# mean. The run and the 127 bits after it are read at the plain eye's phase and
# against its middle, as a decision threshold that does not follow the wander.
run_deck loop $loop_deck

set table [waveform::read loop_slow.txt]
set loop_slow [model::low_corner [waveform::column $table frequency] [waveform::column $table zt_ohm] 300e6]
set table [waveform::read loop_fast.txt]
set loop_fast [model::low_corner [waveform::column $table frequency] [waveform::column $table zt_ohm] 300e6]
set table [waveform::read loop_range.txt]
set loop_range [model::loop_range [dict get $table [lindex [dict keys $table] 0]] \
    [waveform::column $table diff] 5e-3]
set table [waveform::read wake.txt]
set wake [model::wake_tau [waveform::column $table time] [waveform::column $table diff] 300.1e-9]

set loop_parameters [concat $parameters NOISE_A_RTHZ 0.0 PD_OUT_V [dict get $wake idle] \
    WAKE_TAU_S [dict get $wake tau] LOOP_SLOW_HZ $loop_slow LOOP_FAST_HZ $loop_fast \
    LOOP_RANGE_A $loop_range]

set step_at 1e-6
set settle_stop [expr {$step_at + 10.0 / (2.0 * acos(-1.0) * $loop_slow)}]
build settle [concat $loop_parameters LOOP_START_A [expr {min(1e-3, $loop_range)}] STEP_S 20e-12]
simulate settle +table=settle.txt +dc +amplitude=1e-3 +step_at=$step_at +step_to=0 \
    +write_from=0 +sample=10e-9 +stop=$settle_stop
set record [waveform::read settle.txt]
set settle [model::settling_time [waveform::column $record time] [waveform::column $record diff] $step_at 5e-3]

set prbs_mean [expr {50e-6 * [tcl::mathop::+ {*}$bits] / double([llength $bits])}]
build identical [concat $loop_parameters LOOP_START_A [expr {min($prbs_mean, $loop_range)}]]
set run_bits [concat $bits $bits [lrepeat 72 1] $bits $bits]
set channel [open run_bits.txt w]
puts $channel [join $run_bits "\n"]
close $channel
set plain_start [expr {127 * $ui}]
set run_start [expr {(2 * 127 + 72) * $ui}]
simulate identical +table=identical.txt +bits=run_bits.txt +bit_count=[llength $run_bits] \
    +unit_interval=$ui +edge=8e-12 +amplitude=50e-6 +write_from=[expr {$plain_start - $ui}] \
    +stop=[expr {$run_start + 131 * $ui}]
set record [waveform::read identical.txt]
set times [waveform::column $record time]
set values [waveform::column $record diff]
set plain_eye [eye::widest $times $values $plain_start $ui $bits]
set delay [dict get $plain_eye delay]
set plain [dict get $plain_eye height]
if {$plain <= 0} {
    error "the plain PRBS7 eye at 50 uA pp is closed on the model"
}
set ones {}
set zeros {}
foreach value [eye::samples $times $values $plain_start $ui $bits $delay] bit $bits {
    lappend [expr {$bit ? "ones" : "zeros"}] $value
}
set threshold [expr {0.5 * ([tcl::mathfunc::min {*}$ones] + [tcl::mathfunc::max {*}$zeros])}]
set run_read [concat [lrepeat 72 1] $bits]
set after_run [model::threshold_eye [eye::samples $times $values [expr {$run_start - 72 * $ui}] $ui \
    $run_read $delay] $run_read $threshold]
set closure [expr {100.0 * ($plain - $after_run) / $plain}]

# FIGURES
post::say zt_ohm $zt_ohm
post::say zt_dbohm [expr {20.0 * log10($zt_ohm)}]
post::say f0_ghz [expr {[dict get $pair f0] / 1e9}]
post::say q [dict get $pair q]
post::say fit_rms_db [dict get $pair rms_db]
post::say input_noise_ua [expr {1e6 * $input_noise}]
post::say noise_pa_rthz [expr {1e12 * $density}]
post::say offset_mv [expr {1e3 * [dict get $dac offset]}]
post::say dac_unit_mv [expr {1e3 * [dict get $dac unit]}]
post::say cmp_noise_mv [expr {1e3 * $sense_noise}]
post::say sense_tau_ns [expr {1e9 * $sense_tau}]
post::say transistor_bw_ghz [expr {$transistor_bw / 1e9}]
post::say bw_ghz [expr {$model_bw / 1e9}]
post::say bw_error_pct [expr {abs($model_bw - $transistor_bw) / $transistor_bw * 100.0}]
post::say peaking_db $model_peaking
post::say eye_10ua_mv [expr {1e3 * $height(eye_10ua)}]
post::say eye_100ua_mv [expr {1e3 * $height(eye_100ua)}]

post::say loop_slow_khz [expr {$loop_slow / 1e3}]
post::say loop_fast_mhz [expr {$loop_fast / 1e6}]
post::say loop_range_ua [expr {$loop_range * 1e6}]
post::say wake_tau_ns [expr {[dict get $wake tau] * 1e9}]
post::say pd_out_mv [expr {[dict get $wake idle] * 1e3}]
post::say settle_us [expr {$settle * 1e6}]
post::say identical_bits_closure_pct $closure
