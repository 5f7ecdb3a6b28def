# SIZES
# Totals as in cells/buffer.spice. A resize changes these numbers alone.
set follower_w 80.0        ;# each of xfp and xfn
set follower_l 0.13
set follower_nf 8          ;# per side, a multiple of 4
set follower_cov 40        ;# percent of the finger width under contacts
set sink_w 80.0            ;# each of xsp and xsn
set sink_l 0.5
set sink_nf 16             ;# per side, over two rows
set sink_cov 50

# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this, from the kit's generator
set pad_y 0.195            ;# gate contact row centre above the diffusion edge
set pad_shift 0.095        ;# a cell with one contact row is centred with it, off its diffusion
set ring_half 3.145        ;# guard ring's outer edge from the cell origin, 5 um fingers
set ring_shift 0.1         ;# the ring's side without gate contacts moves out by this
set gap 0.6                ;# between the follower row and a sink ring
set strap_h 0.6
set riser_w 0.5

# Units of two fingers, A for the p side and B for the n side. The pattern is
# common centroid, and read backwards it is the other side's, so the block turned
# by 180 degrees maps every p device and wire onto its n twin.
set pattern {A B B A B A A B}

set out_dir build/layout

set units_per_row [llength $pattern]
if {$follower_nf != $units_per_row || $sink_nf != 2 * $units_per_row} {
    error "the pattern must hold the follower's units, and each sink row the sink's"
}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# From Metal1 up to Metal3. The Metal1 pad keeps to a gate contact row's height,
# because the ring lies 0.21 um beyond it.
proc via_stack {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc device {name x y params} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name {*}[dict merge [sg13g2::sg13_lv_nmos_defaults] $params]
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# A horizontal Metal2 strap with a via to each terminal at xs
proc strap {y x1 x2 xs} {
    global strap_h
    rect metal2 $x1 [expr {$y - $strap_h / 2}] $x2 [expr {$y + $strap_h / 2}]
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] [expr {$y - $strap_h / 2 + 0.06}] [expr {$x + 0.1}] [expr {$y + $strap_h / 2 - 0.06}]
    }
}

proc riser_via {x y} {
    global riser_w strap_h
    rect via2 [expr {$x - $riser_w / 2 + 0.1}] [expr {$y - $strap_h / 2 + 0.1}] [expr {$x + $riser_w / 2 - 0.1}] [expr {$y + $strap_h / 2 - 0.1}]
}

cellname create buffer
load buffer
snap internal

# FOLLOWERS
# Runs of the kit's cell share their end terminals, which are all on vdd. A runs
# have their gate contacts on top, B runs below. A dummy finger at each end has
# its gate and both terminals on vdd.
set runs {}
foreach unit $pattern {
    if {[llength $runs] > 0 && [lindex $runs end 0] eq $unit} {
        lset runs end 1 [expr {[lindex $runs end 1] + 2}]
    } else {
        lappend runs [list $unit 2]
    }
}
set follower_wf [expr {$follower_w / $follower_nf}]
set follower_pitch [expr {$follower_l + $sd_pitch}]
set follower_fingers [expr {2 * $follower_nf + 2}]
set x0 [expr {-$follower_fingers * $follower_pitch / 2.0}]
set follower_half [expr {$follower_wf / 2.0}]
set follower_span [expr {$follower_wf * $follower_cov / 100.0}]
set gate_y [expr {$follower_half + $pad_y}]

device dummy_left [expr {$x0 + 0.5 * $follower_pitch}] -$pad_shift \
    [list w $follower_wf l $follower_l nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $follower_cov]
device dummy_right [expr {-$x0 - 0.5 * $follower_pitch}] $pad_shift \
    [list w $follower_wf l $follower_l nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 diffcov $follower_cov]

set start 1
set index 0
set sources(A) {}
set sources(B) {}
set drains {}
foreach run $runs {
    lassign $run side nf
    set center [expr {$x0 + ($start + $nf / 2.0) * $follower_pitch}]
    if {$side eq "A"} {
        set contacts {topc 1 botc 0}
        set shift $pad_shift
    } else {
        set contacts {topc 0 botc 1}
        set shift -$pad_shift
    }
    device follower_$index $center $shift \
        [concat [list w $follower_wf l $follower_l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov $follower_cov] $contacts]
    for {set t 0} {$t <= $nf} {incr t} {
        set x [expr {$x0 + ($start + $t) * $follower_pitch}]
        if {$t % 2} {
            lappend sources($side) $x
        } else {
            lappend drains $x
        }
    }
    set bounds($index) [list [expr {$x0 + $start * $follower_pitch}] [expr {$x0 + ($start + $nf) * $follower_pitch}]]
    incr start $nf
    incr index
}
set drains [lsort -real -unique $drains]

# The runs share terminals, so they are flattened into one row, and the
# generator's labels go to keep its names off the nets.
foreach name [concat dummy_left dummy_right [lmap i [lsort -integer [array names bounds]] {set _ follower_$i}]] {
    select cell $name
    flatten -doinplace
}
select clear
box [expr {$x0 - 1}]um [expr {-$follower_half - 1}]um [expr {-$x0 + 1}]um [expr {$follower_half + 1}]um
erase labels

# Gate lines, inp on top and inn below, on the outer half of the contact rows
foreach side {A B} {
    set first ""
    for {set i 0} {$i < $index} {incr i} {
        if {[lindex $runs $i 0] eq $side} {
            if {$first eq ""} {set first $i}
            set last $i
        }
    }
    set span($side) [list [expr {[lindex $bounds($first) 0] + 0.1}] [expr {[lindex $bounds($last) 1] - 0.1}]]
}
rect metal1 [lindex $span(A) 0] $gate_y [lindex $span(A) 1] [expr {$gate_y + 0.21}]
rect metal1 [lindex $span(B) 0] [expr {-$gate_y - 0.21}] [lindex $span(B) 1] -$gate_y

# Dummy gates join their own terminals
foreach {x sign} [list [expr {$x0 + 0.5 * $follower_pitch}] -1 [expr {-$x0 - 0.5 * $follower_pitch}] 1] {
    set y1 [expr {$sign * ($gate_y + 0.105)}]
    set y2 [expr {$sign * ($follower_span / 2.0 - 0.3)}]
    rect metal1 [expr {$x - 0.5 * $follower_pitch - 0.13}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.5 * $follower_pitch + 0.13}] [expr {max($y1, $y2)}]
}

# Straps: outp, vdd, outn from the top
set follower_step [expr {$follower_span / 2.0 - $strap_h / 2.0}]
array set follower_strap [list A $follower_step vdd 0 B [expr {-$follower_step}]]
set follower_left [expr {$x0 - 0.13}]
set follower_right [expr {-$x0 + 0.13}]
strap $follower_strap(A) $follower_left $follower_right $sources(A)
strap $follower_strap(B) $follower_left $follower_right $sources(B)
strap $follower_strap(vdd) $follower_left $follower_right [concat $drains [list $x0 [expr {-$x0}]]]

# SINKS
# Two rows of the kit's cell, each with its ring and one dummy finger at each end.
# All active gates are nb, so a row is one cell, and the straps sort its drains
# into outp and outn. Odd terminals and both ends are on vss. The lower row is the
# upper one turned round: gate contacts at the bottom and outn next to the
# followers.
set sink_wf [expr {$sink_w / $sink_nf}]
set sink_pitch [expr {$sink_l + $sd_pitch}]
set sink_fingers [expr {2 * $units_per_row + 2}]
set sink_x0 [expr {-$sink_fingers * $sink_pitch / 2.0}]
set sink_span [expr {$sink_wf * $sink_cov / 100.0}]
set sink_step [expr {$sink_span / 2.0 - $strap_h / 2.0}]
set vss_x [expr {-$sink_x0 + 0.25}]
set sink_gate_y [expr {$sink_wf / 2.0 + 0.22}]
set ring_x [expr {-$sink_x0 + 0.47}]
set ring_outer_x [expr {-$sink_x0 + 0.66}]
set origin_y [expr {$gate_y + 0.21 + $gap + $ring_half}]

foreach {row sign} {top 1 bottom -1} {
    set origin [expr {$sign * $origin_y}]
    set center [expr {$origin - $sign * $pad_shift}]
    set sink_center($row) $center
    if {$sign > 0} {
        set contacts {topc 1 botc 0}
        set near A
        set far B
    } else {
        set contacts {topc 0 botc 1}
        set near B
        set far A
    }
    device sink_$row 0 $origin [concat [list w $sink_wf l $sink_l nf $sink_fingers conn_gates 1 guard 1 \
        viagate 0 viasrc 0 viadrn 0 diffcov $sink_cov] $contacts]
    select cell sink_$row
    flatten -doinplace
    select clear
    box [expr {$sink_x0 - 1}]um [expr {$origin - $ring_half}]um [expr {-$sink_x0 + 1}]um [expr {$origin + $ring_half}]um
    erase labels

    # The dummies' gates are cut from the contact row and tied to the end
    # terminals, because LVS drops a dummy only with every terminal on one net.
    set bar [expr {$center + $sign * $sink_gate_y}]
    foreach side {-1 1} {
        set dummy_x [expr {$side * (-$sink_x0 - 0.5 * $sink_pitch)}]
        set end_x [expr {-$side * $sink_x0}]
        set cut_x [expr {$dummy_x - $side * 0.5 * $sink_pitch}]
        box [expr {$cut_x - 0.26}]um [expr {$bar - 0.1}]um [expr {$cut_x + 0.26}]um [expr {$bar + 0.1}]um
        erase metal1
        rect metal1 [expr {min($dummy_x, $end_x) - 0.13}] [expr {$bar - 0.08}] [expr {max($dummy_x, $end_x) + 0.13}] [expr {$bar + 0.08}]
        set strip_end [expr {$center + $sign * ($sink_span / 2.0 - 0.2)}]
        rect metal1 [expr {$end_x - 0.13}] [expr {min($bar, $strip_end)}] [expr {$end_x + 0.13}] [expr {max($bar, $strip_end)}]
    }

    set drains_of(A) {}
    set drains_of(B) {}
    set ground {}
    for {set t 0} {$t <= $sink_fingers} {incr t} {
        set x [expr {$sink_x0 + $t * $sink_pitch}]
        if {$t % 2 || $t == 0 || $t == $sink_fingers} {
            lappend ground $x
        } else {
            lappend drains_of([lindex $pattern [expr {($t - 2) / 2}]]) $x
        }
    }
    set sink_strap($row,$near) [expr {$center - $sign * $sink_step}]
    set sink_strap($row,$far) [expr {$center + $sign * $sink_step}]
    foreach net {A B} {
        strap $sink_strap($row,$net) [expr {$sink_x0 - 0.13}] [expr {-$sink_x0 + 0.13}] $drains_of($net)
    }

    # The generator's ring lies 0.22 um from the gates on the side without
    # contacts, under the 0.30 um that pSD needs, so that side moves out.
    set near_outer [expr {$origin - $sign * $ring_half}]
    set near_inner [expr {$origin - $sign * ($ring_half - 0.3)}]
    box [expr {-$ring_outer_x}]um [expr {min($near_outer, $near_inner)}]um ${ring_outer_x}um [expr {max($near_outer, $near_inner)}]um
    erase psubdiffcont
    erase psubdiff
    set moved_outer [expr {$near_outer - $sign * $ring_shift}]
    set moved_inner [expr {$near_inner - $sign * $ring_shift}]
    rect psubdiff [expr {-$ring_outer_x}] [expr {min($moved_outer, $near_inner)}] $ring_outer_x [expr {max($moved_outer, $near_inner)}]
    rect psubdiffcont [expr {-$ring_outer_x + 0.46}] [expr {min($moved_outer + $sign * 0.07, $moved_outer + $sign * 0.23)}] \
        [expr {$ring_outer_x - 0.46}] [expr {max($moved_outer + $sign * 0.07, $moved_outer + $sign * 0.23)}]
    # The ring's sides reach down to the moved piece
    box [expr {-$ring_outer_x + 0.3}]um [expr {min($moved_inner, $near_inner)}]um [expr {$ring_outer_x - 0.3}]um [expr {max($moved_inner, $near_inner)}]um
    erase psubdiff

    # The vss strips run down to a Metal1 bus on the ring's near side, so no
    # vss strap lies beside the output straps.
    set ring_inner [expr {$origin - $sign * ($ring_half - 0.545)}]
    set ring_outer [expr {$moved_outer + $sign * 0.07}]
    rect metal1 [expr {-$ring_x}] [expr {min($ring_inner, $ring_outer)}] $ring_x [expr {max($ring_inner, $ring_outer)}]
    set strip_end [expr {$center - $sign * ($sink_span / 2.0 - 0.3)}]
    foreach x $ground {
        rect metal1 [expr {$x - 0.13}] [expr {min($strip_end, $ring_inner)}] [expr {$x + 0.13}] [expr {max($strip_end, $ring_inner)}]
    }

    # Ring to the end terminals, with the vss risers' vias
    foreach side {-1 1} {
        set x1 [expr {$side * (-$sink_x0 - 0.13)}]
        set x2 [expr {$side * $ring_x}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$center - 1.0}] [expr {max($x1, $x2)}] [expr {$center + 1.0}]
        via_stack [expr {$side * $vss_x}] $center
    }
    set sink_gate($row) [expr {$center + $sign * $sink_gate_y}]
}

# RISERS
# Metal3 from row to row, each with its twin at the mirrored place: outp and
# outn, the two vss risers over the ring ties and the two nb risers over the
# first active gates.
set out_x 2.0
set nb_x [expr {-$sink_x0 - 1.5 * $sink_pitch}]
foreach {net x} [list A $out_x B [expr {-$out_x}]] {
    rect metal3 [expr {$x - $riser_w / 2}] [expr {$sink_strap(bottom,$net) - $strap_h / 2}] \
        [expr {$x + $riser_w / 2}] [expr {$sink_strap(top,$net) + $strap_h / 2}]
    riser_via $x $sink_strap(top,$net)
    riser_via $x $follower_strap($net)
    riser_via $x $sink_strap(bottom,$net)
}
foreach x [list $vss_x [expr {-$vss_x}]] {
    rect metal3 [expr {$x - 0.2}] [expr {$sink_center(bottom) - 0.2}] [expr {$x + 0.2}] [expr {$sink_center(top) + 0.2}]
}
foreach x [list $nb_x [expr {-$nb_x}]] {
    rect metal3 [expr {$x - 0.2}] [expr {$sink_gate(bottom) - 0.2}] [expr {$x + 0.2}] [expr {$sink_gate(top) + 0.2}]
    via_stack $x $sink_gate(top)
    via_stack $x $sink_gate(bottom)
}

# PORTS
set inp_x [expr {[lindex $span(A) 0] + 0.2}]
set inn_x [expr {[lindex $span(B) 1] - 0.4}]
port_label inp metal1 $inp_x $gate_y [expr {$inp_x + 0.2}] [expr {$gate_y + 0.21}] 1
port_label inn metal1 $inn_x [expr {-$gate_y - 0.21}] [expr {$inn_x + 0.2}] -$gate_y 2
port_label outp metal3 [expr {$out_x - 0.1}] -0.1 [expr {$out_x + 0.1}] 0.1 3
port_label outn metal3 [expr {-$out_x - 0.1}] -0.1 [expr {-$out_x + 0.1}] 0.1 4
port_label vdd metal2 -0.1 -0.1 0.1 0.1 5
port_label vss metal3 [expr {-$vss_x - 0.1}] -0.1 [expr {-$vss_x + 0.1}] 0.1 6
port_label nb metal3 [expr {-$nb_x - 0.1}] -0.1 [expr {-$nb_x + 0.1}] 0.1 7

# GDS
file mkdir $out_dir
gds write $out_dir/buffer.gds
quit -noprompt
