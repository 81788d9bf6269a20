# coqlo_mirror: interdigitated main pair, cascodes stacked above, enable switch
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_mirror.tcl
# Writes coqlo_mirror.mag and coqlo_mirror.gds into the working folder.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Tap ring 0.5 um wide with contacts and metal1 all round, outer edge given.
proc mirror_ring {diff cont x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
        [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
        [list [expr {$x2 - 0.5}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        paint_box $diff $a $b $c $d
        foreach {layer inset edge} [list $cont 0.13 0.165 locali 0.05 0.165 mcon 0.2 0.165 metal1 0.1 0.075] {
            if {$c - $a > $d - $b} {
                paint_box $layer [expr {$a + $inset}] [expr {$b + $edge}] [expr {$c - $inset}] [expr {$d - $edge}]
            } else {
                paint_box $layer [expr {$a + $edge}] [expr {$b + $inset}] [expr {$c - $edge}] [expr {$d - $inset}]
            }
        }
    }
}

proc draw_coqlo_mirror {} {
    # One row of main fingers, W=12.5 L=12.5, in ABBAABBA between two
    # dummies, each with its cascode finger (W=12.5 L=2) straight above it.
    # The cascode is shifted right so that its source stripe continues the
    # main drain stripe, and the links of each side are joined between rows.
    set order {dummy in out out in in out out in dummy}
    set pitch 14.0
    set shift 7.54
    set edge 2.9
    set columns [llength $order]

    # generator offsets from a device centre: nwell box, stripes, gate pads
    set main_half 6.72
    set main_below 6.57
    set main_stripe 6.395
    set main_gate -6.39
    set casc_half 1.47
    set casc_below 6.74
    set casc_stripe 1.145
    set casc_gate 6.39
    set stripe_end 6.43

    set ym [expr {$edge + $main_below}]
    set yc [expr {$ym + 14.5}]
    set x0 [expr {$edge + $main_half}]
    set last [expr {$x0 + ($columns - 1) * $pitch}]
    set width [expr {$last + $shift + $casc_half + $edge}]
    set height [expr {$yc + 6.57 + $edge}]

    # substrate ring on VSS, n-well with its own tap ring on VDD
    mirror_ring psubdiff psubdiffcont 0 0 $width $height
    paint_box nwell 1.1 1.1 [expr {$width - 1.1}] [expr {$height - 1.1}]
    mirror_ring nsubdiff nsubdiffcont 1.4 1.4 [expr {$width - 1.4}] [expr {$height - 1.4}]
    set ring_x1 1.65
    set ring_x2 [expr {$width - 1.65}]

    # buses: VDD over the main row, VBP and OUT over the cascode row
    set vbp_y [expr {$yc - 2.0}]
    set out_y [expr {$yc + 2.0}]
    set xin_y [expr {$ym + 6.83}]
    set xout_y [expr {$ym + 7.63}]
    paint_box metal2 $ring_x1 [expr {$ym - 0.5}] $ring_x2 [expr {$ym + 0.5}]
    via_pads via1 $ring_x1 $ym
    via_pads via1 $ring_x2 $ym

    # main and cascode fingers
    for {set i 0} {$i < $columns} {incr i} {
        set role [lindex $order $i]
        set x [expr {$x0 + $i * $pitch}]
        set xc [expr {$x + $shift}]
        place pfet_01v8_lvt mirror_main_$i [expr {$x - $main_half}] [expr {$ym - $main_below}] \
            w 12.5 l 12.5 nf 1 guard 0 topc 0 botc 1
        place pfet_01v8_lvt mirror_casc_$i [expr {$xc - $casc_half}] [expr {$yc - $casc_below}] \
            w 12.5 l 2 nf 1 guard 0 topc 1 botc 0

        # x_in or x_out: main drain up to cascode source
        set link [expr {$x + $main_stripe}]
        paint_box metal1 [expr {$link - 0.115}] [expr {$ym + $stripe_end}] [expr {$link + 0.115}] [expr {$yc - $stripe_end}]

        if {$role eq "dummy"} {
            # gate, source and drain of both fingers on VDD
            paint_box metal1 [expr {$x - 6.51}] [expr {$ym - 6.505}] [expr {$x + 6.51}] [expr {$ym + $stripe_end}]
            paint_box metal1 [expr {$xc - 1.26}] [expr {$yc - $stripe_end}] [expr {$xc + 1.26}] [expr {$yc + 6.505}]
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
    paint_box metal1 [expr {$first - 6.23}] [expr {$ym + $main_gate - 0.115}] [expr {$final + 6.23}] [expr {$ym + $main_gate + 0.115}]
    set vbpc_y [expr {$yc + $casc_gate}]
    set vbpc_x [expr {$first + $shift - 1.8}]
    paint_box metal1 [expr {$vbpc_x - 0.2}] [expr {$vbpc_y - 0.115}] [expr {$final + $shift + 0.98}] [expr {$vbpc_y + 0.115}]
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
