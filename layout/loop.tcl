# KIT AND SPACING
set sd_pitch 0.38          ;# finger pitch is l plus this
set pad_shift 0.095        ;# a cell with one contact row is centred with it, off its diffusion
set strip_gap 0.8          ;# between the facing strips of two neighbours
set track_pitch 0.8        ;# Metal3 tracks in both channels
set spine_pitch 0.8        ;# Metal4 spines over the row
set cap_side 25.0
set cap_pitch [expr {$cap_side + 1.2}]   ;# bottom plates abut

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
proc mos {name type x y w l} {
    global pad_shift
    set params [list topc 1 botc 0 w $w l $l nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def loop_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um [expr {$y + $pad_shift}]um
    identify $name
    select clear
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

cellname create loop
load loop
snap internal

# DEVICE ROW
# One row, every device one finger with its gate contact above: gates rise to
# the channel above the row, sources and drains fall to the channel below.
# Each entry is name, type, w, l, source, gate, drain.
set nmos {
    follow 4 0.5 shift out1 vdd
    follow_r 4 0.5 shift_r out1r vdd
    shift 1 0.5 vss bias_gate shift
    shift_r 1 0.5 vss bias_gate shift_r
    pd_inv_n 0.5 0.13 vss pd pd_n
    bias_pass 0.5 0.13 bias_gate pd_n nb
    bias_off 0.5 0.13 vss pd bias_gate
    arm_reset 0.5 0.13 vss pd armed
    free_nand_n_pd 0.5 0.13 vss pd_n free_mid
    free_nand_n 0.5 0.13 free_mid fast free_n
    free_inv_n 0.5 0.13 vss free_n free
    track_nand_n_arm 0.5 0.13 vss armed track_mid
    track_nand_n 0.5 0.13 track_mid fast track_n
    track_inv_n 0.5 0.13 vss track_n track
    buffer_sink 1.5 0.5 vss bias_gate buffer_gate
    buffer_mirror 2.8 0.5 vss buffer_mirror buffer_low
    buffer_mirror_r 2.8 0.5 vss buffer_mirror buffer_low_r
    buffer_cascode_1 4 0.5 buffer_low shift_r buffer_mirror
    buffer_cascode_r_1 4 0.5 buffer_low_r shift_r copy
    buffer_cascode_r_2 4 0.5 buffer_low_r shift_r copy
    buffer_cascode_2 4 0.5 buffer_low shift_r buffer_mirror
    tail 1 0.5 vss bias_gate tail
    pair_1 5 1 tail shift diode
    pair_r_1 5 1 tail shift_r diode_r
    pair_r_2 5 1 tail shift_r diode_r
    pair_2 5 1 tail shift diode
    turn_off 0.5 0.13 vss pd turn
    turn 1 0.5 vss turn turn_low
    drain 1 0.5 vss turn drain_low
    turn_cascode 1 0.5 turn_low shift_r turn
    drain_cascode 1 0.5 drain_low shift_r integ
    sink_off 0.5 0.13 vss pd sink
    switch_n 4 0.13 sink pd_n integ
    hold_n 4 0.13 hold free_n integ
    track_n 4 0.13 hold track copy
}
set pmos {
    switch_p_1 4 0.13 sink pd integ
    switch_p_2 4 0.13 sink pd integ
    hold_p_1 4 0.13 hold free integ
    hold_p_2 4 0.13 hold free integ
    track_p_1 4 0.13 hold track_n copy
    track_p_2 4 0.13 hold track_n copy
    source_cascode 2.2 0.5 source_low tail integ
    source 2.2 0.5 vdd diode source_low
    load_off 0.5 0.13 vdd pd_n diode
    load 5 0.5 vdd diode diode
    load_r 5 0.5 vdd diode_r diode_r
    load_off_r 0.5 0.13 vdd pd_n diode_r
    source_r 2.2 0.5 vdd diode_r source_low_r
    source_cascode_r 2.2 0.5 source_low_r tail turn
    buffer_pair_1 5 0.5 buffer_tail integ buffer_mirror
    buffer_pair_r_1 5 0.5 buffer_tail copy copy
    buffer_pair_r_2 5 0.5 buffer_tail copy copy
    buffer_pair_2 5 0.5 buffer_tail integ buffer_mirror
    buffer_pair_3 5 0.5 buffer_tail integ buffer_mirror
    buffer_pair_r_3 5 0.5 buffer_tail copy copy
    buffer_pair_r_4 5 0.5 buffer_tail copy copy
    buffer_pair_4 5 0.5 buffer_tail integ buffer_mirror
    buffer_tail_1 5 0.5 vdd buffer_gate buffer_tail
    buffer_tail_2 5 0.5 vdd buffer_gate buffer_tail
    buffer_tail_3 5 0.5 vdd buffer_gate buffer_tail
    buffer_tail_4 5 0.5 vdd buffer_gate buffer_tail
    buffer_diode 4 0.5 vdd buffer_gate buffer_gate
    arm_source 0.3 0.5 vdd buffer_gate armed
    pd_inv_p 0.5 0.13 vdd pd pd_n
    free_nand_p 0.5 0.13 vdd fast free_n
    free_nand_p_pd 0.5 0.13 vdd pd_n free_n
    free_inv_p 0.5 0.13 vdd free_n free
    track_nand_p 0.5 0.13 vdd fast track_n
    track_nand_p_arm 0.5 0.13 vdd armed track_n
    track_inv_p 0.5 0.13 vdd track_n track
}

set y_row 0.0
set y_tie 3.8              ;# above the tallest gate contact and its via
set x_start 3.0
set well_gap 2.0           ;# from the last NMOS diffusion to the first PMOS one

# Each terminal is recorded as net, x, y and the channel it falls or rises to
set terminals {}
set x $x_start
set last_half 0.0
set sections {}
foreach {type list} [list sg13_lv_nmos $nmos sg13_lv_pmos $pmos] {
    if {$type eq "sg13_lv_pmos"} {
        set x [expr {$x + $well_gap}]
    }
    set first 1
    foreach {name w l source gate drain} $list {
        set half [expr {($l + $sd_pitch) / 2.0}]
        if {$first} {
            set x [expr {$x + $half}]
            set section_start [expr {$x - $half - 0.5}]
            set first 0
        } else {
            set x [expr {$x + $last_half + $strip_gap + $half}]
        }
        mos $name $type $x $y_row $w $l

        # Strip vias at the foot of the diffusion, lower still on the narrowest
        # device, whose gate contact comes within 0.3 um of its centre
        set y_strip [expr {$y_row + min(-$w / 2.0 + 0.15, $w / 2.0 - 0.19)}]
        lappend terminals $source [expr {$x - $half}] $y_strip low
        lappend terminals $drain [expr {$x + $half}] $y_strip low

        # The gate's via sits 0.25 um above the contact, clear of the strips' Metal2
        set y_gate [expr {$y_row + $w / 2.0 + 0.595}]
        rect metal1 [expr {$x - 0.15}] [expr {$y_gate - 0.4}] [expr {$x + 0.15}] [expr {$y_gate + 0.15}]
        lappend terminals $gate $x $y_gate high
        set last_half $half
    }
    lappend sections $type $section_start [expr {$x + $last_half + 0.5}]
    set x [expr {$x + $last_half}]
}
set x_end [expr {$x + 1.0}]

# WELL AND TIES
# Each section has its tie above the gate contacts, joined to its rail track in
# the upper channel at both ends.
foreach {type x1 x2} $sections {
    if {$type eq "sg13_lv_pmos"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y_row - 3.2}] [expr {$x2 + 0.6}] [expr {$y_tie + 0.6}]
        tie n $x1 $x2 $y_tie
        set rail vdd
    } else {
        tie p $x1 $x2 $y_tie
        set rail vss
    }
    foreach xt [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]] {
        lappend terminals $rail $xt $y_tie high
    }
}

# CHANNELS
# Every net gets one Metal3 track in each channel it reaches. Tracks are
# ordered by the first terminal's x, so that short nets stay short.
set order {}
foreach {net x y side} $terminals {
    if {![dict exists $order $side $net]} {
        dict set order $side $net $x
    }
}
set pins {out1 out1r sink fast pd vdd vss nb}
set y_high_first [expr {$y_tie + 1.2}]
set y_low_first [expr {$y_row - 3.6}]
set tracks {}
foreach side {high low} {
    set nets [lsort -stride 2 -index 1 -real [dict get $order $side]]
    set k 0
    foreach {net x0} $nets {
        if {$side eq "high"} {
            set y [expr {$y_high_first + $k * $track_pitch}]
        } else {
            set y [expr {$y_low_first - $k * $track_pitch}]
        }
        dict set tracks $side $net $y
        incr k
    }
}
set y_high_last [expr {$y_high_first + ([dict size [dict get $tracks high]] - 1) * $track_pitch}]
set y_low_last [expr {$y_low_first - ([dict size [dict get $tracks low]] - 1) * $track_pitch}]

# Drops from each terminal to its track
foreach {net x y side} $terminals {
    set yt [dict get $tracks $side $net]
    via via1 metal1 metal2 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
    via via2 metal2 metal3 $x $yt
    dict lappend reach $side.$net $x
}

# SPINES
# A net in both channels joins its two tracks on a Metal4 spine at the middle
# of its terminals, moved right past any spine already there.
set spines {}
set taken {}
foreach net [dict keys [dict get $tracks low]] {
    if {[dict exists $tracks high $net]} {
        set xs [lsort -real [concat [dict get $reach low.$net] [dict get $reach high.$net]]]
        set x_spine [lindex $xs [expr {[llength $xs] / 2}]]
        foreach other [lsort -real $taken] {
            if {$other > $x_spine - $spine_pitch + 0.001 && $other < $x_spine + $spine_pitch - 0.001} {
                set x_spine [expr {$other + $spine_pitch}]
            }
        }
        lappend taken $x_spine
        dict set spines $net $x_spine
        set y1 [dict get $tracks low $net]
        set y2 [dict get $tracks high $net]
        rect metal4 [expr {$x_spine - 0.15}] $y1 [expr {$x_spine + 0.15}] $y2
        via via3 metal3 metal4 $x_spine $y1
        via via3 metal3 metal4 $x_spine $y2
        dict lappend reach low.$net $x_spine
        dict lappend reach high.$net $x_spine
    }
}
set x_spine_end [expr {max($x_end, [tcl::mathfunc::max {*}$taken]) + 1.0}]

# CAPACITORS
# The hold capacitor is 24 squares over the row, its bottom plates abutting
# on vss. A strap from the top plates' sheet reaches an island right of the array.
set columns 6
set rows 4
set y_array [expr {$y_low_last - 1.0}]
set x_array 0.0
set k 1
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        cap hold_$k $cap_side [expr {$x_array + ($i + 0.5) * $cap_pitch}] [expr {$y_array + ($j + 0.5) * $cap_pitch}]
        incr k
    }
}
set x_array_end [expr {$x_array + $columns * $cap_pitch}]
set y_array_end [expr {$y_array + $rows * $cap_pitch}]

# The top plates sit 1.6 um apart, under TopMetal1's spacing, so one sheet covers them all
rect metal6 [expr {$x_array + 0.8}] [expr {$y_array + 0.8}] [expr {$x_array_end - 0.8}] [expr {$y_array_end - 0.8}]
set y_strap [expr {$y_array_end - $cap_pitch / 2.0}]
set x_hold_island [expr {max($x_array_end, $x_spine_end) + 2.0}]
rect metal6 [expr {$x_array_end - 2.0}] [expr {$y_strap - 1.0}] [expr {$x_hold_island + 0.9}] [expr {$y_strap + 1.0}]
island $x_hold_island $y_strap

# The hold track runs right to a Metal4 riser under the island
set y_hold [dict get $tracks low hold]
rect metal4 [expr {$x_hold_island - 0.15}] $y_hold [expr {$x_hold_island + 0.15}] $y_strap
via via3 metal3 metal4 $x_hold_island $y_hold
dict lappend reach low.hold $x_hold_island

# Bottom plates to the vss track at the left edge
set y_vss [dict get $tracks low vss]
via via3 metal3 metal4 1.0 $y_vss
to_metal5 1.0 $y_vss

# Small capacitors in a column right of the array, each given as name, side,
# top plate and bottom plate
set x_small [expr {$x_hold_island + 9.5}]
set x_column [expr {$x_small + 9.6}]
set y_cap $y_array
set k 0
foreach {name side top bottom} {arm_cap 14.5 vdd armed copy 18.0 copy vss lead 5.5 shift integ} {
    set yc [expr {$y_cap + $side / 2.0 + 0.6}]
    cap $name $side $x_column $yc
    set y_cap [expr {$yc + $side / 2.0 + 0.6 + 1.0}]

    # Top plate by a TopMetal1 strap from an island left of the column
    set xi [expr {$x_small - 1.5 - 2.5 * $k}]
    set yi [expr {$yc + 1.5 - $side / 4.0}]
    island $xi $yi
    rect metal6 [expr {$xi - 0.9}] [expr {$yi - 0.9}] $x_column [expr {$yi + 0.9}]
    if {[dict exists $tracks low $top]} {set side_t low} else {set side_t high}
    set yt [dict get $tracks $side_t $top]
    rect metal4 [expr {$xi - 0.15}] [expr {min($yt, $yi)}] [expr {$xi + 0.15}] [expr {max($yt, $yi)}]
    via via3 metal3 metal4 $xi $yt
    dict lappend reach $side_t.$top $xi

    # Bottom plate by a via from a Metal4 riser beneath its left edge
    set xb [expr {$x_column - $side / 2.0 + 0.3 + 0.9 * $k}]
    set yb [expr {$yc - $side / 4.0}]
    if {[dict exists $tracks low $bottom]} {set side_b low} else {set side_b high}
    set yt [dict get $tracks $side_b $bottom]
    rect metal4 [expr {$xb - 0.15}] [expr {min($yt, $yb)}] [expr {$xb + 0.15}] [expr {max($yt, $yb)}]
    via via3 metal3 metal4 $xb $yt
    to_metal5 $xb $yb
    dict lappend reach $side_b.$bottom $xb
    incr k
}

# TRACKS
# Each track spans its drops, spine and risers. Pins run on to the left edge.
foreach side {high low} {
    dict for {net y} [dict get $tracks $side] {
        set xs [dict get $reach $side.$net]
        if {$net in $pins} {lappend xs 0.0}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
        rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# PORTS
# On the left edge, in the order of the subcircuit
set index 1
foreach net $pins {
    if {[dict exists $tracks high $net]} {set y [dict get $tracks high $net]} else {set y [dict get $tracks low $net]}
    port_label $net metal3 0.1 $y $index
    incr index
}

# Inner nets keep the schematic's names
foreach side {high low} {
    dict for {net y} [dict get $tracks $side] {
        if {$net ni $pins} {
            set x [lindex [dict get $reach $side.$net] 0]
            box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
            label $net c metal3
        }
    }
}


# GDS
select top cell
file mkdir $out_dir
gds write $out_dir/loop.gds
quit -noprompt
