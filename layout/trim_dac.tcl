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
set switch_order {5 4 3 2 1 0 h}
set level_pitch 0.6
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

# SWITCH ROW
# The on switches sit left of the centre and the off switches right of it as
# their mirror image, gates down and strips up. A half's drains meet one short
# Metal3 bus (ip or in) just above the diffusion. The sources run on up to one
# Metal2 strap a tail, and the tail takes the long way to its trunk on Metal4.
set switch_gap 0.5
set centre_gap 2.0
set tail_pitch 0.7         ;# leaves 0.3 um between the 0.4 um Metal4 links
set bus_w 0.26
set inverter_w 1.44
array set sizes $switch_fingers

# pitch, gate strap, strip top and strip bottom as the generator draws them
proc switch_geometry {w nf} {
    global switch_l
    if {$w < 0.3} {
        return [list 0.57 -0.235 0.215 0.055 [expr {$nf * 0.57 + 0.3}]]
    }
    set pitch [expr {$switch_l + 0.38}]
    return [list $pitch [expr {-0.125 - $w / 2.0}] [expr {0.025 + $w / 2.0}] [expr {0.165 - $w / 2.0}] [expr {$nf * $pitch + 0.3}]]
}

set switch_left [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 2.0}]
set stack_x [expr {$switch_left - 1.2}]
set x $switch_left
foreach bit $switch_order {
    lassign $sizes($bit) w nf
    set cell [lindex [switch_geometry $w $nf] 4]
    set on_x($bit) [expr {$x + $cell / 2.0}]
    set x [expr {$x + $cell + $switch_gap}]
}
set centre_x [expr {$x - $switch_gap + $centre_gap / 2.0}]
foreach bit $switch_order {
    set off_x($bit) [expr {2 * $centre_x - $on_x($bit)}]
}
set switch_right [expr {2 * $centre_x - $switch_left}]

# inverters at the bottom, then two gate levels a weight, the switches, the
# buses and the tail straps
set inverter_y [expr {$ring_bottom + 2.0}]
set inverter_x [expr {$centre_x - [llength $switch_order] * $inverter_w / 2.0}]
set level_base [expr {$inverter_y + 4.8}]
set strip_top [expr {$level_base + (2 * [llength $switch_order] - 1) * $level_pitch + 2.2}]
set bus_y [expr {$strip_top + 0.2}]
set tail_base [expr {$bus_y + 1.0}]

set k 0
foreach bit $switch_order {
    lassign $sizes($bit) w nf
    lassign [switch_geometry $w $nf] pitch gate_local top_local bottom_local cell
    set device_y [expr {$strip_top - $top_local}]
    set gate_y [expr {$device_y + $gate_local}]
    set tail tail$bit
    set tail_y [expr {$tail_base + $k * $tail_pitch}]
    set level(on) [expr {$level_base + 2 * $k * $level_pitch}]
    set level(off) [expr {$level(on) + $level_pitch}]

    # switches, mirrored
    set sources {}
    foreach side {on off} x [list $on_x($bit) $off_x($bit)] {
        device x${side}$bit sg13_lv_nmos $x $device_y \
            [list w $w l $switch_l nf $nf topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
            if {($side eq "on" ? $i : $nf - $i) % 2} {
                rect metal1 [expr {$sx - 0.13}] [expr {$strip_top - 0.1}] [expr {$sx + 0.13}] [expr {$bus_y + 0.17}]
                stack $sx $bus_y metal1 metal3
                lappend drains($side) $sx
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$strip_top - 0.1}] [expr {$sx + 0.13}] [expr {$tail_y + 0.17}]
                square via1 $sx $tail_y 0.13
                lappend sources $sx
            }
        }
        rect metal1 [expr {$x - 0.13}] [expr {$level($side) - 0.17}] [expr {$x + 0.13}] [expr {$gate_y + 0.05}]
        square via1 $x $level($side) 0.13
    }

    # tail strap and its link to the trunk
    set half_track [expr {$track_w / 2.0}]
    rect metal2 [expr {$stack_x - 0.2}] [expr {$tail_y - $half_track}] [expr {[lindex [lsort -real $sources] end] + 0.2}] [expr {$tail_y + $half_track}]
    stack $stack_x $tail_y metal2 metal4
    rect metal4 [expr {$trunk_x($tail) - 0.2}] [expr {$tail_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$tail_y + 0.2}]
    square via3 $trunk_x($tail) $tail_y 0.13
    set link_y($tail) $tail_y

    # inverter, input to the on gate and output to the off gate
    set cell_x [expr {$inverter_x + $k * $inverter_w}]
    box [grid $cell_x]um [grid $inverter_y]um [grid $cell_x]um [grid $inverter_y]um
    getcell sg13g2_inv_1 child 0 0 parent [grid $cell_x]um [grid $inverter_y]um
    set pin(on) [list [expr {$cell_x + 0.4675}] [expr {$inverter_y + 1.685}]]
    set pin(off) [list [expr {$cell_x + 0.97}] [expr {$inverter_y + 2.8}]]
    foreach side {on off} x [list $on_x($bit) $off_x($bit)] {
        lassign $pin($side) pin_x pin_y
        stack $pin_x $pin_y metal1 metal3
        rect metal3 [expr {$pin_x - 0.13}] [expr {$pin_y - 0.2}] [expr {$pin_x + 0.13}] [expr {$level($side) + 0.2}]
        square via2 $pin_x $level($side) 0.13
        rect metal2 [expr {min($x, $pin_x) - 0.2}] [expr {$level($side) - $half_track}] [expr {max($x, $pin_x) + 0.2}] [expr {$level($side) + $half_track}]
    }

    set input [expr {$bit eq "h" ? "half" : "b$bit"}]
    set input_x($input) [expr {($on_x($bit) + [lindex $pin(on) 0]) / 2.0}]
    set input_y($input) $level(on)
    incr k
}

# output buses
foreach side {on off} {
    set xs [lsort -real $drains($side)]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$bus_y - $bus_w / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$bus_y + $bus_w / 2.0}]
    set bus_x($side) [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
}

# inverter rails out to the supply risers
set vss_x [expr {$switch_right + 2.0}]
set vdd_x [expr {$vss_x + 0.8}]
set inverters_right [expr {$inverter_x + [llength $switch_order] * $inverter_w}]
rect metal1 [expr {$inverters_right - 0.1}] [expr {$inverter_y - 0.22}] [expr {$vss_x + 0.2}] [expr {$inverter_y + 0.22}]
rect metal1 [expr {$inverters_right - 0.1}] [expr {$inverter_y + 3.56}] [expr {$vdd_x + 0.2}] [expr {$inverter_y + 4.0}]
stack $vss_x $inverter_y metal1 metal3
stack $vdd_x [expr {$inverter_y + 3.78}] metal1 metal3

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
rect metal3 [expr {$vss_x - 0.2}] [expr {$vss_bar_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$inverter_y + 0.2}]
rect metal3 [expr {$vdd_x - 0.2}] [expr {$inverter_y + 3.78 - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_bar_y + 0.2}]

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
port_label ip metal3 $bus_x(on) $bus_y $index
port_label in metal3 $bus_x(off) $bus_y [incr index]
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
