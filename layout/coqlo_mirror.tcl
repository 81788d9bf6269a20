# coqlo_mirror: interdigitated main pair, cascodes stacked above, enable switch
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_mirror.tcl
# Writes coqlo_mirror.mag and coqlo_mirror.gds into the working folder.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Tap ring 0.5 um wide with contacts and metal1 all round, outer edge given.
proc mirror_ring {diff cont x1 y1 x2 y2} {
    tap_strip $diff $cont $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap_strip $diff $cont $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap_strip $diff $cont $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap_strip $diff $cont [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc draw_coqlo_mirror {} {
    # One row of main fingers, W=20 L=20, in ABBAABBA between two dummies,
    # each with its cascode finger (W=12.5 L=2) straight above it. The
    # cascode is shifted right so that its source stripe continues the main
    # drain stripe, and the links of each side are joined between rows.
    set order {dummy in out out in in out out in dummy}
    set main_w 20
    set main_l 20
    set casc_w 12.5
    set casc_l 2
    set edge 2.9
    set columns [llength $order]

    # generator offsets from a device centre: nwell box, stripes, gate pads
    set main_half [expr {$main_l / 2.0 + 0.47}]
    set main_below [expr {$main_w / 2.0 + 0.32}]
    set main_stripe [expr {$main_l / 2.0 + 0.145}]
    set main_gate [expr {-$main_w / 2.0 - 0.14}]
    set main_top [expr {$main_w / 2.0 + 0.18}]
    set casc_half [expr {$casc_l / 2.0 + 0.47}]
    set casc_below [expr {$casc_w / 2.0 + 0.49}]
    set casc_stripe [expr {$casc_l / 2.0 + 0.145}]
    set casc_gate [expr {$casc_w / 2.0 + 0.14}]
    set casc_bottom [expr {$casc_w / 2.0 + 0.18}]
    set casc_top [expr {$casc_w / 2.0 + 0.32}]

    set pitch [expr {2 * $main_half + 0.56}]
    set shift [expr {$main_stripe + $casc_stripe}]
    set ym [expr {$edge + $main_below}]
    set yc [expr {$ym + $main_top + 1.64 + $casc_bottom}]
    set x0 [expr {$edge + $main_half}]
    set last [expr {$x0 + ($columns - 1) * $pitch}]
    set width [expr {$last + $shift + $casc_half + $edge}]
    set height [expr {$yc + $casc_top + $edge}]

    # substrate ring on VSS, n-well with its own tap ring on VDD
    mirror_ring psubdiff psubdiffcont 0 0 $width $height
    paint_box nwell 1.1 1.1 [expr {$width - 1.1}] [expr {$height - 1.1}]
    mirror_ring nsubdiff nsubdiffcont 1.4 1.4 [expr {$width - 1.4}] [expr {$height - 1.4}]
    set ring_x1 1.65
    set ring_x2 [expr {$width - 1.65}]

    # The 20 um fingers put their middles beyond 15 um of the ring (LU.3), so
    # an n-tap strip runs between the rows. It stops at li, so the links
    # cross it on metal1.
    set strip_y [expr {$yc - $casc_bottom - 1.07}]
    set strip_x2 [expr {$width - 1.4}]
    paint_box nsubdiff 1.4 $strip_y $strip_x2 [expr {$strip_y + 0.5}]
    paint_box nsubdiffcont 1.53 [expr {$strip_y + 0.165}] [expr {$strip_x2 - 0.13}] [expr {$strip_y + 0.335}]
    paint_box locali 1.45 [expr {$strip_y + 0.165}] [expr {$strip_x2 - 0.05}] [expr {$strip_y + 0.335}]

    # buses: VDD over the main row, VBP and OUT over the cascode row
    set vbp_y [expr {$yc - 2.0}]
    set out_y [expr {$yc + 2.0}]
    set xin_y [expr {$ym + $main_top + 0.4}]
    set xout_y [expr {$ym + $main_top + 1.2}]
    paint_box metal2 $ring_x1 [expr {$ym - 0.5}] $ring_x2 [expr {$ym + 0.5}]
    via_pads via1 $ring_x1 $ym
    via_pads via1 $ring_x2 $ym

    # main and cascode fingers
    for {set i 0} {$i < $columns} {incr i} {
        set role [lindex $order $i]
        set x [expr {$x0 + $i * $pitch}]
        set xc [expr {$x + $shift}]
        place pfet_01v8_lvt mirror_main_$i [expr {$x - $main_half}] [expr {$ym - $main_below}] \
            w $main_w l $main_l nf 1 guard 0 topc 0 botc 1
        place pfet_01v8_lvt mirror_casc_$i [expr {$xc - $casc_half}] [expr {$yc - $casc_below}] \
            w $casc_w l $casc_l nf 1 guard 0 topc 1 botc 0

        # x_in or x_out: main drain up to cascode source
        set link [expr {$x + $main_stripe}]
        paint_box metal1 [expr {$link - 0.115}] $ym [expr {$link + 0.115}] [expr {$yc - $casc_bottom}]

        if {$role eq "dummy"} {
            # gate, source and drain of both fingers on VDD
            paint_box metal1 [expr {$x - $main_stripe - 0.115}] [expr {$ym + $main_gate - 0.115}] \
                [expr {$x + $main_stripe + 0.115}] [expr {$ym + $main_top}]
            paint_box metal1 [expr {$xc - $casc_stripe - 0.115}] [expr {$yc - $casc_bottom}] \
                [expr {$xc + $casc_stripe + 0.115}] [expr {$yc + $casc_gate + 0.115}]
            via_pads via1 $x $ym
            continue
        }
        via_pads via1 [expr {$x - $main_stripe}] $ym
        via_pads via1 $link [expr {$role eq "in" ? $xin_y : $xout_y}]
        via_pads via1 [expr {$xc + $casc_stripe}] [expr {$role eq "in" ? $vbp_y : $out_y}]
    }

    # x_in and x_out across the gap between the rows
    set first [expr {$x0 + $pitch}]
    set final [expr {$last - $pitch}]
    paint_box metal2 [expr {$first + $main_stripe - 0.16}] [expr {$xin_y - 0.16}] [expr {$final + $main_stripe + 0.16}] [expr {$xin_y + 0.16}]
    paint_box metal2 [expr {$first + $pitch + $main_stripe - 0.16}] [expr {$xout_y - 0.16}] [expr {$final - $pitch + $main_stripe + 0.16}] [expr {$xout_y + 0.16}]

    # gate buses: VBP under the main row, VBPC over the cascode row
    set pad_half [expr {$main_l / 2.0 - 0.02}]
    paint_box metal1 [expr {$first - $pad_half}] [expr {$ym + $main_gate - 0.115}] [expr {$final + $pad_half}] [expr {$ym + $main_gate + 0.115}]
    set vbpc_y [expr {$yc + $casc_gate}]
    set vbpc_x [expr {$first + $shift - 1.8}]
    paint_box metal1 [expr {$vbpc_x - 0.2}] [expr {$vbpc_y - 0.115}] [expr {$final + $shift + $casc_l / 2.0 - 0.02}] [expr {$vbpc_y + 0.115}]
    via_pads via1 $vbpc_x $vbpc_y
    paint_box metal2 0 [expr {$vbpc_y - 0.16}] $vbpc_x [expr {$vbpc_y + 0.16}]

    # VBP from its bus down to the main gates, on the row's axis of symmetry
    set axis [expr {($x0 + $last) / 2.0}]
    set gate_y [expr {$ym + $main_gate}]
    via_pads via2 $axis $vbp_y
    paint_box metal3 [expr {$axis - 0.2}] [expr {$gate_y + 0.6}] [expr {$axis + 0.2}] [expr {$vbp_y + 0.2}]
    via_pads via2 $axis [expr {$gate_y + 0.8}]
    paint_box metal2 [expr {$axis - 0.185}] [expr {$gate_y - 0.16}] [expr {$axis + 0.185}] [expr {$gate_y + 0.985}]
    via_pads via1 $axis $gate_y

    # enable switch left of the cascode row: drain on VBP, source to the ring
    set xs 5.0
    set ys [expr {$vbp_y + 0.18}]
    place pfet_01v8 mirror_off [expr {$xs - 0.72}] [expr {$ys - 0.70}] w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
    via_pads via1 [expr {$xs + 0.395}] $vbp_y
    paint_box metal1 $ring_x1 [expr {$vbp_y - 0.115}] [expr {$xs - 0.28}] [expr {$vbp_y + 0.115}]
    set en_y [expr {$ys + 0.95}]
    paint_box metal1 [expr {$xs - 0.16}] [expr {$ys + 0.235}] [expr {$xs + 0.16}] [expr {$en_y + 0.16}]
    via_pads via1 $xs $en_y
    paint_box metal2 0 [expr {$en_y - 0.16}] $xs [expr {$en_y + 0.16}]

    # VBP and OUT buses out to the edges
    set vbp_end [expr {$final + $shift + $casc_stripe}]
    set out_start [expr {$first + $pitch + $shift + $casc_stripe}]
    paint_box metal2 0 [expr {$vbp_y - 0.3}] [expr {$vbp_end + 0.16}] [expr {$vbp_y + 0.3}]
    paint_box metal2 [expr {$out_start - 0.16}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}]

    # ports
    pin VDD metal1 1.5 [expr {$height - 1.825}] 3.5 [expr {$height - 1.475}] 0
    pin VSS metal1 0.1 0.075 2.1 0.425 1
    pin EN metal2 0 [expr {$en_y - 0.16}] 0.5 [expr {$en_y + 0.16}] 2
    pin VBPC metal2 0 [expr {$vbpc_y - 0.16}] 0.5 [expr {$vbpc_y + 0.16}] 3
    pin VBP metal2 0 [expr {$vbp_y - 0.3}] 0.5 [expr {$vbp_y + 0.3}] 4
    pin OUT metal2 [expr {$width - 0.5}] [expr {$out_y - 0.3}] $width [expr {$out_y + 0.3}] 5
}

build coqlo_mirror
