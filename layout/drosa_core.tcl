# drosa_core: the trim DAC at the bottom, the bulk-driven pair and tail above it, the folded
# branches on top. Each part is drawn by its own script in this folder; this one places them,
# joins the folded nodes, the rails, and labels the ports.
#
# Run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       ../../layout/drosa_core.tcl
# It writes drosa_core.mag, the part cells, their device cells and drosa_core.gds (for the plot).

set here [file dirname [file normalize [info script]]]
foreach part {drosa_trim_dac drosa_ota_input drosa_ota_fold} {
    source [file join $here $part.tcl]
}

namespace eval ::drosa_core {

    proc um {value} {
        return [format %.3fum [expr {round($value * 200) / 200.0}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # A via3 field where a metal3 and a metal4 rectangle overlap; the field stays 0.1 um inside
    # the overlap so that both metals enclose the cuts Magic writes.
    proc via3 {x1 y1 x2 y2} {
        rect metal3 $x1 $y1 $x2 $y2
        rect metal4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }

    # One pin of a placed part, shifted to the core: {x1 y1 x2 y2}.
    proc pin {part net x0 y0 {index 0}} {
        upvar #0 ::pins_$part pins
        lassign [lindex $pins($net) $index] layer x1 y1 x2 y2
        return [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
    }

    proc place {part x0 y0} {
        box [um $x0] [um $y0] [um $x0] [um $y0]
        getcell $part child 0 0 parent [um $x0] [um $y0]
        identify ${part}_0
    }

    proc draw {} {
        set saved_snap [snap]
        snap internal

        load drosa_core
        box values -2000000i -2000000i 2000000i 2000000i
        select area
        delete
        select clear

        # FLOORPLAN
        # The parts sit 4 um apart, more than the 1.27 um n-well spacing, so no well of one part
        # reaches another's. The channel between the pair and the folded branches carries the
        # two folded-node bars; the DAC's two trunks rise on the right, clear of the pair.
        lassign $::bbox_drosa_trim_dac - - dac_w dac_h
        lassign $::bbox_drosa_ota_input - - in_w in_h
        lassign $::bbox_drosa_ota_fold - - fold_w fold_h
        set x_dac 0.0
        set y_dac 0.0
        set x_in 0.0
        set y_in [expr {$dac_h + 4.0}]
        set y_bar_p [expr {$y_in + $in_h + 2.2}]
        set y_bar_n [expr {$y_bar_p + 3.0}]
        set bar 1.4
        set x_fold 0.0
        set y_fold [expr {$y_bar_n + $bar + 3.0}]

        place drosa_trim_dac $x_dac $y_dac
        place drosa_ota_input $x_in $y_in
        place drosa_ota_fold $x_fold $y_fold

        # FOLDED NODES
        # fold_p on the lower bar, fold_n on the upper one. Each rise that crosses the other bar
        # is metal4; the two nodes see the same bar length and one crossing each.
        lassign [pin drosa_ota_input fold_p $x_in $y_in] ip_x1 ip_y1 ip_x2 ip_y2
        lassign [pin drosa_ota_input fold_n $x_in $y_in] in_x1 in_y1 in_x2 in_y2
        lassign [pin drosa_ota_fold fold_p $x_fold $y_fold] fp_x1 fp_y1 fp_x2 fp_y2
        lassign [pin drosa_ota_fold fold_n $x_fold $y_fold] fn_x1 fn_y1 fn_x2 fn_y2
        lassign [pin drosa_trim_dac fold_p $x_dac $y_dac] dp_x1 dp_y1 dp_x2 dp_y2
        lassign [pin drosa_trim_dac fold_n $x_dac $y_dac] dn_x1 dn_y1 dn_x2 dn_y2
        set bp_y2 [expr {$y_bar_p + $bar}]
        set bn_y2 [expr {$y_bar_n + $bar}]

        # fold_p: pair pin up on metal3, bar, folded-branch pin up on metal4, DAC trunk on metal4
        rect metal3 $fp_x1 $y_bar_p $dp_x2 $bp_y2
        rect metal3 $ip_x1 $ip_y1 $ip_x2 $bp_y2
        rect metal4 $fp_x1 $y_bar_p $fp_x2 $fp_y2
        via3 $fp_x1 $y_bar_p $fp_x2 $bp_y2
        via3 $fp_x1 $fp_y1 $fp_x2 $fp_y2
        rect metal4 $dp_x1 $dp_y1 $dp_x2 $bp_y2
        via3 $dp_x1 $dp_y1 $dp_x2 $dp_y2
        via3 $dp_x1 $y_bar_p $dp_x2 $bp_y2

        # fold_n: pair pin up on metal4, bar, folded-branch pin up on metal3, DAC trunk on metal4
        rect metal3 $fn_x1 $y_bar_n $dn_x2 $bn_y2
        rect metal4 $in_x1 $in_y1 $in_x2 $bn_y2
        via3 $in_x1 $in_y1 $in_x2 $in_y2
        via3 $in_x1 $y_bar_n $in_x2 $bn_y2
        rect metal3 $fn_x1 $y_bar_n $fn_x2 $fn_y2
        rect metal4 $dn_x1 $dn_y1 $dn_x2 $bn_y2
        via3 $dn_x1 $dn_y1 $dn_x2 $dn_y2
        via3 $dn_x1 $y_bar_n $dn_x2 $bn_y2

        # RAILS
        # Two vss and two vdd straps on metal4, 3 um wide, at both ends of the folded
        # branches' rails; a via3 field only where a strap meets its own rail.
        lassign [pin drosa_trim_dac vss $x_dac $y_dac] - dvss_y1 - dvss_y2
        lassign [pin drosa_trim_dac vdd $x_dac $y_dac] - dvdd_y1 - dvdd_y2
        lassign [pin drosa_ota_input vdd $x_in $y_in] - ivdd_y1 - ivdd_y2
        lassign [pin drosa_ota_fold vdd $x_fold $y_fold] - fvdd_y1 - fvdd_y2
        lassign [pin drosa_ota_fold vss $x_fold $y_fold] - fvss_y1 - fvss_y2
        foreach x {20.0 90.0} {
            rect metal4 $x $dvss_y1 [expr {$x + 3.0}] $fvss_y2
            via3 $x $dvss_y1 [expr {$x + 3.0}] $dvss_y2
            via3 $x $fvss_y1 [expr {$x + 3.0}] $fvss_y2
        }
        foreach x {26.0 96.0} {
            rect metal4 $x $dvdd_y1 [expr {$x + 3.0}] $fvdd_y2
            via3 $x $dvdd_y1 [expr {$x + 3.0}] $dvdd_y2
            via3 $x $ivdd_y1 [expr {$x + 3.0}] $ivdd_y2
            via3 $x $fvdd_y1 [expr {$x + 3.0}] $fvdd_y2
        }

        # PORTS
        # In drosa_core's order; each label sits on a copy of its part's metal3 pin.
        set index 0
        foreach {net part x0 y0} [list \
                vdd drosa_trim_dac $x_dac $y_dac \
                vss drosa_trim_dac $x_dac $y_dac \
                inp_int drosa_ota_input $x_in $y_in \
                inn_int drosa_ota_input $x_in $y_in \
                ota_out drosa_ota_fold $x_fold $y_fold \
                vg drosa_ota_input $x_in $y_in \
                vbp drosa_ota_input $x_in $y_in \
                vbpc drosa_ota_fold $x_fold $y_fold \
                vbn drosa_ota_fold $x_fold $y_fold \
                vbnc drosa_ota_fold $x_fold $y_fold \
                vdac drosa_trim_dac $x_dac $y_dac \
                code0 drosa_trim_dac $x_dac $y_dac \
                code1 drosa_trim_dac $x_dac $y_dac \
                code2 drosa_trim_dac $x_dac $y_dac \
                code3 drosa_trim_dac $x_dac $y_dac \
                code4 drosa_trim_dac $x_dac $y_dac \
                code5 drosa_trim_dac $x_dac $y_dac \
                half drosa_trim_dac $x_dac $y_dac] {
            lassign [pin $part $net $x0 $y0] x1 y1 x2 y2
            rect metal3 $x1 $y1 $x2 $y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            label $net c metal3
            port make [incr index]
        }

        # FINISH
        set width [expr {max($dac_w, $in_w, $fold_w)}]
        set height [expr {$y_fold + $fold_h}]
        box 0um 0um [um $width] [um $height]
        property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
        save drosa_core
        writeall force
        gds write drosa_core.gds
        snap $saved_snap
    }
}

::drosa_core::draw
quit -noprompt
