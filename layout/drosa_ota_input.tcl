set input_units [units]
set input_snap [snap]
load drosa_ota_input
box -1000um -1000um 1000um 1000um
select area
delete
erase labels

# HELPERS
proc input_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc input_box {x1 y1 x2 y2} {
    box [input_snap $x1]um [input_snap $y1]um [input_snap $x2]um [input_snap $y2]um
}

proc input_rect {layer x1 y1 x2 y2} {
    input_box $x1 $y1 $x2 $y2
    paint $layer
}

proc input_via1 {x y} {
    input_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    input_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    input_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc input_via2 {x y} {
    input_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    input_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    input_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc input_stack {x y} {
    input_via1 $x $y
    input_via2 $x $y
}

# Generator calls must see the magicrc's own units and snap.
# Device cells take the cell's prefix, so that other parts of the core never share them.
proc input_pfet {role w l nf} {
    set name drosa_ota_input_$role
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    units default
    snap lambda
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w $w l $l nf $nf topc 1 botc 0 viagb 100 viagt 100]
    cellname rename $generated $name
    set bbox [cellname list property $name FIXED_BBOX]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    return [dict create name $name w $w l $l nf $nf width $width height $height]
}

proc input_place {device x y instance} {
    input_box $x $y $x $y
    getcell [dict get $device name]
    identify $instance
}

# Source and drain strip centres, gate pads and strip span of a placed device,
# from the generator's fixed pitch of l + 0.29 um.
proc input_strip_x {device x index} {
    set pitch [expr {[dict get $device l] + 0.29}]
    return [expr {$x + [dict get $device width] / 2.0 + ($index - [dict get $device nf] / 2.0) * $pitch}]
}

proc input_strip_y {device y} {
    set bottom [expr {$y + ([dict get $device height] - [dict get $device w]) / 2.0}]
    return [list $bottom [expr {$bottom + [dict get $device w]}]]
}

proc input_gate_bar {device x y} {
    set pitch [expr {[dict get $device l] + 0.29}]
    set half [expr {[dict get $device nf] * $pitch / 2.0 - 0.145}]
    set centre [expr {$x + [dict get $device width] / 2.0}]
    set bottom [expr {$y + [dict get $device height] - 0.625}]
    input_rect metal1 [expr {$centre - $half + 0.02}] $bottom [expr {$centre + $half - 0.02}] [expr {$bottom + 0.32}]
    return [expr {$bottom + 0.16}]
}

# Tie every terminal of a dummy to its ring on metal1.
proc input_dummy_short {device x y} {
    set nf [dict get $device nf]
    lassign [input_strip_y $device $y] bottom top
    set left [expr {[input_strip_x $device $x 0] - 0.115}]
    set right [expr {[input_strip_x $device $x $nf] + 0.115}]
    input_rect metal1 $left [expr {$top - 0.5}] $right [expr {$y + [dict get $device height]}]
}

proc input_strap {device x y strips ystrap} {
    foreach index $strips {
        input_via1 [input_strip_x $device $x $index] $ystrap
    }
}

# DEVICES
set pair [input_pfet pair 10 1 20]
set pair_dummy [input_pfet pair_dummy 10 1 2]
set tail [input_pfet tail 4 2 9]
set tail_dummy [input_pfet tail_dummy 4 2 1]

set pair_w [dict get $pair width]
set pair_h [dict get $pair height]
set dummy_w [dict get $pair_dummy width]
set tail_w [dict get $tail width]
set tail_h [dict get $tail height]
set tail_dummy_w [dict get $tail_dummy width]

# FLOORPLAN
# Pair bounding boxes 1.9 um apart leave 1.37 um between the wells.
set gap 1.9
set x_dummy_left 3.0
set x_a1 [expr {$x_dummy_left + $dummy_w + $gap}]
set x_b1 [expr {$x_a1 + $pair_w + $gap}]
set x_b2 [expr {$x_b1 + $pair_w + $gap}]
set x_a2 [expr {$x_b2 + $pair_w + $gap}]
set x_dummy_right [expr {$x_a2 + $pair_w + $gap}]
set cell_w [input_snap [expr {$x_dummy_right + $dummy_w + 1.5}]]
set x_centre [expr {($x_a1 + $x_a2 + $pair_w) / 2.0}]

set y_vdd_top 2.0
set y_tail 1.2
set y_pair [expr {$y_tail + $tail_h + 2.4}]
set y_pair_top [expr {$y_pair + $pair_h}]
set y_inp [expr {$y_pair_top + 1.25}]
set y_vg [expr {$y_inp + 1.8}]
set y_inn [expr {$y_vg + 1.8}]
set cell_h [input_snap [expr {$y_inn + 1.7}]]

set x_tail [expr {$x_centre - $tail_w / 2.0}]
# Tail dummies sit 0.5 um off the tail so that the tap rings stay apart. The wells are bridged.
set x_tail_left [expr {$x_tail - $tail_dummy_w - 0.5}]
set x_tail_right [expr {$x_tail + $tail_w + 0.5}]

# PAIR ROW
input_place $pair_dummy $x_dummy_left $y_pair XD1
input_place $pair $x_a1 $y_pair XM2
input_place $pair $x_b1 $y_pair XM3
input_place $pair $x_b2 $y_pair XM4
input_place $pair $x_a2 $y_pair XM5
input_place $pair_dummy $x_dummy_right $y_pair XD2

# TAIL ROW
input_place $tail_dummy $x_tail_left $y_tail XD3
input_place $tail $x_tail $y_tail XM1
input_place $tail_dummy $x_tail_right $y_tail XD4

# PAIR STRAPS
lassign [input_strip_y $pair $y_pair] pair_bottom pair_top
set y_src [expr {$pair_bottom + 1.5}]
set y_fold_p [expr {$pair_bottom + 6.0}]
set y_fold_n [expr {$pair_bottom + 7.5}]
set sources {}
set drains {}
for {set index 0} {$index <= 20} {incr index} {
    if {$index % 2 == 0} {lappend sources $index} else {lappend drains $index}
}

set strap_left [expr {[input_strip_x $pair $x_a1 0] - 0.3}]
set strap_right [expr {[input_strip_x $pair $x_a2 20] + 0.3}]
input_rect metal2 0 [expr {$y_src - 0.3}] $cell_w [expr {$y_src + 0.3}]
input_rect metal2 $strap_left [expr {$y_fold_p - 0.3}] $strap_right [expr {$y_fold_p + 0.3}]
input_rect metal2 $strap_left [expr {$y_fold_n - 0.3}] $strap_right [expr {$y_fold_n + 0.3}]

foreach x [list $x_a1 $x_b1 $x_b2 $x_a2] {
    input_strap $pair $x $y_pair $sources $y_src
}
foreach x [list $x_a1 $x_a2] {
    input_strap $pair $x $y_pair $drains $y_fold_p
}
foreach x [list $x_b1 $x_b2] {
    input_strap $pair $x $y_pair $drains $y_fold_n
}

# PAIR GATES AND WELLS
# The vg bus runs between the two well buses, and all three end together, so that
# inp_int and inn_int couple equally to it.
set bus_right [expr {$x_a2 + $pair_w / 2.0 + 2.4}]
foreach x [list $x_a1 $x_b1 $x_b2 $x_a2] net {inp_int inn_int inn_int inp_int} {
    set y_bar [input_gate_bar $pair $x $y_pair]
    set x_gate [expr {$x + $pair_w / 2.0 - 2.0}]
    input_stack $x_gate $y_bar
    input_rect metal3 [expr {$x_gate - 0.4}] [expr {$y_bar - 0.2}] [expr {$x_gate + 0.4}] [expr {$y_vg + 0.4}]
    input_via2 $x_gate $y_vg

    set x_well [expr {$x + $pair_w / 2.0 + 2.0}]
    set y_bus [expr {$net eq "inp_int" ? $y_inp : $y_inn}]
    input_stack $x_well [expr {$y_pair_top + 0.045}]
    input_rect metal3 [expr {$x_well - 0.4}] [expr {$y_pair_top - 0.2}] [expr {$x_well + 0.4}] [expr {$y_bus + 0.4}]
    input_via2 $x_well $y_bus

    input_box [expr {$x + 1.0}] [expr {$y_pair_top - 0.1}] [expr {$x + 1.5}] [expr {$y_pair_top + 0.1}]
    label $net c metal1
}
foreach y [list $y_inp $y_vg $y_inn] {
    input_rect metal2 0 [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
}

# FOLD RISERS
set x_fold_p [expr {$x_centre - 3.0}]
set x_fold_n [expr {$x_centre + 3.0}]
input_rect metal3 [expr {$x_fold_p - 0.6}] [expr {$y_fold_p - 0.3}] [expr {$x_fold_p + 0.6}] $cell_h
input_rect metal3 [expr {$x_fold_n - 0.6}] [expr {$y_fold_n - 0.3}] [expr {$x_fold_n + 0.6}] $cell_h
foreach offset {-0.3 0.3} {
    input_via2 [expr {$x_fold_p + $offset}] $y_fold_p
    input_via2 [expr {$x_fold_n + $offset}] $y_fold_n
}

# PAIR DUMMIES
foreach x [list $x_dummy_left $x_dummy_right] {
    input_dummy_short $pair_dummy $x $y_pair
    set x_riser [expr {$x + $dummy_w / 2.0}]
    input_stack $x_riser [expr {$y_pair - 0.045}]
    input_rect metal3 [expr {$x_riser - 0.4}] 0 [expr {$x_riser + 0.4}] [expr {$y_pair + 0.2}]
}

# TAIL
lassign [input_strip_y $tail $y_tail] tail_bottom tail_top
set y_tail_vdd [expr {$tail_bottom + 0.8}]
set y_tail_src [expr {$tail_bottom + 3.0}]
set tail_sources {0 2 4 6 8}
set tail_drains {1 3 5 7 9}
set tail_strap_left [expr {[input_strip_x $tail $x_tail 0] - 0.3}]
set tail_strap_right [expr {[input_strip_x $tail $x_tail 9] + 0.3}]
input_rect metal2 $tail_strap_left [expr {$y_tail_vdd - 0.25}] $tail_strap_right [expr {$y_tail_vdd + 0.25}]
input_rect metal2 $tail_strap_left [expr {$y_tail_src - 0.25}] $tail_strap_right [expr {$y_tail_src + 0.25}]
input_strap $tail $x_tail $y_tail $tail_sources $y_tail_vdd
input_strap $tail $x_tail $y_tail $tail_drains $y_tail_src

set y_vbp [input_gate_bar $tail $x_tail $y_tail]
for {set index 0} {$index < 9} {incr index} {
    input_via1 [expr {[input_strip_x $tail $x_tail $index] + ([dict get $tail l] + 0.29) / 2.0}] $y_vbp
}
input_rect metal2 0 [expr {$y_vbp - 0.16}] [expr {$tail_strap_right - 0.3}] [expr {$y_vbp + 0.16}]

foreach x [list $x_tail_left $x_tail_right] {
    input_rect nwell [expr {$x - 0.3}] [expr {$y_tail - 0.265}] [expr {$x + $tail_dummy_w + 0.3}] [expr {$y_tail + $tail_h + 0.265}]
    input_dummy_short $tail_dummy $x $y_tail
}

# SRC RISERS
foreach x [list $x_fold_p $x_fold_n] {
    input_rect metal3 [expr {$x - 0.4}] [expr {$y_tail_src - 0.2}] [expr {$x + 0.4}] [expr {$y_src + 0.2}]
    input_via2 $x $y_tail_src
    input_via2 $x $y_src
}

# VDD
input_rect metal3 0 0 $cell_w $y_vdd_top
input_rect metal1 [expr {$x_tail_left - 0.115}] [expr {$y_tail - 0.115}] [expr {$x_tail_right + $tail_dummy_w + 0.115}] [expr {$y_tail + 0.115}]
for {set x [expr {$x_tail_left + 1.0}]} {$x < $x_tail_right + $tail_dummy_w - 0.5} {set x [expr {$x + 2.0}]} {
    input_stack $x [expr {$y_tail - 0.045}]
}
foreach index {0 4 8} {
    set x [expr {[input_strip_x $tail $x_tail $index] + 1.145}]
    input_via2 $x $y_tail_vdd
    input_rect metal3 [expr {$x - 0.4}] [expr {$y_vdd_top - 0.2}] [expr {$x + 0.4}] [expr {$y_tail_vdd + 0.2}]
}

# PINS
set pin_rects [dict create]
proc input_pin {name number x1 y1 x2 y2} {
    upvar pin_rects pin_rects
    input_rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make $number
    dict lappend pin_rects $name [list metal3 [input_snap $x1] [input_snap $y1] [input_snap $x2] [input_snap $y2]]
}

input_pin vdd 1 0 0 $cell_w $y_vdd_top
foreach {name number y} [list vbp 2 $y_vbp vg 3 $y_vg src 4 $y_src inp_int 5 $y_inp inn_int 6 $y_inn] {
    input_via2 0.7 $y
    input_pin $name $number 0 [expr {$y - 0.7}] 1.4 [expr {$y + 0.7}]
}
input_pin fold_p 7 [expr {$x_fold_p - 0.6}] [expr {$cell_h - 1.4}] [expr {$x_fold_p + 0.6}] $cell_h
input_pin fold_n 8 [expr {$x_fold_n - 0.6}] [expr {$cell_h - 1.4}] [expr {$x_fold_n + 0.6}] $cell_h

# FINISH
input_box 0 0 $cell_w $cell_h
property FIXED_BBOX "0 0 [expr {round($cell_w * 200)}] [expr {round($cell_h * 200)}]"
save drosa_ota_input
writeall force

array unset ::pins_drosa_ota_input
array set ::pins_drosa_ota_input $pin_rects
set ::bbox_drosa_ota_input [list 0 0 $cell_w $cell_h]
units {*}$input_units
snap $input_snap
