# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this
set pad_shift 0.095        ;# a cell with one contact row is centred with it, off its diffusion
set strip_gap 0.8          ;# between the facing strips of two neighbours
set track_pitch 0.8        ;# Metal3 tracks in every channel
set track_gap 0.6          ;# between two nets sharing a track
set spine_pitch 0.8        ;# Metal4 spines across the rows
set cap_side 28.9
set cap_pitch [expr {$cap_side + 1.2}]   ;# bottom plates abut
set ramp_side 25.8
set x_start 5.0            ;# devices and spines keep right of the pin edge
set x_array 3.5            ;# Metal5 and TopMetal1 keep this far from the pins

set out_dir build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via cut with both metals around it. Metal2 pads are drawn taller to meet
# its minimum area.
proc via {cut lower upper x y} {
    foreach layer [list $lower $upper] {
        set m [expr {$layer eq "metal2" ? 0.25 : 0.15}]
        rect $layer [expr {$x - 0.15}] [expr {$y - $m}] [expr {$x + 0.15}] [expr {$y + $m}]
    }
    square $cut $x $y 0.1
}

# The generator's cell with its diffusion centred on x y and its gate contact
# above. The generator reuses a cell whose parameter hash matches, so each cell
# is renamed after its device at once.
# Under 0.3 um of width the generator puts its gate contact's Metal1 0.145 um
# from the strips (M1.b), so such a device is drawn bare and gets a poly
# extension with its own contact higher up.
proc mos {name type x y w l} {
    global pad_shift
    set contact [expr {$w < 0.3 ? 0 : 1}]
    set params [list topc $contact botc 0 w $w l $l nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def loop_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um [expr {$y + $contact * $pad_shift}]um
    identify $name
    select clear
    if {!$contact} {
        set y_contact [expr {$y + $w / 2.0 + 0.525}]
        rect poly [expr {$x - $l / 2.0}] [expr {$y + $w / 2.0}] [expr {$x + $l / 2.0}] [expr {$y_contact + 0.15}]
        square pc $x $y_contact 0.08
        square metal1 $x $y_contact 0.15
    }
}

# A cap_cmim centred on x y
proc cap {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    set def loop_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Metal4 up to a Metal5 pad
proc to_metal5 {x y} {
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.5
}

# Metal4 up to TopMetal1 through an island on Metal5
proc island {x y} {
    to_metal5 $x $y
    square via5 $x $y 0.5
    square metal6 $x $y 0.9
}

proc tie {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc port_label {name layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}

proc fingers {prefix count w l source gate drain} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend list ${prefix}_$k $w $l $source $gate $drain
    }
    return $list
}

# Two devices' fingers, one entry each, in the order A B B A, repeated
proc abba {a b} {
    set list {}
    set count [expr {[llength $a] / 6}]
    for {set k 0} {$k < $count} {incr k 2} {
        foreach {side j} [list a $k b $k b [expr {$k + 1}] a [expr {$k + 1}]] {
            lappend list {*}[lrange [set $side] [expr {$j * 6}] [expr {$j * 6 + 5}]]
        }
    }
    return $list
}

cellname create loop
load loop
snap internal

# DEVICE ROWS
# Two rows, NMOS below and PMOS above, every device one finger with its gate
# contact above. In each row gates rise to the channel above and sources and
# drains fall to the channel below. Each entry is name, w, l, source, gate,
# drain.
set nmos [concat {
    follow 4 0.5 shift out1 vdd
    follow_r 4 0.5 shift_r out1r vdd
    shift 2 0.5 vss nb shift
    shift_r 2 0.5 vss nb shift_r
    fast_inv_n 1 0.13 vss fast fast_n
    ramp_down 0.15 1.5 vss nb fast_gate
    tail_slow 0.5 1.5 vss nb tail
    pbias_slow 0.5 1.5 vss nb pbias
    pcas_slow 0.5 1.5 vss nb pcas
} [fingers tail_fast 3 5 0.5 vss nb tail_fast] {
    tail_switch 4 0.13 tail_fast fast_gate tail
} [fingers pbias_fast 3 5 0.5 vss nb pbias_fast] {
    pbias_switch 4 0.13 pbias_fast fast_gate pbias
} [fingers pcas_fast 3 5 0.5 vss nb pcas_fast] {
    pcas_switch 4 0.13 pcas_fast fast_gate pcas
    mode_n 0.5 0.5 vss fast_gate mode_n
    fast_sw_n 1 0.13 vss mode_n fast_sw
    slow_sw_n 1 0.13 vss fast_sw slow_sw
    ncas 2.5 1 vss ncas ncas
    ncas_fast 2.5 1 vss ncas ncas_wide
    ncas_switch 1 0.13 ncas_wide fast_sw ncas
    cascode_fast 1 0.13 ncas fast_sw cas_gate
    cascode_slow 1 0.13 mirror slow_sw cas_gate
} [abba [fingers pair 8 5 1 tail shift fold] [fingers pair_r 8 5 1 tail shift_r fold_r]] \
  [abba [fingers mirror_cascode 2 5 0.5 mirror_low cas_gate mirror] [fingers drain_cascode 2 5 0.5 drain_low cas_gate sink]] \
  [abba [fingers mirror 4 5 1 vss bottom_gate mirror_low] [fingers drain 4 5 1 vss bottom_gate drain_low]] \
  [fingers bottom_fast 2 4 0.13 mirror fast_sw bottom_gate] {
    bottom_slow 1 0.13 mirror_low slow_sw bottom_gate
}]

set pmos [concat {
    ramp_up 2 0.13 vdd fast_n fast_gate
    fast_inv_p 1 0.13 vdd fast fast_n
    mode_p 0.4 1 vdd fast_gate mode_n
    fast_sw_p 1 0.13 vdd mode_n fast_sw
    slow_sw_p 1 0.13 vdd fast_sw slow_sw
} [fingers pcas_diode 2 10 1 vdd pcas pcas] \
  [fingers ncas_source 8 10 1 vdd pbias ncas] \
  [fingers pdiode_left 4 10 1 vdd pbias pbias] \
  [abba [fingers top 8 10 1 vdd pbias fold] [fingers top_r 8 10 1 vdd pbias fold_r]] \
  [fingers pdiode_right 4 10 1 vdd pbias pbias] \
  [abba [fingers cascode 8 10 1 fold pcas mirror] [fingers cascode_r 8 10 1 fold_r pcas sink]]]

# Places first, drawing once the channels are sized. Each terminal is
# recorded as channel, net, x and height above its row.
set terminals {}
set placements {}
set sections {}
foreach {row type list} [list n sg13_lv_nmos $nmos p sg13_lv_pmos $pmos] {
    set x $x_start
    set last_half 0.0
    set first 1
    set w_max 0.0
    foreach {name w l source gate drain} $list {
        set half [expr {($l + $sd_pitch) / 2.0}]
        if {$first} {
            set x [expr {$x + $half}]
            set section_start [expr {$x - $half - 0.5}]
            set first 0
        } else {
            set x [expr {$x + $last_half + $strip_gap + $half}]
        }
        lappend placements $row $name $type $x $w $l
        set w_max [expr {max($w_max, $w)}]

        # Strip vias at the foot of the diffusion, lower still on the narrowest
        # devices, whose gate contact comes within 0.3 um of their centre
        set dy_strip [expr {min(-$w / 2.0 + 0.15, $w / 2.0 - 0.19)}]
        lappend terminals $row.low $source [expr {$x - $half}] $dy_strip
        lappend terminals $row.low $drain [expr {$x + $half}] $dy_strip

        # The gate's via sits 0.25 um above the contact, clear of the strips' Metal2
        lappend terminals $row.high $gate $x [expr {$w / 2.0 + 0.595}]
        set last_half $half
    }
    set section_end [expr {$x + $last_half + 0.5}]
    dict set sections $row [list $type $section_start $section_end $w_max]

    # The tie above the gate contacts meets its rail at both ends
    set rail [expr {$row eq "p" ? "vdd" : "vss"}]
    set dy_tie [expr {$w_max / 2.0 + 1.3}]
    foreach xt [list [expr {$section_start + 0.2}] [expr {$section_end - 0.2}]] {
        lappend terminals $row.high $rail $xt $dy_tie
    }
}

# Pins in the channel between the rows, bottom to top, each two tracks from
# the next
set pins {out1 out1r sink nb fast vdd vss}
set ports {out1 out1r sink fast vdd vss nb}

proc reach_to {channel net x} {
    global reach
    if {[dict exists $reach $channel $net]} {
        dict set reach $channel $net [concat [dict get $reach $channel $net] $x]
    } else {
        dict set reach $channel $net $x
    }
}

set reach {}
foreach {channel net x dy} $terminals {
    reach_to $channel $net $x
}
foreach net $pins {
    reach_to n.high $net 0.0
}

# SPINES
# A net in more than one channel joins its tracks on a Metal4 spine at the
# middle of its terminals, moved right past any spine already there. The
# spines of sink and fast_gate rise on to islands above the integrator, left of
# the ramp capacitor.
set channels {n.low n.high p.low p.high}
set x_array_end [expr {$x_array + 4 * $cap_pitch}]
set x_ramp [expr {$x_array_end - ($ramp_side + 1.2) / 2.0}]
set x_ramp_left [expr {$x_ramp - ($ramp_side + 1.2) / 2.0}]
set spines [dict create fast_gate [expr {$x_ramp_left - 3.0}] sink [expr {$x_ramp_left - 8.0}]]
set taken [dict values $spines]
foreach net [lsort -unique [concat {*}[lmap c $channels {dict keys [dict get $reach $c]}]]] {
    set xs {}
    set count 0
    foreach c $channels {
        if {[dict exists $reach $c $net]} {
            lappend xs {*}[dict get $reach $c $net]
            incr count
        }
    }
    if {$count < 2 || [dict exists $spines $net]} continue
    set xs [lsort -real [lmap x $xs {if {$x < $x_start} continue; set x}]]
    set x_spine [lindex $xs [expr {[llength $xs] / 2}]]
    foreach other [lsort -real $taken] {
        if {$other > $x_spine - $spine_pitch + 0.001 && $other < $x_spine + $spine_pitch - 0.001} {
            set x_spine [expr {$other + $spine_pitch}]
        }
    }
    lappend taken $x_spine
    dict set spines $net $x_spine
}
dict for {net x_spine} $spines {
    foreach c $channels {
        if {[dict exists $reach $c $net]} {
            reach_to $c $net $x_spine
        }
    }
}

# TRACKS
# Nets share a track where their spans leave room. The pins take every other
# track from the bottom of their channel.
set tracks {}
foreach c $channels {
    set spans {}
    dict for {net xs} [dict get $reach $c] {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
        lappend spans [list $net $x1 $x2]
    }
    set used {}
    if {$c eq "n.high"} {
        set k 0
        foreach net $pins {
            set span [lsearch -inline -index 0 $spans $net]
            dict set used $k [list [lrange $span 1 2]]
            dict set tracks $c $net $k
            incr k 2
        }
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        if {[dict exists $tracks $c $net]} continue
        for {set k 0} {1} {incr k} {
            set free 1
            if {[dict exists $used $k]} {
                foreach other [dict get $used $k] {
                    lassign $other o1 o2
                    if {$x1 < $o2 + $track_gap && $x2 > $o1 - $track_gap} {set free 0}
                }
            }
            if {$free} break
        }
        dict lappend used $k [list $x1 $x2]
        dict set tracks $c $net $k
    }
    dict set spans_of $c $spans
    dict set track_count $c [expr {[tcl::mathfunc::max {*}[dict keys $used]] + 1}]
}

# ROW HEIGHTS
# Channels below a row count down from it, channels above count up from its tie.
lassign [dict get $sections n] - - - w_n
lassign [dict get $sections p] - - - w_p
set y_row(n) 0.0
set y_first(n.low) [expr {-$w_n / 2.0 - 1.1}]
set y_tie(n) [expr {$w_n / 2.0 + 1.3}]
set y_first(n.high) [expr {$y_tie(n) + 1.2}]
set y_n_high_last [expr {$y_first(n.high) + ([dict get $track_count n.high] - 1) * $track_pitch}]
set y_row(p) [expr {$y_n_high_last + 1.2 + ([dict get $track_count p.low] - 1) * $track_pitch + $w_p / 2.0 + 1.1}]
set y_first(p.low) [expr {$y_row(p) - $w_p / 2.0 - 1.1}]
set y_tie(p) [expr {$y_row(p) + $w_p / 2.0 + 1.3}]
set y_first(p.high) [expr {$y_tie(p) + 1.2}]

proc track_y {c net} {
    global y_first tracks track_pitch
    set k [dict get $tracks $c $net]
    if {[string match *.low $c]} {
        return [expr {$y_first($c) - $k * $track_pitch}]
    }
    return [expr {$y_first($c) + $k * $track_pitch}]
}

# DEVICES
foreach {row name type x w l} $placements {
    mos $name $type $x $y_row($row) $w $l
    set y_gate [expr {$y_row($row) + $w / 2.0 + 0.595}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_gate - 0.4}] [expr {$x + 0.15}] [expr {$y_gate + 0.15}]
}

# WELL AND TIES
foreach row {n p} {
    lassign [dict get $sections $row] type x1 x2 w_max
    set y $y_row($row)
    if {$row eq "p"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y - $w_max / 2.0 - 0.7}] [expr {$x2 + 0.6}] [expr {$y_tie(p) + 0.6}]
        tie n $x1 $x2 $y_tie(p)
    } else {
        tie p $x1 $x2 $y_tie(n)
    }
}

# Drops from each terminal to its track
foreach {c net x dy} $terminals {
    set y [expr {$y_row([lindex [split $c .] 0]) + $dy}]
    set yt [track_y $c $net]
    via via1 metal1 metal2 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
    via via2 metal2 metal3 $x $yt
}

# Metal3 along each span
foreach c $channels {
    foreach span [dict get $spans_of $c] {
        lassign $span net x1 x2
        set y [track_y $c $net]
        rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Spines with a via on each of their tracks
set y_spine_top {}
dict for {net x_spine} $spines {
    set ys {}
    foreach c $channels {
        if {[dict exists $tracks $c $net]} {
            set y [track_y $c $net]
            via via3 metal3 metal4 $x_spine $y
            lappend ys $y
        }
    }
    dict set y_spine_top $net [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x_spine - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x_spine + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# CAPACITORS
# The integrator is twelve squares over the rows, their bottom plates abutting
# on vss and their top plates under one TopMetal1 sheet. The ramp capacitor
# stands above the array at the right.
set columns 4
set rows 3
set y_low_last [expr {$y_first(n.low) - ([dict get $track_count n.low] - 1) * $track_pitch}]
set y_array [expr {$y_low_last - 1.0}]
set k 1
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        cap integrate$k $cap_side [expr {$x_array + ($i + 0.5) * $cap_pitch}] [expr {$y_array + ($j + 0.5) * $cap_pitch}]
        incr k
    }
}
set y_array_end [expr {$y_array + $rows * $cap_pitch}]
rect metal6 [expr {$x_array + 0.8}] [expr {$y_array + 0.8}] [expr {$x_array_end - 0.8}] [expr {$y_array_end - 0.8}]

# The ramp capacitor stands 0.3 um higher to keep its TopMetal1 1.64 um from
# the integrator's, and a Metal5 bar joins the bottom plates across the gap.
set y_ramp [expr {$y_array_end + ($ramp_side + 1.2) / 2.0 + 0.3}]
cap ramp_cap $ramp_side $x_ramp $y_ramp
rect metal5 $x_ramp_left [expr {$y_array_end - 0.5}] $x_array_end [expr {$y_array_end + 0.8}]

# sink's island drops a TopMetal1 strap on to the sheet
set x_sink [dict get $spines sink]
set y_sink_island [expr {$y_array_end + 2.5}]
island $x_sink $y_sink_island
rect metal6 [expr {$x_sink - 0.9}] [expr {$y_array_end - 2.0}] [expr {$x_sink + 0.9}] $y_sink_island
rect metal4 [expr {$x_sink - 0.15}] [dict get $y_spine_top sink] [expr {$x_sink + 0.15}] $y_sink_island

# fast_gate's island reaches the ramp capacitor's top plate higher up
set x_fast_gate [dict get $spines fast_gate]
set y_fast_gate_island [expr {$y_array_end + 7.0}]
island $x_fast_gate $y_fast_gate_island
rect metal6 [expr {$x_fast_gate - 0.9}] [expr {$y_fast_gate_island - 0.9}] $x_ramp [expr {$y_fast_gate_island + 0.9}]
rect metal4 [expr {$x_fast_gate - 0.15}] [dict get $y_spine_top fast_gate] [expr {$x_fast_gate + 0.15}] $y_fast_gate_island

# Bottom plates on the vss spine, under the array
to_metal5 [dict get $spines vss] [track_y n.high vss]

# PORTS
# On the left edge, numbered in the order of the subcircuit
set index 1
foreach net $ports {
    port_label $net metal3 0.1 [track_y n.high $net] $index
    incr index
}

# Inner nets keep the schematic's names
foreach c $channels {
    foreach span [dict get $spans_of $c] {
        lassign $span net x1 x2
        if {$net in $pins} continue
        set y [track_y $c $net]
        set x [expr {$x1 + 0.15}]
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $net c metal3
    }
}

# GDS
select top cell
file mkdir $out_dir
gds write $out_dir/loop.gds
quit -noprompt
