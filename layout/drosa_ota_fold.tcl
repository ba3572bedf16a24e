namespace eval drosa_ota_fold {
    variable devices {}
    variable cache
}

# DRAWING HELPERS
proc drosa_ota_fold::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc drosa_ota_fold::um {value} {
    return [format %.3fum [grid $value]]
}

proc drosa_ota_fold::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc drosa_ota_fold::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drosa_ota_fold::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via1 and via2 are never stacked: via2 sits on the strap, via1 0.6 um to its right.
proc drosa_ota_fold::drop {x y} {
    via2 $x $y
    via1 [expr {$x + 0.6}] $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.76}] [expr {$y + 0.16}]
}

proc drosa_ota_fold::hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc drosa_ota_fold::strap {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.19}] \
        [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.19}]
}

# Tap strip 0.65 um high from y; metal1 runs from y + 0.21 to y + 0.44.
proc drosa_ota_fold::tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y $x2 [expr {$y + 0.65}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.49}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.24}] [expr {$x2 - 0.1}] [expr {$y + 0.41}]
    rect mcon [expr {$x1 + 0.14}] [expr {$y + 0.24}] [expr {$x2 - 0.14}] [expr {$y + 0.41}]
    rect metal1 [expr {$x1 + 0.08}] [expr {$y + 0.21}] [expr {$x2 - 0.08}] [expr {$y + 0.44}]
}

# DEVICE CELLS
# The generator leaves no terminal list, so contacts and channels are read back from the
# written .mag (0.005 um units, origin at the device centre).
proc drosa_ota_fold::read_device {name} {
    writeall force $name
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set strips {}
    set gates {}
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            continue
        }
        set shape [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        switch -- $layer {
            ndiffc - pdiffc { lappend strips $shape }
            polycont { lappend gates $shape }
            nmos - pmoslvt { set channel $shape }
            ndiff - pdiff {
                set x1 [expr {min($x1, [lindex $shape 0])}]
                set x2 [expr {max($x2, [lindex $shape 2])}]
            }
        }
        if {$layer ni {checkpaint nwell pwell}} {
            set y1 [expr {min($y1, [lindex $shape 1])}]
            set y2 [expr {max($y2, [lindex $shape 3])}]
        }
    }
    set centres {}
    foreach strip [lsort -real -index 0 $strips] {
        lappend centres [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    }
    set strip [lindex $strips 0]
    return [dict create name $name strips $centres \
        strip_y1 [lindex $strip 1] strip_y2 [lindex $strip 3] \
        gates [lsort -real -index 0 $gates] \
        channel_y1 [lindex $channel 1] channel_y2 [lindex $channel 3] \
        x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

proc drosa_ota_fold::device {kind w l nf} {
    variable cache
    variable devices
    set key "$kind $w $l $nf"
    if {![info exists cache($key)]} {
        units default
        snap lambda
        set generated [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
            w $w l $l nf $nf guard 0 topc 1 botc 0]
        snap internal
        set name drosa_ota_fold_[llength $devices]
        cellname rename $generated $name
        lappend devices $name
        set cache($key) [read_device $name]
    }
    return $cache($key)
}

# ROWS
# An instance is {kind w l nf diffusion_nets gate_nets}. Instances are placed left to right
# with 0.5 um between diffusions and the channel bottoms aligned.
proc drosa_ota_fold::row_width {instances} {
    set width 0
    foreach instance $instances {
        set cell [device {*}[lrange $instance 0 3]]
        set width [expr {$width + [dict get $cell x2] - [dict get $cell x1] + 0.5}]
    }
    return [expr {$width - 0.5}]
}

proc drosa_ota_fold::row_extent {instances} {
    set below 0
    set above 0
    foreach instance $instances {
        set cell [device {*}[lrange $instance 0 3]]
        set below [expr {max($below, [dict get $cell channel_y1] - [dict get $cell y1])}]
        set above [expr {max($above, [dict get $cell y2] - [dict get $cell channel_y1])}]
    }
    return [list $below $above]
}

# Returns placed instances: dict with absolute strip x, strip y range, gate pad boxes and nets.
proc drosa_ota_fold::place_row {instances x y} {
    set placed {}
    foreach instance $instances {
        lassign $instance kind w l nf nets gate_nets
        set cell [device $kind $w $l $nf]
        set origin_x [expr {$x - [dict get $cell x1]}]
        set origin_y [expr {$y - [dict get $cell channel_y1]}]
        box [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
        getcell [dict get $cell name] child 0 0 parent [um $origin_x] [um $origin_y]
        set strips {}
        foreach centre [dict get $cell strips] {
            lappend strips [expr {$centre + $origin_x}]
        }
        set gates {}
        foreach gate [dict get $cell gates] {
            lassign $gate a b c d
            lappend gates [list [expr {$a + $origin_x}] [expr {$b + $origin_y}] \
                [expr {$c + $origin_x}] [expr {$d + $origin_y}]]
        }
        lappend placed [dict create strips $strips nets $nets gates $gates gate_nets $gate_nets \
            strip_y1 [expr {[dict get $cell strip_y1] + $origin_y}] \
            strip_y2 [expr {[dict get $cell strip_y2] + $origin_y}] \
            x1 $x x2 [expr {$x + [dict get $cell x2] - [dict get $cell x1]}]]
        set x [expr {$x + [dict get $cell x2] - [dict get $cell x1] + 0.5}]
    }
    return $placed
}

# Supply strips and dummy gates go down to the tap below in metal1, and every strip gets a
# via1 on the track of its net if the row has one. Gate pads of one signal net are joined into one metal1 line,
# whose centre y is returned.
proc drosa_ota_fold::wire_row {placed supply tap_y tracks} {
    set gate_y 0
    set line_x1 1e9
    set line_x2 -1e9
    foreach instance $placed {
        set strips [dict get $instance strips]
        set nets [dict get $instance nets]
        set y1 [dict get $instance strip_y1]
        set y2 [dict get $instance strip_y2]
        foreach x $strips net $nets {
            if {$net eq $supply} {
                rect metal1 [expr {$x - 0.115}] [expr {$tap_y + 0.21}] [expr {$x + 0.115}] [expr {$y1 + 0.1}]
            }
            if {[dict exists $tracks $net]} {
                via1 $x [dict get $tracks $net]
            }
        }
        set index 0
        foreach gate [dict get $instance gates] net [dict get $instance gate_nets] {
            lassign $gate a b c d
            set gate_y [expr {($b + $d) / 2.0}]
            if {$net eq $supply} {
                # Dummy gate: bridge its pad to the supply strip on the nearer side
                if {$index == 0} {
                    set x [lindex $strips 0]
                    rect metal1 [expr {$x - 0.115}] [expr {$y2 - 0.3}] [expr {$a + 0.3}] [expr {$d + 0.03}]
                } else {
                    set x [lindex $strips end]
                    rect metal1 [expr {$c - 0.3}] [expr {$y2 - 0.3}] [expr {$x + 0.115}] [expr {$d + 0.03}]
                }
            } else {
                set line_x1 [expr {min($line_x1, $a - 0.06)}]
                set line_x2 [expr {max($line_x2, $c + 0.06)}]
            }
            incr index
        }
    }
    if {$line_x2 > $line_x1} {
        rect metal1 $line_x1 [expr {$gate_y - 0.115}] $line_x2 [expr {$gate_y + 0.115}]
    }
    return $gate_y
}

# Via1 on the gate line at the centre of the first signal finger, metal2 left to a strap
proc drosa_ota_fold::gate_to_strap {placed supply gate_y strap_x} {
    foreach instance $placed {
        foreach gate [dict get $instance gates] net [dict get $instance gate_nets] {
            if {$net ne $supply} {
                set x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
                via1 $x $gate_y
                hwire metal2 $gate_y $strap_x $x 0.32
                via2 $strap_x $gate_y
                return
            }
        }
    }
}

proc drosa_ota_fold::centre_y {placed} {
    set instance [lindex $placed 0]
    return [expr {([dict get $instance strip_y1] + [dict get $instance strip_y2]) / 2.0}]
}

proc drosa_ota_fold::span {placed} {
    return [list [dict get [lindex $placed 0] x1] [dict get [lindex $placed end] x2]]
}

# XM12 and XM13 have no net in common, so each group of fingers is its own instance
proc drosa_ota_fold::cascode_group {side nf} {
    if {$side eq "A"} {
        set source ml
        set drain mir
    } else {
        set source mr
        set drain ota_out
    }
    set nets [list $source]
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend nets [expr {$finger % 2 ? $source : $drain}]
    }
    return [list pfet_01v8_lvt 5 3 $nf $nets [lrepeat $nf vbpc]]
}

proc drosa_ota_fold::build {} {
    set caller_units [units]
    set caller_snap [snap]

    # ROW CONTENTS
    # Sinks: five rows of units L 8 in pairs that share a drain, A for XM6 (fold_p) and B for
    # XM7 (fold_n). The array is point-symmetric with A and B exchanged, so both sides have
    # their centroid at its centre. The middle row holds the odd unit of each side at a
    # diffusion break.
    set sink_pairs {{A B B A A} {B A A B B} {} {A A B B A} {B B A A B}}
    set sink_rows {}
    foreach pairs $sink_pairs {
        if {$pairs eq {}} {
            lappend sink_rows [list \
                {nfet_01v8 4.8 8 6 {vss vss fold_p vss fold_n vss fold_p} {vss vbn vbn vbn vbn vbn}} \
                {nfet_01v8 4.8 8 6 {fold_n vss fold_p vss fold_n vss vss} {vbn vbn vbn vbn vbn vss}}]
            continue
        }
        set nets {vss vss}
        foreach pair $pairs {
            lappend nets [expr {$pair eq "A" ? "fold_p" : "fold_n"}] vss
        }
        lappend nets vss
        lappend sink_rows [list [list nfet_01v8 4.8 8 12 $nets {vss vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vss}]]
    }

    set clamp_xm17 {nfet_01v8 1 1 1 {vss hold} {vbn}}
    set clamp_pair {nfet_01v8 2 0.5 2 {fold_p vss fold_n} {hold hold}}

    set nmos_dummy {nfet_01v8 5 4 1 {vss vss} {vss}}
    set nmos_cascode [list $nmos_dummy \
        {nfet_01v8 5 4 2 {fold_p mir fold_p} {vbnc vbnc}} \
        {nfet_01v8 5 4 4 {fold_n ota_out fold_n ota_out fold_n} {vbnc vbnc vbnc vbnc}} \
        {nfet_01v8 5 4 2 {fold_p mir fold_p} {vbnc vbnc}} \
        $nmos_dummy]

    set pmos_dummy {pfet_01v8_lvt 5 3 1 {vdd vdd} {vdd}}
    set cascode_rows {}
    foreach order {{A B A} {B A B} {A B A} {B A B}} {
        lassign $order outer inner
        lappend cascode_rows [list $pmos_dummy [cascode_group $outer 6] \
            [cascode_group $inner 12] [cascode_group $outer 6] $pmos_dummy]
    }

    # Mirror: XM10 (ml) and XM11 (mr) in pairs ABBA four times, sources on vdd
    set mirror_nets {vdd vdd}
    foreach pair [lrepeat 4 A B B A] {
        lappend mirror_nets [expr {$pair eq "A" ? "ml" : "mr"}] vdd
    }
    lappend mirror_nets vdd
    set mirror [list pfet_01v8_lvt 5 2 34 $mirror_nets [list vdd {*}[lrepeat 32 mir] vdd]]
    set xm16 {pfet_01v8_lvt 0.42 20 1 {vdd hold} {vbn}}

    # DEVICES FIRST, THEN THE CELL
    # An earlier build, in memory or in a .mag, is cleared, so that no old instance or device
    # name survives into this one.
    variable cache
    variable devices
    if {[cellname list exists drosa_ota_fold] ne 0} {
        load drosa_ota_fold
        box -1000um -1000um 1000um 1000um
        select area
        delete
        erase *
        select clear
    }
    foreach old [cellname list allcells] {
        if {[string match drosa_ota_fold_* $old]} {
            cellname delete $old
        }
    }
    foreach stale [glob -nocomplain drosa_ota_fold.mag drosa_ota_fold_*.mag] {
        file delete $stale
    }
    array unset cache
    set devices {}
    foreach instances [list {*}$sink_rows $nmos_cascode {*}$cascode_rows \
            [list $clamp_xm17 $clamp_pair $xm16 $mirror]] {
        foreach instance $instances {
            device {*}[lrange $instance 0 3]
        }
    }
    load drosa_ota_fold
    snap internal

    # FLOORPLAN
    # Left margin: the pin straps of ota_out, vbpc, vbnc and vbn, 1.2 um wide
    set margin_x {ota_out 0.8 vbpc 2.6 vbnc 4.4 vbn 6.2}
    set array_left 8.5
    set widest 0
    foreach instances [list {*}$sink_rows $nmos_cascode {*}$cascode_rows] {
        set widest [expr {max($widest, [row_width $instances])}]
    }
    set xc [expr {round(($array_left + $widest / 2.0) * 200) / 200.0}]
    set mirror_width [row_width [list $xm16 $mirror]]
    set width [expr {max($xc + $widest / 2.0, $array_left + $mirror_width + 1.0) + 1.5}]
    set width [expr {ceil($width * 10) / 10.0}]
    set tap_x1 [expr {$array_left - 0.9}]
    set tap_x2 [expr {$width - 0.8}]

    set strap_x [dict create fold_p [expr {$xc - 6}] fold_n [expr {$xc + 6}] \
        ml [expr {$xc - 10}] mr [expr {$xc + 10}]]
    set vss_straps [list [expr {$xc - 32}] [expr {$xc - 18}] $xc [expr {$xc + 18}] [expr {$xc + 32}]]
    set vdd_straps [list [expr {$xc - 36}] [expr {$xc - 24}] [expr {$xc + 24}] [expr {$xc + 36}]]

    # SINK ROWS
    set y 2.3
    set ptaps {}
    set sink_gates {}
    set index 0
    foreach instances $sink_rows {
        lassign [row_extent $instances] below above
        tap p $tap_x1 $tap_x2 $y
        lappend ptaps $y
        set channel [expr {$y + 0.65 + 0.35 + $below}]
        set x [expr {$xc - [row_width $instances] / 2.0}]
        set placed [place_row $instances $x $channel]
        # A vss track shields fold_p from fold_n. It sits midway between the gate line and the
        # tap, and the two swap from row to row, so that they see the same neighbours.
        set pad [lindex [dict get [lindex $placed 0] gates] 0]
        set centre [grid [expr {([lindex $pad 1] + [lindex $pad 3]) / 4.0 + ($y + 0.325) / 2.0}]]
        set side [expr {$index % 2 ? -1.4 : 1.4}]
        set tracks [dict create fold_p [expr {$centre + $side}] vss $centre fold_n [expr {$centre - $side}]]
        set gate_y [wire_row $placed vss $y $tracks]
        lassign [span $placed] x1 x2
        dict for {net track} $tracks {
            hwire metal2 $track $x1 $x2
        }
        foreach net {fold_p fold_n} {
            via2 [dict get $strap_x $net] [dict get $tracks $net]
        }
        foreach x $vss_straps {
            via2 $x $centre
        }
        gate_to_strap $placed vss $gate_y [dict get $margin_x vbn]
        lappend sink_gates $gate_y
        set y [expr {$channel + $above + 0.35}]
        incr index
    }

    # CLAMP ROW
    lassign [row_extent [list $clamp_xm17 $clamp_pair]] below above
    tap p $tap_x1 $tap_x2 $y
    lappend ptaps $y
    set clamp_tap $y
    set channel [expr {$y + 0.65 + 0.35 + $below}]
    set xm17 [place_row [list $clamp_xm17] $array_left $channel]
    set pair_width [row_width [list $clamp_pair]]
    set pair [place_row [list $clamp_pair] [expr {$xc - $pair_width / 2.0}] $channel]
    set xm17_gate [wire_row $xm17 vss $y {}]
    set pair_gate [wire_row $pair vss $y {}]
    gate_to_strap $xm17 vss $xm17_gate [dict get $margin_x vbn]
    set hold_track [expr {$channel + 0.5}]
    set fold_stub [expr {$channel + 1.0}]
    set clamp_y $y
    set y [expr {$channel + $above + 0.35}]

    # NMOS CASCODE ROW
    lassign [row_extent $nmos_cascode] below above
    tap p $tap_x1 $tap_x2 $y
    lappend ptaps $y
    set channel [expr {$y + 0.65 + 0.35 + $below}]
    set x [expr {$xc - [row_width $nmos_cascode] / 2.0}]
    set placed [place_row $nmos_cascode $x $channel]
    set centre [centre_y $placed]
    set nmos_tracks [dict create mir [expr {$centre + 2.0}] fold_p [expr {$centre + 1.0}] \
        vss $centre fold_n [expr {$centre - 1.0}] ota_out [expr {$centre - 2.0}]]
    set vbnc_gate [wire_row $placed vss $y $nmos_tracks]
    lassign [span $placed] x1 x2
    dict for {net track} $nmos_tracks {
        hwire metal2 $track $x1 $x2
    }
    hwire metal2 [dict get $nmos_tracks ota_out] [dict get $margin_x ota_out] $x1
    via2 [dict get $margin_x ota_out] [dict get $nmos_tracks ota_out]
    foreach net {fold_p fold_n} {
        via2 [dict get $strap_x $net] [dict get $nmos_tracks $net]
    }
    gate_to_strap $placed vss $vbnc_gate [dict get $margin_x vbnc]
    set last_ptap $y
    set y [expr {$channel + $above + 0.35}]

    # N-WELL
    set well_y1 [expr {$y + 1.0}]
    set y [expr {$well_y1 + 0.4}]
    set ntaps {}

    # PMOS CASCODE ROWS
    set cascode_gates {}
    set cascode_ota {}
    set mir_tracks {}
    set first_tracks {}
    foreach instances $cascode_rows {
        lassign [row_extent $instances] below above
        lappend ntaps $y
        set channel [expr {$y + 0.65 + 0.35 + $below}]
        set x [expr {$xc - [row_width $instances] / 2.0}]
        set placed [place_row $instances $x $channel]
        set centre [centre_y $placed]
        set tracks [dict create mir [expr {$centre + 1.8}] ml [expr {$centre + 0.6}] \
            mr [expr {$centre - 0.6}] ota_out [expr {$centre - 1.8}]]
        set gate_y [wire_row $placed vdd $y $tracks]
        lassign [span $placed] x1 x2
        dict for {net track} $tracks {
            hwire metal2 $track $x1 $x2
        }
        hwire metal2 [dict get $tracks ota_out] [dict get $margin_x ota_out] $x1
        via2 [dict get $margin_x ota_out] [dict get $tracks ota_out]
        foreach net {ml mr} {
            via2 [dict get $strap_x $net] [dict get $tracks $net]
        }
        lappend mir_tracks [dict get $tracks mir]
        if {$first_tracks eq {}} {
            set first_tracks $tracks
        }
        lappend cascode_ota [dict get $tracks ota_out]
        gate_to_strap $placed vdd $gate_y [dict get $margin_x vbpc]
        lappend cascode_gates $gate_y
        set y [expr {$channel + $above + 0.35}]
    }

    # MIRROR ROW
    lassign [row_extent [list $xm16 $mirror]] below above
    lappend ntaps $y
    set channel [expr {$y + 0.65 + 0.35 + $below}]
    set placed_xm16 [place_row [list $xm16] $array_left $channel]
    set mirror_x [expr {[dict get [lindex $placed_xm16 0] x2] + 1.5}]
    set placed [place_row [list $mirror] $mirror_x $channel]
    set centre [centre_y $placed]
    set tracks [dict create ml [expr {$centre + 0.8}] mr [expr {$centre - 0.8}]]
    set mir_gate [wire_row $placed vdd $y $tracks]
    set xm16_gate [wire_row $placed_xm16 vdd $y {}]
    lassign [span $placed] x1 x2
    dict for {net track} $tracks {
        hwire metal2 $track $x1 $x2
        via2 [dict get $strap_x $net] $track
    }
    gate_to_strap $placed_xm16 vdd $xm16_gate [dict get $margin_x vbn]

    # Mirror gate: via1 at the finger centre nearest xc - 2, the mir strap 0.6 um to its right
    set finger_x 0
    foreach gate [dict get [lindex $placed 0] gates] {
        set x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
        if {abs($x - ($xc - 2)) < abs($finger_x - ($xc - 2))} {
            set finger_x $x
        }
    }
    set mir_x [expr {$finger_x + 0.6}]
    via1 $finger_x $mir_gate
    hwire metal2 $mir_gate $finger_x $mir_x 0.32
    via2 $mir_x $mir_gate
    via2 $mir_x [dict get $nmos_tracks mir]
    foreach track $mir_tracks {
        via2 $mir_x $track
    }
    strap $mir_x [dict get $nmos_tracks mir] $mir_gate

    # XM16 drain to the hold strap, which runs down to the clamp row
    set xm16_drain [lindex [dict get [lindex $placed_xm16 0] strips] end]
    set hold_x [expr {$xm16_drain + 0.6}]
    set xm16_drain_y [centre_y $placed_xm16]
    via1 $xm16_drain $xm16_drain_y
    hwire metal2 $xm16_drain_y $xm16_drain $hold_x 0.32
    via2 $hold_x $xm16_drain_y
    strap $hold_x $hold_track $xm16_drain_y

    set y [expr {$channel + $above + 0.6}]
    lappend ntaps $y
    set well_y2 [expr {$y + 0.65 + 0.4}]
    set height [expr {ceil(($y + 1.6) * 10) / 10.0}]

    # CLAMP WIRING
    # XM17 drain and the XM14/XM15 gates meet on the hold strap
    set xm17_drain [lindex [dict get [lindex $xm17 0] strips] end]
    via1 $xm17_drain $hold_track
    hwire metal2 $hold_track $xm17_drain $hold_x
    via2 $hold_x $hold_track
    set pair_gate_x [expr {([lindex [dict get [lindex $pair 0] gates] 0 0] + \
        [lindex [dict get [lindex $pair 0] gates] 0 2]) / 2.0}]
    # The hold line runs on past XM15 so that it lies over fold_n as it does over fold_p
    via1 $pair_gate_x $pair_gate
    via1 [expr {2 * $xc - $pair_gate_x}] $pair_gate
    hwire metal2 $pair_gate $hold_x [expr {$xc + 6.8}] 0.32
    via2 $hold_x $pair_gate
    lassign [dict get [lindex $pair 0] strips] fold_p_strip - fold_n_strip
    foreach net {fold_p fold_n} strip [list $fold_p_strip $fold_n_strip] {
        via1 $strip $fold_stub
        hwire metal2 $fold_stub $strip [dict get $strap_x $net]
        via2 [dict get $strap_x $net] $fold_stub
    }

    # WELL AND N-TAPS
    rect nwell [expr {$tap_x1 - 0.4}] $well_y1 [expr {$tap_x2 + 0.4}] $well_y2
    foreach ntap $ntaps {
        tap n $tap_x1 $tap_x2 $ntap
    }

    # SUPPLY STRAPS
    set pin_half 0.8
    set vss_pieces {}
    set x 0
    foreach net {fold_p fold_n} {
        set pin_x [dict get $strap_x $net]
        lappend vss_pieces [list $x [expr {$pin_x - $pin_half - 0.5}]]
        set x [expr {$pin_x + $pin_half + 0.5}]
    }
    lappend vss_pieces [list $x $width]
    foreach piece $vss_pieces {
        rect metal3 [lindex $piece 0] 0 [lindex $piece 1] 1.6
    }
    foreach x $vss_straps {
        strap $x 0.8 [lindex $ptaps end]
        foreach tap_y $ptaps {
            drop $x [expr {$tap_y + 0.325}]
        }
    }
    rect metal3 0 [expr {$height - 1.6}] $width $height
    foreach x $vdd_straps {
        strap $x [expr {[lindex $ntaps 0] + 0.325}] [expr {$height - 0.8}]
        foreach tap_y $ntaps {
            drop $x [expr {$tap_y + 0.325}]
        }
    }

    # SIGNAL STRAPS
    foreach net {fold_p fold_n} {
        set x [dict get $strap_x $net]
        rect metal3 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] 1.6
        strap $x 1.0 [dict get $nmos_tracks $net]
    }
    foreach net {ml mr} {
        strap [dict get $strap_x $net] [dict get $first_tracks $net] [dict get $tracks $net]
    }

    # PINS
    set pin_rects(vdd) [list [list metal3 0 [expr {$height - 1.6}] $width $height]]
    set pin_rects(vss) {}
    foreach piece $vss_pieces {
        lappend pin_rects(vss) [list metal3 [lindex $piece 0] 0 [lindex $piece 1] 1.6]
    }
    foreach net {fold_p fold_n} {
        set x [dict get $strap_x $net]
        set pin_rects($net) [list [list metal3 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] 1.6]]
    }
    set margin_span [dict create \
        vbn [list [lindex $sink_gates 0] $xm16_gate] \
        vbnc [list [expr {$vbnc_gate - 1.0}] [expr {$vbnc_gate + 1.0}]] \
        vbpc [list [lindex $cascode_gates 0] [lindex $cascode_gates end]] \
        ota_out [list [dict get $nmos_tracks ota_out] [lindex $cascode_ota end]]]
    dict for {net x} $margin_x {
        lassign [dict get $margin_span $net] y1 y2
        set pin_rects($net) [list [list metal3 [expr {$x - 0.6}] [expr {$y1 - 0.4}] \
            [expr {$x + 0.6}] [expr {$y2 + 0.4}]]]
        rect metal3 {*}[lrange [lindex $pin_rects($net) 0] 1 4]
    }

    set port 0
    foreach net {vdd vss vbn vbnc vbpc fold_p fold_n ota_out} {
        incr port
        foreach pin $pin_rects($net) {
            lassign $pin layer x1 y1 x2 y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            label $net c $layer
            port make $port
        }
    }

    # INTERFACE
    array unset ::pins_drosa_ota_fold
    foreach net [array names pin_rects] {
        set ::pins_drosa_ota_fold($net) {}
        foreach pin $pin_rects($net) {
            set layer [lindex $pin 0]
            set corners {}
            foreach value [lrange $pin 1 4] {
                lappend corners [format %.3f [grid $value]]
            }
            lappend ::pins_drosa_ota_fold($net) [list $layer {*}$corners]
        }
    }
    set ::bbox_drosa_ota_fold [list 0 0 $width $height]

    save drosa_ota_fold
    writeall force drosa_ota_fold {*}$devices
    units {*}$caller_units
    snap $caller_snap
}

drosa_ota_fold::build
