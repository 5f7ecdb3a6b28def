# SIZES
# As in cells/comparator.spice, with w per finger as the kit's generator takes it
set pair_w 8.0             ;# xin_p and xin_n, 8 fingers each
set pair_l 0.5
set latch_p_w 4.0          ;# xlatch_pp and xlatch_pn, 4 fingers each
set latch_p_l 0.5
set latch_n_w 4.0          ;# xlatch_np and xlatch_nn, 2 fingers each
set latch_n_l 1.0
set reset_w 1.0
set reset_l 0.13
set tail_w 6.0
set tail_l 0.5
set buffer_n_w 1.5         ;# output inverter pull-down, 2 fingers
set buffer_n_l 0.13
set buffer_p_w 0.15        ;# output inverter pull-up
set buffer_p_l 0.25

# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this
set pad_shift 0.095        ;# a cell with one contact row is centred with it, off its diffusion
set unit_gap 0.3           ;# between the diffusions of two units
set dummy_gap 0.4
set vertical_w 0.4         ;# Metal3 risers between rows
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set out_dir build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via cut with both metals around it. Metal2 pads are drawn taller to meet
# its minimum area.
proc via {cut lower upper x y} {
    foreach layer [list $lower $upper] {
        set m [expr {$layer eq "metal2" ? 0.25 : 0.15}]
        rect $layer [expr {$x - 0.15}] [expr {$y - $m}] [expr {$x + 0.15}] [expr {$y + $m}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        via [lindex $layers [expr {$i + 1}]] [lindex $layers $i] [lindex $layers [expr {$i + 2}]] $x $y
    }
}

# The generator's cell with its diffusion centred on x y. A cell with gate
# contacts on one side only is centred on its outline, so it is moved by pad_shift.
# The generator names a cell by a short hash of its parameters and draws into a
# cell of that name if one exists, so two sizes can land in one cell. Each cell
# is renamed after its device at once.
proc mos {name type x y w l nf contacts} {
    global pad_shift
    if {$contacts eq "top"} {
        set params {topc 1 botc 0}
        set dy $pad_shift
    } else {
        set params {topc 0 botc 1}
        set dy -$pad_shift
    }
    lappend params w $w l $l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def comparator_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um [expr {$y + $dy}]um
    identify $name
    select clear
}

# A kit standard cell from the kit's GDS, lower left corner at x y
proc stdcell {name cell x y {mirror 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    if {$mirror} {
        select cell $name
        sideways
    }
    select clear
}

# A Metal3 riser with via2 onto Metal2 at each y in taps
proc vertical {x y1 y2} {
    global vertical_w
    rect metal3 [expr {$x - $vertical_w / 2}] $y1 [expr {$x + $vertical_w / 2}] $y2
}

# Substrate and well ties: contact and diffusion over x1..x2, Metal1 out to both risers
proc tie {kind x1 x2 y reach} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {-$reach}] [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
}

# A row of units. Each unit is {name nf contacts strip_nets ?gap?}, strip_nets
# naming the net of each source or drain strip from the left and gap the space
# before the unit. Returns the strip positions as a dict of net to x list.
proc unit_row {type w l y units} {
    global sd_pitch unit_gap
    set pitch [expr {$l + $sd_pitch}]
    set width 0.0
    set first 1
    foreach unit $units {
        lassign $unit name nf contacts nets gap
        if {$gap eq ""} {set gap $unit_gap}
        if {$first} {set gap 0.0}
        set first 0
        set width [expr {$width + $nf * $pitch + 0.3 + $gap}]
    }
    set x [expr {-$width / 2.0}]
    set strips {}
    set first 1
    foreach unit $units {
        lassign $unit name nf contacts nets gap
        if {$gap eq ""} {set gap $unit_gap}
        if {!$first} {set x [expr {$x + $gap}]}
        set first 0
        set unit_w [expr {$nf * $pitch + 0.3}]
        set center [expr {$x + $unit_w / 2.0}]
        mos $name $type $center $y $w $l $nf $contacts
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend strips [lindex $nets $k] [expr {$center + ($k - $nf / 2.0) * $pitch}]
        }
        dict lappend strips "$name" $center
        set x [expr {$x + $unit_w}]
    }
    return $strips
}

# A Metal2 strap at y over x1..x2 with via1 onto each strip at xs
proc strap {y h x1 x2 xs} {
    rect metal2 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] [expr {$y - $h / 2 + 0.06}] [expr {$x + 0.1}] [expr {$y + $h / 2 - 0.06}]
    }
}

# Gate line over the gate contacts: half above or below the diffusion
proc gate_line {y w side x1 x2} {
    if {$side eq "top"} {
        set y1 [expr {$y + $w / 2 + 0.195}]
    } else {
        set y1 [expr {$y - $w / 2 - 0.495}]
    }
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.3}]
    return [expr {$y1 + 0.15}]
}

# A dummy unit: its gate contact joined to both strips in Metal1
proc dummy_join {x y w l side} {
    global sd_pitch
    set half [expr {($l + $sd_pitch) / 2.0}]
    if {$side eq "top"} {
        rect metal1 [expr {$x - $half - 0.13}] [expr {$y + $w / 2 - 0.4}] [expr {$x + $half + 0.13}] [expr {$y + $w / 2 + 0.3}]
    } else {
        rect metal1 [expr {$x - $half - 0.13}] [expr {$y - $w / 2 - 0.3}] [expr {$x + $half + 0.13}] [expr {$y - $w / 2 + 0.4}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# KIT CELLS
gds readonly true
gds read $stdcells

cellname create comparator
load comparator
snap internal

# RISER POSITIONS
# Each differential net rises at the mirror image of its partner's x, so both
# cross the same straps. lp and ln run the same length whatever they reach.
set x_f 4.42               ;# fp and fn, over the outer strip of the latch PMOS A units
set x_l 2.89               ;# lp and ln, over the output inverter gates
set x_tail_gate -3.75
set x_clkb -5.77
set x_vss 6.5
set x_vdd 12.0

# ROW HEIGHTS
set y_std 0.0              ;# standard cell row, VSS at the bottom
set y_reset 5.6
set y_ptap 7.0
set y_latch_n 10.7         ;# its gate lines 1 um from the ties on both sides
set y_ntap_low 14.4
set y_latch_p 17.4
set y_ntap_mid 20.395      ;# shields the latch gates from the pair's
set y_pair 25.4
set y_ntap_top 30.395      ;# shields the pair's gates from tail_gate
# The tail row and the top tie move up with the tail width. Left in place, a
# wider tail's diffusion overlaps both ties and Magic marks the whole well as
# thick oxide.
set tail_rise [expr {$tail_w - 4.0}]
set y_tail [expr {33.4 + $tail_rise / 2.0}]
set y_ntap_high [expr {36.3 + $tail_rise}]
set nwell_low 13.7
set nwell_high [expr {37.0 + $tail_rise}]
set y_buffer_p 2.56        ;# pull-up, moved by pad_shift to its diffusion at 2.6
set y_buffer_n -1.25       ;# pull-down below the VSS rail, its gates 0.3 um from the ties' pSD

# STANDARD CELL ROW
# The p half is to the left of x = 0 and the n half is its mirror image.
stdcell clock_inv sg13g2_inv_4 -8.16 $y_std
stdcell tail_delay sg13g2_buf_1 -5.28 $y_std
stdcell nand_qb sg13g2_nand2_1 -1.92 $y_std
stdcell nand_q sg13g2_nand2_1 0.0 $y_std 1

# Rails out to the side risers
rect metal1 [expr {-$x_vdd - 0.3}] [expr {$y_std + 3.56}] [expr {$x_vdd + 0.3}] [expr {$y_std + 4.0}]
rect metal1 [expr {-$x_vss - 0.3}] [expr {$y_std - 0.22}] [expr {$x_vss + 0.3}] [expr {$y_std + 0.22}]

# clkb from the clock inverter to the delay buffer, and up to the reset gates
stack $x_clkb [expr {$y_std + 1.7}] metal1 metal3
via via1 metal1 metal2 -4.8 [expr {$y_std + 2.095}]
rect metal2 [expr {$x_clkb - 0.15}] [expr {$y_std + 1.55}] -4.65 [expr {$y_std + 1.85}]
rect metal2 -4.95 [expr {$y_std + 1.55}] -4.65 [expr {$y_std + 2.245}]

# tail_gate from the delay buffer
rect metal1 [expr {$x_tail_gate - 0.15}] [expr {$y_std + 2.4}] [expr {$x_tail_gate + 0.07}] [expr {$y_std + 2.8}]
stack $x_tail_gate [expr {$y_std + 2.6}] metal1 metal3

# OUTPUT INVERTERS
# Each takes the place of a kit inverter, x = -3.36 to -1.92 and its mirror
# image. The pull-up sits in the row's well, the 3 um pull-down below the VSS
# rail, where a row has no room for it. The slot gets its own well and ties.
set x_buffer 2.64
set half_pitch [expr {($buffer_p_l + $sd_pitch) / 2.0}]
set psd_hints {}
foreach {side net} {-1 lp 1 ln} {
    set x [expr {$side * $x_buffer}]
    rect nwell [expr {$x - 0.96}] [expr {$y_std + 1.75}] [expr {$x + 0.96}] [expr {$y_std + 4.17}]
    lappend psd_hints [expr {$x - 0.79}] [expr {$y_std + 1.76}] [expr {$x + 0.79}] [expr {$y_std + 3.6}]
    tie p [expr {$x - 0.72}] [expr {$x + 0.72}] $y_std [expr {$x_vss + 0.3}]
    tie n [expr {$x - 0.72}] [expr {$x + 0.72}] [expr {$y_std + 3.78}] [expr {$x_vdd + 0.3}]

    mos buffer_${net}_pull_up sg13_lv_pmos $x [expr {$y_std + $y_buffer_p}] $buffer_p_w $buffer_p_l 1 bottom
    mos buffer_${net}_pull_down sg13_lv_nmos $x [expr {$y_std + $y_buffer_n}] $buffer_n_w $buffer_n_l 2 bottom

    # Pull-up source up to the VDD rail, pull-down sources up to the VSS rail
    set x_source [expr {$x + $side * $half_pitch}]
    rect metal1 [expr {$x_source - 0.13}] [expr {$y_std + 2.52}] [expr {$x_source + 0.13}] [expr {$y_std + 3.6}]
    foreach dx {-0.51 0.51} {
        rect metal1 [expr {$x + $dx - 0.13}] [expr {$y_std - 0.6}] [expr {$x + $dx + 0.13}] [expr {$y_std - 0.1}]
    }

    # Gates from the latch output riser
    stack [expr {$side * $x_l}] [expr {$y_std + 2.13}] metal1 metal3
    stack [expr {$side * $x_l}] [expr {$y_std - 2.295}] metal1 metal3

    # Output: both drains, then across to the NAND input
    set x_drain [expr {$x - $side * $half_pitch}]
    set x_in [expr {$side * 0.485}]
    via via1 metal1 metal2 $x_drain [expr {$y_std + 2.7}]
    via via1 metal1 metal2 $x [expr {$y_std - 0.9}]
    via via1 metal1 metal2 $x_in [expr {$y_std + 1.685}]
    rect metal2 [expr {$x_drain - 0.15}] [expr {$y_std + 0.95}] [expr {$x_drain + 0.15}] [expr {$y_std + 2.95}]
    rect metal2 [expr {$x - 0.15}] [expr {$y_std - 1.15}] [expr {$x + 0.15}] [expr {$y_std + 1.25}]
    rect metal2 [expr {min($x, $x_in) - 0.15}] [expr {$y_std + 0.95}] [expr {max($x, $x_in) + 0.15}] [expr {$y_std + 1.25}]
    rect metal2 [expr {$x_in - 0.15}] [expr {$y_std + 0.95}] [expr {$x_in + 0.15}] [expr {$y_std + 1.835}]
}

# Cross-coupled NAND outputs: q on the upper track, qb on the lower
proc narrow_via {x y} {
    rect metal1 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
narrow_via 0.96 [expr {$y_std + 2.9}]
narrow_via -1.445 [expr {$y_std + 1.685}]
rect metal2 -1.565 [expr {$y_std + 2.78}] 1.08 [expr {$y_std + 3.02}]
rect metal2 -1.565 [expr {$y_std + 1.535}] -1.325 [expr {$y_std + 3.02}]
narrow_via -0.96 [expr {$y_std + 2.3}]
narrow_via 1.445 [expr {$y_std + 1.685}]
rect metal2 -1.08 [expr {$y_std + 2.18}] 1.565 [expr {$y_std + 2.42}]
rect metal2 1.325 [expr {$y_std + 1.535}] 1.565 [expr {$y_std + 2.42}]

# RESET SWITCHES
# fp, lp, ln, fn from the left, each drain under its riser, gates on clkb below
set reset_pitch [expr {$reset_l + $sd_pitch}]
set reset_drains [list fp [expr {-$x_f}] lp [expr {-$x_l}] ln $x_l fn $x_f]
foreach {net x} $reset_drains {
    set side [expr {$x < 0 ? 1 : -1}]
    set center [expr {$x + $side * $reset_pitch / 2.0}]
    set source [expr {$x + $side * $reset_pitch}]
    mos reset_$net sg13_lv_nmos $center $y_reset $reset_w $reset_l 1 bottom
    stack $x $y_reset metal1 metal3
    rect metal1 [expr {$source - 0.13}] [expr {$y_reset + 0.2}] [expr {$source + 0.13}] [expr {$y_ptap + 0.1}]
}
set clkb_y [gate_line $y_reset $reset_w bottom [expr {$x_clkb - 0.15}] [expr {$x_f + 0.3}]]
stack $x_clkb $clkb_y metal1 metal3
vertical $x_clkb [expr {$y_std + 1.55}] [expr {$clkb_y + 0.15}]

# Substrate tie
tie p [expr {-$x_vss + 0.4}] [expr {$x_vss - 0.4}] $y_ptap [expr {$x_vss + 0.3}]

# LATCH NMOS
# A is xlatch_np (drain lp, gate ln), B is xlatch_nn. One finger a unit, A B B A,
# a dummy at each end.
set strips_n [unit_row sg13_lv_nmos $latch_n_w $latch_n_l $y_latch_n [list \
    [list latch_n_dummy_left 1 top {vss vss}] \
    [list latch_np_left 1 top {vss lp} $dummy_gap] \
    [list latch_nn_left 1 bottom {ln vss}] \
    [list latch_nn_right 1 bottom {vss ln}] \
    [list latch_np_right 1 top {lp vss}] \
    [list latch_n_dummy_right 1 top {vss vss} $dummy_gap]]]

set edge_n 3.81
strap [expr {$y_latch_n + 1.0}] 0.5 -$edge_n $edge_n [dict get $strips_n lp]
strap $y_latch_n 0.5 [expr {-$x_vss - 0.3}] [expr {$x_vss + 0.3}] [dict get $strips_n vss]
strap [expr {$y_latch_n - 1.0}] 0.5 -$edge_n $edge_n [dict get $strips_n ln]
set ln_gate_n [gate_line $y_latch_n $latch_n_w top -$edge_n $edge_n]
set lp_gate_n [gate_line $y_latch_n $latch_n_w bottom -$edge_n $edge_n]
foreach name {latch_n_dummy_left latch_n_dummy_right} {
    dummy_join [dict get $strips_n $name] $y_latch_n $latch_n_w $latch_n_l top
}
via via2 metal2 metal3 -$x_l [expr {$y_latch_n + 1.0}]
via via2 metal2 metal3 $x_l [expr {$y_latch_n - 1.0}]
stack $x_l $ln_gate_n metal1 metal3
stack -$x_l $lp_gate_n metal1 metal3

# LATCH PMOS
# A is xlatch_pp (drain lp, source fp, gate ln), B is xlatch_pn. Two fingers a
# unit around a shared drain, A B B A. No dummies: at the ends they faced the A
# units' fp strips and loaded fp alone.
set strips_p [unit_row sg13_lv_pmos $latch_p_w $latch_p_l $y_latch_p [list \
    [list latch_pp_left 2 top {fp lp fp}] \
    [list latch_pn_left 2 bottom {fn ln fn}] \
    [list latch_pn_right 2 bottom {fn ln fn}] \
    [list latch_pp_right 2 top {fp lp fp}]]]
set edge_p 4.57
foreach {net dy} {fp 1.2 lp 0.4 ln -0.4 fn -1.2} {
    strap [expr {$y_latch_p + $dy}] 0.4 [expr {-$edge_p - 0.1}] [expr {$edge_p + 0.1}] [dict get $strips_p $net]
}
set ln_gate_p [gate_line $y_latch_p $latch_p_w top -$edge_p $edge_p]
set lp_gate_p [gate_line $y_latch_p $latch_p_w bottom -$edge_p $edge_p]
via via2 metal2 metal3 -$x_f [expr {$y_latch_p + 1.2}]
via via2 metal2 metal3 $x_f [expr {$y_latch_p - 1.2}]
via via2 metal2 metal3 -$x_l [expr {$y_latch_p + 0.4}]
via via2 metal2 metal3 $x_l [expr {$y_latch_p - 0.4}]
stack $x_l $ln_gate_p metal1 metal3
stack -$x_l $lp_gate_p metal1 metal3

# INPUT PAIR
# A is xin_p (drain fp, gate inp), B is xin_n. Two fingers a unit around a
# shared drain, A B B A A B B A, a dummy at each end on vdd.
set pair_units [list [list pair_dummy_left 1 top {vdd vdd}]]
set k 0
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        set unit [list pair_a$k 2 top {tail fp tail}]
    } else {
        set unit [list pair_b$k 2 bottom {tail fn tail}]
    }
    if {$k == 0} {lappend unit $dummy_gap}
    lappend pair_units $unit
    incr k
}
lappend pair_units [list pair_dummy_right 1 top {vdd vdd} $dummy_gap]
set strips_pair [unit_row sg13_lv_pmos $pair_w $pair_l $y_pair $pair_units]
set edge_pair 9.29
foreach {net dy} {fp 2.4 tail 0.0 fn -2.4} {
    strap [expr {$y_pair + $dy}] 0.6 -$edge_pair $edge_pair [dict get $strips_pair $net]
}
set inp_y [gate_line $y_pair $pair_w top -$edge_pair $edge_pair]
set inn_y [gate_line $y_pair $pair_w bottom -$edge_pair $edge_pair]
foreach {name side} {pair_dummy_left -1 pair_dummy_right 1} {
    set x [dict get $strips_pair $name]
    dummy_join $x $y_pair $pair_w $pair_l top
    strap $y_pair 0.6 [expr {$x - 0.57}] [expr {$x + 0.57}] [list [expr {$x - 0.44}] [expr {$x + 0.44}]]
    if {$side < 0} {
        rect metal2 [expr {-$x_vdd - 0.25}] [expr {$y_pair - 0.3}] $x [expr {$y_pair + 0.3}]
    } else {
        rect metal2 $x [expr {$y_pair - 0.3}] [expr {$x_vdd + 0.25}] [expr {$y_pair + 0.3}]
    }
    via via2 metal2 metal3 [expr {$side * $x_vdd}] $y_pair
}
via via2 metal2 metal3 -$x_f [expr {$y_pair + 2.4}]
via via2 metal2 metal3 $x_f [expr {$y_pair - 2.4}]
via via2 metal2 metal3 0 $y_pair

# TAIL
# Drain strip over x = 0, source strip tied up to the well contact
set tail_pitch [expr {$tail_l + $sd_pitch}]
mos tail sg13_lv_pmos [expr {$tail_pitch / 2.0}] $y_tail $tail_w $tail_l 1 bottom
set tail_gate_y [gate_line $y_tail $tail_w bottom [expr {$x_tail_gate - 0.15}] [expr {-$x_tail_gate + 0.15}]]
stack $x_tail_gate $tail_gate_y metal1 metal3
stack [expr {-$x_tail_gate}] $tail_gate_y metal1 metal3
stack 0 $y_tail metal1 metal3
rect metal1 [expr {$tail_pitch - 0.13}] [expr {$y_tail + 1.5}] [expr {$tail_pitch + 0.13}] $y_ntap_high

# WELL AND ITS CONTACTS
rect nwell -11.5 $nwell_low 11.5 $nwell_high
foreach y [list $y_ntap_low $y_ntap_mid $y_ntap_top $y_ntap_high] {
    tie n -11.0 11.0 $y [expr {$x_vdd + 0.3}]
}

# RISERS
foreach side {-1 1} {
    set x [expr {$side * $x_f}]
    vertical $x [expr {$y_reset - 0.15}] [expr {$y_pair + 2.55}]
    set x [expr {$side * $x_l}]
    vertical $x [expr {$y_std - 2.445}] [expr {$ln_gate_p + 0.15}]
    set x [expr {$side * $x_vss}]
    vertical $x [expr {$y_std - 0.15}] [expr {$y_latch_n + 0.15}]
    stack $x $y_std metal1 metal3
    stack $x $y_ptap metal1 metal3
    via via2 metal2 metal3 $x $y_latch_n
    set x [expr {$side * $x_vdd}]
    vertical $x [expr {$y_std + 3.6}] [expr {$y_ntap_high + 0.15}]
    stack $x [expr {$y_std + 3.78}] metal1 metal3
    foreach y [list $y_ntap_low $y_ntap_mid $y_ntap_top $y_ntap_high] {
        stack $x $y metal1 metal3
    }
}

# tail_gate rises on both sides, so that fp and fn, lp and ln each pass one
# riser of it at the same distance. The right one is joined at the top only.
vertical $x_tail_gate [expr {$y_std + 2.45}] [expr {$tail_gate_y + 0.15}]
vertical [expr {-$x_tail_gate}] [expr {$y_std + 2.45}] [expr {$tail_gate_y + 0.15}]
vertical 0 [expr {$y_pair - 0.15}] [expr {$y_tail + 0.15}]

# PORTS
port_label inp metal1 [expr {-$edge_pair + 0.1}] [expr {$inp_y - 0.1}] [expr {-$edge_pair + 0.3}] [expr {$inp_y + 0.1}] 1
port_label inn metal1 [expr {-$edge_pair + 0.1}] [expr {$inn_y - 0.1}] [expr {-$edge_pair + 0.3}] [expr {$inn_y + 0.1}] 2
rect metal1 -7.6 [expr {$y_std + 1.55}] -6.3 [expr {$y_std + 1.87}]
port_label clk metal1 -7.2 [expr {$y_std + 1.6}] -7.0 [expr {$y_std + 1.8}] 3
port_label q metal2 -0.5 [expr {$y_std + 2.8}] -0.3 [expr {$y_std + 3.0}] 4
port_label vdd metal3 [expr {-$x_vdd - 0.1}] [expr {$y_pair + 4.0}] [expr {-$x_vdd + 0.1}] [expr {$y_pair + 4.2}] 5
port_label vss metal3 [expr {-$x_vss - 0.1}] [expr {$y_reset}] [expr {-$x_vss + 0.1}] [expr {$y_reset + 0.2}] 6

# Inner nets keep the schematic's names
foreach {net x y} [list lp -$x_l $y_ptap ln $x_l $y_ptap fp -$x_f $y_ptap fn $x_f $y_ptap \
        tail 0 [expr {$y_tail - 3.0}] tail_gate $x_tail_gate $y_ptap clkb $x_clkb [expr {$y_std + 3.0}]] {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal3
}

# The pull-up's pSD is filled out to the kit cells' on both sides, as a kit
# cell in the slot would have it, to avoid pSD notches.
property MASKHINTS_PSD $psd_hints

# GDS
select top cell
file mkdir $out_dir
gds write $out_dir/comparator.gds
quit -noprompt
