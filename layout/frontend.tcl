# DEVICE SIZES
# As in the schematic, except that w is per finger, as the kit's generator takes it.
set m1_w 5.0          ;# input common gate, per finger
set m1_l 0.13
set m1_nf 3
set m5_w 5.0          ;# input sink
set m5_l 0.5
set m5_nf 7
set m2_w 5.0          ;# booster
set m2_l 0.13
set m2_nf 4
set dummy_nf 2
set clamp_w 4.0       ;# input clamps, per finger
set clamp_l 0.13
set clamp_nf 2
set supply_w 2.0      ;# PMOS switch of M1's bias resistor
set release_w 1.0     ;# NMOS that grounds that resistor in power-down
set switch_l 0.13
# Source and drain contacts over half of each finger halve the Metal1 stripes' side
# wall, which is most of the capacitance from out to in. Straps need 40 or more.
set contact_cover 50

set rd_w 2.0          ;# R_D
set rd_l 2.35
set rb_w 2.0          ;# M4, the booster load
set rb_l 21.0
set rbias_w 0.5       ;# M1's gate bias
set rbias_l 38.0
set rbias_segments 3  ;# in series, so the row stays short, with one end in each channel
set rgate_w 0.5       ;# M2's gate bias
set rgate_l 9.5
set rgate_segments 2  ;# both ends at the bottom
set rlow_w 0.5
set rlow_l 4.6
set rripple_w 6.0
set rripple_l 0.65

set couple1_side 20.0
set couple_side 25.8
set cdummy_side 12.9
set clow_side 35.2
set clow_parts 4      ;# the generator stops at 30 um a side
set clow_columns 2
set cground_side 9.65
set cripple_side 14.0

# PLACEMENT RULES
set mos_gap 0.6       ;# between transistor instances of a row
set res_gap 0.8
set cap_gap 3.0
set track_pitch 0.75
set track_width 0.4
set channel_margin 0.8
set column_width 1.2  ;# substrate tie at each end of the transistor rows
set riser_pitch 1.6
set via_grid 0.005
set ring_gap 0.5      ;# between guard rings of the power-down switches
set well_gap 1.5      ;# between an NMOS ring and a PMOS ring

set out_gds build/layout/frontend.gds

proc snap {value} {
    global via_grid
    return [expr {round($value / $via_grid) * $via_grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {type name x y params} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# CHANNELS AND TRACKS
# Every net runs on one Metal2 track in a channel between rows. Devices reach it
# through Metal3 verticals, gates through Metal1 stubs.
array set taps {}
set verticals {}

proc channel {name bottom nets} {
    global channel_margin track_pitch track_width track_y channel_top
    set space [expr {$track_pitch - $track_width}]
    set edge [expr {$bottom + $channel_margin - $track_width / 2.0}]
    foreach net $nets {
        set width [track_of $name $net]
        if {$net ne "-"} {set track_y($name,$net) [expr {$edge + $width / 2.0}]}
        set edge [expr {$edge + $width + $space}]
    }
    set channel_top($name) [expr {$edge - $space + $channel_margin - $track_width / 2.0}]
    return $channel_top($name)
}

proc track_of {channel net} {
    global track_width wide_track
    if {[info exists wide_track($channel,$net)]} {return $wide_track($channel,$net)}
    return $track_width
}

proc tap {channel net x} {
    global taps
    lappend taps($channel,$net) $x
}

proc clear {net x y1 y2} {
    global verticals
    if {$y1 > $y2} {set swap $y1; set y1 $y2; set y2 $swap}
    foreach other $verticals {
        lassign $other other_net ox oy1 oy2
        set apart [expr {abs($ox - $x)}]
        if {($other_net ne $net || $apart > 0.001) && $apart < 0.8 && $oy1 < $y2 + 0.4 && $oy2 > $y1 - 0.4} {
            return 0
        }
    }
    return 1
}

# A Metal3 vertical at the first free x near x, within low..high.
proc vertical {net x low high y1 y2} {
    global verticals
    if {$y1 > $y2} {set swap $y1; set y1 $y2; set y2 $swap}
    for {set k 0} {$k <= 40} {incr k} {
        set step [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.4}]
        set try [snap [expr {min(max($x + $step, $low), $high)}]]
        if {[clear $net $try $y1 $y2]} {
            lappend verticals [list $net $try $y1 $y2]
            rect metal3 [expr {$try - 0.2}] [expr {$y1 - 0.2}] [expr {$try + 0.2}] [expr {$y2 + 0.2}]
            return $try
        }
    }
    puts stderr "no room for a vertical of $net near x $x"
    exit 1
}

# A vertical from a track to y, with its via on the track only.
proc riser {channel net x low high y} {
    global track_y
    set track $track_y($channel,$net)
    set x [vertical $net $x $low $high $y $track]
    square via2 $x $track 0.15
    tap $channel $net $x
    return $x
}

proc drop {channel net x low high y} {
    set x [riser $channel $net $x $low $high $y]
    square via2 $x $y 0.15
    return $x
}

# TRANSISTORS
# Even stripes (the outer ones) go down to the channel below, odd stripes and the gate up.
proc mos {name w l nf x outer inner gate below above} {
    global row_y contact_cover
    set bbox [place sg13_lv_nmos $name $x $row_y [list w $w l $l nf $nf botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 diffcov $contact_cover]]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set stripe_bottom [expr {$cy - 0.095 - ($w - 0.14) * $contact_cover / 200.0}]
    set stripe_top [expr {$cy - 0.095 + ($w - 0.14) * $contact_cover / 200.0}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set evens {}
    set odds {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {lappend evens [expr {$first + $i * $pitch}]} else {lappend odds [expr {$first + $i * $pitch}]}
    }

    if {$outer eq $inner} {
        # dummy: source, drain and gate in one piece of Metal1
        rect metal1 [expr {$first - 0.13}] [expr {$cy - $w / 2.0}] [expr {$last + 0.13}] [expr {$cy + $w / 2.0 + 0.23}]
    } else {
        rect metal1 $first [expr {$cy + $w / 2.0 + 0.02}] $last [expr {$cy + $w / 2.0 + 0.23}]
    }

    set outer_y [expr {$stripe_bottom + 0.45}]
    foreach sx $evens {
        rect via1 [expr {$sx - 0.13}] [expr {$outer_y - 0.15}] [expr {$sx + 0.13}] [expr {$outer_y + 0.15}]
    }
    set low [expr {$first - 0.2}]
    set high [expr {($outer eq $inner ? $last : [lindex $evens end]) + 0.2}]
    rect metal2 $low [expr {$outer_y - 0.2}] $high [expr {$outer_y + 0.2}]
    drop $below $outer $cx [expr {$low + 0.2}] [expr {$high - 0.2}] $outer_y
    if {$outer eq $inner} {return $x2}

    set inner_y [expr {$stripe_top - 0.45}]
    foreach sx $odds {
        rect via1 [expr {$sx - 0.13}] [expr {$inner_y - 0.15}] [expr {$sx + 0.13}] [expr {$inner_y + 0.15}]
    }
    set low [expr {[lindex $odds 0] - 0.2}]
    set high [expr {[lindex $odds end] + 0.2}]
    rect metal2 $low [expr {$inner_y - 0.2}] $high [expr {$inner_y + 0.2}]
    drop $above $inner $cx [expr {$low + 0.2}] [expr {$high - 0.2}] $inner_y
    gate_stub $above $gate $cx [expr {$cy + $w / 2.0 + 0.1}]
    return $x2
}

proc gate_stub {channel net x y} {
    global track_y
    set track $track_y($channel,$net)
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$track + 0.2}]
    square via1 $x $track 0.15
    tap $channel $net $x
}

# A row of transistor chunks, each {name nf outer inner gate}, with a dummy at each end.
proc mos_row {prefix x w l chunks below above} {
    global mos_gap dummy_nf
    set row [concat [list [list ${prefix}_dummy_left $dummy_nf vss vss vss]] $chunks \
                    [list [list ${prefix}_dummy_right $dummy_nf vss vss vss]]]
    foreach chunk $row {
        lassign $chunk name nf outer inner gate
        if {$name eq "gap"} {
            set x [expr {$x + $nf}]
            continue
        }
        set x [expr {[mos $name $w $l $nf $x $outer $inner $gate $below $above] + $mos_gap}]
    }
    return [expr {$x - $mos_gap}]
}

# RESISTORS
# Pads are Metal1 at both ends. A pad reaches its channel through a via stack and Metal3.
# Magic writes no EXTBlock for rppd, so each body gets a mask hint.
set extblock {}
proc res {name w l x y} {
    global extblock
    set bbox [place rppd $name $x $y [list w $w l $l bar 0 guard 0 vias 0]]
    lassign $bbox x1 y1 x2 y2
    foreach value [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
        lappend extblock [snap $value]
    }
    return $bbox
}

proc pad_y {bbox end} {
    lassign $bbox x1 y1 x2 y2
    if {$end eq "bottom"} {return [expr {$y1 + 0.19}]}
    return [expr {$y2 - 0.19}]
}

proc pad_drop {bbox end channel net} {
    lassign $bbox x1 y1 x2 y2
    pad_drops $bbox $end $channel $net [list [expr {($x1 + $x2) / 2.0}]]
}

# Several drops along one wide pad
proc pad_drops {bbox end channel net xs} {
    set py [pad_y $bbox $end]
    foreach x $xs {
        square via1 $x $py 0.13
        rect metal1 [expr {$x - 0.17}] [expr {$py - 0.15}] [expr {$x + 0.17}] [expr {$py + 0.15}]
    }
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$py - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$py + 0.25}]
    foreach x $xs {
        drop $channel $net $x $x $x $py
    }
}

# Moves a resistor right until the vertical from its bottom pad is clear.
proc res_fit {w x net} {
    global row_c_bottom track_y
    if {$net eq ""} {return $x}
    while {![clear $net [snap [expr {$x + $w / 2.0}]] [expr {$row_c_bottom + 0.19}] $track_y(c2,$net)]} {
        set x [expr {$x + 0.2}]
    }
    return $x
}

proc pad_join {left right end} {
    set py [pad_y $left $end]
    rect metal1 [expr {[lindex $left 0] + 0.02}] [expr {$py - 0.145}] [expr {[lindex $right 2] - 0.02}] [expr {$py + 0.145}]
}

proc res_row {name w l x net} {
    global row_c_bottom row_c_top res_gap
    set bbox [res $name $w $l [res_fit $w $x $net] $row_c_bottom]
    if {$net ne ""} {pad_drop $bbox bottom c2 $net}
    set row_c_top [expr {max($row_c_top, [lindex $bbox 3])}]
    return $bbox
}

# A matched group keeps one pitch, and the whole group moves right until every drop is clear.
# Members on vss are dummies. Only the others are returned.
proc res_group {members w l x} {
    global res_gap row_c_bottom track_y group_right
    set pitch [expr {$w + $res_gap}]
    while 1 {
        set k 0
        set fits 1
        foreach {name net} $members {
            set cx [snap [expr {$x + $k * $pitch + $w / 2.0}]]
            if {![clear $net $cx [expr {$row_c_bottom + 0.19}] $track_y(c2,$net)]} {set fits 0; break}
            incr k
        }
        if {$fits} break
        set x [expr {$x + 0.1}]
    }
    set bboxes {}
    set k 0
    foreach {name net} $members {
        set bbox [res_row $name $w $l [expr {$x + $k * $pitch}] $net]
        if {$net eq "vss"} {
            # dummy: both pads and the body under one piece of Metal1
            lassign $bbox x1 y1 x2 y2
            rect metal1 [expr {$x1 + 0.02}] [expr {[pad_y $bbox bottom] - 0.145}] [expr {$x2 - 0.02}] [expr {[pad_y $bbox top] + 0.145}]
        } else {
            lappend bboxes $bbox
        }
        incr k
    }
    set group_right [expr {$x + $k * $pitch - $res_gap}]
    return $bboxes
}

# CAPACITORS
# The bottom plate is Metal5 and the top plate TopMetal1. A Metal3 riser from a track
# ends in a stack to Metal5 inside the bottom plate, or on a Metal5 island beside the
# plate that TopMetal1 joins to the top plate.
proc cap {name side x y} {
    return [place cap_cmim $name $x $y [list w $side l $side]]
}

proc to_metal5 {x y} {
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.5
}

proc island {x y} {
    to_metal5 $x $y
    square via5 $x $y 0.5
    square metal6 $x $y 0.9
}

# MATCHED SPLITS
# Signal (A) and replica (B) chunks in the order A B B A. An odd finger count puts
# the larger chunk of A at the left and of B at the right.
proc split_fingers {nf} {
    set big [expr {($nf + 1) / 2}]
    return [list $big [expr {$nf - $big}]]
}

# With an odd count the plain A B B A leaves the two centroids apart, so the last
# chunk moves right by this much, which puts them on one point.
proc centroid_gap {nf l} {
    global mos_gap
    lassign [split_fingers $nf] big small
    set pitch [expr {$l + 0.38}]
    set wide [expr {$big * $pitch + 0.3}]
    set narrow [expr {$small * $pitch + 0.3}]
    set a1 [expr {$wide / 2.0}]
    set b1 [expr {$wide + $mos_gap + $narrow / 2.0}]
    set b2 [expr {$wide + $mos_gap + $narrow + $mos_gap + $wide / 2.0}]
    set a2 [expr {($small * $b1 + $big * ($b2 - $a1)) / $small}]
    return [snap [expr {$a2 - ($b2 + $wide / 2.0 + $mos_gap + $narrow / 2.0)}]]
}

# Signal (a) and replica (b) chunks of one device in the order a b b a, each
# given as source, drain and gate
proc abba {name nf l a_nets b_nets} {
    lassign [split_fingers $nf] big small
    return [list \
        [list ${name}_a1 $big {*}$a_nets] \
        [list ${name}_b1 $small {*}$b_nets] \
        [list ${name}_b2 $big {*}$b_nets] \
        [list gap [centroid_gap $nf $l]] \
        [list ${name}_a2 $small {*}$a_nets]]
}

# A resistor cut into segments in series, joined at alternate ends. The first end drops
# to the channel below, the last too with an even count, or else rises to the one above.
proc res_chain {prefix w l segments first last x} {
    global res_gap top_drops
    set segment_l [snap [expr {$l / $segments}]]
    for {set k 1} {$k <= $segments} {incr k} {
        set net ""
        if {$k == 1} {set net $first}
        if {$k == $segments && $segments % 2 == 0} {set net $last}
        set bbox [res_row ${prefix}$k $w $segment_l $x $net]
        if {$k > 1} {pad_join $previous $bbox [expr {$k % 2 == 0 ? "top" : "bottom"}]}
        set previous $bbox
        set x [expr {[lindex $bbox 2] + $res_gap}]
    }
    if {$segments % 2} {lappend top_drops [list $bbox $last]}
    return $x
}

# LAYOUT
load frontend
select top cell

set band_left [expr {$column_width + 0.8}]
set wide_track(c3,vdd) 1.0

# bottom channel
set y 0.0
set top [channel c0 $y {vss}]

# input sinks M5
set row_y [expr {$top + 0.4}]
set m5_chunks [abba m5 $m5_nf $m5_l {vss in sink} {vss replica_in nb}]
set row_a_bottom $row_y
set row_a_top [expr {$row_y + $m5_w + 0.55}]
set top [channel c1 [expr {$row_a_top + 0.4}] {in sink nb replica_in vss pd}]
set m5_right [mos_row m5 $band_left $m5_w $m5_l $m5_chunks c0 c1]

# Input clamps right of the sinks, signal then replica, each two fingers about one
# drain. Without dummies the row ends near M2's, so the channels above and below
# grow little, and every um of them is capacitance on in.
set x [expr {[mos clamp_a $clamp_w $clamp_l $clamp_nf [expr {$m5_right + $mos_gap}] vss in pd c0 c1] + $mos_gap}]
set row_a_right [mos clamp_b $clamp_w $clamp_l $clamp_nf $x vss replica_in pd c0 c1]

# common gates M1, then boosters M2
set row_y [expr {$top + 0.4}]
set m1_chunks [abba m1 $m1_nf $m1_l {in out g1} {replica_in replica_out replica_g1}]
set m2_chunks [abba m2 $m2_nf $m2_l {vss bst g2} {vss replica_bst replica_g2}]
set row_b_top [expr {$row_y + max($m1_w, $m2_w) + 0.55}]
# Each "-" leaves one pitch empty, so that g1 and bst neighbour only each other,
# and their capacitance to vss and to g2 stays low.
set top [channel c2 [expr {$row_b_top + 0.4}] \
    {out vss - g1 bst - g2 gb replica_g2 - replica_bst replica_g1 - replica_out}]
set m1_left $band_left
set m1_right [mos_row m1 $m1_left $m1_w $m1_l $m1_chunks c1 c2]
set m2_left [expr {$m1_right + 2.0}]
set m2_right [mos_row m2 $m2_left $m2_w $m2_l $m2_chunks c1 c2]

# loads R_D and M4 above their transistors
set row_c_bottom [expr {$top + 0.4}]
set row_c_top $row_c_bottom
set top_drops {}
set half_rd [snap [expr {$rd_w / 2.0}]]
set half_rb [snap [expr {$rb_w / 2.0}]]
set bboxes [res_group {rd_dummy_left vss rd_a1 out rd_b1 replica_out rd_b2 replica_out rd_a2 out rd_dummy_right vss} \
    $half_rd $rd_l $m1_left]
foreach bbox $bboxes {lappend top_drops [list $bbox vdd]}
set rlow_bbox [res_row rlow $rlow_w $rlow_l [expr {$group_right + $res_gap}] replica_out]
lappend top_drops [list $rlow_bbox outr]
set x [expr {max([lindex $rlow_bbox 2] + $res_gap, $m2_left)}]
set bboxes [res_group {rb_dummy_left vss rb_a1 bst rb_b1 replica_bst rb_b2 replica_bst rb_a2 bst rb_dummy_right vss} \
    $half_rb $rb_l $x]
foreach bbox $bboxes {lappend top_drops [list $bbox vdd]}
set x [expr {$group_right + $res_gap}]

# M2's gate resistors, M1's bias resistors, then M1's gate couplings, in the row so
# that bst and g1 rise only a few um. The top plate lands on an island below the
# plate, the bottom plate from inside.
set x [res_chain rgate_a $rgate_w $rgate_l $rgate_segments gb g2 $x]
set x [res_chain rgate_b $rgate_w $rgate_l $rgate_segments gb replica_g2 $x]
set x [res_chain rbias_a $rbias_w $rbias_l $rbias_segments g1 g1_supply $x]
set x [res_chain rbias_b $rbias_w $rbias_l $rbias_segments replica_g1 replica_g1_supply $x]
set x [expr {$x - $res_gap + 2.0}]
foreach {side top_net bottom_net} {a bst g1 b replica_bst replica_g1} {
    lassign [cap couple1_$side $couple1_side $x [expr {$row_c_bottom + 3.0}]] x1 y1 x2 y2
    set land_x [riser c2 $top_net [expr {$x1 + 2.0}] [expr {$x1 + 1.0}] [expr {$x1 + 4.0}] [expr {$y1 - 1.5}]]
    square via3 $land_x [expr {$y1 - 1.5}] 0.15
    island $land_x [expr {$y1 - 1.5}]
    rect metal6 [expr {$land_x - 0.9}] [expr {$y1 - 1.5}] [expr {$land_x + 0.9}] [expr {$y1 + 4.0}]
    set land_x [riser c2 $bottom_net [expr {$x1 + 6.0}] [expr {$x1 + 5.0}] [expr {$x1 + 9.0}] [expr {$y1 + 1.5}]]
    square via3 $land_x [expr {$y1 + 1.5}] 0.15
    to_metal5 $land_x [expr {$y1 + 1.5}]
    set row_c_top [expr {max($row_c_top, $y2)}]
    set x [expr {$x2 + $cap_gap}]
}

# POWER-DOWN SWITCHES
# Right of M1's couplings at the top of the resistor row: the NMOS that ground the
# bias resistors' supply ends, then their PMOS in one well. Every terminal rises
# to the top channel.
proc ringed {type name x y w} {
    set params [list w $w l 0.13 nf 1 conn_gates 1 guard 1 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov 80]
    set bbox [place $type $name $x $y $params]
    # The generator's origin is not the ring's corner: place again so the outline starts at x.
    set shift [expr {$x - [lindex $bbox 0]}]
    if {abs($shift) > 0.001} {
        select cell $name
        delete
        select clear
        set bbox [place $type $name [expr {$x + $shift}] $y $params]
    }
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set gate_drop [expr {$w / 2.0 + 0.22}]
    # source to the ring, and Metal1 on the unused upper gate row for its least area
    rect metal1 [expr {$cx - 0.725}] [expr {$cy - 0.3}] [expr {$cx - 0.125}] [expr {$cy + 0.3}]
    rect metal1 [expr {$cx - 0.255}] [expr {$cy + $gate_drop - 0.105}] [expr {$cx + 0.255}] [expr {$cy + $gate_drop + 0.105}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy - $gate_drop - 0.105}] [expr {$cx + 0.15}] [expr {$cy - $gate_drop + 0.105}]
    square via1 $cx [expr {$cy - $gate_drop}] 0.1
    square metal2 $cx [expr {$cy - $gate_drop}] 0.2
    return [list $cx $cy [expr {$cy - $gate_drop}] $x2 $y1]
}

proc up_to_metal3 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    square via1 $x $y 0.1
    square metal2 $x $y 0.2
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
}

set switch_half 0.915
set switch_y [expr {$row_c_top - 5.0}]
set switch_x [expr {$x - $cap_gap + 3.0}]
set switches {}
set switch_bottom $switch_y
foreach {name type w net} {release_a sg13_lv_nmos 1.0 g1_supply release_b sg13_lv_nmos 1.0 replica_g1_supply \
        supply_a sg13_lv_pmos 2.0 g1_supply supply_b sg13_lv_pmos 2.0 replica_g1_supply} {
    lassign [ringed $type $name $switch_x $switch_y $w] cx cy gy x2 y1
    lappend switches [list $name $cx $cy $gy $net]
    set switch_bottom [expr {min($switch_bottom, $y1)}]
    # The two wells abut and merge.
    set switch_x [expr {$x2 + ($name eq "release_b" ? $well_gap : ($name eq "supply_a" ? 0.0 : $ring_gap))}]
    set switch_top [expr {$cy + $w / 2.0 + 1.1}]
}
set switch_right $x2
set row_c_top [expr {max($row_c_top, $switch_top)}]

# top channel
set top [channel c3 [expr {$row_c_top + 0.4}] {outr vss vdd pd g1_supply replica_g1_supply}]

# switch risers: drains, gates along Metal2, and the joined rings
foreach switch $switches {
    lassign $switch name cx cy gy net
    set drain_x [expr {$cx + 0.255}]
    up_to_metal3 $drain_x $cy
    riser c3 $net $drain_x $drain_x $drain_x $cy
}
# pd: each gate down on Metal2 to a bar below the rings, then up and down on Metal3
set pd_bar [expr {$switch_bottom - 0.5}]
set pd_x [expr {$switch_right + 0.6}]
foreach switch $switches {
    lassign $switch name cx cy gy
    rect metal2 [expr {$cx - 0.2}] [expr {$pd_bar - 0.2}] [expr {$cx + 0.2}] $gy
}
lassign [lindex $switches 0] - first_x
rect metal2 [expr {$first_x - 0.2}] [expr {$pd_bar - 0.2}] [expr {$pd_x + 0.2}] [expr {$pd_bar + 0.2}]
square via2 $pd_x $pd_bar 0.1
riser c3 pd $pd_x $pd_x $pd_x $pd_bar
# down to the clamps' gates in the channel above the sinks
riser c1 pd $pd_x $pd_x $pd_x $pd_bar
foreach {left right net} {0 1 vss 2 3 vdd} {
    lassign [lindex $switches $left] - left_x y
    lassign [lindex $switches $right] - right_x
    rect metal1 [expr {$left_x + $switch_half - 0.23}] [expr {$y - 0.5}] [expr {$right_x - $switch_half + 0.23}] [expr {$y + 0.5}]
    set join_x [expr {($left_x + $right_x) / 2.0}]
    up_to_metal3 $join_x $y
    riser c3 $net $join_x $join_x $join_x $y
}
foreach drop $top_drops {
    lassign $drop bbox net
    pad_drop $bbox top c3 $net
}

# LOW-PASS AND RIPPLE CAPACITORS
# Above the top channel. The low-pass parts share one bottom plate (ripple) through
# Metal5 and one top plate (outr) through TopMetal1, so each net lands once.
set cap_y [expr {$top + 3.0}]
set clow_part [snap [expr {$clow_side / sqrt($clow_parts)}]]
set cap_pitch_x [expr {$clow_part + 1.2 + $cap_gap}]
for {set k 0} {$k < $clow_parts} {incr k} {
    set column [expr {$k % $clow_columns}]
    set level [expr {$k / $clow_columns}]
    set clow($column,$level) [cap clow[expr {$k + 1}] $clow_part \
        [expr {$band_left + $column * $cap_pitch_x}] [expr {$cap_y + $level * $cap_pitch_x}]]
}
set levels [expr {$clow_parts / $clow_columns}]
set side_x [expr {$band_left + $clow_columns * $cap_pitch_x}]
set cripple [cap cripple $cripple_side $side_x $cap_y]
set cground [cap cground $cground_side $side_x [expr {$cap_y + $cap_pitch_x}]]

# plate bridges
for {set level 0} {$level < $levels} {incr level} {
    for {set column 0} {$column < $clow_columns} {incr column} {
        lassign $clow($column,$level) x1 y1 x2 y2
        if {$column + 1 < $clow_columns} {
            set right_x1 [lindex $clow([expr {$column + 1}],$level) 0]
            rect metal5 [expr {$x2 - 1.0}] [expr {$y1 + 2.0}] [expr {$right_x1 + 1.0}] [expr {$y1 + 6.0}]
            rect metal6 [expr {$x2 - 4.0}] [expr {$y1 + 8.0}] [expr {$right_x1 + 4.0}] [expr {$y1 + 10.0}]
        }
        if {$level + 1 < $levels} {
            set upper_y1 [lindex $clow($column,[expr {$level + 1}]) 1]
            rect metal5 [expr {$x1 + 2.0}] [expr {$y2 - 1.0}] [expr {$x1 + 6.0}] [expr {$upper_y1 + 1.0}]
            if {$column == 0} {
                rect metal6 [expr {$x1 + 8.0}] [expr {$y2 - 4.0}] [expr {$x1 + 10.0}] [expr {$upper_y1 + 4.0}]
            }
        }
    }
}
lassign $cground x1 y1 x2 y2
set last_x2 [lindex $clow([expr {$clow_columns - 1}],1) 2]
rect metal6 [expr {$last_x2 - 4.0}] [expr {$y1 + 4.0}] [expr {$x1 + 4.0}] [expr {$y1 + 6.0}]
set cripple_x1 [lindex $cripple 0]
rect metal5 [expr {$cripple_x1 + 8.0}] [expr {[lindex $cripple 3] - 1.0}] [expr {$cripple_x1 + 10.0}] [expr {$y1 + 1.0}]

# landings from the top channel
lassign $clow(0,0) x1 y1 x2 y2
set land_x [riser c3 outr [expr {$x1 + 6.0}] [expr {$x1 + 5.0}] [expr {$x1 + 8.0}] [expr {$y1 - 1.5}]]
square via3 $land_x [expr {$y1 - 1.5}] 0.15
island $land_x [expr {$y1 - 1.5}]
rect metal6 [expr {$land_x - 0.9}] [expr {$y1 - 1.5}] [expr {$land_x + 0.9}] [expr {$y1 + 4.0}]

# RIPPLE RESISTOR
# Between the top channel and the low-pass capacitor's last column, so that vdd drops
# about 1 um to it and its other pad stacks straight up to the bottom plate. A Metal5
# band carries ripple on to the ripple capacitor's top plate.
lassign $clow([expr {$clow_columns - 1}],0) x1 y1 x2 y2
set ripple_bbox [res rripple $rripple_w $rripple_l [expr {$x2 - 1.0 - $rripple_w}] [expr {$channel_top(c3) + 0.4}]]
lassign $ripple_bbox rx1 ry1 rx2 ry2
set xs {}
foreach offset {0.5 1.35 2.2} {lappend xs [expr {$rx1 + $offset}]}
pad_drops $ripple_bbox bottom c3 vdd $xs
set py [pad_y $ripple_bbox top]
set xs {}
foreach offset {2.2 1.35 0.5} {lappend xs [expr {$rx2 - $offset}]}
foreach sx $xs {
    square via1 $sx $py 0.13
    rect metal1 [expr {$sx - 0.17}] [expr {$py - 0.15}] [expr {$sx + 0.17}] [expr {$py + 0.15}]
    square metal2 $sx $py 0.3
    square via2 $sx $py 0.15
    square metal3 $sx $py 0.3
    square via3 $sx $py 0.15
    to_metal5 $sx $py
}
lassign $cripple cx1 cy1 cx2 cy2
set island_x [expr {$cx1 + 2.0}]
island $island_x [expr {$cy1 - 1.5}]
rect metal6 [expr {$island_x - 0.9}] [expr {$cy1 - 1.5}] [expr {$island_x + 0.9}] [expr {$cy1 + 4.0}]
rect metal5 [expr {[lindex $xs 0] - 0.5}] [expr {$py - 0.5}] [expr {[lindex $xs end] + 0.5}] [expr {$y1 + 2.0}]
rect metal5 [expr {[lindex $xs 0] - 0.5}] [expr {$cy1 - 2.0}] [expr {$island_x + 0.5}] [expr {$cy1 - 1.0}]
box [snap $island_x] [snap [expr {$cy1 - 1.6}]] [snap [expr {$island_x + 0.2}]] [snap [expr {$cy1 - 1.4}]]
label ripple c metal5

lassign $cripple x1 y1 x2 y2
set land_x [riser c3 vss [expr {$x1 + 7.0}] [expr {$x1 + 6.0}] [expr {$x1 + 12.0}] [expr {$y1 + 1.5}]]
square via3 $land_x [expr {$y1 + 1.5}] 0.15
to_metal5 $land_x [expr {$y1 + 1.5}]

# SUBSTRATE TIES
# The left column's Metal1 also reaches the top channel's vss.
set band_right [expr {max($row_a_right, $m2_right) + 0.8}]
foreach edge [list 0.0 $band_right] channels {{c0 c1 c2 c3} {c0 c1 c2}} {
    set x1 $edge
    set x2 [expr {$edge + $column_width}]
    rect psd $x1 $row_a_bottom $x2 $row_b_top
    rect psc [expr {$x1 + 0.3}] [expr {$row_a_bottom + 0.3}] [expr {$x2 - 0.3}] [expr {$row_b_top - 0.3}]
    set last [lindex $channels end]
    rect metal1 [expr {$x1 + 0.2}] [expr {$track_y(c0,vss) - 0.2}] [expr {$x2 - 0.2}] [expr {$track_y($last,vss) + 0.2}]
    foreach channel $channels {
        set cx [expr {($x1 + $x2) / 2.0}]
        square via1 $cx $track_y($channel,vss) 0.15
        tap $channel vss $cx
    }
}

# COUPLING AND DUMMY CAPACITORS
# Below the transistor rows, signal (A) left and replica (B) right of a column of Metal3
# risers that stands just right of the rows, so that the tracks of the booster nets
# stay short. Each pair sits at one height, and each connection runs across to its
# capacitor on Metal4. A riser moves right past the drops of the resistor row.
set riser_left [expr {$band_right + $column_width + 1.0}]
set a_right [expr {$riser_left - $cap_gap - 1.5}]
set plate_top [expr {-$cap_gap}]
set a_links {}
set b_caps {}
foreach {name side top_a bottom_a top_b bottom_b} [list \
    couple $couple_side {in c1} {g2 c2} {replica_in c1} {replica_g2 c2}] {
    set bbox_side [expr {$side + 1.2}]
    set plate_y [expr {$plate_top - $bbox_side}]
    lassign [cap ${name}_a $side [expr {$a_right - $bbox_side}] $plate_y] x1 y1 x2 y2
    lappend a_links [list {*}$top_a top [expr {$y2 - 4.5}] $x2 -1]
    lappend a_links [list {*}$bottom_a bottom [expr {$y2 - 1.5}] $x2 -1]
    lappend b_caps [list ${name}_b $side $plate_y $top_b $bottom_b]
    set plate_top [expr {$plate_y - $cap_gap}]
}
lappend b_caps [list cdummy $cdummy_side [expr {$plate_top - $cdummy_side - 1.2}] {replica_in c1} {vss c0}]

# risers, vss between the signal's and the replica's
set b_links {}
set vss_link {}
foreach spec $b_caps {
    lassign $spec name side plate_y top_b bottom_b
    set y2 [expr {$plate_y + $side + 1.2}]
    set top_link [list {*}$top_b top [expr {$y2 - 4.5}] b 1]
    set bottom_link [list {*}$bottom_b bottom [expr {$y2 - 1.5}] b 1]
    if {[lindex $bottom_b 0] eq "vss"} {
        set vss_link [list $bottom_link]
        lappend b_links $top_link
    } else {
        lappend b_links $top_link $bottom_link
    }
}
set riser_x $riser_left
set placed {}
foreach link [concat $a_links $vss_link $b_links] {
    lassign $link net channel plate land_y
    set x [riser $channel $net $riser_x $riser_x [expr {$riser_x + 10.0}] $land_y]
    square via3 $x $land_y 0.15
    lappend placed [list $x {*}$link]
    set riser_x [expr {$x + $riser_pitch}]
}
set b_left [expr {$riser_x - $riser_pitch + $cap_gap + 1.5}]
foreach spec $b_caps {
    lassign $spec name side plate_y
    cap $name $side $b_left $plate_y
}

foreach link $placed {
    lassign $link x net channel plate land_y edge direction
    if {$edge eq "b"} {set edge $b_left}
    if {$plate eq "bottom"} {
        set end [expr {$edge + 1.5 * $direction}]
        rect metal4 [expr {min($x, $end) - 0.3}] [expr {$land_y - 0.3}] [expr {max($x, $end) + 0.3}] [expr {$land_y + 0.3}]
        to_metal5 $end $land_y
    } else {
        set end [expr {$edge - 1.5 * $direction}]
        rect metal4 [expr {min($x, $end) - 0.3}] [expr {$land_y - 0.3}] [expr {max($x, $end) + 0.3}] [expr {$land_y + 0.3}]
        island $end $land_y
        set inside [expr {$edge + 4.0 * $direction}]
        rect metal6 [expr {min($end, $inside) - 0.9}] [expr {$land_y - 0.9}] [expr {max($end, $inside) + 0.9}] [expr {$land_y + 0.9}]
    }
}

# TRACKS
foreach key [array names taps] {
    lassign [split $key ,] channel net
    set xs [lsort -real $taps($key)]
    set y $track_y($channel,$net)
    set half [expr {[track_of $channel $net] / 2.0}]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
}

# PORTS AND PROBED NETS
set index 1
foreach {net channel} {in c1 out c2 outr c3 vdd c3 vss c0 nb c1 gb c2 sink c1 pd c3 \
        bst c2 g1 c2 g2 c2 replica_in c1 replica_bst c2 replica_g1 c2 replica_g2 c2 replica_out c2} {
    set x [expr {[lindex [lsort -real $taps($channel,$net)] 0] - 0.1}]
    set y $track_y($channel,$net)
    box [snap $x] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.1}]]
    label $net c metal2
    if {$index <= 9} {port make $index}
    incr index
}

# OUTPUT
select top cell
property MASKHINTS_EXTBLOCK $extblock
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
