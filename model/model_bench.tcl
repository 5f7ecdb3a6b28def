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
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
}

# TRANSISTOR DECK
# Surroundings as in the ac bench. The sense gates stay open except for the last
# runs, because closed they load the outputs with the hold capacitors.
set deck [string map [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] \
    @ROOT@ $root @VDD@ $vdd] {ponrxtia model: block runs that set the real-number model's parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/la_input.spice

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
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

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
}]
set channel [open [file join $folder transistor.sp] w]
puts $channel $deck
close $channel

cd $folder
set log [file join $folder transistor.log]
if {[catch {exec ngspice -b transistor.sp > $log 2>@1} message]} {
    error "ngspice failed on transistor.sp: $message"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach line [split $text "\n"] {
    if {[regexp {^\s*Error} $line] || [string match -nocase "*simulation interrupted*" $line]} {
        error "transistor.log: $line"
    }
}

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
