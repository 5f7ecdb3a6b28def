# DEVICE SIZES
# As in the schematic, except that w is per finger, as the kit's generator takes it.
set m1_w 5.0          ;# input common gate, per finger
set m1_l 0.13
set m1_nf 8
set m5_w 5.0          ;# input sink
set m5_l 0.5
set m5_nf 15
set m2_w 5.0          ;# booster
set m2_l 0.13
set m2_nf 4
set dummy_nf 2
# Source and drain contacts over half of each finger halve the Metal1 stripes' side
# wall, which is most of the capacitance from out to in. Straps need 40 or more.
set contact_cover 50

set rd_w 2.0          ;# R_D
set rd_l 2.4
set rb_w 2.0          ;# M4, the booster load
set rb_l 3.0
set rgate_w 0.5
set rgate_l 38.0
set rgate_segments 4  ;# in series, so the row stays short
set rlow_w 0.5
set rlow_l 4.6

set couple_side 25.8
set cdummy_side 12.9
set clow_side 36.5
set clow_parts 4      ;# the generator stops at 30 um a side
set clow_columns 2

# PLACEMENT RULES
set mos_gap 0.6       ;# between transistor instances of a row
set res_gap 0.8
set cap_gap 3.0
set track_pitch 0.9
set track_width 0.4
set channel_margin 0.8
set column_width 1.2  ;# substrate tie at each end of the transistor rows
set riser_pitch 1.6
set via_grid 0.005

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
    global channel_margin track_pitch track_y channel_top
    set k 0
    foreach net $nets {
        set track_y($name,$net) [expr {$bottom + $channel_margin + $k * $track_pitch}]
        incr k
    }
    set channel_top($name) [expr {$bottom + 2 * $channel_margin + ($k - 1) * $track_pitch}]
    return $channel_top($name)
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
    set cx [expr {($x1 + $x2) / 2.0}]
    set py [pad_y $bbox $end]
    square via1 $cx $py 0.13
    rect metal1 [expr {$cx - 0.17}] [expr {$py - 0.15}] [expr {$cx + 0.17}] [expr {$py + 0.15}]
    square metal2 $cx $py 0.25
    drop $channel $net $cx $cx $cx $py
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

# LAYOUT
load frontend
select top cell

set band_left [expr {$column_width + 0.8}]

# bottom channel
set y 0.0
set top [channel c0 $y {vss}]

# input sinks M5
set row_y [expr {$top + 0.4}]
lassign [split_fingers $m5_nf] big small
set m5_chunks [list \
    [list m5_a1 $big vss in nb] \
    [list m5_b1 $small vss replica_in nb] \
    [list m5_b2 $big vss replica_in nb] \
    [list gap [centroid_gap $m5_nf $m5_l]] \
    [list m5_a2 $small vss in nb]]
set row_a_bottom $row_y
set row_a_top [expr {$row_y + $m5_w + 0.55}]
set top [channel c1 [expr {$row_a_top + 0.4}] {in nb replica_in vss}]
set row_a_right [mos_row m5 $band_left $m5_w $m5_l $m5_chunks c0 c1]

# common gates M1, then boosters M2
set row_y [expr {$top + 0.4}]
lassign [split_fingers $m1_nf] big small
set m1_chunks [list \
    [list m1_a1 $big in out bst] \
    [list m1_b1 $small replica_in replica_out replica_bst] \
    [list m1_b2 $big replica_in replica_out replica_bst] \
    [list gap [centroid_gap $m1_nf $m1_l]] \
    [list m1_a2 $small in out bst]]
lassign [split_fingers $m2_nf] big small
set m2_chunks [list \
    [list m2_a1 $big vss bst g2] \
    [list m2_b1 $small vss replica_bst replica_g2] \
    [list m2_b2 $big vss replica_bst replica_g2] \
    [list gap [centroid_gap $m2_nf $m2_l]] \
    [list m2_a2 $small vss bst g2]]
set row_b_top [expr {$row_y + max($m1_w, $m2_w) + 0.55}]
set top [channel c2 [expr {$row_b_top + 0.4}] {out vss bst g2 gb replica_g2 replica_bst replica_out}]
set m1_left $band_left
set m1_right [mos_row m1 $m1_left $m1_w $m1_l $m1_chunks c1 c2]
set m2_left [expr {$m1_right + 2.0}]
set m2_right [mos_row m2 $m2_left $m2_w $m2_l $m2_chunks c1 c2]

# loads R_D and M4 above their transistors, then the gate resistors and the low-pass
set row_c_bottom [expr {$top + 0.4}]
set row_c_top $row_c_bottom
set vdd_pads {}
set half_rd [snap [expr {$rd_w / 2.0}]]
set half_rb [snap [expr {$rb_w / 2.0}]]
set bboxes [res_group {rd_dummy_left vss rd_a1 out rd_b1 replica_out rd_b2 replica_out rd_a2 out rd_dummy_right vss} \
    $half_rd $rd_l $m1_left]
lappend vdd_pads {*}$bboxes
set x [expr {max($group_right + $res_gap, $m2_left)}]
set bboxes [res_group {rb_dummy_left vss rb_a1 bst rb_b1 replica_bst rb_b2 replica_bst rb_a2 bst rb_dummy_right vss} \
    $half_rb $rb_l $x]
lappend vdd_pads {*}$bboxes
set x [expr {$group_right + $res_gap}]

# Segments alternate their joined ends, so with an even count both ends of the chain are at the bottom.
set segment_l [snap [expr {$rgate_l / $rgate_segments}]]
foreach {side end} {a g2 b replica_g2} {
    for {set k 1} {$k <= $rgate_segments} {incr k} {
        set net [expr {$k == 1 ? "gb" : $k == $rgate_segments ? $end : ""}]
        set bbox [res_row rgate_${side}$k $rgate_w $segment_l $x $net]
        if {$k > 1} {pad_join $previous $bbox [expr {$k % 2 == 0 ? "top" : "bottom"}]}
        set previous $bbox
        set x [expr {[lindex $bbox 2] + $res_gap}]
    }
}
set rlow_bbox [res_row rlow $rlow_w $rlow_l $x replica_out]
set row_c_right [lindex $rlow_bbox 2]

set top [channel c3 [expr {$row_c_top + 0.4}] {vdd outr}]
foreach bbox $vdd_pads {pad_drop $bbox top c3 vdd}
pad_drop $rlow_bbox top c3 outr

# low-pass capacitor above the top channel, bottom plates to vdd
# Upper parts take their risers under the lower ones, further right.
set clow_part [snap [expr {$clow_side / sqrt($clow_parts)}]]
set clow_pitch [expr {$clow_part + 1.2 + $cap_gap + 1.0}]
set clow_right 0.0
for {set k 0} {$k < $clow_parts} {incr k} {
    set column [expr {$k % $clow_columns}]
    set level [expr {$k / $clow_columns}]
    lassign [cap clow[expr {$k + 1}] $clow_part [expr {$band_left + $column * $clow_pitch}] \
        [expr {$top + 3.0 + $level * $clow_pitch}]] x1 y1 x2 y2
    set offset [expr {$level * 8.0}]
    set land_x [riser c3 vdd [expr {$x1 + 2.0 + $offset}] [expr {$x1 + 1.0 + $offset}] [expr {$x1 + 4.0 + $offset}] [expr {$y1 + 1.5}]]
    square via3 $land_x [expr {$y1 + 1.5}] 0.15
    to_metal5 $land_x [expr {$y1 + 1.5}]
    set land_x [riser c3 outr [expr {$x1 + 6.0 + $offset}] [expr {$x1 + 5.0 + $offset}] [expr {$x1 + 8.0 + $offset}] [expr {$y1 - 1.5}]]
    square via3 $land_x [expr {$y1 - 1.5}] 0.15
    island $land_x [expr {$y1 - 1.5}]
    rect metal6 [expr {$land_x - 0.9}] [expr {$y1 - 1.5}] [expr {$land_x + 0.9}] [expr {$y1 + 4.0}]
    set clow_right [expr {max($clow_right, $x2)}]
}

# SUBSTRATE TIES
set band_right [expr {max($row_a_right, $m2_right) + 0.8}]
foreach edge [list 0.0 $band_right] {
    set x1 $edge
    set x2 [expr {$edge + $column_width}]
    rect psd $x1 $row_a_bottom $x2 $row_b_top
    rect psc [expr {$x1 + 0.3}] [expr {$row_a_bottom + 0.3}] [expr {$x2 - 0.3}] [expr {$row_b_top - 0.3}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$track_y(c0,vss) - 0.2}] [expr {$x2 - 0.2}] [expr {$track_y(c2,vss) + 0.2}]
    foreach channel {c0 c1 c2} {
        set cx [expr {($x1 + $x2) / 2.0}]
        square via1 $cx $track_y($channel,vss) 0.15
        tap $channel vss $cx
    }
}

# COUPLING AND DUMMY CAPACITORS
# Right of everything else. Each connection rises on its own Metal3 column and runs
# across to its capacitor on Metal4.
set riser_x [expr {max($band_right + $column_width, $row_c_right, $clow_right) + 1.5}]
set cap_x [expr {$riser_x + 6 * $riser_pitch + 2.0}]
set plate_y 0.0
set connections {}
foreach {name side top_net top_channel bottom_net bottom_channel} [list \
    couple_a $couple_side in c1 g2 c2 \
    couple_b $couple_side replica_in c1 replica_g2 c2 \
    cdummy $cdummy_side replica_in c1 vss c0] {
    lassign [cap $name $side $cap_x $plate_y] x1 y1 x2 y2
    set plates($name,top) [list $top_channel $top_net top [expr {($y1 + $y2) / 2.0}] $x1]
    set plates($name,bottom) [list $bottom_channel $bottom_net bottom [expr {$y1 + 1.5}] $x1]
    set plate_y [expr {$y2 + $cap_gap}]
}
# vss between the signal's and the replica's risers
foreach key {couple_a,top couple_a,bottom cdummy,bottom couple_b,top couple_b,bottom cdummy,top} {
    lappend connections $plates($key)
}
foreach connection $connections {
    lassign $connection channel net plate land_y plate_x
    set x [riser $channel $net $riser_x $riser_x $riser_x $land_y]
    square via3 $x $land_y 0.15
    if {$plate eq "bottom"} {
        set end [expr {$plate_x + 1.5}]
        rect metal4 [expr {$x - 0.3}] [expr {$land_y - 0.3}] [expr {$end + 0.3}] [expr {$land_y + 0.3}]
        to_metal5 $end $land_y
    } else {
        set end [expr {$plate_x - 1.5}]
        rect metal4 [expr {$x - 0.3}] [expr {$land_y - 0.3}] [expr {$end + 0.3}] [expr {$land_y + 0.3}]
        island $end $land_y
        rect metal6 [expr {$end - 0.9}] [expr {$land_y - 0.9}] [expr {$plate_x + 4.0}] [expr {$land_y + 0.9}]
    }
    set riser_x [expr {$riser_x + $riser_pitch}]
}

# TRACKS
foreach key [array names taps] {
    lassign [split $key ,] channel net
    set xs [lsort -real $taps($key)]
    set y $track_y($channel,$net)
    set half [expr {$track_width / 2.0}]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
}

# PORTS AND PROBED NETS
set index 1
foreach {net channel} {in c1 out c2 outr c3 vdd c3 vss c0 nb c1 gb c2 bst c2 g2 c2 replica_in c1 replica_bst c2 replica_g2 c2 replica_out c2} {
    set x [expr {[lindex [lsort -real $taps($channel,$net)] 0] - 0.1}]
    set y $track_y($channel,$net)
    box [snap $x] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.1}]]
    label $net c metal2
    if {$index <= 7} {port make $index}
    incr index
}

# OUTPUT
select top cell
property MASKHINTS_EXTBLOCK $extblock
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
