# SIZES
# As in cells/sense.spice
set gate_w 1.0
set gate_l 0.13
set hold_side 18.2

# KIT AND SPACING
set sd_pitch 0.38
set pad_shift 0.095
set column_w 0.26          ;# Metal2 columns over the strips
set cap_gap 2.0            ;# between the two hold capacitors, about x = 0

set out_dir build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {cut lower upper x y} {
    foreach layer [list $lower $upper] {
        set m [expr {$layer eq "metal2" ? 0.25 : 0.15}]
        rect $layer [expr {$x - 0.15}] [expr {$y - $m}] [expr {$x + 0.15}] [expr {$y + $m}]
    }
    square $cut $x $y 0.1
}

proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i 2} {
        via [lindex $layers [expr {$i + 1}]] [lindex $layers $i] [lindex $layers [expr {$i + 2}]] $x $y
    }
}

# The generator's cell with its diffusion centred on x y, renamed at once
# because the generator reuses a cell whose parameter hash matches
proc mos {name type x y w l contacts} {
    global pad_shift
    if {$contacts eq "top"} {
        set params {topc 1 botc 0}
        set dy $pad_shift
    } else {
        set params {topc 0 botc 1}
        set dy -$pad_shift
    }
    lappend params w $w l $l nf 1 viagate 0 viasrc 0 viadrn 0
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def sense_$name
    cellname rename [instance list celldef $name] $def
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um [expr {$y + $dy}]um
    identify $name
    select clear
}

proc cap {name side x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    cellname rename [instance list celldef $name] sense_$name
    select clear
}

# Metal4 to the bottom plate, and an island on Metal5 and TopMetal1 for the top plate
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

proc gate_line {y w side x1 x2} {
    if {$side eq "top"} {
        set y1 [expr {$y + $w / 2 + 0.195}]
    } else {
        set y1 [expr {$y - $w / 2 - 0.495}]
    }
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.3}]
    return [expr {$y1 + 0.15}]
}

proc port_label {name layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}

cellname create sense
load sense
snap internal

# PLACEMENT
# The outp gates are on the left and the outn gates are their mirror image, the
# crossed ones inside. Both rows have the same strip nets, column by column:
# cmp_p outp | outp cmp_n | cmp_p outn | outn cmp_n.
set y_ptap 0.0
set y_nmos 1.5
set y_pmos 4.8
set y_ntap 6.4
set nwell_low 3.2
set nwell_high 7.0
set y_out 7.2              ;# Metal2 joins of each output's columns
set y_cmp_p 7.8            ;# Metal3 buses
set y_cmp_n 8.6
set y_cap 12.0
set x_outer 3.0
set x_inner 1.5
set half_pitch [expr {($gate_l + $sd_pitch) / 2.0}]

# Device, x, strip nets from the left, gate contacts
set devices [list \
    gate_pn sg13_lv_nmos -$x_outer {cmp_p outp} bottom \
    cross_pn sg13_lv_nmos -$x_inner {outp cmp_n} top \
    cross_nn sg13_lv_nmos $x_inner {cmp_p outn} top \
    gate_nn sg13_lv_nmos $x_outer {outn cmp_n} bottom \
    gate_pp sg13_lv_pmos -$x_outer {cmp_p outp} top \
    cross_pp sg13_lv_pmos -$x_inner {outp cmp_n} bottom \
    cross_np sg13_lv_pmos $x_inner {cmp_p outn} bottom \
    gate_np sg13_lv_pmos $x_outer {outn cmp_n} top]
set columns {}
foreach {name type x nets contacts} $devices {
    set y [expr {$type eq "sg13_lv_nmos" ? $y_nmos : $y_pmos}]
    mos $name $type $x $y $gate_w $gate_l $contacts
    foreach dx [list -$half_pitch $half_pitch] net $nets {
        set column [expr {$x + $dx}]
        dict set columns $column $net
        rect via1 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
    }
}

# GATE LINES
set straight_on_y [gate_line $y_nmos $gate_w bottom [expr {-$x_outer - 0.6}] [expr {$x_outer + 0.6}]]
set cross_on_y [gate_line $y_nmos $gate_w top [expr {-$x_inner - 0.4}] [expr {$x_inner + 0.4}]]
set cross_off_y [gate_line $y_pmos $gate_w bottom [expr {-$x_inner - 0.4}] [expr {$x_inner + 0.4}]]
set straight_off_y [gate_line $y_pmos $gate_w top [expr {-$x_outer - 0.6}] [expr {$x_outer + 0.6}]]

# COLUMNS AND BUSES
# Each column joins the NMOS and PMOS strips below it. The outputs join their two
# columns in Metal2, and each hold node runs on a Metal3 bus to its capacitor.
set half_column [expr {$column_w / 2.0}]
dict for {column net} $columns {
    switch $net {
        outp - outn {set top [expr {$y_out + 0.15}]}
        cmp_p {set top [expr {$y_cmp_p + 0.15}]}
        cmp_n {set top [expr {$y_cmp_n + 0.15}]}
    }
    rect metal2 [expr {$column - $half_column}] [expr {$y_nmos - 0.25}] [expr {$column + $half_column}] $top
    if {$net eq "cmp_p"} {via via2 metal2 metal3 $column $y_cmp_p}
    if {$net eq "cmp_n"} {via via2 metal2 metal3 $column $y_cmp_n}
}
foreach side {-1 1} {
    set x1 [expr {$side * ($x_outer - $half_pitch)}]
    set x2 [expr {$side * ($x_inner + $half_pitch)}]
    rect metal2 [expr {min($x1, $x2) - $half_column}] [expr {$y_out - 0.15}] [expr {max($x1, $x2) + $half_column}] [expr {$y_out + 0.15}]
}

# HOLD CAPACITORS
# Mirror images about x = 0. Each top plate lands on an island below its plate
# at the same distance from the centre, and each bottom plate reaches vss from
# inside at its outer edge.
set cap_box [expr {$hold_side + 1.2}]
set x_island 4.0
set x_vss 6.0
cap hold_p $hold_side [expr {-$cap_gap / 2.0 - $cap_box}] $y_cap
cap hold_n $hold_side [expr {$cap_gap / 2.0}] $y_cap
foreach {side net y_bus} [list -1 cmp_p $y_cmp_p 1 cmp_n $y_cmp_n] {
    set x [expr {$side * $x_island}]
    set column [expr {$side * ($x_outer + $half_pitch)}]
    rect metal3 [expr {min($x, $column) - 0.2}] [expr {$y_bus - 0.2}] [expr {max($x, $column) + 0.2}] [expr {$y_bus + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y_bus - 0.2}] [expr {$x + 0.2}] [expr {$y_cap - 1.5}]
    square via3 $x [expr {$y_cap - 1.5}] 0.15
    square metal3 $x [expr {$y_cap - 1.5}] 0.3
    island $x [expr {$y_cap - 1.5}]
    rect metal6 [expr {$x - 0.9}] [expr {$y_cap - 1.5}] [expr {$x + 0.9}] [expr {$y_cap + 4.0}]

    set x [expr {$side * $x_vss}]
    rect metal3 [expr {$x - 0.2}] [expr {$y_ptap - 0.2}] [expr {$x + 0.2}] [expr {$y_cap + 1.7}]
    stack $x $y_ptap metal1 metal3
    square via3 $x [expr {$y_cap + 1.5}] 0.15
    square metal3 $x [expr {$y_cap + 1.5}] 0.3
    to_metal5 $x [expr {$y_cap + 1.5}]
}
rect metal3 [expr {-$x_outer - $half_pitch - 0.2}] [expr {$y_cmp_p - 0.2}] [expr {$x_inner + $half_pitch + 0.2}] [expr {$y_cmp_p + 0.2}]
rect metal3 [expr {-$x_inner - $half_pitch - 0.2}] [expr {$y_cmp_n - 0.2}] [expr {$x_outer + $half_pitch + 0.2}] [expr {$y_cmp_n + 0.2}]

# WELL AND TIES
rect nwell [expr {-$x_outer - 1.5}] $nwell_low [expr {$x_outer + 1.5}] $nwell_high
tie n [expr {-$x_outer - 0.9}] [expr {$x_outer + 0.9}] $y_ntap
tie p [expr {-$x_vss - 0.3}] [expr {$x_vss + 0.3}] $y_ptap

# PORTS
port_label outp metal2 [expr {-($x_outer + $x_inner) / 2.0}] $y_out 1
port_label outn metal2 [expr {($x_outer + $x_inner) / 2.0}] $y_out 2
port_label straight_on metal1 [expr {-$x_outer - 0.4}] $straight_on_y 3
port_label straight_off metal1 [expr {-$x_outer - 0.4}] $straight_off_y 4
port_label cross_on metal1 [expr {-$x_inner - 0.25}] $cross_on_y 5
port_label cross_off metal1 [expr {-$x_inner - 0.25}] $cross_off_y 6
port_label cmp_p metal3 -$x_island [expr {$y_cmp_p + 1.0}] 7
port_label cmp_n metal3 $x_island [expr {$y_cmp_p + 1.0}] 8
port_label vdd metal1 0 $y_ntap 9
port_label vss metal1 0 $y_ptap 10

# GDS
select top cell
file mkdir $out_dir
gds write $out_dir/sense.gds
quit -noprompt
