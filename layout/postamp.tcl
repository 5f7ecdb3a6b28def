# SIZES
# Totals as in cells/postamp.spice. A resize changes these numbers alone.
set pair_w 40.0            ;# each of xma and xmb
set pair_l 0.13
set pair_nf 8              ;# per side, a multiple of 4 for the ABBA pattern
set pair_cov 60            ;# percent of the finger width under contacts
set tail_w 300.0
set tail_l 0.5
set tail_nf 60
set tail_rows 3            ;# the tail is folded into this many rows
set load_w 4.0
set load_l 2.2

# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this, from the kit's generator
set pad_y 0.195            ;# gate contact row centre above the diffusion edge
set pad_shift 0.095        ;# a cell with one contact row is centred with it, off its diffusion
set gap 1.2                ;# between device groups
set pair_span [expr {$pair_w / $pair_nf * $pair_cov / 100.0}]
set strap_h [expr {min(0.6, ($pair_span - 0.5) / 3.0)}]  ;# three straps over the pair's contacts
set riser_w 0.8            ;# vertical risers

set out_dir build/layout

if {$pair_nf % 4 || ($tail_nf / $tail_rows) % 2 || $tail_nf % $tail_rows} {
    error "pair_nf must be a multiple of 4, and tail_nf an even number of fingers a row"
}
if {$strap_h < 0.4} {
    error "the pair's contacts are too short for three straps: raise pair_cov"
}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via cut area with both metals around it
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}

proc stack {x1 y1 x2 y2 from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        via [lindex $layers [expr {$i + 1}]] [lindex $layers $i] [lindex $layers [expr {$i + 2}]] $x1 $y1 $x2 $y2
    }
}

# The generator's cell, placed with its origin at x y. Magic writes no EXTBlock
# for rppd, so each resistor's outline gets a mask hint.
set extblock {}
proc device {name type x y params} {
    global extblock
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    if {$type eq "rppd"} {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        lappend extblock [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

cellname create postamp
load postamp
snap internal

# PAIR
# Units of two fingers share a drain. The units run ABBA over the row, so both
# sides have the same centroid. A dummy finger at each end, its gate and both
# terminals on tail, gives every active finger a neighbour at the same pitch.
set pair_wf [expr {$pair_w / $pair_nf}]
set pair_pitch [expr {$pair_l + $sd_pitch}]
set units {}
for {set i 0} {$i < $pair_nf / 4} {incr i} {
    lappend units A B B A
}
set runs {}
foreach unit $units {
    if {[llength $runs] > 0 && [lindex $runs end 0] eq $unit} {
        lset runs end 1 [expr {[lindex $runs end 1] + 2}]
    } else {
        lappend runs [list $unit 2]
    }
}
set pair_fingers [expr {2 * $pair_nf + 2}]
set x0 [expr {-$pair_fingers * $pair_pitch / 2.0}]
set pair_half [expr {$pair_wf / 2.0}]

device dummy_left sg13_lv_nmos [expr {$x0 + 0.5 * $pair_pitch}] -$pad_shift \
    [list w $pair_wf l $pair_l nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $pair_cov]
device dummy_right sg13_lv_nmos [expr {$x0 + ($pair_fingers - 0.5) * $pair_pitch}] -$pad_shift \
    [list w $pair_wf l $pair_l nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $pair_cov]

# Tail terminals at odd places, drains at even ones
set start 1
set index 0
set drains(A) {}
set drains(B) {}
set tails {}
foreach run $runs {
    lassign $run side nf
    set center [expr {$x0 + ($start + $nf / 2.0) * $pair_pitch}]
    if {$side eq "A"} {
        set contacts {topc 1 botc 0}
        set shift $pad_shift
    } else {
        set contacts {topc 0 botc 1}
        set shift -$pad_shift
    }
    device pair_$index sg13_lv_nmos $center $shift \
        [concat [list w $pair_wf l $pair_l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov $pair_cov] $contacts]
    for {set t 0} {$t <= $nf} {incr t} {
        set x [expr {$x0 + ($start + $t) * $pair_pitch}]
        if {$t % 2} {
            lappend drains($side) $x
        } else {
            lappend tails $x
        }
    }
    set bounds($index) [list [expr {$x0 + $start * $pair_pitch}] [expr {$x0 + ($start + $nf) * $pair_pitch}]]
    incr start $nf
    incr index
}
set tails [lsort -real -unique $tails]

# The runs share their end terminals, so they are flattened into one row and
# their labels are dropped to keep the generator's names off the nets.
foreach name [concat dummy_left dummy_right [lmap i [lsort -integer [array names bounds]] {set _ pair_$i}]] {
    select cell $name
    flatten -doinplace
}
select clear
box [expr {$x0 - 1}]um [expr {-$pair_half - 1}]um [expr {-$x0 + 1}]um [expr {$pair_half + 1}]um
erase labels

# Gate lines, A on top and B below, on the outer half of the contact rows to
# keep Metal1 spacing to the drain and source strips
set gate_y [expr {$pair_half + $pad_y}]
set first_a ""
set first_b ""
for {set i 0} {$i < $index} {incr i} {
    set side [lindex $runs $i 0]
    if {$side eq "A"} {
        if {$first_a eq ""} {set first_a $i}
        set last_a $i
    } else {
        if {$first_b eq ""} {set first_b $i}
        set last_b $i
    }
}
set inp_span [list [expr {[lindex $bounds($first_a) 0] + 0.1}] [expr {[lindex $bounds($last_a) 1] - 0.1}]]
set inn_span [list [expr {[lindex $bounds($first_b) 0] + 0.1}] [expr {[lindex $bounds($last_b) 1] - 0.1}]]
rect metal1 [lindex $inp_span 0] $gate_y [lindex $inp_span 1] [expr {$gate_y + 0.21}]
rect metal1 [lindex $inn_span 0] [expr {-$gate_y - 0.21}] [lindex $inn_span 1] -$gate_y

# Dummy gates join their own terminals
foreach x [list [expr {$x0 + 0.5 * $pair_pitch}] [expr {$x0 + ($pair_fingers - 0.5) * $pair_pitch}]] {
    rect metal1 [expr {$x - 0.5 * $pair_pitch - 0.13}] [expr {-$gate_y - 0.105}] \
        [expr {$x + 0.5 * $pair_pitch + 0.13}] [expr {-$pair_span / 2.0 + 0.3}]
}

# Straps over the pair: outn, tail, outp from the top
# The pair's strips carry no Metal2 and are cut to pair_cov of the finger,
# because their side walls are most of each output's load to tail (14 fF with
# the kit's full Metal1 and Metal2 strips, 4.9 fF as drawn). The straps are
# Metal2 on vias to the Metal1 strips.
set strap_step [expr {$pair_span / 2.0 - $strap_h / 2.0}]
array set strap_y [list A $strap_step tail 0 B [expr {-$strap_step}]]
set strap_left [expr {$x0 - 0.13}]
set strap_right [expr {-$x0 + 0.13}]
foreach net {A B tail} {
    set y $strap_y($net)
    rect metal2 $strap_left [expr {$y - $strap_h / 2}] $strap_right [expr {$y + $strap_h / 2}]
    if {$net eq "tail"} {
        set xs [concat $tails [list $x0 [expr {-$x0}]]]
    } else {
        set xs $drains($net)
    }
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] [expr {$y - $strap_h / 2 + 0.06}] [expr {$x + 0.1}] [expr {$y + $strap_h / 2 - 0.06}]
    }
}

# LOADS
# Side by side above the pair, outn on the left as xma's drain is on A
set res_h [expr {$load_l + 0.86}]
set res_y [expr {$gate_y + 0.3 + $gap + $res_h / 2.0}]
set res_x [expr {$load_w / 2.0 + $gap / 2.0}]
device xrn rppd [expr {-$res_x}] $res_y [list w $load_w l $load_l bar 0 guard 0]
device xrp rppd $res_x $res_y [list w $load_w l $load_l bar 0 guard 0]

set pad_lo [expr {$res_y - $load_l / 2.0 - 0.24}]
set pad_hi [expr {$res_y + $load_l / 2.0 + 0.24}]
foreach x [list [expr {-$res_x}] $res_x] {
    stack [expr {$x - $load_w / 2.0 + 0.3}] [expr {$pad_lo - 0.1}] [expr {$x + $load_w / 2.0 - 0.3}] [expr {$pad_lo + 0.1}] metal2 metal3
    stack [expr {$x - $load_w / 2.0 + 0.3}] [expr {$pad_hi - 0.1}] [expr {$x + $load_w / 2.0 - 0.3}] [expr {$pad_hi + 0.1}] metal2 metal3
}
rect metal3 [expr {-$res_x - $load_w / 2.0 + 0.2}] [expr {$pad_hi - 0.25}] [expr {$res_x + $load_w / 2.0 - 0.2}] [expr {$pad_hi + 0.25}]

# Risers from the straps to the load pads
# Both start at the lowest strap, so that each output crosses the same straps.
set riser_x [expr {min($res_x, -$x0 - $riser_w / 2)}]
foreach {net x} [list A [expr {-$riser_x}] B $riser_x] {
    set y $strap_y($net)
    rect metal3 [expr {$x - $riser_w / 2}] [expr {$strap_y(B) - $strap_h / 2}] [expr {$x + $riser_w / 2}] [expr {$pad_lo + 0.2}]
    rect via2 [expr {$x - $riser_w / 2 + 0.1}] [expr {$y - $strap_h / 2 + 0.1}] [expr {$x + $riser_w / 2 - 0.1}] [expr {$y + $strap_h / 2 - 0.1}]
}

# TAIL
# Rows of the kit's cell with its own ring. Even terminals are on vss, odd ones
# on tail.
set tail_wf [expr {$tail_w / $tail_nf}]
set tail_row_nf [expr {$tail_nf / $tail_rows}]
set tail_pitch [expr {$tail_l + $sd_pitch}]
set row_pitch [expr {$tail_wf + 2.5}]
set ring_x [expr {$tail_row_nf * $tail_pitch / 2.0 + 0.43}]
set tail_top [expr {-$gate_y - 0.21 - $gap - 1.05}]
set tail_x0 [expr {-$tail_row_nf * $tail_pitch / 2.0}]
set tail_gate_y [expr {$tail_wf / 2.0 + 0.22}]
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [expr {$tail_top - $tail_wf / 2.0 - $row * $row_pitch}]
    device tail_$row sg13_lv_nmos 0 $y [list w $tail_wf l $tail_l nf $tail_row_nf conn_gates 1 viagate 0 guard 1]
    set row_y($row) $y

    # Straps, tail above vss
    foreach {net dy} [list tail [expr {$tail_wf / 4.0}] vss [expr {-$tail_wf / 4.0}]] {
        set ys [expr {$y + $dy}]
        set strap($net,$row) $ys
        rect metal3 [expr {$tail_x0 - 0.13}] [expr {$ys - $strap_h / 2}] [expr {-$tail_x0 + 0.13}] [expr {$ys + $strap_h / 2}]
        for {set t [expr {$net eq "vss" ? 0 : 1}]} {$t <= $tail_row_nf} {incr t 2} {
            set x [expr {$tail_x0 + $t * $tail_pitch}]
            rect metal2 [expr {$x - 0.13}] [expr {$ys - $strap_h / 2}] [expr {$x + 0.13}] [expr {$ys + $strap_h / 2}]
            rect via2 [expr {$x - 0.1}] [expr {$ys - $strap_h / 2 + 0.06}] [expr {$x + 0.1}] [expr {$ys + $strap_h / 2 - 0.06}]
        }
    }

    # Ring to the end terminals, both on vss
    foreach side {-1 1} {
        set x1 [expr {$side * (-$tail_x0 - 0.13)}]
        set x2 [expr {$side * $ring_x}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$y - 1.0}] [expr {max($x1, $x2)}] [expr {$y + 1.0}]
    }
}

# Gate jumpers between rows, across the rings
for {set row 1} {$row < $tail_rows} {incr row} {
    set y1 [expr {$row_y([expr {$row - 1}]) - $tail_gate_y}]
    set y2 [expr {$row_y($row) + $tail_gate_y}]
    foreach side {-1 1} {
        set x [expr {$side * ($tail_x0 + 0.5 * $tail_pitch)}]
        foreach y [list $y1 $y2] {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        rect metal2 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    }
}
set nb_x [expr {$tail_x0 + 0.5 * $tail_pitch}]
set nb_y [expr {$row_y(0) - $tail_gate_y}]
rect metal1 [expr {$nb_x - 0.15}] [expr {$nb_y - 0.105}] [expr {$nb_x + 0.15}] [expr {$nb_y + 0.105}]
rect via1 [expr {$nb_x - 0.1}] [expr {$nb_y - 0.1}] [expr {$nb_x + 0.1}] [expr {$nb_y + 0.1}]
rect metal2 [expr {$nb_x - 0.1}] [expr {$nb_y - 0.65}] [expr {$nb_x + 0.1}] [expr {$nb_y + 0.15}]

# Risers: tail down the middle, vss at both sides
set bottom [expr {$tail_rows - 1}]
rect metal4 [expr {-$riser_w / 2}] [expr {$strap(tail,$bottom) - $strap_h / 2}] [expr {$riser_w / 2}] [expr {$strap_y(tail) + $strap_h / 2}]
stack [expr {-$riser_w / 2 + 0.1}] [expr {$strap_y(tail) - $strap_h / 2 + 0.1}] [expr {$riser_w / 2 - 0.1}] [expr {$strap_y(tail) + $strap_h / 2 - 0.1}] metal2 metal4
foreach ys [lmap row [lsort -integer [array names row_y]] {set strap(tail,$row)}] {
    rect via3 [expr {-$riser_w / 2 + 0.1}] [expr {$ys - $strap_h / 2 + 0.1}] [expr {$riser_w / 2 - 0.1}] [expr {$ys + $strap_h / 2 - 0.1}]
}
foreach side {-1 1} {
    set x [expr {$side * ($tail_x0 + 2.0)}]
    rect metal4 [expr {$x - $riser_w / 2}] [expr {$strap(vss,$bottom) - $strap_h / 2}] [expr {$x + $riser_w / 2}] [expr {$strap(vss,0) + $strap_h / 2}]
    for {set row 0} {$row < $tail_rows} {incr row} {
        set ys $strap(vss,$row)
        rect via3 [expr {$x - $riser_w / 2 + 0.1}] [expr {$ys - $strap_h / 2 + 0.1}] [expr {$x + $riser_w / 2 - 0.1}] [expr {$ys + $strap_h / 2 - 0.1}]
    }
}

# PORTS
set inp_x [expr {[lindex $inp_span 0] + 0.2}]
set inn_x [expr {[lindex $inn_span 0] + 0.2}]
port_label inp metal1 $inp_x $gate_y [expr {$inp_x + 0.2}] [expr {$gate_y + 0.21}] 1
port_label inn metal1 $inn_x [expr {-$gate_y - 0.21}] [expr {$inn_x + 0.2}] -$gate_y 2
port_label outp metal2 [expr {-$x0 - 0.5}] [expr {$strap_y(B) - 0.1}] [expr {-$x0 - 0.3}] [expr {$strap_y(B) + 0.1}] 3
port_label outn metal2 [expr {-$x0 - 0.5}] [expr {$strap_y(A) - 0.1}] [expr {-$x0 - 0.3}] [expr {$strap_y(A) + 0.1}] 4
port_label vdd metal3 -0.1 [expr {$pad_hi - 0.1}] 0.1 [expr {$pad_hi + 0.1}] 5
port_label vss metal3 -0.1 [expr {$strap(vss,0) - 0.1}] 0.1 [expr {$strap(vss,0) + 0.1}] 6
port_label nb metal2 [expr {$nb_x - 0.1}] [expr {$nb_y - 0.1}] [expr {$nb_x + 0.1}] [expr {$nb_y + 0.1}] 7
box [expr {$x0 + 0.3}]um [expr {$strap_y(tail) - 0.1}]um [expr {$x0 + 0.5}]um [expr {$strap_y(tail) + 0.1}]um
label tail c metal2

# GDS
select top cell
property MASKHINTS_EXTBLOCK $extblock
file mkdir $out_dir
gds write $out_dir/postamp.gds
quit -noprompt
