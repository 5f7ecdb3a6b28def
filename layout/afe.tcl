# SETTINGS
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set leaves {frontend postamp trim_dac buffer bias comparator sense loop}
set out_dir build/layout

set signal_w 0.24          ;# Metal4 and Metal5 signal wires
set gap 2.0                ;# between leaf outlines
set column_gap 3.0         ;# postamp to frontend, holds the out1 and out1r risers
set pa_gap 7.0              ;# buffer to postamp, holds the pa_n riser to the DAC
set channel_w 9.0          ;# bias to comparator, holds the bias and comparator risers
set rail_w 4.0             ;# TopMetal2 supply rails along the top and bottom edges
set edge_margin 1.0
set cell_h 3.78            ;# kit cell row

# HELPERS
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from one metal up to another at a point, with their pads. The pads on
# Metal2 to Metal5 meet the minimum area, and narrow ones (v or h, 0.3 um across)
# fit a strip or bar of that width. TopVia1 and TopVia2 take the kit's
# large cuts and pads.
proc stack {x y from to {narrow 0}} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set cuts {via1 via2 via3 via4 via5 via6}
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        set lower [lindex $metals $i]
        set upper [lindex $metals [expr {$i + 1}]]
        set cut [lindex $cuts $i]
        switch $cut {
            via5 {
                square metal5 $x $y 0.31
                square via5 $x $y 0.31
                square metal6 $x $y 0.95
            }
            via6 {
                square metal6 $x $y 0.95
                square via6 $x $y 0.95
                square metal7 $x $y 1.0
            }
            default {
                foreach layer [list $lower $upper] {
                    if {$layer eq "metal1"} {
                        square metal1 $x $y 0.15
                    } elseif {$narrow eq "h"} {
                        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
                    } elseif {$narrow eq "v"} {
                        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
                    } else {
                        square $layer $x $y 0.2
                    }
                }
                square $cut $x $y 0.1
            }
        }
    }
}

# A straight wire between two points on one layer, with square ends
proc wire {layer x1 y1 x2 y2 {w ""}} {
    global signal_w
    if {$w eq ""} {set w $signal_w}
    if {abs($x1 - $x2) > 0.001 && abs($y1 - $y2) > 0.001} {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# A run of straight wires through a list of points, all on one layer
proc path {layer points {w ""}} {
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        wire $layer $x1 $y1 $x2 $y2 $w
    }
}

# LEAF OUTLINES AND PORTS
# Each leaf is read from its GDS, and its outline and port labels are read back
# from Magic before it is placed. Labels come back from select area label with
# the text and box lists twice as long as the layer list, one entry a label.
array set outline {}
array set label {}
proc read_leaf {cell} {
    global outline label
    load $cell
    select top cell
    set outline($cell) [box values]
    select clear
    box {*}$outline($cell)
    select area label
    set texts [setlabel text]
    set layers [setlabel layer]
    set boxes [setlabel box]
    select clear
    set n [llength $layers]
    if {[llength $texts] == 2 * $n} {
        set texts [lmap {a b} $texts {set a}]
        set boxes [lmap {a b} $boxes {set a}]
    }
    if {[llength $texts] != $n || [llength $boxes] != $n} {
        error "$cell: labels read back do not pair up"
    }
    foreach text $texts layer $layers b $boxes {
        if {[info exists label($cell,$text)]} continue
        lassign $b x1 y1 x2 y2
        set label($cell,$text) [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

# Orientations as the matrix a b c d of x' = a x + b y, y' = c x + d y, and the
# Magic commands that give them about the lower left corner.
array set matrix {
    N     {1 0 0 1}
    FX    {-1 0 0 1}
    FY    {1 0 0 -1}
    R180  {-1 0 0 -1}
    R90   {0 1 -1 0}
    R270  {0 -1 1 0}
    XY    {0 1 1 0}
}
array set turns {
    N     {}
    FX    {sideways}
    FY    {upsidedown}
    R180  {sideways upsidedown}
    R90   {{clockwise 90}}
    R270  {{clockwise 270}}
    XY    {{clockwise 90} upsidedown}
}

proc transform {orient x y} {
    global matrix
    lassign $matrix($orient) a b c d
    return [list [expr {$a * $x + $b * $y}] [expr {$c * $x + $d * $y}]]
}

# The outline of a leaf once turned, relative to its lower left corner
proc turned_size {cell orient} {
    global outline
    lassign $outline($cell) x1 y1 x2 y2
    lassign [transform $orient $x1 $y1] ax ay
    lassign [transform $orient $x2 $y2] bx by
    return [list [expr {abs($bx - $ax)}] [expr {abs($by - $ay)}]]
}

# A port of a leaf once turned, relative to the lower left corner of its outline
proc turned_port {cell orient port} {
    global outline label
    if {![info exists label($cell,$port)]} {error "$cell has no port label $port"}
    lassign $outline($cell) x1 y1 x2 y2
    lassign [transform $orient $x1 $y1] ax ay
    lassign [transform $orient $x2 $y2] bx by
    lassign $label($cell,$port) layer x y
    lassign [transform $orient $x $y] px py
    return [list $layer [expr {$px - min($ax, $bx)}] [expr {$py - min($ay, $by)}]]
}

# Placed leaves: instance name to cell, orientation and lower left corner
array set placed {}
proc place {name cell orient llx lly} {
    global placed turns
    set llx [grid $llx]
    set lly [grid $lly]
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $name
    select cell $name
    foreach turn $turns($orient) {eval $turn}
    move to ${llx}um ${lly}um
    select clear
    set placed($name) [list $cell $orient $llx $lly]
}

# Port of a placed leaf: layer x y
proc leaf_port {name port {along {0 0}}} {
    global placed
    lassign $placed($name) cell orient llx lly
    lassign [turned_port $cell $orient $port] layer x y
    lassign [transform $orient {*}$along] dx dy
    return [list $layer [expr {$llx + $x + $dx}] [expr {$lly + $y + $dy}]]
}

proc xy {name port {along {0 0}}} {
    return [lrange [leaf_port $name $port $along] 1 2]
}

# Outline of a placed leaf: x1 y1 x2 y2
proc extent {name} {
    global placed
    lassign $placed($name) cell orient llx lly
    lassign [turned_size $cell $orient] w h
    return [list $llx $lly [expr {$llx + $w}] [expr {$lly + $h}]]
}

proc left {name} {lindex [extent $name] 0}
proc bottom {name} {lindex [extent $name] 1}
proc right {name} {lindex [extent $name] 2}
proc top {name} {lindex [extent $name] 3}

# Vias from a port up to a metal, optionally moved along the port's own wire
# (the offset is in the leaf's frame), and from another metal of that wire where
# the move takes it there. Returns x y of the tap.
proc tap {name port to {along {0 0}} {from ""} {narrow 0}} {
    lassign [leaf_port $name $port $along] layer x y
    if {$from ne ""} {set layer $from}
    stack $x $y $layer $to $narrow
    return [list $x $y]
}

# Kit cell with its lower left corner at x y
proc kit {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Pin on the macro edge: a pad on layer at x y, labelled and made a port
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
    label $name c $layer
    port make [incr port_index]
}

# KIT CELLS AND LEAVES
gds readonly true
gds read $stdcells
foreach cell $leaves {
    gds read $out_dir/$cell.gds
}
foreach cell $leaves {
    read_leaf $cell
}
cellname create afe
load afe
snap internal

# Kit cell pin taps on Metal1, relative to the cell's lower left corner
array set kit_pin {
    sg13g2_buf_1,A    {0.48 2.095}
    sg13g2_buf_1,X    {1.45 2.6}
    sg13g2_inv_1,A    {0.4675 1.685}
    sg13g2_inv_1,Y    {0.97 2.8}
    sg13g2_nand2_1,A  {1.435 1.685}
    sg13g2_nand2_1,B  {0.475 1.685}
    sg13g2_nand2_1,Y  {0.96 2.5}
}
array set kit_w {sg13g2_buf_1 1.92 sg13g2_inv_1 1.44 sg13g2_nand2_1 1.92}

# PLACEMENT
# The postamp is the reference. Its inputs face the frontend on its right, and
# its outputs face the buffer and the DAC on its left.
place xpost postamp FX 0 0
set postamp_w [lindex [turned_size postamp FX] 0]

# The frontend is turned upside down so that out lies above outr, like inp above
# inn. Its height is set so that out1 and out1r run the same length through the
# column between the two leaves.
set frontend_x [expr {[right xpost] + $column_gap}]
lassign [turned_port frontend FY out] - out_x out_y
lassign [turned_port frontend FY outr] - outr_x outr_y
lassign [xy xpost inp] inp_x inp_y
lassign [xy xpost inn] inn_x inn_y
set frontend_y [expr {(($outr_x - $inn_x) + $inn_y + $inp_y - ($out_x - $inp_x) - $out_y - $outr_y) / 2.0}]
place xfront frontend FY $frontend_x $frontend_y
if {[lindex [xy xfront out] 1] < $inp_y || [lindex [xy xfront outr] 1] > $inn_y} {
    error "out must lie above the postamp's inp and outr below its inn"
}

# Buffer upside down, so that inp lies below inn like outp below outn, centred
# on the postamp's outputs
lassign [turned_size buffer FY] buffer_w buffer_h
lassign [turned_port buffer FY inp] - buffer_inp_x -
set output_mid [expr {([lindex [xy xpost outp] 1] + [lindex [xy xpost outn] 1]) / 2.0}]
set buffer_x [expr {[left xpost] - $pa_gap - $buffer_w}]
set buffer_y [expr {$output_mid - $buffer_h / 2.0}]
place xfollow buffer FY $buffer_x $buffer_y

# DAC above, with ip over the buffer's inp so that one pa_p riser meets both
lassign [turned_port trim_dac N ip] - dac_ip_x -
set dac_x [expr {[lindex [xy xfollow inp] 0] - $dac_ip_x}]
set dac_y [expr {max([top xfollow], [top xpost]) + $gap}]
place xdac trim_dac N $dac_x $dac_y
if {[right xdac] > [left xfront] - $gap} {error "the DAC runs into the frontend"}
set in_x [lindex [xy xdac in] 0]
if {$in_x < [lindex [xy xfollow inn] 0] || $in_x > [lindex [xy xpost outn] 0]} {
    error "the DAC's in must lie over the pa_n run"
}

# Comparator turned so that its inputs face down, under the buffer, centred on
# the buffer's outputs
set output_x [expr {([lindex [xy xfollow outp] 0] + [lindex [xy xfollow outn] 0]) / 2.0}]
lassign [turned_size comparator XY] comparator_w comparator_h
lassign [turned_port comparator XY inp] - comparator_inp_x -
lassign [turned_port comparator XY inn] - comparator_inn_x -
set comparator_x [expr {$output_x - ($comparator_inp_x + $comparator_inn_x) / 2.0}]
set comparator_y [expr {[bottom xfollow] - $gap - $comparator_h}]
place xcomp comparator XY $comparator_x $comparator_y
if {[right xcomp] > [left xpost] - $gap && [top xcomp] > [bottom xpost] - $gap} {
    error "the comparator runs into the postamp"
}

# Sense gates turned half round, ports up and hold capacitors down, under the
# comparator
lassign [turned_size sense R180] sense_w sense_h
lassign [turned_port sense R180 outp] - sense_outp_x -
lassign [turned_port sense R180 outn] - sense_outn_x -
set sense_x [expr {$output_x - ($sense_outp_x + $sense_outn_x) / 2.0}]
set sense_y [expr {[bottom xcomp] - $gap - $sense_h}]
place xsense sense R180 $sense_x $sense_y

# Bias turned a quarter, its ports facing the channel beside the comparator
lassign [turned_size bias R270] bias_w bias_h
set bias_x [expr {[left xcomp] - $channel_w - $bias_w}]
set bias_y [expr {[bottom xdac] - $gap - $bias_h}]
place xbias bias R270 $bias_x $bias_y

# Loop under the frontend, its pins on its left edge facing the column, which
# carries out1, out1r, sink and nb down to them
lassign [turned_size loop N] loop_w loop_h
set loop_x [left xfront]
set loop_y [expr {[bottom xfront] - $gap - $loop_h}]
place xloop loop N $loop_x $loop_y

# Bit drivers in one row above the DAC, in the order of their bit inputs. Each
# driver's output lies at or right of its input, so every bit jogs left once in
# the band under the row.
set bit_drivers {xdrv5 b5 xdrv4 b4 xdrv3 b3 xdrv2 b2 xdrv1 b1 xdrv0 b0 xdrvh half}
set bit_xs {}
foreach {inst bit} $bit_drivers {lappend bit_xs [lindex [xy xdac $bit] 0]}
if {$bit_xs ne [lsort -real $bit_xs]} {error "the DAC's bit inputs are not in the order b5 to half"}
set lead 0.0
set k 0
foreach x $bit_xs {
    set lead [expr {max($lead, $x - [lindex $bit_xs 0] - $k * $kit_w(sg13g2_buf_1))}]
    incr k
}
set bit_row_x [expr {[lindex $bit_xs 0] + $lead - [lindex $kit_pin(sg13g2_buf_1,X) 0]}]
set jog_pitch 0.7
set jog_base [expr {[top xdac] + 1.0}]
set bit_row_y [expr {$jog_base + [llength $bit_xs] * $jog_pitch + 1.0}]
set x $bit_row_x
foreach {inst bit} $bit_drivers {
    kit $inst sg13g2_buf_1 $x $bit_row_y
    set kit_at($inst) [list sg13g2_buf_1 [grid $x] [grid $bit_row_y]]
    set x [expr {$x + $kit_w(sg13g2_buf_1)}]
}
set bit_row_right $x

# Sense gate drivers in one row right of the sense core, beside its control lines
# Its VDD rail meets the sense gates' vdd line, and it starts clear of their
# Metal3 hold riser, 2.7 um beyond the control labels.
set gate_row {xstraightn sg13g2_nand2_1 xstraight sg13g2_inv_1 xcrossn sg13g2_nand2_1 xcross sg13g2_inv_1 xswapn sg13g2_inv_1 xdrvs sg13g2_buf_1}
set gate_row_x [expr {[lindex [xy xsense straight_on] 0] + 4.0}]
set gate_row_y [expr {[lindex [xy xsense vdd] 1] - $cell_h}]
set x $gate_row_x
foreach {inst cell} $gate_row {
    kit $inst $cell $x $gate_row_y
    set kit_at($inst) [list $cell [grid $x] [grid $gate_row_y]]
    set x [expr {$x + $kit_w($cell)}]
}
set gate_row_right $x

proc kit_xy {inst pin} {
    global kit_at kit_pin
    lassign $kit_at($inst) cell x y
    lassign $kit_pin($cell,$pin) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# MACRO OUTLINE
# pd runs along the bottom under the loop and up the right side to the frontend.
set pd_bus_y [expr {[bottom xloop] - 1.5}]
set pd_riser_x [expr {[right xloop] + 1.5}]
set macro_x1 [expr {min([left xbias], [left xdac]) - $edge_margin}]
set macro_x2 [expr {max([right xfront], $pd_riser_x + 1.0) + $edge_margin}]
set macro_y1 [expr {min([bottom xsense], [bottom xbias], $pd_bus_y - 1.0) - $rail_w - 2 * $edge_margin}]
set macro_y2 [expr {max([top xfront], $bit_row_y + $cell_h) + $rail_w + 2 * $edge_margin}]
set pin_w 0.4

# Wires to the edge stop half a width short, so that their square ends meet it.
set edge_y1 [expr {$macro_y1 + $signal_w / 2.0}]
set edge_y2 [expr {$macro_y2 - $signal_w / 2.0}]

# OUT1 AND OUT1R
# Both rise in the column between postamp and frontend on Metal5.
set column_x [expr {([right xpost] + [left xfront]) / 2.0}]
foreach {source sink} {out inp outr inn} {
    lassign [tap xfront $source metal5] x1 y1
    lassign [tap xpost $sink metal5] x2 y2
    path metal5 [list $x1 $y1 $column_x $y1 $column_x $y2 $x2 $y2]
}

# PA_P AND PA_N
# Each runs left on Metal5 from the postamp's output to the buffer's input, and
# one riser takes it up to the DAC. pa_p's riser also drops to the buffer's inp.
lassign [tap xpost outp metal5] x1 y1
lassign [tap xfollow inp metal5] x2 y2
lassign [tap xdac ip metal5] x3 y3
path metal5 [list $x1 $y1 $x2 $y1]
path metal5 [list $x2 $y2 $x2 $y3]

lassign [tap xpost outn metal5] x1 y1
lassign [tap xfollow inn metal5] x2 y2
lassign [tap xdac in metal5] x3 y3
path metal5 [list $x1 $y1 $x2 $y1 $x2 $y2]
path metal5 [list $x3 $y1 $x3 $y3]

# OUTPUTS
# The buffer's outputs drop on Metal4 over the comparator and the sense gates
# to the bottom edge. Each jogs once in the gap above the comparator, to the
# sense gates' port, and both jogs are mirror images.
set jog_y [expr {[bottom xfollow] - $gap / 2.0}]
foreach net {outp outn} {
    lassign [tap xfollow $net metal4] x1 y1
    lassign [tap xsense $net metal4 {0 0} "" h] x2 y2  ;# on the 0.3 um bar across the column pair
    path metal4 [list $x1 $y1 $x1 $jog_y $x2 $jog_y $x2 $edge_y1]
    pin $net metal4 [expr {$x2 - $pin_w / 2}] $macro_y1 [expr {$x2 + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]
}

# COMPARATOR INPUTS
# From the sense gates' hold nodes straight up on Metal4, with one jog onto the
# comparator's input just below it
foreach {source sink} {cmp_p inp cmp_n inn} {
    lassign [tap xsense $source metal4] x1 y1
    lassign [xy xcomp $sink] x2 y2
    set y_jog [expr {[bottom xcomp] - $gap / 2.0}]
    path metal4 [list $x1 $y1 $x1 $y_jog $x2 $y_jog $x2 $y2]
    tap xcomp $sink metal4
}

# BIT DRIVERS
# Output down to the band, a Metal4 jog left, then Metal5 down to the bit input.
# Later bits jog lower, so no riser meets another's jog. Inputs rise on Metal5
# to the top edge.
set k 0
foreach {inst bit} $bit_drivers {
    lassign [kit_xy $inst X] x1 y1
    lassign [kit_xy $inst A] xa ya
    lassign [tap xdac $bit metal5] x2 y2
    set y_jog [expr {$jog_base + ([llength $bit_xs] - 1 - $k) * $jog_pitch}]
    stack $x1 $y1 metal1 metal5
    path metal5 [list $x1 $y1 $x1 $y_jog]
    if {abs($x1 - $x2) < 0.8} {
        # A short jog is one pad, so that two pads leave no notch between them
        foreach layer {metal4 metal5} {
            rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y_jog + 0.2}]
        }
        foreach x [list $x1 $x2] {square via4 $x $y_jog 0.1}
    } else {
        stack $x1 $y_jog metal4 metal5
        path metal4 [list $x1 $y_jog $x2 $y_jog]
        stack $x2 $y_jog metal4 metal5
    }
    path metal5 [list $x2 $y_jog $x2 $y2]
    stack $xa $ya metal1 metal5
    path metal5 [list $xa $ya $xa $edge_y2]
    pin $bit metal5 [expr {$xa - $pin_w / 2}] [expr {$macro_y2 - $pin_w}] [expr {$xa + $pin_w / 2}] $macro_y2
    incr k
}

# PHOTODIODE INPUT
# in rises in the column beside the frontend to the top edge.
lassign [tap xfront in metal5] x1 y1
path metal5 [list $x1 $y1 $column_x $y1 $column_x $edge_y2]
pin in metal5 [expr {$column_x - $pin_w / 2}] [expr {$macro_y2 - $pin_w}] [expr {$column_x + $pin_w / 2}] $macro_y2

# BIAS PORTS
# Each leaves the bias on Metal4 in a straight line into the channel.
set channel_x [right xbias]
set nb_x [expr {$channel_x + 1.8}]
set gb_x [expr {$channel_x + 1.0}]
set iref_x [expr {$channel_x + 4.6}]
set bias_vss_x [expr {$channel_x + 2.8}]
set bias_vdd_x [expr {$channel_x + 6.8}]
set decision_x [expr {[left xcomp] - 1.5}]
set strobe_x [expr {[left xcomp] - 0.5}]
foreach {net x} [list nb $nb_x gb $gb_x iref $iref_x vss $bias_vss_x vdd $bias_vdd_x] {
    lassign [tap xbias $net metal4] x1 y1
    path metal4 [list $x1 $y1 $x $y1]
    set bias_exit($net) $y1
}

# iref down to the bottom edge
path metal4 [list $iref_x $bias_exit(iref) $iref_x $edge_y1]
pin iref metal4 [expr {$iref_x - $pin_w / 2}] $macro_y1 [expr {$iref_x + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

# NB
# Up the channel on Metal5 to the DAC's mirror at the top, with a branch across
# to the buffer and the postamp. The buffer's nb riser is tapped where the
# branch crosses it. The frontend's nb comes down the column on Metal4, off the
# out1 riser, to the postamp's.
lassign [tap xdac nb metal5] x_dac y_dac
lassign [tap xpost nb metal5 {0 -0.3}] x_post y_post
stack $nb_x $bias_exit(nb) metal4 metal5
path metal5 [list $nb_x $bias_exit(nb) $nb_x $y_dac $x_dac $y_dac]
path metal5 [list $nb_x $y_post $x_post $y_post]
lassign [xy xfollow nb] - y_follow
tap xfollow nb metal5 [list 0 [expr {$y_follow - $y_post}]]

set nb_column_x [expr {$column_x - 1.0}]
lassign [tap xfront nb metal4 {1.0 0}] x1 y1  ;# along its track, clear of replica_in's Metal3 under the label
stack $x_post $y_post metal4 metal5
path metal4 [list $x1 $y1 $nb_column_x $y1 $nb_column_x $y_post $x_post $y_post]

# GB
# On Metal4 up the channel and across in the band under the DAC. It dips to
# Metal3 under the nb and out1 risers in the column, and runs on Metal4 inside
# the frontend to its gb.
set band_y [expr {[bottom xdac] - $gap / 2.0}]
lassign [tap xfront gb metal4] x2 y2
set dip_x1 [expr {[right xpost] - 0.3}]
set dip_x2 [expr {[left xfront] + 0.3}]
path metal4 [list $gb_x $bias_exit(gb) $gb_x $band_y $dip_x1 $band_y]
stack $dip_x1 $band_y metal3 metal4
path metal3 [list $dip_x1 $band_y $dip_x2 $band_y]
stack $dip_x2 $band_y metal3 metal4
path metal4 [list $dip_x2 $band_y $x2 $band_y $x2 $y2]

# LOOP
# out1r goes on down the column on Metal5, out1 drops to Metal4 beside it where
# it leaves the frontend, sink comes across on Metal4 above nb's run and down on
# Metal2, and nb's Metal4 riser goes on down. Each meets its pin on a Metal3 jog,
# and vdd jogs left to a strap of its own (SUPPLY).
set out1_drop_x [expr {$column_x + 0.92}]
set sink_drop_x [expr {$column_x - 0.38}]
proc loop_jog {net x from} {
    lassign [xy xloop $net] px py
    if {$from eq "metal2"} {
        stack $x $py metal2 metal3
    } else {
        stack $x $py metal3 $from
    }
    path metal3 [list $x $py $px $py]
    return $py
}
lassign [xy xfront outr] - outr_y
lassign [xy xloop out1r] - y
path metal5 [list $column_x $outr_y $column_x $y]
loop_jog out1r $column_x metal5

lassign [xy xfront out] - out_y
stack $out1_drop_x $out_y metal4 metal5
lassign [xy xloop out1] - y
path metal4 [list $out1_drop_x $out_y $out1_drop_x $y]
loop_jog out1 $out1_drop_x metal4

lassign [tap xfront sink metal4] x1 y1
stack $sink_drop_x $y1 metal2 metal4
path metal4 [list $x1 $y1 $sink_drop_x $y1]
lassign [xy xloop sink] - y
path metal2 [list $sink_drop_x $y1 $sink_drop_x $y]
loop_jog sink $sink_drop_x metal2

lassign [xy xloop nb] - y
path metal4 [list $nb_column_x $y_post $nb_column_x $y]
loop_jog nb $nb_column_x metal4

set loop_vdd_x [expr {$nb_column_x - 5.5}]
loop_jog vdd $loop_vdd_x metal3

# FAST AND PD
# fast rises on Metal4 from the bottom edge to the loop's pin. pd rises from the
# bottom edge to a Metal5 run along the bottom, under the loop, which climbs the
# right side to the frontend and the channel beside the bias to the bias, where
# it crosses in on Metal4, over the bias's own Metal3 tracks.
set fast_x [expr {$loop_vdd_x + 2.0}]
set pd_x [expr {$loop_vdd_x + 3.0}]
lassign [xy xloop fast] - y
path metal4 [list $fast_x $edge_y1 $fast_x $y]
loop_jog fast $fast_x metal4
pin fast metal4 [expr {$fast_x - $pin_w / 2}] $macro_y1 [expr {$fast_x + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

path metal4 [list $pd_x $edge_y1 $pd_x $pd_bus_y]
pin pd metal4 [expr {$pd_x - $pin_w / 2}] $macro_y1 [expr {$pd_x + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

set bias_pd_x [expr {$channel_x + 3.7}]
stack $pd_x $pd_bus_y metal4 metal5
path metal5 [list $bias_pd_x $pd_bus_y $pd_riser_x $pd_bus_y]
lassign [xy xfront pd] x1 y1
path metal5 [list $pd_riser_x $pd_bus_y $pd_riser_x $y1]
stack $pd_riser_x $y1 metal3 metal5
path metal3 [list $pd_riser_x $y1 $x1 $y1]
lassign [xy xbias pd] x1 y1
path metal5 [list $bias_pd_x $pd_bus_y $bias_pd_x $y1]
stack $bias_pd_x $y1 metal4 metal5
path metal4 [list $bias_pd_x $y1 $x1 $y1]
stack $x1 $y1 metal2 metal4

# STROBE AND DECISION
# From the comparator's clock input and latch output on Metal4 into the channel
# and down to the bottom edge. The clock input is tapped 0.35 um along its own
# strip, away from the comparator's vss riser.
lassign [tap xcomp q metal4] x1 y1
path metal4 [list $x1 $y1 $decision_x $y1 $decision_x $edge_y1]
pin decision metal4 [expr {$decision_x - $pin_w / 2}] $macro_y1 [expr {$decision_x + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]
lassign [tap xcomp clk metal4 {-0.35 0}] x1 y1
path metal4 [list $x1 $y1 $strobe_x $y1 $strobe_x $edge_y1]
pin strobe metal4 [expr {$strobe_x - $pin_w / 2}] $macro_y1 [expr {$strobe_x + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

# SENSE GATE DRIVERS
# The sense gates' control lines run on in Metal1 to the drivers' pins above
# which they end, and drop there on Metal3. straight_off and cross_off also
# drop to the inverters that they drive.
proc line_drop {line_y pins} {
    foreach pin $pins {
        lassign $pin x y
        stack $x $line_y metal1 metal3 v
        path metal3 [list $x $line_y $x $y] 0.2
        stack $x $y metal1 metal3 v
    }
}
foreach {net drops} {
    straight_on  {{xstraight Y}}
    straight_off {{xstraightn Y} {xstraight A}}
    cross_on     {{xcross Y}}
    cross_off    {{xcrossn Y} {xcross A}}
} {
    lassign [xy xsense $net] x1 y1
    set pins [lmap drop $drops {kit_xy {*}$drop}]
    set x2 [tcl::mathfunc::max {*}[lmap pin $pins {lindex $pin 0}]]
    path metal1 [list $x1 $y1 $x2 $y1] 0.3
    line_drop $y1 $pins
}

# sense_buffered on a Metal2 track near the VSS rail
set track_y [expr {$gate_row_y + 0.75}]
lassign [kit_xy xdrvs X] x1 y1
stack $x1 $y1 metal1 metal2
path metal2 [list $x1 $y1 $x1 $track_y]
set xs [list $x1]
foreach inst {xstraightn xcrossn} {
    lassign [kit_xy $inst A] x y
    stack $x $y metal1 metal2
    path metal2 [list $x $y $x $track_y]
    lappend xs $x
}
path metal2 [list [tcl::mathfunc::min {*}$xs] $track_y [tcl::mathfunc::max {*}$xs] $track_y]

# swap_n over the row on Metal4, swap under it on Metal4 and down to its pin
set over_y [expr {$gate_row_y + $cell_h - 0.3}]
lassign [kit_xy xswapn Y] x1 y1
lassign [kit_xy xstraightn B] x2 y2
stack $x1 $y1 metal1 metal4
stack $x2 $y2 metal1 metal4
path metal4 [list $x1 $y1 $x1 $over_y $x2 $over_y $x2 $y2]

set under_y [expr {$gate_row_y + 0.4}]
lassign [kit_xy xswapn A] x1 y1
lassign [kit_xy xcrossn B] x2 y2
stack $x1 $y1 metal1 metal4
stack $x2 $y2 metal1 metal4
path metal4 [list $x1 $y1 $x1 $under_y $x2 $under_y $x2 $y2]
path metal4 [list $x2 $under_y $x2 $edge_y1]
pin swap metal4 [expr {$x2 - $pin_w / 2}] $macro_y1 [expr {$x2 + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

lassign [kit_xy xdrvs A] x1 y1
stack $x1 $y1 metal1 metal4
path metal4 [list $x1 $y1 $x1 $edge_y1]
pin sense metal4 [expr {$x1 - $pin_w / 2}] $macro_y1 [expr {$x1 + $pin_w / 2}] [expr {$macro_y1 + $pin_w}]

# SUPPLY
# TopMetal2 rails along the top (vdd) and bottom (vss) edges. Every vdd tap rises
# to the top rail and every vss tap drops to the bottom one on a TopMetal2
# strap, so straps of the two nets never cross. Where a port label sits under
# another net's wire, the tap is moved along the port's own wire.
set strap_w 2.0
set top_rail_y [expr {$macro_y2 - $rail_w / 2.0}]
set bottom_rail_y [expr {$macro_y1 + $rail_w / 2.0}]
wire metal7 [expr {$macro_x1 + $strap_w / 2}] $top_rail_y [expr {$macro_x2 - $strap_w / 2}] $top_rail_y $rail_w
wire metal7 [expr {$macro_x1 + $strap_w / 2}] $bottom_rail_y [expr {$macro_x2 - $strap_w / 2}] $bottom_rail_y $rail_w
pin vdd metal7 $macro_x1 [expr {$macro_y2 - 1.0}] [expr {$macro_x1 + $strap_w}] $macro_y2
pin vss metal7 $macro_x1 $macro_y1 [expr {$macro_x1 + $strap_w}] [expr {$macro_y1 + 1.0}]

proc up {x y} {
    global top_rail_y strap_w
    stack $x $y metal6 metal7
    wire metal7 $x $y $x $top_rail_y $strap_w
}

proc down {x y} {
    global bottom_rail_y strap_w
    stack $x $y metal6 metal7
    wire metal7 $x $y $x $bottom_rail_y $strap_w
}

proc supply {net name along {from ""}} {
    lassign [tap $name $net metal6 $along $from] x y
    if {$net eq "vdd"} {up $x $y} else {down $x $y}
    return [list $x $y]
}

# Leaves
supply vdd xfront {0 -7.1}           ;# on R_D's riser, below the TopMetal1 plates
supply vss xfront {0 29.2} metal1    ;# up the Metal1 vss column, between Metal2 tracks
lassign [supply vdd xpost {0 0}] postamp_vdd_x -
lassign [supply vss xpost {2.5 0}] postamp_vss_x -  ;# on the strap, off the tail riser
lassign [supply vdd xfollow {0 0}] buffer_vdd_x -
supply vss xfollow {0 -7}            ;# on the riser, away from the nb tap
lassign [supply vdd xcomp {0 6.5}] comparator_vdd_x -  ;# on the riser, clear of cmp_p

# Comparator vss
supply vss xcomp {0 0}

# Loop: vss jogs on to the postamp's vss strap, which runs down past it, and
# vdd rises on a strap of its own from the end of its jog
loop_jog vss $postamp_vss_x metal3
lassign [xy xloop vss] - y
stack $postamp_vss_x $y metal3 metal6
down $postamp_vss_x $y
lassign [xy xloop vdd] - y
stack $loop_vdd_x $y metal3 metal6
up $loop_vdd_x $y

# DAC: vdd joins the postamp's strap, vss is tapped along its bottom bar between
# the comparator's and the buffer's vdd straps
lassign [tap xdac vdd metal6] dac_vdd_x dac_vdd_y
stack $dac_vdd_x $dac_vdd_y metal6 metal7
lassign [xy xdac vss] x y
set dac_vss_x [expr {($comparator_vdd_x + $buffer_vdd_x) / 2.0}]
supply vss xdac [list [expr {$dac_vss_x - $x}] 0]

# Bias
stack $bias_vss_x $bias_exit(vss) metal4 metal6
down $bias_vss_x $bias_exit(vss)
stack $bias_vdd_x $bias_exit(vdd) metal4 metal6
up $bias_vdd_x $bias_exit(vdd)

# Sense gates and their drivers: vdd line onto the row's VDD rail, vss line and
# the row's VSS rail across to the postamp's vss strap
lassign [xy xsense vdd] x1 y1
path metal1 [list $x1 $y1 $gate_row_x $y1] 0.4
set row_vdd_y [expr {$gate_row_y + $cell_h}]
set row_vdd_x [expr {$gate_row_right + 1.0}]
path metal1 [list $gate_row_right $row_vdd_y $row_vdd_x $row_vdd_y] 0.44
stack $row_vdd_x $row_vdd_y metal1 metal6
up $row_vdd_x $row_vdd_y

# The DAC's vdd lies between this strap and the postamp's, so one TopMetal2 bar
# joins all three.
wire metal7 [expr {min($row_vdd_x, $dac_vdd_x)}] $dac_vdd_y [expr {max($postamp_vdd_x, $dac_vdd_x)}] $dac_vdd_y $strap_w

lassign [xy xsense vss] x1 y1
path metal1 [list $x1 $y1 $postamp_vss_x $y1] 0.4
path metal1 [list $gate_row_right $gate_row_y $postamp_vss_x $gate_row_y] 0.44
stack $postamp_vss_x $y1 metal1 metal2
stack $postamp_vss_x $gate_row_y metal1 metal2
path metal2 [list $postamp_vss_x $y1 $postamp_vss_x $gate_row_y] 0.4
stack $postamp_vss_x $y1 metal2 metal6
down $postamp_vss_x $y1

# Bit drivers: rails across the row, VDD up on the buffer's strap and VSS down
# from the row's left end, where no bit wire runs
set row_vss_x [expr {$bit_row_x - 1.5}]
set x1 [expr {min($row_vss_x, $buffer_vdd_x) - 0.5}]
set x2 [expr {max($bit_row_right, $buffer_vdd_x) + 0.5}]
set row_vdd_y [expr {$bit_row_y + $cell_h}]
path metal1 [list $x1 $row_vdd_y $x2 $row_vdd_y] 0.44
path metal1 [list $x1 $bit_row_y $x2 $bit_row_y] 0.44
stack $buffer_vdd_x $row_vdd_y metal1 metal7
stack $row_vss_x $bit_row_y metal1 metal6
down $row_vss_x $bit_row_y

# DECOUPLING
# cap_cmim squares in the free band above the DAC, left of the bit drivers. Each
# bottom plate (Metal5) joins the bit row's vss stack on Metal5, and each top
# plate (TopMetal1) runs up under the vdd rail and meets it through TopVia2.
set decap_side 19.0
set decap_x [expr {$macro_x1 + 2.0}]
set decap_y [expr {[top xdac] + 2.5}]
set decap_right [expr {$row_vss_x - 2.0}]
set k 0
set plate_ys {}
while {$decap_x + $decap_side + 1.2 < $decap_right} {
    box [grid $decap_x]um [grid $decap_y]um [grid $decap_x]um [grid $decap_y]um
    magic::gencell sg13g2::cap_cmim decap$k {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $decap_side l $decap_side]]
    cellname rename [instance list celldef decap$k] afe_decap$k
    select cell decap$k
    lassign [box values] cx1 cy1 cx2 cy2
    select clear
    set centre [expr {($cx1 + $cx2) / 2.0}]
    rect metal6 [expr {$centre - 1.0}] [expr {$cy2 - 3.0}] [expr {$centre + 1.0}] [expr {$top_rail_y + 0.95}]
    square via6 $centre $top_rail_y 0.95
    rect metal5 [expr {$cx2 - 0.6}] [expr {$cy1 + 0.6}] [expr {$cx2 + 1.2}] [expr {$cy1 + 1.6}]
    lappend plate_ys $cy1
    set decap_x [expr {$cx2 + 1.2}]
    incr k
}
if {$k > 0} {
    set y [expr {[lindex $plate_ys 0] + 1.1}]
    wire metal5 [expr {$macro_x1 + 2.0}] $y $row_vss_x $y 1.0
    wire metal5 $row_vss_x $y $row_vss_x $bit_row_y 1.0
}

# GDS AND LEF
select top cell
file mkdir $out_dir
gds write $out_dir/afe.gds
lef write $out_dir/afe.lef -hide
quit -noprompt
