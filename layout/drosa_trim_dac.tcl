namespace eval ::drosa_trim_dac {

# PLACEMENT TABLE
# One line a row of units, bottom row first; digits are bits, F the fixed unit, H the half unit.
# Every row reads the same as its mirror row backwards, so each bit is centred on the middle unit.
variable table {
    55555
    54545
    45354
    54545
    45354
    32523
    10FH1
    32523
    45354
    54545
    45354
    54545
    55555
}

# UNIT GRID
variable unit_width 22.6
variable unit_height 10.0
variable section_x 11.3
variable section_y {8.7 7.2 5.7 4.2}
variable switch_y 1.6
variable hole {3.4 0.9 7.8 3.0}

# STRIP X IN A UNIT
array set strip {vdd 0.44 on_bar 1.2 out_a 3.6 vss 5.6 out_b 8.1 on 10.0 vdac 12.0}

# TRACKS IN A ROW
# fold_n and fold_p take the outer tracks with 1 um or more to their neighbours, which keeps
# the wiring on the folded nodes low. They swap sides every row, so a row boundary
# never puts fold_n beside fold_p.
variable fixed_slots {vdd vss vdac}
variable edge_tracks {0.9 9.4}

# CELL FRAME
variable array_x 19.5
variable array_y 26.0
variable columns 7
variable rows 15
variable trunk_nets {vss vdac code0 code1 code2 code3 code4 code5 half
                     code0_n code1_n code2_n code3_n code4_n code5_n half_n}
variable controls {code0 code1 code2 code3 code4 code5 half}

proc um {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc i {value} {
    return "[expr {round($value * 200)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tap {kind x y} {
    rect ${kind}diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect ${kind}diffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

proc slot_y {index} {
    return [expr {2.35 + 0.7 * $index}]
}

# Every unit and dummy carries its own n-tap on the vdd track, because the ring alone
# leaves the far sections more than 15 um from a tap (LU.3).
proc well_tap {} {
    set y [slot_y 0]
    tap nsub 12.8 $y
    via1 12.8 $y
    via2 12.8 $y
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
}

proc clear {cell} {
    load $cell
    box values -1000000i -1000000i 1000000i 1000000i
    select area
    delete
}

# DEVICES
# The generators need the magicrc's snap setting before every call.
proc generate {kind w l topc botc} {
    snap lambda
    return [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w $w l $l nf 1 guard 0 topc $topc botc $botc]
}

proc devices {} {
    variable section
    variable switch_n
    variable switch_p
    variable inverter_n
    variable inverter_p
    set section [generate pfet_01v8_lvt 0.5 20 1 0]
    set switch_n [generate nfet_01v8_lvt 0.42 0.15 0 1]
    set switch_p [generate pfet_01v8_lvt 0.42 0.35 0 1]
    set inverter_n [generate nfet_01v8_lvt 0.42 0.15 1 0]
    set inverter_p [generate pfet_01v8_lvt 1 0.35 0 1]
}

# STACK OF FOUR SECTIONS
# Sections run from vdd at the top to the drain at the bottom, joined right, left, right.
proc stack {} {
    variable section
    variable section_x
    variable section_y
    foreach y $section_y {
        place $section $section_x $y
    }
    set left_pad [expr {$section_x - 10.03}]
    set right_pad [expr {$section_x + 10.03}]
    foreach y $section_y {
        rect metal1 0.28 [expr {$y - 0.43}] $left_pad [expr {$y + 0.07}]
        rect metal1 $right_pad [expr {$y - 0.43}] [expr {$section_x + 10.8}] [expr {$y + 0.07}]
    }
    lassign $section_y top upper lower bottom
    rect metal1 [expr {$section_x + 10.5}] [expr {$upper - 0.43}] [expr {$section_x + 10.8}] [expr {$top + 0.07}]
    rect metal1 0.28 [expr {$lower - 0.43}] 0.6 [expr {$upper + 0.07}]
    rect metal1 [expr {$section_x + 10.5}] [expr {$bottom - 0.43}] [expr {$section_x + 10.8}] [expr {$lower + 0.07}]
}

# MATCHED UNIT WITH ITS STEERING
proc unit {} {
    variable switch_n
    variable switch_p
    variable unit_width
    variable unit_height
    variable section_y
    variable switch_y
    variable hole
    variable strip
    clear drosa_trim_dac_unit

    rect nwell 0 0 $unit_width $unit_height
    box values {*}[lmap value $hole {i $value}]
    erase nwell
    stack

    set y $switch_y
    place $switch_p 2.2 $y
    place $switch_n 4.4 $y
    place $switch_n 6.8 $y
    place $switch_p 9.0 $y
    tap psub 5.6 $y
    well_tap

    # DRAIN TO THE FOUR GATES
    set bottom [lindex $section_y end]
    rect metal1 0.28 2.53 0.6 [expr {$bottom + 0.07}]
    mcon 0.445 2.7
    rect locali 0.35 2.6 8.765 2.8
    foreach x {2.2 4.4 6.8 9.0} offset {0.32 0.22 0.22 0.32} {
        set left [expr {$x - $offset - 0.085}]
        rect locali $left [expr {$y - 0.05}] [expr {$left + 0.17}] 2.8
    }

    # OUTPUT SIDES
    rect metal1 2.405 1.57 2.635 3.37
    rect metal1 4.505 1.545 4.735 3.37
    rect metal1 2.405 3.05 4.735 3.37
    rect metal1 6.905 1.545 7.135 3.37
    rect metal1 9.205 1.57 9.435 3.37
    rect metal1 6.905 3.05 9.435 3.37
    via1 $strip(out_a) 3.21
    via1 $strip(out_b) 3.21

    # GATES
    rect metal1 4.255 0.45 4.545 [expr {$y - 0.215}]
    rect metal1 8.845 0.45 9.155 [expr {$y - 0.235}]
    rect metal1 4.255 0.45 10.16 0.77
    via1 $strip(on) 0.61
    rect locali 1.04 0.8 6.885 0.97
    rect locali 2.115 0.8 2.285 [expr {$y - 0.265}]
    rect locali 6.715 0.8 6.885 [expr {$y - 0.245}]
    rect metal1 2.045 [expr {$y - 0.53}] 2.355 [expr {$y - 0.235}]
    rect metal1 6.655 [expr {$y - 0.51}] 6.945 [expr {$y - 0.215}]
    mcon $strip(on_bar) 0.885
    via1 $strip(on_bar) 0.885
    via1 $strip(vss) $y
    foreach y $section_y {
        via1 $strip(vdac) [expr {$y + 0.39}]
    }
    via1 $strip(vdd) [expr {[lindex $section_y 0] - 0.18}]

    # STRIPS
    foreach net [array names strip] {
        rect metal2 [expr {$strip($net) - 0.2}] 0.15 [expr {$strip($net) + 0.2}] [expr {$unit_height - 0.15}]
    }
    save drosa_trim_dac_unit
}

# DUMMY UNIT
# Same outline and sections as a unit, every terminal on vdd.
proc dummy {} {
    variable section
    variable section_x
    variable section_y
    variable unit_width
    variable unit_height
    variable strip
    clear drosa_trim_dac_dummy
    rect nwell 0 0 $unit_width $unit_height
    foreach y $section_y {
        place $section $section_x $y
    }
    set top [expr {[lindex $section_y 0] + 0.6}]
    set bottom [expr {[lindex $section_y end] - 0.6}]
    rect metal1 0.28 $bottom [expr {$section_x - 9.95}] $top
    rect metal1 [expr {$section_x + 9.95}] $bottom [expr {$section_x + 10.8}] $top
    via1 $strip(vdd) 6.5
    well_tap
    rect metal2 [expr {$strip(vdd) - 0.2}] 0.15 [expr {$strip(vdd) + 0.2}] [expr {$unit_height - 0.15}]
    save drosa_trim_dac_dummy
}

# COMPLEMENT INVERTER
# Origin on the joined gates; input strip at x 0, output strip at x 0.76.
proc inverter {} {
    variable inverter_n
    variable inverter_p
    clear drosa_trim_dac_inverter
    place $inverter_n 0 0
    place $inverter_p 0 1.6
    rect nwell -1.8 0.78 0.645 2.59
    rect metal1 -0.155 0.215 0.155 1.075
    via1 0 0.65
    rect metal1 0.105 -0.365 0.92 0.055
    rect metal1 0.205 1.28 0.92 1.7
    rect metal1 0.6 -0.365 0.92 1.7
    via1 0.76 0.65
    tap nsub -1.2 1.78
    rect metal1 -1.36 1.62 -0.205 1.94
    via1 -1.2 1.78
    tap psub -2.0 -0.15
    rect metal1 -2.16 -0.365 -0.105 0.055
    via1 -2.0 -0.15
    save drosa_trim_dac_inverter
}

# ARRAY, RING, ROUTING AND PINS
proc top {} {
    variable table
    variable unit_width
    variable unit_height
    variable array_x
    variable array_y
    variable columns
    variable rows
    variable strip
    variable fixed_slots
    variable edge_tracks
    variable trunk_nets
    variable controls
    clear drosa_trim_dac

    set array_right [expr {$array_x + $columns * $unit_width}]
    set array_top [expr {$array_y + $rows * $unit_height}]
    set table_rows [lreverse $table]
    set vdd_x [expr {$array_right + 0.95}]
    set fold_x(fold_n) [expr {$array_right + 2.9}]
    set fold_x(fold_p) [expr {$array_right + 4.9}]
    set width [expr {$array_right + 5.8}]
    set height [expr {$array_top + 4.0}]
    foreach net $trunk_nets {
        set trunk_x($net) [expr {2.2 + 0.9 * [lsearch $trunk_nets $net]}]
        set trunk_low($net) 1e9
        set trunk_high($net) -1e9
    }

    # UNITS AND DUMMIES
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $unit_height}]
        set slots {vdd}
        if {$row > 0 && $row < $rows - 1} {
            set line [lindex $table_rows [expr {$row - 1}]]
            set slots $fixed_slots
            foreach kind [lsort -unique [split $line ""]] {
                if {$kind eq "H"} {
                    lappend slots half half_n
                } elseif {$kind ne "F"} {
                    lappend slots code$kind code${kind}_n
                }
            }
        }
        foreach net $slots {
            set track($net) [expr {$y + [slot_y [lsearch $slots $net]]}]
        }
        if {[llength $slots] > 1} {
            set edges [expr {$row % 2 ? [lreverse $edge_tracks] : $edge_tracks}]
            foreach net {fold_n fold_p} edge $edges {
                set track($net) [expr {$y + $edge}]
                lappend slots $net
            }
        }

        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x + $column * $unit_width}]
            set inner [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
            if {!$inner} {
                place drosa_trim_dac_dummy $x $y
                via2 [expr {$x + $strip(vdd)}] $track(vdd)
                continue
            }
            place drosa_trim_dac_unit $x $y
            set kind [string index $line [expr {$column - 1}]]
            switch $kind {
                F {set links {on vss on_bar vdd out_a fold_n out_b fold_p}}
                H {set links {on half on_bar half_n out_a fold_p out_b vss}}
                default {set links [list on code$kind on_bar code${kind}_n out_a fold_n out_b fold_p]}
            }
            lappend links vdd vdd vss vss vdac vdac
            foreach {pin net} $links {
                via2 [expr {$x + $strip($pin)}] $track($net)
            }
        }

        # TRACKS
        foreach net $slots {
            set ty $track($net)
            if {[info exists trunk_x($net)]} {
                rect metal3 [expr {$trunk_x($net) - 0.2}] [expr {$ty - 0.2}] [expr {$array_right - 0.3}] [expr {$ty + 0.2}]
                via2 $trunk_x($net) $ty
                set trunk_high($net) [expr {max($trunk_high($net), $ty)}]
                set trunk_low($net) [expr {min($trunk_low($net), $ty)}]
            } elseif {$net eq "vdd"} {
                rect metal3 [expr {$array_x + 0.2}] [expr {$ty - 0.2}] [expr {$vdd_x + 0.2}] [expr {$ty + 0.2}]
                via2 $vdd_x $ty
            } else {
                set start [expr {$array_x + $unit_width + $strip(out_a) - 0.2}]
                rect metal3 $start [expr {$ty - 0.2}] [expr {$fold_x($net) + 0.2}] [expr {$ty + 0.2}]
                via2 $fold_x($net) $ty
                if {![info exists fold_low($net)]} {
                    set fold_low($net) $ty
                }
            }
        }
        array unset track
    }

    # N-TAP RING AT VDD
    set ring_left [expr {$array_x - 2.0}]
    set ring_bottom [expr {$array_y - 2.0}]
    set ring_right [expr {$array_right + 2.0}]
    set ring_top [expr {$array_top + 2.0}]
    rect nwell $ring_left $ring_bottom $array_x $ring_top
    rect nwell $array_right $ring_bottom $ring_right $ring_top
    rect nwell $ring_left $ring_bottom $ring_right $array_y
    rect nwell $ring_left $array_top $ring_right $ring_top
    set x1 [expr {$array_x - 1.2}]
    set x2 [expr {$array_right + 0.7}]
    set y1 [expr {$array_y - 1.2}]
    set y2 [expr {$array_top + 0.7}]
    foreach layer {nsubdiff locali metal1} {
        rect $layer $x1 $y1 [expr {$x1 + 0.5}] [expr {$y2 + 0.5}]
        rect $layer $x2 $y1 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        rect $layer $x1 $y1 [expr {$x2 + 0.5}] [expr {$y1 + 0.5}]
        rect $layer $x1 $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    foreach layer {nsubdiffcont viali} {
        rect $layer [expr {$x1 + 0.165}] [expr {$y1 + 0.6}] [expr {$x1 + 0.335}] [expr {$y2 - 0.1}]
        rect $layer [expr {$x2 + 0.165}] [expr {$y1 + 0.6}] [expr {$x2 + 0.335}] [expr {$y2 - 0.1}]
        rect $layer [expr {$x1 + 0.6}] [expr {$y1 + 0.165}] [expr {$x2 - 0.1}] [expr {$y1 + 0.335}]
        rect $layer [expr {$x1 + 0.6}] [expr {$y2 + 0.165}] [expr {$x2 - 0.1}] [expr {$y2 + 0.335}]
    }

    # SUPPLY STRIPS
    set pins(vss) [list [list metal3 0 0 $width 1.5]]
    set pins(vdd) [list [list metal3 0 2.1 $width 3.6]]
    rect metal3 0 0 $width 1.5
    rect metal3 0 2.1 $width 3.6
    rect metal2 [expr {$vdd_x - 0.2}] 2.65 [expr {$vdd_x + 0.2}] [expr {$y2 + 0.3}]
    via2 $vdd_x 2.85
    for {set y [expr {$y1 + 0.25}]} {$y < $y2 + 0.5} {set y [expr {$y + 5.0}]} {
        via1 $vdd_x $y
    }
    via1 $vdd_x [expr {$y2 + 0.25}]
    via2 $trunk_x(vss) 0.75
    set trunk_low(vss) 0.75

    # COMPLEMENT INVERTERS AND LEFT PINS
    set pin_nets {code0 code1 code2 code3 code4 code5 half vdac}
    foreach net $pin_nets {
        set y [expr {4.6 + 1.7 * [lsearch $pin_nets $net]}]
        rect metal3 0 [expr {$y - 0.65}] 1.4 [expr {$y + 0.65}]
        set pins($net) [list [list metal3 0 [expr {$y - 0.65}] 1.4 [expr {$y + 0.65}]]]
        set stub_end($net) $trunk_x($net)
        set pin_y($net) $y
        via2 $trunk_x($net) $y
        set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    }
    foreach net $controls {
        set index [lsearch $controls $net]
        set x [expr {19.5 + 4.0 * $index}]
        set inverter_y 6.0
        place drosa_trim_dac_inverter $x $inverter_y
        set in_y [expr {$inverter_y + 0.65}]
        set stub_end($net) $x
        rect metal2 [expr {$x - 0.2}] [expr {min($in_y, $pin_y($net)) - 0.2}] [expr {$x + 0.2}] [expr {max($in_y, $pin_y($net)) + 0.2}]
        via2 $x $pin_y($net)
        set out_x [expr {$x + 0.76}]
        set out_y [expr {17.9 + 0.85 * $index}]
        rect metal2 [expr {$out_x - 0.2}] [expr {$in_y - 0.2}] [expr {$out_x + 0.2}] [expr {$out_y + 0.2}]
        via2 $out_x $out_y
        rect metal3 [expr {$trunk_x(${net}_n) - 0.2}] [expr {$out_y - 0.2}] [expr {$out_x + 0.2}] [expr {$out_y + 0.2}]
        via2 $trunk_x(${net}_n) $out_y
        set trunk_low(${net}_n) [expr {min($trunk_low(${net}_n), $out_y)}]
        foreach {tap_x tap_y supply_y} {-1.2 1.78 2.85 -2.0 -0.15 0.75} {
            set tx [expr {$x + $tap_x}]
            rect metal2 [expr {$tx - 0.2}] [expr {$supply_y - 0.2}] [expr {$tx + 0.2}] [expr {$inverter_y + $tap_y + 0.2}]
            via2 $tx $supply_y
        }
    }
    foreach net $pin_nets {
        rect metal3 0 [expr {$pin_y($net) - 0.2}] [expr {$stub_end($net) + 0.2}] [expr {$pin_y($net) + 0.2}]
    }

    # TRUNKS
    foreach net $trunk_nets {
        rect metal2 [expr {$trunk_x($net) - 0.2}] [expr {$trunk_low($net) - 0.2}] [expr {$trunk_x($net) + 0.2}] [expr {$trunk_high($net) + 0.2}]
    }
    foreach net {fold_n fold_p} {
        set x $fold_x($net)
        rect metal2 [expr {$x - 0.2}] [expr {$fold_low($net) - 0.2}] [expr {$x + 0.2}] [expr {$height - 0.7}]
        via2 $x [expr {$height - 0.7}]
        rect metal3 [expr {$x - 0.7}] [expr {$height - 1.4}] [expr {$x + 0.7}] $height
        set pins($net) [list [list metal3 [expr {$x - 0.7}] [expr {$height - 1.4}] [expr {$x + 0.7}] $height]]
    }

    # PORTS
    set index 0
    foreach net {vdd vss vdac code0 code1 code2 code3 code4 code5 half fold_p fold_n} {
        lassign [lindex $pins($net) 0] layer px1 py1 px2 py2
        box values [i $px1] [i $py1] [i $px2] [i $py2]
        label $net c $layer
        port make [incr index]
    }

    array unset ::pins_drosa_trim_dac
    foreach net [array names pins] {
        set ::pins_drosa_trim_dac($net) [lmap shape $pins($net) {
            concat [lindex $shape 0] [lmap value [lrange $shape 1 end] {um $value}]
        }]
    }
    set ::bbox_drosa_trim_dac [list 0 0 [um $width] [um $height]]
    save drosa_trim_dac
}

# The generators need the magicrc's snap setting; the caller's is put back at the end.
set caller_snap [snap]
devices
unit
dummy
inverter
top
writeall force
snap $caller_snap
}
