namespace eval ::drosa_ota_input {

    # HELPERS
    proc on_grid {value} {
        return [format %.3f [expr {round($value * 200.0) / 200.0}]]
    }

    proc set_box {x1 y1 x2 y2} {
        box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    }

    proc paint_rect {layer x1 y1 x2 y2} {
        set_box $x1 $y1 $x2 $y2
        paint $layer
    }

    proc via1_at {x y} {
        paint_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        paint_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2_at {x y} {
        paint_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc stack_at {x y} {
        via1_at $x $y
        via2_at $x $y
    }

    # Generator calls must see the magicrc's own units and snap.
    # Device cells take the cell's prefix, so that other parts of the core never share them.
    proc make_pfet {role w l nf} {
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

    proc place_device {device x y instance} {
        set_box $x $y $x $y
        getcell [dict get $device name]
        identify $instance
    }

    # Source and drain strip centres, gate pads and strip span of a placed device,
    # from the generator's fixed pitch of l + 0.29 um.
    proc strip_x {device x index} {
        set pitch [expr {[dict get $device l] + 0.29}]
        return [expr {$x + [dict get $device width] / 2.0 + ($index - [dict get $device nf] / 2.0) * $pitch}]
    }

    proc strip_y {device y} {
        set bottom [expr {$y + ([dict get $device height] - [dict get $device w]) / 2.0}]
        return [list $bottom [expr {$bottom + [dict get $device w]}]]
    }

    proc gate_bar {device x y} {
        set pitch [expr {[dict get $device l] + 0.29}]
        set half [expr {[dict get $device nf] * $pitch / 2.0 - 0.145}]
        set centre [expr {$x + [dict get $device width] / 2.0}]
        set bottom [expr {$y + [dict get $device height] - 0.625}]
        paint_rect metal1 [expr {$centre - $half + 0.02}] $bottom [expr {$centre + $half - 0.02}] [expr {$bottom + 0.32}]
        return [expr {$bottom + 0.16}]
    }

    # Tie every terminal of a dummy to its ring on metal1.
    proc short_dummy {device x y} {
        set nf [dict get $device nf]
        lassign [strip_y $device $y] bottom top
        set left [expr {[strip_x $device $x 0] - 0.115}]
        set right [expr {[strip_x $device $x $nf] + 0.115}]
        paint_rect metal1 $left [expr {$top - 0.5}] $right [expr {$y + [dict get $device height]}]
    }

    proc strap_strips {device x y strips ystrap} {
        foreach index $strips {
            via1_at [strip_x $device $x $index] $ystrap
        }
    }

    proc add_pin {name number x1 y1 x2 y2} {
        upvar pin_rects pin_rects
        paint_rect metal3 $x1 $y1 $x2 $y2
        label $name c metal3
        port make $number
        dict lappend pin_rects $name [list metal3 [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]]
    }

    proc draw {} {
        set saved_units [units]
        set saved_snap [snap]
        load drosa_ota_input
        box -1000um -1000um 1000um 1000um
        select area
        delete
        erase labels

        # DEVICES
        set pair [make_pfet pair 10 1 20]
        set pair_dummy [make_pfet pair_dummy 10 1 2]
        set tail [make_pfet tail 4 2 9]
        set tail_dummy [make_pfet tail_dummy 4 2 1]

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
        set cell_w [on_grid [expr {$x_dummy_right + $dummy_w + 1.5}]]
        set x_centre [expr {($x_a1 + $x_a2 + $pair_w) / 2.0}]

        set y_vdd_top 2.0
        set y_tail 1.2
        set y_pair [expr {$y_tail + $tail_h + 2.4}]
        set y_pair_top [expr {$y_pair + $pair_h}]
        set y_inp [expr {$y_pair_top + 1.25}]
        set y_vg [expr {$y_inp + 1.8}]
        set y_inn [expr {$y_vg + 1.8}]
        set cell_h [on_grid [expr {$y_inn + 1.7}]]

        set x_tail [expr {$x_centre - $tail_w / 2.0}]
        # Tail dummies sit 0.5 um off the tail so that the tap rings stay apart. The wells are bridged.
        set x_tail_left [expr {$x_tail - $tail_dummy_w - 0.5}]
        set x_tail_right [expr {$x_tail + $tail_w + 0.5}]

        # PAIR ROW
        place_device $pair_dummy $x_dummy_left $y_pair XD1
        place_device $pair $x_a1 $y_pair XM2
        place_device $pair $x_b1 $y_pair XM3
        place_device $pair $x_b2 $y_pair XM4
        place_device $pair $x_a2 $y_pair XM5
        place_device $pair_dummy $x_dummy_right $y_pair XD2

        # TAIL ROW
        place_device $tail_dummy $x_tail_left $y_tail XD3
        place_device $tail $x_tail $y_tail XM1
        place_device $tail_dummy $x_tail_right $y_tail XD4

        # PAIR STRAPS
        lassign [strip_y $pair $y_pair] pair_bottom pair_top
        set y_src [expr {$pair_bottom + 1.5}]
        set y_fold_p [expr {$pair_bottom + 6.0}]
        set y_fold_n [expr {$pair_bottom + 7.5}]
        set sources {}
        set drains {}
        for {set index 0} {$index <= [dict get $pair nf]} {incr index} {
            if {$index % 2 == 0} {lappend sources $index} else {lappend drains $index}
        }

        set strap_left [expr {[strip_x $pair $x_a1 0] - 0.3}]
        set strap_right [expr {[strip_x $pair $x_a2 [dict get $pair nf]] + 0.3}]
        paint_rect metal2 0 [expr {$y_src - 0.3}] $cell_w [expr {$y_src + 0.3}]
        paint_rect metal2 $strap_left [expr {$y_fold_p - 0.3}] $strap_right [expr {$y_fold_p + 0.3}]
        paint_rect metal2 $strap_left [expr {$y_fold_n - 0.3}] $strap_right [expr {$y_fold_n + 0.3}]

        foreach x [list $x_a1 $x_b1 $x_b2 $x_a2] {
            strap_strips $pair $x $y_pair $sources $y_src
        }
        foreach x [list $x_a1 $x_a2] {
            strap_strips $pair $x $y_pair $drains $y_fold_p
        }
        foreach x [list $x_b1 $x_b2] {
            strap_strips $pair $x $y_pair $drains $y_fold_n
        }

        # PAIR GATES AND WELLS
        # The vg bus runs between the two well buses, and all three end together, so that
        # inp_int and inn_int couple equally to it.
        set bus_right [expr {$x_a2 + $pair_w / 2.0 + 2.4}]
        foreach x [list $x_a1 $x_b1 $x_b2 $x_a2] net {inp_int inn_int inn_int inp_int} {
            set y_bar [gate_bar $pair $x $y_pair]
            set x_gate [expr {$x + $pair_w / 2.0 - 2.0}]
            stack_at $x_gate $y_bar
            paint_rect metal3 [expr {$x_gate - 0.4}] [expr {$y_bar - 0.2}] [expr {$x_gate + 0.4}] [expr {$y_vg + 0.4}]
            via2_at $x_gate $y_vg

            set x_well [expr {$x + $pair_w / 2.0 + 2.0}]
            set y_bus [expr {$net eq "inp_int" ? $y_inp : $y_inn}]
            stack_at $x_well [expr {$y_pair_top + 0.045}]
            paint_rect metal3 [expr {$x_well - 0.4}] [expr {$y_pair_top - 0.2}] [expr {$x_well + 0.4}] [expr {$y_bus + 0.4}]
            via2_at $x_well $y_bus

            paint_rect metal1 [expr {$x + 1.0}] [expr {$y_pair_top - 0.1}] [expr {$x + 1.5}] [expr {$y_pair_top + 0.1}]
            label $net c metal1
        }
        foreach y [list $y_inp $y_vg $y_inn] {
            paint_rect metal2 0 [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
        }

        # FOLD RISERS
        set x_fold_p [expr {$x_centre - 3.0}]
        set x_fold_n [expr {$x_centre + 3.0}]
        paint_rect metal3 [expr {$x_fold_p - 0.6}] [expr {$y_fold_p - 0.3}] [expr {$x_fold_p + 0.6}] $cell_h
        paint_rect metal3 [expr {$x_fold_n - 0.6}] [expr {$y_fold_n - 0.3}] [expr {$x_fold_n + 0.6}] $cell_h
        foreach offset {-0.3 0.3} {
            via2_at [expr {$x_fold_p + $offset}] $y_fold_p
            via2_at [expr {$x_fold_n + $offset}] $y_fold_n
        }

        # PAIR DUMMIES
        foreach x [list $x_dummy_left $x_dummy_right] {
            short_dummy $pair_dummy $x $y_pair
            set x_riser [expr {$x + $dummy_w / 2.0}]
            stack_at $x_riser [expr {$y_pair - 0.045}]
            paint_rect metal3 [expr {$x_riser - 0.4}] 0 [expr {$x_riser + 0.4}] [expr {$y_pair + 0.2}]
        }

        # TAIL
        lassign [strip_y $tail $y_tail] tail_bottom tail_top
        set y_tail_vdd [expr {$tail_bottom + 0.8}]
        set y_tail_src [expr {$tail_bottom + 3.0}]
        set tail_sources {}
        set tail_drains {}
        for {set index 0} {$index <= [dict get $tail nf]} {incr index} {
            if {$index % 2 == 0} {lappend tail_sources $index} else {lappend tail_drains $index}
        }
        set tail_strap_left [expr {[strip_x $tail $x_tail 0] - 0.3}]
        set tail_strap_right [expr {[strip_x $tail $x_tail [dict get $tail nf]] + 0.3}]
        paint_rect metal2 $tail_strap_left [expr {$y_tail_vdd - 0.25}] $tail_strap_right [expr {$y_tail_vdd + 0.25}]
        paint_rect metal2 $tail_strap_left [expr {$y_tail_src - 0.25}] $tail_strap_right [expr {$y_tail_src + 0.25}]
        strap_strips $tail $x_tail $y_tail $tail_sources $y_tail_vdd
        strap_strips $tail $x_tail $y_tail $tail_drains $y_tail_src

        set y_vbp [gate_bar $tail $x_tail $y_tail]
        for {set index 0} {$index < [dict get $tail nf]} {incr index} {
            via1_at [expr {[strip_x $tail $x_tail $index] + ([dict get $tail l] + 0.29) / 2.0}] $y_vbp
        }
        paint_rect metal2 0 [expr {$y_vbp - 0.16}] [expr {$tail_strap_right - 0.3}] [expr {$y_vbp + 0.16}]

        foreach x [list $x_tail_left $x_tail_right] {
            paint_rect nwell [expr {$x - 0.3}] [expr {$y_tail - 0.265}] [expr {$x + $tail_dummy_w + 0.3}] [expr {$y_tail + $tail_h + 0.265}]
            short_dummy $tail_dummy $x $y_tail
        }

        # SRC RISERS
        foreach x [list $x_fold_p $x_fold_n] {
            paint_rect metal3 [expr {$x - 0.4}] [expr {$y_tail_src - 0.2}] [expr {$x + 0.4}] [expr {$y_src + 0.2}]
            via2_at $x $y_tail_src
            via2_at $x $y_src
        }

        # VDD
        paint_rect metal3 0 0 $cell_w $y_vdd_top
        paint_rect metal1 [expr {$x_tail_left - 0.115}] [expr {$y_tail - 0.115}] [expr {$x_tail_right + $tail_dummy_w + 0.115}] [expr {$y_tail + 0.115}]
        for {set x [expr {$x_tail_left + 1.0}]} {$x < $x_tail_right + $tail_dummy_w - 0.5} {set x [expr {$x + 2.0}]} {
            stack_at $x [expr {$y_tail - 0.045}]
        }
        foreach index {0 4 8} {
            set x [expr {[strip_x $tail $x_tail $index] + 1.145}]
            via2_at $x $y_tail_vdd
            paint_rect metal3 [expr {$x - 0.4}] [expr {$y_vdd_top - 0.2}] [expr {$x + 0.4}] [expr {$y_tail_vdd + 0.2}]
        }

        # PINS
        set pin_rects [dict create]

        add_pin vdd 1 0 0 $cell_w $y_vdd_top
        foreach {name number y} [list vbp 2 $y_vbp vg 3 $y_vg src 4 $y_src inp_int 5 $y_inp inn_int 6 $y_inn] {
            via2_at 0.7 $y
            add_pin $name $number 0 [expr {$y - 0.7}] 1.4 [expr {$y + 0.7}]
        }
        add_pin fold_p 7 [expr {$x_fold_p - 0.6}] [expr {$cell_h - 1.4}] [expr {$x_fold_p + 0.6}] $cell_h
        add_pin fold_n 8 [expr {$x_fold_n - 0.6}] [expr {$cell_h - 1.4}] [expr {$x_fold_n + 0.6}] $cell_h

        # FINISH
        set_box 0 0 $cell_w $cell_h
        property FIXED_BBOX "0 0 [expr {round($cell_w * 200)}] [expr {round($cell_h * 200)}]"
        save drosa_ota_input
        writeall force

        array unset ::pins_drosa_ota_input
        array set ::pins_drosa_ota_input $pin_rects
        set ::bbox_drosa_ota_input [list 0 0 $cell_w $cell_h]
        units {*}$saved_units
        snap $saved_snap
    }
}

::drosa_ota_input::draw
