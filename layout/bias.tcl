# SIZES
# As in cells/bias.spice, with w per finger as the kit's generator takes it.
set mirror_w 5.0           ;# xdiode and xsink, two fingers each
set mirror_l 0.5
set mirror_nf 2
set pmos_w 5.0             ;# xpdiode and xpsource, four fingers each
set pmos_l 0.5
set pmos_nf 4
set gb_w 3.75              ;# xgbdiode, two fingers
set gb_l 0.13
set gb_nf 2
set contact_cover 80
set filter_w 0.5           ;# xrfilter
set filter_l 3.8
set cfilter_side 25.8
set cgb_side 36.5
set cgb_parts 4            ;# the generator stops at 30 um a side
set cut_w 5.0              ;# xcut, two fingers
set cut_l 0.13
set cut_nf 2
set switch_w 1.0           ;# inverter and pulls, one finger each
set switch_l 0.13

# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this, from the kit's generator
set ring_margin 0.66       ;# guard ring's outer edge beyond the end terminal
set ring_reach 0.74        ;# and beyond the diffusion, with contacts on both sides
set ring_gap 0.5           ;# between neighbouring rings
set row_gap 2.5            ;# between the NMOS and PMOS rings
set well_gap 1.5           ;# between an NMOS ring and a PMOS ring in the switch row
set cap_gap 3.0
set strap_h 0.6

set out_dir build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from one metal up to another at a point, each with its pads. On Metal1
# the pad keeps to a strip's width.
proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        if {$i == 0} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        } else {
            square [lindex $layers $i] $x $y 0.2
        }
        square [lindex $layers [expr {$i + 1}]] $x $y 0.1
        square [lindex $layers [expr {$i + 2}]] $x $y 0.2
    }
}

# The generator's cell with its origin at x y, renamed after its device so that
# no cell of another leaf's GDS shares its name in the macro. Magic writes no
# EXTBlock for rppd, so each resistor's outline gets a mask hint.
set extblock {}
proc device {type name x y params} {
    global extblock
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def bias_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    if {$type eq "rppd"} {
        lassign $bbox x1 y1 x2 y2
        lappend extblock [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    return $bbox
}

# A transistor with its ring and gate contacts on both sides. Returns the x of
# its terminals from the left.
proc mos {type name x y w l nf} {
    global contact_cover sd_pitch
    device $type $name $x $y [list w $w l $l nf $nf conn_gates 1 guard 1 topc 1 botc 1 \
        viagate 0 viasrc 0 viadrn 0 diffcov $contact_cover]
    set pitch [expr {$l + $sd_pitch}]
    set terminals {}
    for {set t 0} {$t <= $nf} {incr t} {
        lappend terminals [expr {$x + ($t - $nf / 2.0) * $pitch}]
    }
    return $terminals
}

# Metal1 from a strip to the ring, at the middle of the row
proc ring_tie {strip_x ring_x y} {
    rect metal1 [expr {$strip_x - 0.13 * ($ring_x > $strip_x ? 1 : -1)}] [expr {$y - 1.0}] $ring_x [expr {$y + 1.0}]
}

# Metal1 from a strip's end to the gate contact row above it
proc diode_tie {x y w} {
    rect metal1 [expr {$x - 0.13}] [expr {$y + $w * 0.3}] [expr {$x + 0.13}] [expr {$y + $w / 2.0 + 0.3}]
}

proc port_label {name layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}

# Metal5 island beside a top plate, with TopMetal1 from it into the plate
proc island {x y plate_y} {
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.5
    square via5 $x $y 0.5
    square metal6 $x $y 0.9
    rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $plate_y
}

proc to_metal5 {x y} {
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.5
}

cellname create bias
load bias
snap internal

# NMOS ROW
# The reference diode, its mirror and the gb diode, drawn alike: drain in the
# middle, sources at the ends on the ring, gates up the page. Each gets its own
# ring, and the rings are joined in Metal1.
set mirror_pitch [expr {$mirror_l + $sd_pitch}]
set gb_pitch [expr {$gb_l + $sd_pitch}]
set mirror_half [expr {$mirror_nf / 2.0 * $mirror_pitch + $ring_margin}]
set gb_half [expr {$gb_nf / 2.0 * $gb_pitch + $ring_margin}]
set diode_x 0.0
set sink_x [expr {2 * $mirror_half + $ring_gap}]
set gbdiode_x [expr {$sink_x + $mirror_half + $ring_gap + $gb_half}]

set diode_t [mos sg13_lv_nmos xdiode $diode_x 0 $mirror_w $mirror_l $mirror_nf]
set sink_t [mos sg13_lv_nmos xsink $sink_x 0 $mirror_w $mirror_l $mirror_nf]
set gbdiode_t [mos sg13_lv_nmos xgbdiode $gbdiode_x 0 $gb_w $gb_l $gb_nf]

foreach {terminals half} [list $diode_t $mirror_half $sink_t $mirror_half $gbdiode_t $gb_half] {
    set center [expr {([lindex $terminals 0] + [lindex $terminals end]) / 2.0}]
    ring_tie [lindex $terminals 0] [expr {$center - $half + 0.19}] 0
    ring_tie [lindex $terminals end] [expr {$center + $half - 0.19}] 0
}
foreach {left right} [list $diode_x $sink_x $sink_x $gbdiode_x] {
    rect metal1 [expr {$left + $mirror_half - 0.3}] -1.0 [expr {$right - ($right == $gbdiode_x ? $gb_half : $mirror_half) + 0.3}] 1.0
}
diode_tie [lindex $diode_t 1] 0 $mirror_w
diode_tie [lindex $gbdiode_t 1] 0 $gb_w

# PMOS ROW
# Both PMOS on pb in one cell, units of two fingers in the order A B B A (A the
# pb diode, B the gb source), so the two share a centroid. The cell sits with
# the diode's right drain over the NMOS mirror's drain.
set pmos_pitch [expr {$pmos_l + $sd_pitch}]
set pmos_fingers [expr {2 * $pmos_nf}]
set pmos_half [expr {$pmos_fingers / 2.0 * $pmos_pitch + $ring_margin}]
set pmos_y [expr {$mirror_w / 2.0 + $ring_reach + $row_gap + $pmos_w / 2.0 + $ring_reach}]
set pmos_x [expr {[lindex $sink_t 1] - ($pmos_fingers / 2.0 - 1) * $pmos_pitch}]
set pmos_t [mos sg13_lv_pmos xpmos $pmos_x $pmos_y $pmos_w $pmos_l $pmos_fingers]

ring_tie [lindex $pmos_t 0] [expr {$pmos_x - $pmos_half + 0.19}] $pmos_y
ring_tie [lindex $pmos_t end] [expr {$pmos_x + $pmos_half - 0.19}] $pmos_y
diode_tie [lindex $pmos_t 1] $pmos_y $pmos_w
diode_tie [lindex $pmos_t 7] $pmos_y $pmos_w

# Straps: vdd above the middle, gb below
set vdd_y [expr {$pmos_y + 1.0}]
set gb_y [expr {$pmos_y - 1.0}]
set gb_x [lindex $gbdiode_t 1]
rect metal2 [expr {[lindex $pmos_t 0] - 0.13}] [expr {$vdd_y - $strap_h / 2}] [expr {[lindex $pmos_t end] + 0.13}] [expr {$vdd_y + $strap_h / 2}]
foreach t {0 2 4 6 8} {
    square via1 [lindex $pmos_t $t] $vdd_y 0.1
}
rect metal2 [expr {[lindex $pmos_t 3] - 0.13}] [expr {$gb_y - $strap_h / 2}] [expr {$gb_x + 0.2}] [expr {$gb_y + $strap_h / 2}]
foreach t {3 5} {
    square via1 [lindex $pmos_t $t] $gb_y 0.1
}

# FILTER RESISTOR
# Left of the reference diode, iref at the top end and nb at the bottom
set filter_x [expr {$diode_x - $mirror_half - 1.0 - $filter_w / 2.0}]
device rppd xrfilter $filter_x 0 [list w $filter_w l $filter_l bar 0 guard 0 vias 0]
set end_y [expr {$filter_l / 2.0 + 0.28}]
foreach y [list $end_y [expr {-$end_y}]] {
    rect metal1 [expr {$filter_x - 0.17}] [expr {$y - 0.15}] [expr {$filter_x + 0.17}] [expr {$y + 0.15}]
    square via1 $filter_x $y 0.1
    square metal2 $filter_x $y 0.2
}

# SIGNAL ROUTES
# reference on Metal2 from the resistor's top end to the diode's drain
set reference_y $end_y
rect metal2 [expr {$filter_x - 0.2}] [expr {$reference_y - 0.2}] [expr {[lindex $diode_t 1] + 0.2}] [expr {$reference_y + 0.2}]
square via1 [lindex $diode_t 1] $reference_y 0.1

# nb on Metal2 from the resistor's bottom end to the mirror's lower gate row,
# and on to the filter capacitor
set nb_y [expr {-$mirror_w / 2.0 - 0.22}]
set nb_gate_x [expr {$sink_x - $mirror_pitch / 2.0}]
rect metal2 [expr {$filter_x - 0.2}] [expr {-$end_y - 0.2}] [expr {$filter_x + 0.2}] $nb_y
rect metal2 [expr {$filter_x - 0.2}] [expr {$nb_y - 0.2}] [expr {$nb_gate_x + 0.2}] [expr {$nb_y + 0.2}]
rect metal1 [expr {$nb_gate_x - 0.15}] [expr {$nb_y - 0.105}] [expr {$nb_gate_x + 0.15}] [expr {$nb_y + 0.105}]
square via1 $nb_gate_x $nb_y 0.1

# pb on Metal3 from the mirror's drain up to the PMOS diode's drain
set pb_x [lindex $sink_t 1]
stack $pb_x 0 metal1 metal3
stack $pb_x $pmos_y metal1 metal3
rect metal3 [expr {$pb_x - 0.2}] 0 [expr {$pb_x + 0.2}] $pmos_y

# gb on Metal3 from the gb diode's drain up to the strap
stack $gb_x 0 metal1 metal3
square via2 $gb_x $gb_y 0.1
rect metal3 [expr {$gb_x - 0.2}] 0 [expr {$gb_x + 0.2}] [expr {$gb_y + 0.3}]

# CAPACITORS
# cfilter left of the devices and the four parts of cgb right of them. Every
# bottom plate is vss and joins the others through Metal5 over the devices. Each
# top plate lands on an island below its plate.
set bottom [expr {-$mirror_w / 2.0 - $ring_reach}]
set cfilter_plate [expr {$cfilter_side + 1.2}]
set cfilter_x2 [expr {$filter_x - 1.5}]
set cfilter_x [expr {$cfilter_x2 - $cfilter_plate / 2.0}]
set cap_y1 $bottom
set cfilter [device cap_cmim xcfilter $cfilter_x [expr {$cap_y1 + $cfilter_plate / 2.0}] [list w $cfilter_side l $cfilter_side]]

set part_side [expr {$cgb_side / sqrt($cgb_parts)}]
set part_plate [expr {$part_side + 1.2}]
set part_pitch [expr {$part_plate + $cap_gap}]
set cgb_x1 [expr {$gbdiode_x + $gb_half + $cap_gap}]
set columns [expr {int(sqrt($cgb_parts))}]
for {set k 0} {$k < $cgb_parts} {incr k} {
    set column [expr {$k % $columns}]
    set level [expr {$k / $columns}]
    set part($column,$level) [device cap_cmim xcgb[expr {$k + 1}] \
        [expr {$cgb_x1 + $column * $part_pitch + $part_plate / 2.0}] \
        [expr {$cap_y1 + $level * $part_pitch + $part_plate / 2.0}] [list w $part_side l $part_side]]
}

# Plate bridges between the parts
for {set level 0} {$level < $columns} {incr level} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign $part($column,$level) x1 y1 x2 y2
        if {$column + 1 < $columns} {
            set right_x1 [lindex $part([expr {$column + 1}],$level) 0]
            rect metal5 [expr {$x2 - 1.0}] [expr {$y1 + 2.0}] [expr {$right_x1 + 1.0}] [expr {$y1 + 6.0}]
            rect metal6 [expr {$x2 - 4.0}] [expr {$y1 + 8.0}] [expr {$right_x1 + 4.0}] [expr {$y1 + 10.0}]
        }
        if {$level + 1 < $columns} {
            set upper_y1 [lindex $part($column,[expr {$level + 1}]) 1]
            rect metal5 [expr {$x1 + 2.0}] [expr {$y2 - 1.0}] [expr {$x1 + 6.0}] [expr {$upper_y1 + 1.0}]
            if {$column == 0} {
                rect metal6 [expr {$x1 + 8.0}] [expr {$y2 - 4.0}] [expr {$x1 + 10.0}] [expr {$upper_y1 + 4.0}]
            }
        }
    }
}

# vss: Metal5 from cfilter across the devices to cgb, down to the rings between
# the diode and the mirror
set vss_x [expr {$diode_x + $mirror_half + $ring_gap / 2.0}]
set vss_band [expr {$pmos_y + $pmos_w / 2.0 + 3.0}]
rect metal5 [expr {[lindex $cfilter 2] - 1.0}] [expr {$vss_band - 1.0}] [expr {[lindex $part(0,0) 0] + 1.0}] [expr {$vss_band + 1.0}]
stack $vss_x 0 metal1 metal4
rect metal4 [expr {$vss_x - 0.3}] 0 [expr {$vss_x + 0.3}] $vss_band
to_metal5 $vss_x $vss_band

# nb: Metal3 down from the route to an island below cfilter
set land_y [expr {$cap_y1 - 1.5}]
set nb_land_x [expr {[lindex $cfilter 2] - 2.0}]
rect metal2 [expr {$nb_land_x - 0.2}] [expr {$nb_y - 0.2}] [expr {$filter_x + 0.2}] [expr {$nb_y + 0.2}]
square via2 $nb_land_x $nb_y 0.1
square metal3 $nb_land_x $nb_y 0.2
rect metal3 [expr {$nb_land_x - 0.3}] $land_y [expr {$nb_land_x + 0.3}] $nb_y
square via3 $nb_land_x $land_y 0.15
island $nb_land_x $land_y [expr {$cap_y1 + 4.0}]

# gb: Metal3 down from the gb diode to an island below the first part
set gb_land_x [expr {[lindex $part(0,0) 0] + 2.0}]
rect metal3 [expr {$gb_x - 0.3}] [expr {$land_y - 0.3}] [expr {$gb_x + 0.3}] 0
rect metal3 [expr {$gb_x - 0.3}] [expr {$land_y - 0.3}] [expr {$gb_land_x + 0.3}] [expr {$land_y + 0.3}]
square via3 $gb_land_x $land_y 0.15
island $gb_land_x $land_y [expr {$cap_y1 + 4.0}]

# SWITCH ROW
# Below the islands, left to right: the reference switch in a well of its own,
# the nb and gb pulls and the inverter's NMOS, then the inverter's PMOS and the
# pb pull in a shared well. The NMOS rings are joined in Metal1 and reach the
# diode's ring through a bar between the two pulls. Each drain rises on Metal3
# to its net, with a Metal2 jog where the net's own vertical stands elsewhere.
set switch_pitch [expr {$switch_l + $sd_pitch}]
set switch_half [expr {$switch_pitch / 2.0 + $ring_margin}]
set cut_half [expr {$cut_nf / 2.0 * ($cut_l + $sd_pitch) + $ring_margin}]
set switch_y -7.0
set gate_drop [expr {$switch_w / 2.0 + 0.22}]
set nb_off_x [expr {$diode_x - $ring_gap / 2.0 - $switch_half}]
set gb_off_x [expr {$diode_x + $ring_gap / 2.0 + $switch_half}]
set invert_n_x [expr {$gb_off_x + 2 * $switch_half + $ring_gap}]
set invert_p_x [expr {$invert_n_x + 2 * $switch_half + $well_gap}]
set pb_off_x [expr {$invert_p_x + 2 * $switch_half + $ring_gap}]
set cut_x [expr {$nb_off_x - $switch_half - $well_gap - $cut_half}]

set cut_t [mos sg13_lv_pmos xcut $cut_x $switch_y $cut_w $cut_l $cut_nf]
foreach {name type x} [list xnb_off sg13_lv_nmos $nb_off_x xgb_off sg13_lv_nmos $gb_off_x \
        xinvert_n sg13_lv_nmos $invert_n_x xinvert_p sg13_lv_pmos $invert_p_x xpb_off sg13_lv_pmos $pb_off_x] {
    set switch_t($name) [mos $type $name $x $switch_y $switch_w $switch_l 1]
    # source to the ring, clear of the gate rows
    set source_x [lindex $switch_t($name) 0]
    rect metal1 [expr {$x - $switch_half + 0.19}] [expr {$switch_y - 0.3}] [expr {$source_x + 0.13}] [expr {$switch_y + 0.3}]
    # The unused upper gate row alone is under Metal1's least area.
    rect metal1 [expr {$x - 0.255}] [expr {$switch_y + $gate_drop - 0.105}] [expr {$x + 0.255}] [expr {$switch_y + $gate_drop + 0.105}]
}

# ring joins: vss between the NMOS, vdd between the PMOS
proc ring_join {left left_half right right_half y} {
    rect metal1 [expr {$left + $left_half - 0.23}] [expr {$y - 0.5}] [expr {$right - $right_half + 0.23}] [expr {$y + 0.5}]
}
ring_join $nb_off_x $switch_half $gb_off_x $switch_half $switch_y
ring_join $gb_off_x $switch_half $invert_n_x $switch_half $switch_y
ring_join $invert_p_x $switch_half $pb_off_x $switch_half $switch_y
set diode_ring_bottom [expr {-$mirror_w / 2.0 - $ring_reach + 0.1}]
rect metal1 [expr {$diode_x - 0.12}] [expr {$switch_y + 0.5}] [expr {$diode_x + 0.12}] $diode_ring_bottom

# A gate contact with its via, on the row below the fingers
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    square via1 $x $y 0.1
    square metal2 $x $y 0.2
}

# pd on Metal2 along the gate contacts
set pd_y [expr {$switch_y - $gate_drop}]
foreach name {xnb_off xgb_off xinvert_n xinvert_p} x [list $nb_off_x $gb_off_x $invert_n_x $invert_p_x] {
    gate_via $x $pd_y
}
rect metal2 [expr {$nb_off_x - 0.2}] [expr {$pd_y - 0.2}] [expr {$invert_p_x + 0.2}] [expr {$pd_y + 0.2}]

# pd on Metal2 from xcut's lower gate row, under the nb pull and up to its gate
set cut_gate_y [expr {$switch_y - $cut_w / 2.0 - 0.22}]
gate_via $cut_x $cut_gate_y
rect metal2 [expr {$cut_x - 0.2}] [expr {$cut_gate_y - 0.2}] [expr {$nb_off_x + 0.2}] [expr {$cut_gate_y + 0.2}]
rect metal2 [expr {$nb_off_x - 0.2}] [expr {$cut_gate_y - 0.2}] [expr {$nb_off_x + 0.2}] $pd_y

# pd_n on Metal3 just under the small rings, from the inverter's drains to the
# gate of xpb_off
set pd_n_y [expr {$switch_y - $switch_w / 2.0 - $ring_reach - 1.0}]
foreach name {xinvert_n xinvert_p} {
    set x [lindex $switch_t($name) 1]
    stack $x $switch_y metal1 metal3
    rect metal3 [expr {$x - 0.2}] [expr {$pd_n_y - 0.2}] [expr {$x + 0.2}] $switch_y
}
gate_via $pb_off_x $pd_y
square via2 $pb_off_x $pd_y 0.1
square metal3 $pb_off_x $pd_y 0.2
rect metal3 [expr {$pb_off_x - 0.2}] [expr {$pd_n_y - 0.2}] [expr {$pb_off_x + 0.2}] $pd_y
rect metal3 [expr {[lindex $switch_t(xinvert_n) 1] - 0.2}] [expr {$pd_n_y - 0.2}] [expr {$pb_off_x + 0.2}] [expr {$pd_n_y + 0.2}]

# reference: xcut's drains joined in Metal2, up on Metal3 to the reference route
set jog_reference [expr {$switch_y + 1.55}]
set reference_x [expr {$filter_x + 0.6}]
foreach t {0 2} {square via1 [lindex $cut_t $t] $jog_reference 0.1}
rect metal2 [expr {[lindex $cut_t 0] - 0.2}] [expr {$jog_reference - 0.2}] [expr {$reference_x + 0.2}] [expr {$jog_reference + 0.2}]
square via2 $reference_x $jog_reference 0.1
square via2 $reference_x $reference_y 0.1
rect metal3 [expr {$reference_x - 0.2}] [expr {$jog_reference - 0.2}] [expr {$reference_x + 0.2}] [expr {$reference_y + 0.2}]

# iref on xcut's source
# The pin is carried 1 um right of the source to where the macro's iref riser
# lands, which was fixed before the switch needed a well.
set iref_y [expr {$switch_y - 1.2}]
set iref_x [expr {$cut_x + 1.0}]
square via1 [lindex $cut_t 1] $iref_y 0.1
rect metal2 [expr {[lindex $cut_t 1] - 0.2}] [expr {$iref_y - 0.2}] [expr {$iref_x + 0.2}] [expr {$iref_y + 0.2}]

# nb straight down from its route to the nb pull's drain
set x [lindex $switch_t(xnb_off) 1]
stack $x $switch_y metal1 metal3
square via2 $x $nb_y 0.1
rect metal3 [expr {$x - 0.2}] $switch_y [expr {$x + 0.2}] [expr {$nb_y + 0.2}]

# gb and pb through Metal2 jogs
set jog_gb -4.15
set jog_pb -5.5
foreach {name net_x jog top} [list xgb_off $gb_x $jog_gb 0 xpb_off $pb_x $jog_pb 0] {
    set x [lindex $switch_t($name) 1]
    stack $x $switch_y metal1 metal3
    rect metal3 [expr {$x - 0.2}] $switch_y [expr {$x + 0.2}] [expr {$jog + 0.2}]
    square via2 $x $jog 0.1
    rect metal2 [expr {min($x, $net_x) - 0.2}] [expr {$jog - 0.2}] [expr {max($x, $net_x) + 0.2}] [expr {$jog + 0.2}]
    square via2 $net_x $jog 0.1
    rect metal3 [expr {$net_x - 0.2}] [expr {$jog - 0.2}] [expr {$net_x + 0.2}] $top
}

# vdd: Metal4 from the PMOS rings' join up to the PMOS strap, and down to a
# rail under the row that reaches xcut's ring from the left. The rail stays on
# Metal3 because the macro's risers cross the row on Metal4.
set vdd_join_x [expr {$invert_p_x + $switch_half + $ring_gap / 2.0}]
set vdd_drop_x [expr {[lindex $pmos_t end] - 0.2}]
set vdd_rail_y [expr {$switch_y - $cut_w / 2.0 - $ring_reach - 0.5}]
set cut_ring_x [expr {$cut_x - $cut_half + 0.19}]
stack $vdd_join_x $switch_y metal1 metal4
rect metal4 [expr {$vdd_join_x - 0.3}] [expr {$vdd_rail_y - 0.2}] [expr {$vdd_join_x + 0.3}] [expr {$vdd_y + 0.3}]
square via3 $vdd_join_x $vdd_rail_y 0.1
stack $cut_ring_x $switch_y metal1 metal3
rect metal3 [expr {$cut_ring_x - 0.2}] [expr {$vdd_rail_y - 0.2}] [expr {$cut_ring_x + 0.2}] $switch_y
rect metal3 [expr {$cut_ring_x - 0.2}] [expr {$vdd_rail_y - 0.2}] [expr {$vdd_join_x + 0.2}] [expr {$vdd_rail_y + 0.2}]
rect metal4 [expr {$vdd_drop_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_join_x + 0.3}] [expr {$vdd_y + 0.3}]
square via2 $vdd_drop_x $vdd_y 0.1
square metal3 $vdd_drop_x $vdd_y 0.2
square via3 $vdd_drop_x $vdd_y 0.1

# PORTS
port_label iref metal2 $iref_x $iref_y 1
port_label nb metal2 [expr {($filter_x + $nb_gate_x) / 2.0}] $nb_y 2
port_label pb metal3 $pb_x [expr {$pmos_y / 2.0}] 3
port_label gb metal3 $gb_x [expr {$gb_y / 2.0}] 4
port_label vdd metal2 $pmos_x $vdd_y 5
port_label vss metal1 [expr {$diode_x + $mirror_half + $ring_gap / 2.0}] -0.7 6
port_label pd metal2 [expr {($gb_off_x + $invert_n_x) / 2.0}] $pd_y 7

# GDS
select top cell
property MASKHINTS_EXTBLOCK $extblock
file mkdir $out_dir
gds write $out_dir/bias.gds
quit -noprompt
