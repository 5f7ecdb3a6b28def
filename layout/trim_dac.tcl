# SIZES
# As in cells/trim_dac.spice, with w per finger as the kit's generator takes it
set unit_w 2.4
set unit_l 2.0
set switch_l 0.13
set switch_fingers {5 {1.2 8} 4 {1.2 4} 3 {1.2 2} 2 {1.2 1} 1 {0.6 1} 0 {0.3 1} h {0.15 1}}
set mirror_w 5.5           ;# xpdiode and xpout, per finger
set mirror_l 0.5
set mirror_nf 2
set ref_w 6.5
set ref_l 0.5

# UNIT ARRAY
# Interior rows from the bottom. Digits are the bit whose tail a unit sinks, g the
# local diode, t and b the top and bottom devices of the half unit, x a dummy.
# Every weight is point-symmetric about the centre unit, so row 3 is row 1
# reversed and row 4 is row 0 reversed. The half unit's two devices form a pair,
# as do bit 0 and the one inner dummy.
set plan {
    {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}
    {5 4 5 3 5 1 g g g 2 5 3 5 4 5}
    {5 4 5 4 t 0 g g g x b 4 5 4 5}
    {5 4 5 3 5 2 g g g 1 5 3 5 4 5}
    {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}
}
set columns 15
set rows 5
set column_pitch 3.4
set row_pitch 5.0

# Tracks of a row run over the row and the gap above it, from its vss track
# upward. Nets that never share a row share a track index.
set track_pitch 0.6
set track_w 0.34
set track_base -0.9
array set track_index {vss 0 tail5 1 tail4 2 tail3 3 tail0 3 tail2 4 tailh 4 tail1 5 halfmid 5 ugate 6}

set ring_gap 0.75
set ring_w 1.0
set trunk_pitch 0.8
set trunk_nets {ugate tail0 tail1 tail2 tail3 tail4 tail5 tailh}
set band_pitch 7.0
set band_order {5 4 3 2 1 0 h}
set via_grid 0.005

set out_gds build/layout/trim_dac.gds

if {[llength $plan] != $rows || [llength [lsearch -all -inline -not [join $plan] x]] != 74} {
    error "the array plan must hold 74 active units in $rows rows"
}

# HELPERS
proc grid {value} {
    global via_grid
    return [expr {round($value / $via_grid) * $via_grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via with a pad of each metal, from one metal up to another
proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $layers $i]
        if {[string match via* $layer]} {
            square $layer $x $y 0.13
        } elseif {$i != $first && $i != $last} {
            square $layer $x $y 0.2
        }
    }
}

# The generator's cell, with its own origin at x y
proc device {name type x y params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

proc port_label {name layer x y index} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

# KIT CELLS
# The inverters are the kit's GDS, kept as drawn.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create trim_dac
load trim_dac
snap internal
box 0 0 0 0

# UNITS
# Each unit's diffusion is centred on its place. Its left strip is the drain
# and the right one the source, the gate contact below.
proc unit_x {column} {
    global column_pitch columns
    return [expr {($column - ($columns - 1) / 2.0) * $column_pitch}]
}
proc unit_y {row} {
    global row_pitch rows
    return [expr {($row - ($rows - 1) / 2.0) * $row_pitch}]
}
proc track_y {row net} {
    global track_base track_pitch track_index
    return [expr {[unit_y $row] + $track_base + $track_index($net) * $track_pitch}]
}

array set taps {}
proc tap {row net x} {
    global taps
    lappend taps($row,$net) $x
}

# A strip or stub reaching a track, with its via
proc reach {row net x from} {
    set y [track_y $row $net]
    rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + ($y > $from ? 0.17 : -0.17)}]
    square via1 $x $y 0.13
    tap $row $net $x
}

proc unit {row column drain source gate} {
    global unit_w unit_l
    set x [unit_x $column]
    set y [unit_y $row]
    device unit_${row}_$column sg13_lv_nmos $x [expr {$y - 0.095}] \
        [list w $unit_w l $unit_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    if {$gate eq "vss"} {
        # dummy: gate, drain and source in one piece of Metal1
        rect metal1 [expr {$x - 1.32}] [expr {$y - 1.5}] [expr {$x + 1.32}] [expr {$y - 1.0}]
        reach $row vss [expr {$x + 1.19}] $y
        return
    }
    reach $row $drain [expr {$x - 1.19}] $y
    reach $row $source [expr {$x + 1.19}] $y
    reach [expr {$row - 1}] ugate $x [expr {$y - 1.4}]
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            set kind x
        } else {
            set kind [lindex $plan $row $column]
        }
        switch -- $kind {
            x {unit $row $column vss vss vss}
            g {unit $row $column ugate vss ugate}
            t {unit $row $column tailh halfmid ugate}
            b {unit $row $column halfmid vss ugate}
            default {unit $row $column tail$kind vss ugate}
        }
    }
}

# SUBSTRATE RING
set ring_left [expr {[unit_x -1] - 1.34 - $ring_gap - $ring_w}]
set ring_right [expr {[unit_x $columns] + 1.34 + $ring_gap + $ring_w}]
set ring_bottom [expr {[unit_y -1] - 1.57 - $ring_gap - $ring_w}]
set ring_top [expr {[unit_y $rows] + 1.38 + $ring_gap + $ring_w}]
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom [expr {$ring_left + $ring_w}] $ring_top \
    [expr {$ring_right - $ring_w}] $ring_bottom $ring_right $ring_top \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_w}] \
    $ring_left [expr {$ring_top - $ring_w}] $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set ring_left_x [expr {$ring_left + $ring_w / 2.0}]
set ring_right_x [expr {$ring_right - $ring_w / 2.0}]
for {set row -1} {$row <= $rows} {incr row} {
    foreach x [list $ring_left_x $ring_right_x] {
        square via1 $x [track_y $row vss] 0.13
        tap $row vss $x
    }
}

# TRUNKS
# One Metal3 riser a net right of the ring, joined to its tracks
set trunk_left [expr {$ring_right + 1.2}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_left + $k * $trunk_pitch}]
    incr k
}

# SWITCH BANDS
# One band a weight, stacked upward: the kit's inverter at the right, its gate
# wires below the on and off switch, and straps above them (tail, in, ip).
set band_bottom [expr {$ring_bottom + 0.8}]
set switch_left [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 1.2}]
set stack_x [expr {$switch_left - 0.5}]
set switch_gap 0.8

proc switch_geometry {w nf} {
    global switch_l
    set pitch [expr {$w < 0.3 ? 0.57 : $switch_l + 0.38}]
    if {$w < 0.3} {
        set bottom -0.015
        set strip 0.135
    } else {
        set bottom [expr {0.095 - $w / 2.0}]
        set strip 0.095
    }
    return [list $pitch [expr {$bottom - 0.22}] $strip [expr {$nf * $pitch + 0.3}]]
}

set widest 0
foreach {bit size} $switch_fingers {
    lassign $size w nf
    lassign [switch_geometry $w $nf] pitch gate strip cell
    set widest [expr {max($widest, 2 * $cell + $switch_gap)}]
}
set ip_x [expr {$switch_left + $widest + 0.8}]
set in_x [expr {$ip_x + $trunk_pitch}]
set inverter_x [expr {$in_x + 1.2}]
set vss_x [expr {$inverter_x + 2.4}]
set vdd_x [expr {$inverter_x + 3.2}]

array set sizes $switch_fingers
set band 0
foreach bit $band_order {
    lassign $sizes($bit) w nf
    lassign [switch_geometry $w $nf] pitch gate_local strip_local cell
    set base [expr {$band_bottom + $band * $band_pitch}]
    set gate_y [expr {$base + 3.5}]
    set b_y [expr {$base + 1.685}]
    set bn_y [expr {$base + 2.8}]
    set tail_y [expr {$base + 5.5}]
    set in_y [expr {$base + 6.1}]
    set ip_y [expr {$base + 6.7}]
    set input [expr {$bit eq "h" ? "half" : "b$bit"}]
    set tail tail$bit

    # switches, alike
    set on_x [expr {$switch_left + $cell / 2.0}]
    set off_x [expr {$on_x + $cell + $switch_gap}]
    set tail_strips {}
    foreach side {on off} x [list $on_x $off_x] drain_y [list $ip_y $in_y] {
        device x${side}$bit sg13_lv_nmos $x [expr {$gate_y - $gate_local}] \
            [list w $w l $switch_l nf $nf topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
        set strip_y [expr {$gate_y - $gate_local + $strip_local}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
            set y [expr {$i % 2 ? $drain_y : $tail_y}]
            rect metal1 [expr {$sx - 0.13}] $strip_y [expr {$sx + 0.13}] [expr {$y + 0.17}]
            square via1 $sx $y 0.13
            if {$i % 2 == 0} {lappend tail_strips $sx}
            if {$i == 1} {set first_drain($side) $sx}
        }
    }
    set wire_y(on) $b_y
    set wire_y(off) $bn_y
    foreach side {on off} x [list $on_x $off_x] {
        rect metal1 [expr {$x - 0.13}] [expr {$wire_y($side) - 0.17}] [expr {$x + 0.13}] [expr {$gate_y + 0.05}]
        square via1 $x $wire_y($side) 0.13
    }

    # straps
    set half_track [expr {$track_w / 2.0}]
    rect metal2 [expr {$stack_x - 0.2}] [expr {$tail_y - $half_track}] [expr {[lindex $tail_strips end] + 0.2}] [expr {$tail_y + $half_track}]
    rect metal2 [expr {$first_drain(on) - 0.2}] [expr {$ip_y - $half_track}] [expr {$ip_x + 0.2}] [expr {$ip_y + $half_track}]
    rect metal2 [expr {$first_drain(off) - 0.2}] [expr {$in_y - $half_track}] [expr {$in_x + 0.2}] [expr {$in_y + $half_track}]
    square via2 $ip_x $ip_y 0.13
    square via2 $in_x $in_y 0.13

    # tail link to the trunk on Metal4
    stack $stack_x $tail_y metal2 metal4
    rect metal4 [expr {$trunk_x($tail) - 0.2}] [expr {$tail_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$tail_y + 0.2}]
    square via3 $trunk_x($tail) $tail_y 0.13
    set link_y($tail) $tail_y

    # inverter and its rails
    box [grid $inverter_x]um [grid $base]um [grid $inverter_x]um [grid $base]um
    getcell sg13g2_inv_1 child 0 0 parent [grid $inverter_x]um [grid $base]um
    rect metal2 [expr {$on_x - 0.2}] [expr {$b_y - $half_track}] [expr {$inverter_x + 0.65}] [expr {$b_y + $half_track}]
    rect metal2 [expr {$off_x - 0.2}] [expr {$bn_y - $half_track}] [expr {$inverter_x + 1.15}] [expr {$bn_y + $half_track}]
    square via1 [expr {$inverter_x + 0.4675}] $b_y 0.13
    square via1 [expr {$inverter_x + 0.97}] $bn_y 0.13
    rect metal1 [expr {$inverter_x + 1.3}] [expr {$base - 0.22}] [expr {$vss_x + 0.2}] [expr {$base + 0.22}]
    rect metal1 [expr {$inverter_x + 1.3}] [expr {$base + 3.56}] [expr {$vdd_x + 0.2}] [expr {$base + 4.0}]
    stack $vss_x $base metal1 metal3
    stack $vdd_x [expr {$base + 3.78}] metal1 metal3

    set input_y($input) $b_y
    set input_x($input) [expr {($on_x + $off_x) / 2.0}]
    incr band
}
set band_top [expr {$band_bottom + ($band - 1) * $band_pitch}]

# MIRROR AND REFERENCE
# Above the array: the nb sink, then the PMOS diode and its copy in one well
# with a tie strip above them. pref runs on Metal2 below them. The kit's guard
# ring leaves too little pSD past a PMOS gate (pSD.i) and too little space
# from an NMOS gate to the ring (pSD.j), so none of the three has one.
set mirror_y [expr {$ring_top + 6.0}]
set diode_x [expr {$ring_right_x - 16.0}]
set copy_x [expr {$diode_x + 4.6}]
set ref_x [expr {$diode_x - 4.6}]
set pref_y [expr {$mirror_y - 4.1}]
set tie_y [expr {$mirror_y + 4.2}]
foreach name {xpdiode xpout} x [list $diode_x $copy_x] {
    device $name sg13_lv_pmos $x $mirror_y \
        [list w $mirror_w l $mirror_l nf $mirror_nf topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100 guard 0]
    # source up to the tie, drains on a Metal2 strap, gate down to pref
    rect metal1 [expr {$x - 0.13}] [expr {$mirror_y + 2.6}] [expr {$x + 0.13}] $tie_y
    foreach dx {-0.88 0.88} {
        square via1 [expr {$x + $dx}] [expr {$mirror_y + 1.5}] 0.13
    }
    rect metal2 [expr {$x - 0.7}] [expr {$pref_y - 0.17}] [expr {$x + 0.7}] [expr {$mirror_y - 2.8}]
    stack $x $tie_y metal1 metal4
}
rect nwell [expr {$diode_x - 1.34}] [expr {$mirror_y - 2.965}] [expr {$copy_x + 1.34}] [expr {$tie_y + 0.75}]
rect nsd [expr {$diode_x - 1.0}] [expr {$tie_y - 0.4}] [expr {$copy_x + 1.0}] [expr {$tie_y + 0.4}]
rect nsc [expr {$diode_x - 0.8}] [expr {$tie_y - 0.15}] [expr {$copy_x + 0.8}] [expr {$tie_y + 0.15}]
rect metal1 [expr {$diode_x - 0.9}] [expr {$tie_y - 0.3}] [expr {$copy_x + 0.9}] [expr {$tie_y + 0.3}]
rect metal2 [expr {$diode_x - 1.08}] [expr {$mirror_y + 1.33}] [expr {$diode_x + 1.08}] [expr {$mirror_y + 1.67}]
rect metal2 [expr {$diode_x - 1.08}] [expr {$mirror_y - 2.975}] [expr {$diode_x - 0.68}] [expr {$mirror_y + 1.67}]
rect metal2 [expr {$diode_x - 1.08}] [expr {$mirror_y - 3.02}] [expr {$diode_x + 0.58}] [expr {$mirror_y - 2.73}]
rect metal2 [expr {$copy_x - 1.08}] [expr {$mirror_y + 1.33}] [expr {$trunk_x(ugate) + 0.2}] [expr {$mirror_y + 1.67}]
square via2 $trunk_x(ugate) [expr {$mirror_y + 1.5}] 0.13
set link_y(ugate) [expr {$mirror_y + 1.5}]

# nb sink, gate on top: drain down to pref, source down to the array's ring
device xref sg13_lv_nmos $ref_x $mirror_y \
    [list w $ref_w l $ref_l nf 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100 guard 0]
square via1 [expr {$ref_x - 0.44}] [expr {$mirror_y - 2.5}] 0.13
rect metal2 [expr {$ref_x - 0.59}] [expr {$pref_y - 0.17}] [expr {$ref_x - 0.29}] [expr {$mirror_y - 2.3}]
rect metal2 [expr {$ref_x - 0.59}] [expr {$pref_y - 0.17}] [expr {$copy_x + 0.7}] [expr {$pref_y + 0.17}]
rect metal1 [expr {$ref_x + 0.31}] [expr {$ring_top - 0.5}] [expr {$ref_x + 0.57}] $mirror_y
rect metal2 [expr {$ref_x - 0.7}] [expr {$mirror_y + 3.3}] [expr {$ref_x + 0.7}] [expr {$mirror_y + 4.6}]
set nb_y [expr {$mirror_y + 4.3}]

# SUPPLIES
# vdd on Metal4 from the mirror's tie to the inverters' riser, vss on Metal4
# from the array's ring to theirs
set vdd_bar_y $tie_y
rect metal4 [expr {$diode_x - 0.2}] [expr {$vdd_bar_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_bar_y + 0.2}]
square via3 $vdd_x $vdd_bar_y 0.13
set vss_bar_y [expr {$ring_bottom + $ring_w / 2.0}]
stack $ring_right_x $vss_bar_y metal1 metal4
rect metal4 [expr {$ring_right_x - 0.2}] [expr {$vss_bar_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_bar_y + 0.2}]
square via3 $vss_x $vss_bar_y 0.13
rect metal3 [expr {$vss_x - 0.2}] [expr {$vss_bar_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$band_top + 0.2}]
rect metal3 [expr {$vdd_x - 0.2}] [expr {$band_bottom + 3.78 - 0.2}] [expr {$vdd_x + 0.2}] [expr {max($vdd_bar_y, $band_top + 3.78) + 0.2}]
set band_span [list [expr {$band_bottom + 6.1 - 0.2}] [expr {$band_top + 6.7 + 0.2}]]
foreach x [list $ip_x $in_x] {
    rect metal3 [expr {$x - 0.2}] [lindex $band_span 0] [expr {$x + 0.2}] [lindex $band_span 1]
}

# TRACKS
# Each net's track runs from its first tap to its trunk; vss ends at the ring.
foreach key [array names taps] {
    lassign [split $key ,] row net
    set xs [lsort -real $taps($key)]
    set y [track_y $row $net]
    set left [expr {[lindex $xs 0] - 0.3}]
    if {$net eq "vss" || $net eq "halfmid"} {
        set right [expr {[lindex $xs end] + 0.3}]
    } else {
        set right [expr {$trunk_x($net) + 0.2}]
        square via2 $trunk_x($net) $y 0.13
        lappend trunk_ys($net) $y
    }
    rect metal2 $left [expr {$y - $track_w / 2.0}] $right [expr {$y + $track_w / 2.0}]
}
foreach net $trunk_nets {
    set ys [lsort -real [concat $trunk_ys($net) $link_y($net)]]
    rect metal3 [expr {$trunk_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$trunk_x($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# PORTS
set index 1
foreach input {b0 b1 b2 b3 b4 b5 half} {
    port_label $input metal2 $input_x($input) $input_y($input) $index
    incr index
}
port_label ip metal3 $ip_x [expr {[lindex $band_span 1] - 0.3}] $index
port_label in metal3 $in_x [expr {[lindex $band_span 1] - 0.3}] [incr index]
port_label vdd metal3 $vdd_x $vdd_bar_y [incr index]
port_label vss metal3 $vss_x $vss_bar_y [incr index]
port_label nb metal2 $ref_x $nb_y [incr index]
foreach net $trunk_nets {
    box [grid [expr {$trunk_x($net) - 0.1}]]um [grid [expr {$link_y($net) - 0.1}]]um [grid [expr {$trunk_x($net) + 0.1}]]um [grid [expr {$link_y($net) + 0.1}]]um
    label $net c metal3
}

# GDS
select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
