# coqlo_ota: 1:32 pair array, cascodes, mirror load, start-up switch and MIM caps
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_ota.tcl
# Writes coqlo_ota.mag and coqlo_ota.gds into the working folder.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# A generator device centred on (x, y).
proc ota_put {type name x y args} {
    lassign [place $type $name $x $y {*}$args] x1 y1 x2 y2
    select cell $name
    move w [format %.3f [expr {($x2 - $x1) / 2.0}]]um
    move s [format %.3f [expr {($y2 - $y1) / 2.0}]]um
}

proc draw_coqlo_ota {} {
    # unit grid: 13 columns by 5 rows of 10/4 units, the outer ring of units is dummies
    set unit_w 10
    set unit_l 4
    set columns 13
    set rows 5
    set centre 6
    set fb_row 2

    # generator offsets from a unit's centre: outline, stripes, gate pads
    set half_x [expr {$unit_l / 2.0 + 0.29}]
    set half_y [expr {$unit_w / 2.0 + 0.44}]
    set stripe [expr {$unit_l / 2.0 + 0.145}]
    set gate_dy [expr {$unit_w / 2.0 + 0.275}]

    set pitch_x [expr {2 * $half_x + 0.72}]
    set pitch_y [expr {2 * $half_y + 1.24}]
    set margin_x [expr {$half_x + 1.075}]
    set margin_y [expr {$half_y + 0.87}]
    set width [expr {2 * $margin_x + ($columns - 1) * $pitch_x}]
    set height [expr {2 * $margin_y + ($rows - 1) * $pitch_y}]
    for {set i 0} {$i < $columns} {incr i} {set xs($i) [expr {$margin_x + $i * $pitch_x}]}
    for {set j 0} {$j < $rows} {incr j} {set ys($j) [expr {$margin_y + $j * $pitch_y}]}

    # bus offsets from a row's centre, and trunk positions
    set tail_dy 2.4
    set dwide_dy -1.2
    set done_dy -3.6
    set trunk_left [dict create tail 1.465 dwide 2.365 gate 3.265]
    set trunk_right [dict map {net x} $trunk_left {expr {$width - $x}}]
    set bus_x1 1.215
    set bus_x2 [expr {$width - $bus_x1}]

    # tap ring and a strip between rows
    tap_strip psubdiff psubdiffcont 0 0 0.5 $height
    tap_strip psubdiff psubdiffcont [expr {$width - 0.5}] 0 $width $height
    for {set j 0} {$j <= $rows} {incr j} {
        set y [expr {$j * $pitch_y}]
        tap_strip psubdiff psubdiffcont 0 $y $width [expr {$y + 0.5}]
    }

    # pair array
    set strip_above [expr {$pitch_y - $margin_y + 0.25}]
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x $xs($i)
            set y $ys($j)
            ota_put nfet_01v8_lvt ota_unit_${i}_$j $x $y w $unit_w l $unit_l nf 1 guard 0
            if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                # Dummy: gate, source and drain on the tap strip above. A bar
                # over the stripe ends rather than a cover, because metal1 wider
                # than 3 um would need 0.28 um spacing along the strip (met1.3a).
                paint_box metal1 [expr {$x - $stripe - 0.115}] [expr {$y + $unit_w / 2.0 - 0.1}] \
                    [expr {$x + $stripe + 0.115}] [expr {$y + $strip_above}]
                continue
            }
            # drains face outwards and the centre column splits one each way,
            # so the VREF06 units are point symmetric about FB, orientation included
            set side [expr {$i < $centre || ($i == $centre && $j <= $fb_row) ? -1 : 1}]
            set drain_x [expr {$x + $side * $stripe}]
            set source_x [expr {$x - $side * $stripe}]
            via_pads via1 $source_x [expr {$y + $tail_dy}]
            if {$i == $centre && $j == $fb_row} {
                via_pads via1 $drain_x [expr {$y + $done_dy}]
                via_pads via1 $x [expr {$y - $gate_dy}]
            } else {
                via_pads via1 $drain_x [expr {$y + $dwide_dy}]
                via_pads via1 $x [expr {$y + $gate_dy}]
            }
        }
    }

    # row buses on metal2, tied at both ends by metal3 trunks
    for {set j 1} {$j < $rows - 1} {incr j} {
        set y $ys($j)
        foreach {net dy half} [list gate $gate_dy 0.2 tail $tail_dy 0.25 dwide $dwide_dy 0.25] {
            set bus_y [expr {$y + $dy}]
            paint_box metal2 $bus_x1 [expr {$bus_y - $half}] $bus_x2 [expr {$bus_y + $half}]
            via_pads via2 [dict get $trunk_left $net] $bus_y
            via_pads via2 [dict get $trunk_right $net] $bus_y
        }
    }
    set trunk_y1 [expr {$ys(1) + $dwide_dy - 0.25}]
    set trunk_y2 [expr {$ys(3) + $gate_dy + 0.2}]
    foreach trunks [list $trunk_left $trunk_right] {
        dict for {net x} $trunks {
            paint_box metal3 [expr {$x - 0.25}] $trunk_y1 [expr {$x + 0.25}] $trunk_y2
        }
    }

    # FB gate down to the bottom edge, done drain up to the channel
    set xc $xs($centre)
    set yc $ys($fb_row)
    set fb_y [expr {$yc - $gate_dy - 0.675}]
    paint_box metal2 [expr {$xc - 0.185}] [expr {$fb_y - 0.185}] [expr {$xc + 0.185}] [expr {$yc - $gate_dy + 0.16}]
    via_pads via2 $xc $fb_y
    paint_box metal3 [expr {$xc - 0.25}] 0 [expr {$xc + 0.25}] [expr {$fb_y + 0.2}]
    set channel_y [expr {$height + 0.25}]
    paint_box metal2 [expr {$xc - $stripe - 0.2}] [expr {$yc + $done_dy - 0.25}] [expr {$xc + 0.25}] [expr {$yc + $done_dy + 0.25}]
    via_pads via2 $xc [expr {$yc + $done_dy}]
    paint_box metal3 [expr {$xc - 0.25}] [expr {$yc + $done_dy - 0.25}] [expr {$xc + 0.25}] [expr {$channel_y + 0.25}]
    via_pads via2 $xc $channel_y

    # Right of the array, from the bottom: tail, cascodes level with the top
    # row's dwide bus, start-up switch, then the load pair. The offsets below
    # are the generators' stripe and pad positions from a device centre.
    set xr [expr {$width + 8.03}]
    set xw [expr {$xr - 4.935}]
    set xo [expr {$xr + 4.935}]
    set xt [expr {$xr - 3.0}]
    set xs_pre [expr {$xr + 7.755}]
    set ytail [expr {$ys(1) + $tail_dy + 0.155}]
    set ycas [expr {$ys(3) + $dwide_dy - 2.07}]
    set ypre [expr {$ycas + 7.915}]
    ota_put nfet_01v8 ota_mtail $xt $ytail w 2 l 4 nf 1 botc 0 viagb 100
    ota_put nfet_01v8_lvt ota_mcwide $xw $ycas w 5 l 1 nf 1 viagb 100
    ota_put nfet_01v8_lvt ota_mcone $xo $ycas w 5 l 1 nf 1 viagb 100
    ota_put pfet_01v8 ota_mpre $xs_pre $ypre w 1 l 0.5 nf 1 viagt 100

    set lw 4
    set ll 8
    set xp [expr {$xr + 2.0}]
    set yload [expr {$ypre + 6.5}]
    set load_stripe [expr {$ll + 0.29}]
    set load_row [expr {$yload - $lw / 4.0}]
    set edge [expr {$xr + 14.765}]
    ota_put pfet_01v8_lvt ota_mload $xp $yload w $lw l $ll nf 2 botc 0 viagb 100 viagt 100

    # tail and dwide from the row buses
    paint_box metal2 $bus_x2 [expr {$ys(1) + $tail_dy - 0.25}] [expr {$xt - 1.945}] [expr {$ys(1) + $tail_dy + 0.25}]
    via_pads via1 [expr {$xt - 2.145}] [expr {$ys(1) + $tail_dy}]
    paint_box metal2 $bus_x2 [expr {$ys(3) + $dwide_dy - 0.25}] [expr {$xw - 0.445}] [expr {$ys(3) + $dwide_dy + 0.25}]
    via_pads via1 [expr {$xw - 0.645}] [expr {$ys(3) + $dwide_dy}]

    # done along the channel and down to Mcone's source
    set done_x [expr {$xo + 0.645}]
    paint_box metal2 [expr {$xc - 0.25}] [expr {$channel_y - 0.25}] [expr {$done_x + 0.25}] [expr {$channel_y + 0.25}]
    via_pads via2 $done_x $channel_y
    paint_box metal3 [expr {$done_x - 0.25}] [expr {$ycas + 0.9}] [expr {$done_x + 0.25}] [expr {$channel_y + 0.25}]
    via_pads via2 $done_x [expr {$ycas + 1.1}]
    paint_box metal2 [expr {$done_x - 0.185}] [expr {$ycas - 0.285}] [expr {$done_x + 0.185}] [expr {$ycas + 1.285}]
    via_pads via1 $done_x [expr {$ycas - 0.1}]

    # VREF12 on the cascode gates and the start-up source
    set vref12_y [expr {$ycas - 2.775}]
    via_pads via1 $xw $vref12_y
    via_pads via1 $xo $vref12_y
    paint_box metal2 [expr {$xw - 0.2}] [expr {$vref12_y - 0.2}] $edge [expr {$vref12_y + 0.2}]
    set pre_right [expr {$xs_pre + 0.395}]
    via_pads via1 $pre_right $ypre
    paint_box metal2 [expr {$pre_right - 0.2}] [expr {$vref12_y - 0.2}] [expr {$pre_right + 0.2}] [expr {$ypre + 0.16}]

    # mir: cascode drain up to the load's left drain, and both load gates
    set mir_x [expr {$xr - 4.29}]
    set mir_load [expr {$xp - $load_stripe}]
    via_pads via1 $mir_x [expr {$ycas + 2.2}]
    paint_box metal2 [expr {$mir_x - 0.2}] [expr {$ycas + 2.04}] [expr {$mir_x + 0.2}] [expr {$load_row + 0.16}]
    paint_box metal2 [expr {$mir_load - 0.16}] [expr {$load_row - 0.16}] $mir_x [expr {$load_row + 0.16}]
    via_pads via1 $mir_load $load_row
    paint_box metal1 [expr {$xp - 0.2}] [expr {$yload + $lw / 2.0 + 0.025}] [expr {$xp + 0.2}] [expr {$yload + $lw / 2.0 + 0.255}]
    paint_box metal1 [expr {$mir_load - 0.115}] [expr {$yload + $lw / 2.0 - 0.3}] [expr {$mir_load + 0.39}] [expr {$yload + $lw / 2.0 + 0.255}]

    # OUT: cascode drain, start-up drain, load drain, then up to the channel
    set out_x [expr {$xr + 4.29}]
    set out_up [expr {$xs_pre - 1.115}]
    set out_load [expr {$xp + $load_stripe}]
    via_pads via1 $out_x [expr {$ycas + 2.2}]
    paint_box metal2 [expr {$out_x - 0.2}] [expr {$ycas + 2.04}] [expr {$out_x + 0.2}] [expr {$ypre + 0.2}]
    via_pads via1 [expr {$xs_pre - 0.395}] $ypre
    paint_box metal2 [expr {$out_x - 0.2}] [expr {$ypre - 0.2}] [expr {$xs_pre - 0.195}] [expr {$ypre + 0.2}]
    via_pads via2 $out_up $ypre
    paint_box metal3 [expr {$out_up - 0.25}] [expr {$ypre - 0.2}] [expr {$out_up + 0.25}] [expr {$channel_y + 1.35}]
    via_pads via3 $out_up [expr {$channel_y + 1.15}]
    via_pads via2 $out_up $load_row
    paint_box metal2 $out_up [expr {$load_row - 0.16}] [expr {$out_load + 0.16}] [expr {$load_row + 0.16}]
    via_pads via1 $out_load $load_row

    # VDD: load source, both well rings and a riser at the right edge
    set vdd_y [expr {$ypre + 2.54}]
    paint_box metal1 [expr {$xp - 0.115}] [expr {$yload - $lw / 2.0 - 0.6}] [expr {$xp + 0.115}] [expr {$yload - $lw / 2.0 - 0.18}]
    paint_box metal1 [expr {$xs_pre - 0.3}] $vdd_y $edge [expr {$vdd_y + 0.5}]
    paint_box metal1 [expr {$xs_pre - 0.3}] [expr {$ypre + 1.215}] [expr {$xs_pre + 0.3}] [expr {$vdd_y + 0.06}]
    paint_box metal1 [expr {$edge - 0.5}] $vdd_y $edge [expr {$yload - $lw / 2.0 - 0.54}]
    paint_box metal1 [expr {$xp + $ll + 0.8}] [expr {$yload - $lw / 2.0 - 0.77}] $edge [expr {$yload - $lw / 2.0 - 0.54}]

    # VSS: tail source and the cascode and tail rings to the array ring
    paint_box metal1 [expr {$xt + 2.03}] [expr {$ytail - 1.6}] [expr {$xt + 2.26}] [expr {$ytail - 1.155}]
    paint_box metal1 [expr {$width - 0.5}] [expr {$ytail - 1.745}] [expr {$xt - 2.5}] [expr {$ytail - 1.515}]
    paint_box metal1 [expr {$width - 0.5}] [expr {$ycas - 3.4}] [expr {$xo + 1.0}] [expr {$ycas - 3.17}]

    # VBN and EN gates
    via_pads via1 $xt [expr {$ytail + 1.12}]
    paint_box metal2 [expr {$xt - 0.2}] [expr {$ytail + 0.92}] $edge [expr {$ytail + 1.32}]
    via_pads via1 $xs_pre [expr {$ypre + 0.82}]
    paint_box metal2 [expr {$xs_pre - 0.2}] [expr {$ypre + 0.62}] $edge [expr {$ypre + 1.02}]

    # MIM caps side by side over the array, bottom plates abutting on VSS.
    # The gap keeps capm at least 1.34 um from the channel's metal3 (capm.11).
    set cap_y [expr {$height + 2.9}]
    set cref_x 15.93
    set ccomp_x [expr {3 * $cref_x}]
    ota_put cap_mim_m3_1 ota_cref $cref_x [expr {$cap_y + 15.2}] w 30 l 30
    ota_put cap_mim_m3_1 ota_ccomp $ccomp_x [expr {$cap_y + 15.2}] w 30 l 30
    set vss_x 10.0
    via_pads via1 $vss_x [expr {$height - 0.25}]
    paint_box metal2 [expr {$vss_x - 0.185}] [expr {$height - 0.41}] [expr {$vss_x + 0.185}] [expr {$height + 0.8}]
    via_pads via2 $vss_x [expr {$height + 0.6}]
    paint_box metal3 [expr {$vss_x - 0.25}] [expr {$height + 0.4}] [expr {$vss_x + 0.25}] $cap_y

    # VREF06 trunk up to Cref's top plate
    set vref06_x [dict get $trunk_left gate]
    paint_box metal3 [expr {$vref06_x - 0.25}] $trunk_y2 [expr {$vref06_x + 0.25}] [expr {$channel_y + 1.35}]
    via_pads via3 $vref06_x [expr {$channel_y + 1.15}]
    paint_box metal4 [expr {$vref06_x - 0.2}] [expr {$channel_y + 0.95}] [expr {$vref06_x + 0.2}] [expr {$cap_y + 0.6}]

    # OUT over to Ccomp's top plate
    set plate_x [expr {$ccomp_x + 13.01}]
    paint_box metal4 $plate_x [expr {$channel_y + 0.95}] [expr {$out_up + 0.2}] [expr {$channel_y + 1.35}]
    paint_box metal4 $plate_x [expr {$channel_y + 0.95}] [expr {$plate_x + 0.5}] [expr {$cap_y + 0.6}]

    # ports
    set vref06_y [expr {$ys(2) + $strip_above}]
    via_pads via2 $vref06_x $vref06_y
    paint_box metal2 0 [expr {$vref06_y - 0.2}] $vref06_x [expr {$vref06_y + 0.2}]
    paint_box metal3 [expr {$out_up - 0.25}] [expr {$channel_y - 1.75}] $edge [expr {$channel_y - 1.25}]
    pin VDD metal1 [expr {$edge - 0.5}] $vdd_y $edge [expr {$vdd_y + 0.5}] 0
    pin VSS metal1 0.1 0.1 2.0 0.4 1
    pin EN metal2 [expr {$edge - 0.5}] [expr {$ypre + 0.62}] $edge [expr {$ypre + 1.02}] 2
    pin VBN metal2 [expr {$edge - 0.5}] [expr {$ytail + 0.92}] $edge [expr {$ytail + 1.32}] 3
    pin VREF06 metal2 0 [expr {$vref06_y - 0.2}] 0.5 [expr {$vref06_y + 0.2}] 4
    pin VREF12 metal2 [expr {$edge - 0.5}] [expr {$vref12_y - 0.2}] $edge [expr {$vref12_y + 0.2}] 5
    pin FB metal3 [expr {$xc - 0.25}] 0 [expr {$xc + 0.25}] 0.5 6
    pin OUT metal3 [expr {$edge - 0.5}] [expr {$channel_y - 1.75}] $edge [expr {$channel_y - 1.25}] 7
}

build coqlo_ota
