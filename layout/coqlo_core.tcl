# Coqlo drawn core, from the kit's own device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_core.tcl
# Writes CELL.mag and CELL.gds into the working folder for each cell in LAYOUT_CELLS.

drc off
units microns
snap internal
set here [file dirname [file normalize [info script]]]

# placing and painting, all in um

# Place one device from the kit's generator with its lower left corner at (x, y),
# and return its bounding box {llx lly urx ury}.
proc place {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    lassign [bbox $name] llx lly
    move e [expr {$x - $llx}]um
    move n [expr {$y - $lly}]um
    return [bbox $name]
}

proc bbox {name} {
    select cell $name
    return [box values]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# rect on the 1 nm grid
proc paint_box {layer x1 y1 x2 y2} {
    rect $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
}

# Square pads round a cut, so the via meets its surround rules on its own.
# A cell drawn about an origin of its own passes its painting proc.
proc via_pads {cut x y {painter paint_box}} {
    lassign [dict get {
        via1 {metal1 0.32 metal2 0.32 0.26}
        via2 {metal2 0.37 metal3 0.40 0.28}
        via3 {metal3 0.38 metal4 0.40 0.32}
    } $cut] lower lower_size upper upper_size cut_size
    foreach {layer size} [list $lower $lower_size $upper $upper_size $cut $cut_size] {
        set h [expr {$size / 2.0}]
        $painter $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# A port label on metal, in the top cell, in the schematic's port order.
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
    port use signal
    port class inout
}

# A CELL.mag left by an earlier run names generator cells that were never
# saved, and Magic then writes an empty GDS, so each run starts from nothing.
proc new_cell {name} {
    file delete -force $name.mag
    load $name -silent
    select top cell
    erase
    select clear
}

proc write_cell {name} {
    select top cell
    save $name
    gds write $name
}

# coqlo_ota: 1:32 pair array, cascodes, mirror load, start-up switch and MIM caps

# Substrate tap strip 0.5 um wide, with contacts and metal1 along its length.
proc ota_tap {x1 y1 x2 y2} {
    paint_box psubdiff $x1 $y1 $x2 $y2
    foreach {layer inset side} {psubdiffcont 0.13 0.165 locali 0.05 0.165 mcon 0.2 0.165 metal1 0.1 0.075} {
        if {$x2 - $x1 > $y2 - $y1} {
            paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $side}] [expr {$x2 - $inset}] [expr {$y2 - $side}]
        } else {
            paint_box $layer [expr {$x1 + $side}] [expr {$y1 + $inset}] [expr {$x2 - $side}] [expr {$y2 - $inset}]
        }
    }
}

# A generator device centred on (x, y).
proc ota_put {type name x y args} {
    lassign [place $type $name $x $y {*}$args] x1 y1 x2 y2
    select cell $name
    move w [format %.3f [expr {($x2 - $x1) / 2.0}]]um
    move s [format %.3f [expr {($y2 - $y1) / 2.0}]]um
}

proc draw_coqlo_ota {} {
    # unit grid: 13 columns by 5 rows, the outer ring of units is dummies
    set pitch_x 3.3
    set pitch_y 7.12
    set margin_x 2.365
    set margin_y 3.81
    set columns 13
    set rows 5
    set width [expr {2 * $margin_x + ($columns - 1) * $pitch_x}]
    set height [expr {2 * $margin_y + ($rows - 1) * $pitch_y}]
    set centre 6
    set fb_row 2
    for {set i 0} {$i < $columns} {incr i} {set xs($i) [expr {$margin_x + $i * $pitch_x}]}
    for {set j 0} {$j < $rows} {incr j} {set ys($j) [expr {$margin_y + $j * $pitch_y}]}

    # bus offsets from a row's centre, and trunk positions
    set gate_dy 2.775
    set tail_dy 1.2
    set dwide_dy -0.6
    set done_dy -1.8
    set trunk_left [dict create tail 1.465 dwide 2.365 gate 3.265]
    set trunk_right [dict map {net x} $trunk_left {expr {$width - $x}}]
    set bus_x1 1.215
    set bus_x2 [expr {$width - $bus_x1}]

    # tap ring and a strip between rows
    ota_tap 0 0 0.5 $height
    ota_tap [expr {$width - 0.5}] 0 $width $height
    for {set j 0} {$j <= $rows} {incr j} {
        set y [expr {$j * $pitch_y}]
        ota_tap 0 $y $width [expr {$y + 0.5}]
    }

    # pair array
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x $xs($i)
            set y $ys($j)
            ota_put nfet_01v8_lvt ota_unit_${i}_$j $x $y w 5 l 2 nf 1 guard 0
            if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                # dummy: gate, source and drain on the tap strip above
                paint_box metal1 [expr {$x - 1.26}] [expr {$y - 2.89}] [expr {$x + 1.26}] [expr {$y + 3.56}]
                continue
            }
            # drains face outwards and the centre column splits one each way,
            # so the VREF06 units are point symmetric about FB, orientation included
            set side [expr {$i < $centre || ($i == $centre && $j <= $fb_row) ? -1 : 1}]
            set drain_x [expr {$x + $side * 1.145}]
            set source_x [expr {$x - $side * 1.145}]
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
    paint_box metal2 [expr {$xc - 0.185}] [expr {$yc - 3.635}] [expr {$xc + 0.185}] [expr {$yc - 2.615}]
    via_pads via2 $xc [expr {$yc - 3.45}]
    paint_box metal3 [expr {$xc - 0.25}] 0 [expr {$xc + 0.25}] [expr {$yc - 3.25}]
    set channel_y [expr {$height + 0.25}]
    paint_box metal2 [expr {$xc - 1.345}] [expr {$yc + $done_dy - 0.25}] [expr {$xc + 0.25}] [expr {$yc + $done_dy + 0.25}]
    via_pads via2 $xc [expr {$yc + $done_dy}]
    paint_box metal3 [expr {$xc - 0.25}] [expr {$yc + $done_dy - 0.25}] [expr {$xc + 0.25}] [expr {$channel_y + 0.25}]
    via_pads via2 $xc $channel_y

    # cascodes, tail and start-up switch on the right, the load pair above the
    # array's channel; the offsets below are the generators' stripe and pad
    # positions from a device centre
    set xr [expr {$width + 8.03}]
    set xw [expr {$xr - 4.935}]
    set xo [expr {$xr + 4.935}]
    set xt [expr {$xr - 3.0}]
    set xs_pre [expr {$xr + 7.755}]
    set ycas 22.5
    set ypre 30.415
    set ytail [expr {$ys(1) + $tail_dy + 0.155}]
    ota_put nfet_01v8_lvt ota_mcwide $xw $ycas w 5 l 1 nf 1 viagb 100
    ota_put nfet_01v8_lvt ota_mcone $xo $ycas w 5 l 1 nf 1 viagb 100
    ota_put nfet_01v8 ota_mtail $xt $ytail w 2 l 4 nf 1 botc 0 viagb 100
    ota_put pfet_01v8 ota_mpre $xs_pre $ypre w 1 l 0.5 nf 1 viagt 100

    # The load pair sits in a band between the channel and Ccomp, right of
    # Cref, and Ccomp moves up by the band.
    set lw 4
    set ll 8
    set xp 49.4
    set yload [expr {$height + 6.3}]
    set load_stripe [expr {$ll + 0.29}]
    set load_row [expr {$yload - $lw / 4.0}]
    set edge [expr {$xp + 17.725}]
    ota_put pfet_01v8_lvt ota_mload $xp $yload w $lw l $ll nf 2 botc 0 viagb 100 viagt 100

    # tail and dwide from the row buses
    paint_box metal2 $bus_x2 [expr {$ys(1) + $tail_dy - 0.25}] [expr {$xt - 1.945}] [expr {$ys(1) + $tail_dy + 0.25}]
    via_pads via1 [expr {$xt - 2.145}] [expr {$ys(1) + $tail_dy}]
    paint_box metal2 $bus_x2 [expr {$ys(3) + $dwide_dy - 0.25}] [expr {$xw - 0.445}] [expr {$ys(3) + $dwide_dy + 0.25}]
    via_pads via1 [expr {$xw - 0.645}] [expr {$ys(3) + $dwide_dy}]

    # done down to Mcone's source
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

    # mir: cascode drain, over the channel in metal3, load drain and both gates
    set mir_x [expr {$xr - 4.29}]
    set mir_up [expr {$height - 1.1}]
    set mir_load [expr {$xp - $load_stripe}]
    via_pads via1 $mir_x [expr {$ycas + 2.2}]
    paint_box metal2 [expr {$mir_x - 0.2}] [expr {$ycas + 2.04}] [expr {$mir_x + 0.2}] $mir_up
    via_pads via2 $mir_x $mir_up
    paint_box metal3 [expr {$mir_x - 0.25}] [expr {$mir_up - 0.2}] [expr {$mir_x + 0.25}] [expr {$load_row + 0.2}]
    via_pads via2 $mir_x $load_row
    paint_box metal2 [expr {$mir_load - 0.16}] [expr {$load_row - 0.16}] $mir_x [expr {$load_row + 0.16}]
    via_pads via1 $mir_load $load_row
    paint_box metal1 [expr {$xp - 0.2}] [expr {$yload + $lw / 2.0 + 0.025}] [expr {$xp + 0.2}] [expr {$yload + $lw / 2.0 + 0.255}]
    paint_box metal1 [expr {$mir_load - 0.115}] [expr {$yload + $lw / 2.0 - 0.3}] [expr {$mir_load + 0.39}] [expr {$yload + $lw / 2.0 + 0.255}]

    # OUT: cascode drain, start-up drain, load drain, then up to Ccomp
    set out_x [expr {$xr + 4.29}]
    set out_up [expr {$xs_pre - 1.115}]
    set out_load [expr {$xp + $load_stripe}]
    via_pads via1 $out_x [expr {$ycas + 2.2}]
    paint_box metal2 [expr {$out_x - 0.2}] [expr {$ycas + 2.04}] [expr {$out_x + 0.2}] [expr {$ypre + 0.2}]
    via_pads via1 [expr {$xs_pre - 0.395}] $ypre
    paint_box metal2 [expr {$out_x - 0.2}] [expr {$ypre - 0.2}] [expr {$xs_pre - 0.195}] [expr {$ypre + 0.2}]
    via_pads via2 $out_up $ypre
    paint_box metal3 [expr {$out_up - 0.25}] [expr {$ypre - 0.2}] [expr {$out_up + 0.25}] [expr {$load_row + 0.2}]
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

    # MIM caps, Cref over the array and Ccomp over the load, bottom plates
    # abutting on VSS. The gap keeps capm 1.34 um from the channel's own
    # metal3 (capm.11).
    set cap_y [expr {$height + 2.9}]
    set ccomp_y [expr {$yload + $lw / 2.0 + 3.92}]
    set cref_x 15.93
    set ccomp_x [expr {2 * $cref_x + 10.93}]
    ota_put cap_mim_m3_1 ota_cref $cref_x [expr {$cap_y + 15.2}] w 30 l 30
    ota_put cap_mim_m3_1 ota_ccomp $ccomp_x [expr {$ccomp_y + 10.2}] w 20 l 20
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
    set plate_x [expr {$ccomp_x + 8.01}]
    paint_box metal4 $plate_x [expr {$channel_y + 0.95}] [expr {$out_up + 0.2}] [expr {$channel_y + 1.35}]
    paint_box metal4 $plate_x [expr {$channel_y + 0.95}] [expr {$plate_x + 0.5}] [expr {$ccomp_y + 0.6}]

    # ports
    set vref06_y [expr {$ys(2) + 3.56}]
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

# coqlo_rdac: trim string, tap tree, select buffers, follower and Ron

# segment lengths as the device list gives them, in string order
proc rdac_lengths {schematic} {
    set segments {}
    set base {}
    set file [open $schematic]
    foreach line [split [read $file] "\n"] {
        if {[regexp {name=R(s|b)([0-9]+) .* L=([0-9.]+)} $line -> kind index length]} {
            if {$kind eq "s"} {
                lappend segments [list Rs$index $length]
            } else {
                lappend base [list Rb$index $length]
            }
        }
    }
    close $file
    return [concat $segments $base]
}

proc rdac_via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 to local interconnect, on a strip that already has li under it
proc rdac_mcon {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A single-finger device placed by its diffusion: centre x, diffusion bottom y.
# N-channel devices get their gate contact on top, p-channel ones below.
proc rdac_fet {type name x y w l} {
    if {[string match pfet* $type]} {
        set half [expr {$l / 2.0 + 0.47}]
        place $type $name [expr {$x - $half}] [expr {$y - 0.5}] w $w l $l nf 1 guard 0 topc 0 botc 1
    } else {
        set half [expr {$l / 2.0 + 0.29}]
        place $type $name [expr {$x - $half}] [expr {$y - 0.13}] w $w l $l nf 1 guard 0 topc 1 botc 0
    }
}

# Two 5 um fingers side by side with their gates joined on top. The kit's
# generator alternates the gate contacts of an nf=2 device at L = 0.15, which
# would block the straight tap wire, so each finger is its own device.
proc rdac_switch {name x y} {
    rdac_fet nfet_01v8_lvt ${name}a [expr {$x - 0.5}] $y 5 0.15
    rdac_fet nfet_01v8_lvt ${name}b [expr {$x + 0.5}] $y 5 0.15
    rect metal1 [expr {$x - 0.645}] [expr {$y + 5.16}] [expr {$x + 0.645}] [expr {$y + 5.39}]
}

# One inverter column: n-channel at yn, p-channel at yp, gates joined in metal1.
# dir 1 puts the output on the right strip and the input via on the left, -1 the
# reverse. Sources go down to vss and, unless vdd is empty, up to vdd.
proc rdac_inverter {name x dir nw pw l yn yp vss vdd} {
    set strip [expr {$l / 2.0 + 0.145}]
    rdac_fet nfet_01v8 ${name}n $x $yn $nw $l
    rdac_fet pfet_01v8 ${name}p $x $yp $pw $l
    set out [expr {$x + $dir * $strip}]
    set source [expr {$x - $dir * $strip}]
    set input [expr {$x - $dir * 0.5}]
    set yg [expr {$yn + 1.35}]

    # gate and input
    rect metal1 [expr {$x - 0.145}] [expr {$yn + $nw + 0.16}] [expr {$x + 0.145}] [expr {$yp - 0.205}]
    rect metal1 [expr {min($x, $input) - 0.16}] [expr {$yg - 0.16}] [expr {max($x, $input) + 0.16}] [expr {$yg + 0.16}]
    via_pads via1 $input $yg

    # output
    set ylow [expr {$yn + $nw / 2.0}]
    set yhigh [expr {$yp + $pw / 2.0}]
    via_pads via1 $out $ylow
    via_pads via1 $out $yhigh
    rect metal2 [expr {$out - 0.16}] [expr {$ylow - 0.16}] [expr {$out + 0.16}] [expr {$yhigh + 0.16}]

    # sources
    rect metal1 [expr {$source - 0.115}] $vss [expr {$source + 0.115}] [expr {$yn + 0.1}]
    if {$vdd ne ""} {
        rect metal1 [expr {$source - 0.115}] [expr {$yp + $pw - 0.1}] [expr {$source + 0.115}] $vdd
    }
    return [list $input $yg $out $source]
}

proc draw_coqlo_rdac {} {
    global here
    set pitch 2.0
    set first 2.0
    set top 100.0
    # the generator's two end contacts add 2.08 um each to the drawn length
    set overhang 4.16

    # columns: dummy, Rs0..Rs62, Rb0..Rb11, dummy
    set string [rdac_lengths [file join $here .. xschem coqlo_rdac.sch]]
    set columns [concat [list [list Rdummy0 [lindex $string 0 1]]] $string \
        [list [list Rdummy1 [lindex $string end 1]]]]
    set last [expr {[llength $columns] - 1}]
    set width [expr {$first + $last * $pitch + 1.0 + 0.3 + 0.7}]

    set yswitch [expr {$top + 1.6}]
    set ybus [expr {$yswitch + 6.7}]
    set vss0 [expr {$yswitch + 13.2}]
    set vss1 [expr {$yswitch + 14.0}]
    set yn [expr {$yswitch + 14.8}]
    set yp [expr {$yn + 2.1}]
    set vdd0 [expr {$yn + 6.1}]
    set vdd1 [expr {$yn + 6.9}]
    set ceiling [expr {$yn + 7.5}]

    # string, every segment hung from the same top edge
    set xs {}
    set bottoms {}
    for {set c 0} {$c <= $last} {incr c} {
        lassign [lindex $columns $c] name length
        set x [expr {$first + $c * $pitch}]
        set bottom [expr {$top - $length - $overhang}]
        place res_high_po_0p69 $name [expr {$x - 0.345}] $bottom l $length guard 0
        set vias [list [expr {$bottom + 0.5}] [expr {$bottom + 1.05}] [expr {$bottom + 1.6}]]
        if {$c != 1} {
            lappend vias [expr {$top - 0.5}] [expr {$top - 1.05}] [expr {$top - 1.6}]
        }
        foreach y $vias {
            via_pads via1 $x $y
        }
        lappend xs $x
        lappend bottoms $bottom
    }

    # Series connection: from the bottom of one segment up the gap on its right
    # to the top of the next, so the wire grows with the segment it follows and
    # the tap wire above the top contact carries no string current. A dummy's
    # wire returns to its own top, which is tied to VSS.
    for {set c 0} {$c <= $last} {incr c} {
        set x [lindex $xs $c]
        set bottom [lindex $bottoms $c]
        set gap [expr {$x + $pitch / 2.0}]
        rect metal2 [expr {$x - 0.2}] [expr {$bottom + 0.3}] [expr {$gap + 0.3}] [expr {$bottom + 1.8}]
        if {$c == $last - 1} {
            # bottom of the base, up to Ron
            rect metal2 [expr {$gap - 0.3}] [expr {$bottom + 0.3}] [expr {$gap + 0.3}] [expr {$yn + 0.91}]
            set xbot $gap
            continue
        }
        rect metal2 [expr {$gap - 0.3}] [expr {$bottom + 0.3}] [expr {$gap + 0.3}] [expr {$top - 0.3}]
        if {$c == 0 || $c == $last} {
            rect metal2 [expr {$x - 0.2}] [expr {$top - 1.8}] [expr {$gap + 0.3}] [expr {$top - 0.3}]
        } else {
            rect metal2 [expr {$gap - 0.3}] [expr {$top - 1.8}] [expr {$x + $pitch + 0.2}] [expr {$top - 0.3}]
        }
    }

    # substrate tap row between the string and the switches
    set right [expr {$width - 0.3}]
    rect psubdiff 0.4 [expr {$top + 0.55}] [expr {$width - 0.4}] [expr {$top + 1.0}]
    rect locali 0.3 [expr {$top + 0.6}] $right [expr {$top + 1.3}]
    rect psubdiffcont 0.6 [expr {$top + 0.7}] [expr {$width - 0.6}] [expr {$top + 0.87}]
    foreach c [list 0 $last] {
        set x [lindex $xs $c]
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] [expr {$top + 1.26}]
        rdac_mcon $x [expr {$top + 1.115}]
    }
    foreach x [list 0.6 [expr {$width - 0.6}]] {
        rdac_mcon $x [expr {$top + 1.115}]
        rect metal1 [expr {$x - 0.3}] [expr {$top + 0.97}] [expr {$x + 0.3}] $vss1
    }

    # tap switches above their taps; tap k is the top of column k + 1
    for {set k 0} {$k < 64} {incr k} {
        set x [lindex $xs [expr {$k + 1}]]
        set line [expr {$k % 8}]
        rdac_switch Mt$k $x $yswitch
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] [expr {$yswitch - 0.1}]
        rect metal1 [expr {$x - 0.395}] [expr {$yswitch - 0.2}] [expr {$x + 0.395}] [expr {$yswitch + 0.45}]
        foreach side {-0.72 0.72} {
            via_pads via1 [expr {$x + $side}] [expr {$yswitch + 4.75}]
        }
        set yline [expr {$ybus + 0.7 * $line + 0.15}]
        rect metal2 [expr {$x - 0.88}] [expr {$yswitch + 4.59}] [expr {$x + 0.88}] [expr {$yswitch + 4.91}]
        rect metal2 [expr {$x - 0.15}] [expr {$yswitch + 4.6}] [expr {$x + 0.15}] $yline
        via_pads via1 $x $yline
    }

    # fine lines
    set busleft [expr {[lindex $xs 1] - 1.0}]
    set busright [expr {[lindex $xs 64] + 1.0}]
    for {set line 0} {$line < 8} {incr line} {
        set y [expr {$ybus + 0.7 * $line}]
        rect metal1 $busleft $y $busright [expr {$y + 0.3}]
    }

    # supply rails with their taps
    rect metal1 0.3 $vss0 $right $vss1
    rect psubdiff 0.4 [expr {$vss0 + 0.05}] [expr {$width - 0.4}] [expr {$vss0 + 0.48}]
    rect locali 0.4 [expr {$vss0 + 0.05}] [expr {$width - 0.4}] [expr {$vss1 - 0.05}]
    rect psubdiffcont 0.6 [expr {$vss0 + 0.18}] [expr {$width - 0.6}] [expr {$vss0 + 0.35}]
    rect mcon 0.6 [expr {$vss0 + 0.5}] [expr {$width - 0.6}] [expr {$vss0 + 0.67}]
    rect metal1 0.3 $vdd0 $right $vdd1

    # Per coarse group: the coarse gate, line switch Ml, and the fine and coarse
    # select buffers. The fine buffer is mirrored so its output faces Ml.
    for {set i 0} {$i < 8} {incr i} {
        set x0 [lindex $xs [expr {8 * $i + 1}]]

        # coarse gate, taken up in the gap between the sixth and seventh switch
        set xg [expr {$x0 + 11.0}]
        rect metal1 [expr {$x0 - 0.645}] [expr {$yswitch + 5.16}] [expr {$x0 + 14.645}] [expr {$yswitch + 5.39}]
        rect metal1 [expr {$xg - 0.16}] [expr {$yswitch + 5.16}] [expr {$xg + 0.16}] [expr {$yswitch + 6.25}]
        via_pads via1 $xg [expr {$yswitch + 6.05}]
        rect metal2 [expr {$xg - 0.16}] [expr {$yswitch + 5.89}] [expr {$xg + 0.16}] [expr {$yn + 0.58}]

        # line switch: outer strips on line i, inner strips on FB
        set xm [expr {$x0 + 3.0}]
        rdac_switch Ml$i $xm $yn
        foreach side {-0.72 0.72} {
            via_pads via1 [expr {$xm + $side}] [expr {$yn + 1.0}]
        }
        foreach side {-0.28 0.28} {
            via_pads via1 [expr {$xm + $side}] [expr {$yn + 4.0}]
        }
        rect metal2 [expr {$xm - 0.88}] [expr {$yn + 0.84}] [expr {$xm + 0.88}] [expr {$yn + 1.16}]
        rect metal2 [expr {$xm - 0.44}] [expr {$yn + 3.84}] [expr {$xm + 0.44}] [expr {$yn + 4.16}]
        rdac_via2 $xm [expr {$yn + 4.0}]
        set yline [expr {$ybus + 0.7 * $i + 0.15}]
        via_pads via1 $xm $yline
        rect metal2 [expr {$xm - 0.16}] $yline [expr {$xm + 0.16}] [expr {$yn + 1.0}]
        rect metal1 [expr {$xm - 0.16}] [expr {$yn + 5.16}] [expr {$xm + 0.16}] [expr {$yn + 5.75}]
        via_pads via1 $xm [expr {$yn + 5.55}]

        # fine buffer
        lassign [rdac_inverter Bf${i}1 [expr {$x0 + 7.0}] -1 0.42 0.84 0.15 $yn $yp $vss1 $vdd0] fine yg out1
        lassign [rdac_inverter Bf${i}2 [expr {$x0 + 5.0}] -1 0.84 1.68 0.15 $yn $yp $vss1 $vdd0] input yg out2
        rect metal2 [expr {$input - 0.16}] [expr {$yg - 0.16}] [expr {$out1 + 0.16}] [expr {$yg + 0.16}]
        rect metal2 [expr {$xm - 0.16}] [expr {$yn + 5.39}] [expr {$out2 + 0.16}] [expr {$yn + 5.71}]
        rect metal2 [expr {$out2 - 0.16}] [expr {$yp + 1.0}] [expr {$out2 + 0.16}] [expr {$yn + 5.71}]

        # coarse buffer, its output meets the coarse gate from below
        lassign [rdac_inverter Bc${i}1 [expr {$x0 + 8.78}] 1 0.42 0.84 0.15 $yn $yp $vss1 $vdd0] coarse yg out1
        lassign [rdac_inverter Bc${i}2 [expr {$x0 + 10.78}] 1 0.84 1.68 0.15 $yn $yp $vss1 $vdd0] input
        rect metal2 [expr {$out1 - 0.16}] [expr {$yg - 0.16}] [expr {$input + 0.16}] [expr {$yg + 0.16}]

        # n-well and its tap under VDD
        rect nwell [expr {$x0 + 4.25}] [expr {$yn + 1.6}] [expr {$x0 + 11.6}] [expr {$yn + 7.3}]
        rect nsubdiff [expr {$x0 + 4.5}] [expr {$vdd0 + 0.05}] [expr {$x0 + 11.35}] [expr {$vdd0 + 0.48}]
        rect locali [expr {$x0 + 4.5}] [expr {$vdd0 + 0.05}] [expr {$x0 + 11.35}] [expr {$vdd1 - 0.05}]
        rect nsubdiffcont [expr {$x0 + 4.7}] [expr {$vdd0 + 0.18}] [expr {$x0 + 11.15}] [expr {$vdd0 + 0.35}]
        rect mcon [expr {$x0 + 4.7}] [expr {$vdd0 + 0.5}] [expr {$x0 + 11.15}] [expr {$vdd0 + 0.67}]

        # select pins
        foreach {pinname x index} [list SEL_F$i $fine [expr {15 + $i}] SEL_C$i $coarse [expr {7 + $i}]] {
            rect metal2 [expr {$x - 0.16}] $yg [expr {$x + 0.16}] $ceiling
            pin $pinname metal2 [expr {$x - 0.16}] [expr {$ceiling - 0.6}] [expr {$x + 0.16}] $ceiling $index
        }
    }

    # FB across the line switches, and the follower
    set xfb [expr {[lindex $xs 65] + 0.3}]
    set xfol [lindex $xs 66]
    set yfol [expr {$yswitch + 2.0}]
    rect metal3 [expr {[lindex $xs 1] + 1.8}] [expr {$yn + 3.8}] [expr {$xfb + 0.2}] [expr {$yn + 4.2}]
    rdac_via2 $xfb [expr {$yn + 4.0}]
    rdac_fet nfet_01v8_lvt Mfol $xfol $yfol 10 1
    via_pads via1 [expr {$xfol - 0.645}] [expr {$yfol + 5.0}]
    rect metal2 [expr {$xfb - 0.16}] [expr {$yfol + 4.84}] [expr {$xfol - 0.485}] [expr {$yfol + 5.16}]
    rect metal2 [expr {$xfb - 0.16}] [expr {$yfol + 4.84}] [expr {$xfb + 0.16}] $ceiling
    pin FB metal2 [expr {$xfb - 0.16}] [expr {$ceiling - 0.6}] [expr {$xfb + 0.16}] $ceiling 6

    set xdrain [expr {$xfol + 1.6}]
    via_pads via1 [expr {$xfol + 0.645}] [expr {$yfol + 7.0}]
    rect metal2 [expr {$xfol + 0.485}] [expr {$yfol + 6.84}] [expr {$xdrain + 0.16}] [expr {$yfol + 7.16}]
    rect metal2 [expr {$xdrain - 0.16}] [expr {$yfol + 6.84}] [expr {$xdrain + 0.16}] $ceiling
    pin DRAIN metal2 [expr {$xdrain - 0.16}] [expr {$ceiling - 0.6}] [expr {$xdrain + 0.16}] $ceiling 5

    rect metal1 [expr {$xfol - 0.16}] [expr {$yfol + 10.16}] [expr {$xfol + 0.16}] [expr {$yfol + 10.8}]
    via_pads via1 $xfol [expr {$yfol + 10.6}]
    rect metal2 [expr {$xfol - 0.16}] [expr {$yfol + 10.6}] [expr {$xfol + 0.16}] $ceiling
    pin GATE metal2 [expr {$xfol - 0.16}] [expr {$ceiling - 0.6}] [expr {$xfol + 0.16}] $ceiling 4

    # EN inverter, Ron's gate switches (an inverter whose p side passes VREF12), Ron
    set xen [expr {$xfol + 4.0}]
    set xgate [expr {$xfol + 7.0}]
    set xron [expr {$xfol + 11.0}]
    lassign [rdac_inverter Men $xen 1 0.42 0.84 0.15 $yn $yp $vss1 $vdd0] input yg enable
    rect metal2 [expr {$input - 0.16}] $yg [expr {$input + 0.16}] $ceiling
    pin EN metal2 [expr {$input - 0.16}] [expr {$ceiling - 0.6}] [expr {$input + 0.16}] $ceiling 2
    lassign [rdac_inverter Mron_sw $xgate 1 0.42 1.0 0.5 $yn $yp $vss1 ""] input yg rongate vref
    rect metal2 [expr {$enable - 0.16}] [expr {$yg - 0.16}] [expr {$input + 0.16}] [expr {$yg + 0.16}]
    via_pads via1 $vref [expr {$yp + 0.5}]
    rect metal2 [expr {$vref - 0.16}] [expr {$yp + 0.5}] [expr {$vref + 0.16}] $ceiling
    pin VREF12 metal2 [expr {$vref - 0.16}] [expr {$ceiling - 0.6}] [expr {$vref + 0.16}] $ceiling 3
    rect nwell [expr {$xen - 0.8}] [expr {$yn + 1.6}] [expr {$xgate + 1.2}] [expr {$yn + 7.3}]
    rect nsubdiff [expr {$xen - 0.55}] [expr {$vdd0 + 0.05}] [expr {$xgate + 0.95}] [expr {$vdd0 + 0.48}]
    rect locali [expr {$xen - 0.55}] [expr {$vdd0 + 0.05}] [expr {$xgate + 0.95}] [expr {$vdd1 - 0.05}]
    rect nsubdiffcont [expr {$xen - 0.35}] [expr {$vdd0 + 0.18}] [expr {$xgate + 0.75}] [expr {$vdd0 + 0.35}]
    rect mcon [expr {$xen - 0.35}] [expr {$vdd0 + 0.5}] [expr {$xgate + 0.75}] [expr {$vdd0 + 0.67}]

    rdac_fet nfet_01v8 Mron $xron $yn 1.5 1
    rect metal1 [expr {$xron - 0.16}] [expr {$yn + 1.66}] [expr {$xron + 0.16}] [expr {$yn + 2.5}]
    via_pads via1 $xron [expr {$yn + 2.3}]
    rect metal2 [expr {$rongate - 0.16}] [expr {$yn + 2.14}] [expr {$xron + 0.16}] [expr {$yn + 2.46}]
    rect metal1 [expr {$xron - 0.76}] $vss1 [expr {$xron - 0.53}] [expr {$yn + 0.1}]
    via_pads via1 [expr {$xron + 0.645}] [expr {$yn + 0.75}]
    rect metal2 [expr {$xron + 0.485}] [expr {$yn + 0.59}] [expr {$xbot + 0.3}] [expr {$yn + 0.91}]

    # supplies
    pin VDD metal1 [expr {$right - 1.0}] $vdd0 $right $vdd1 0
    pin VSS metal1 [expr {$right - 1.0}] $vss0 $right $vss1 1
}

# coqlo_mirror: interdigitated main pair, cascodes stacked above, enable switch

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

# coqlo_comp: tail row, input pair in its own well, NMOS load, second stage and blanking

# Coordinates in draw_coqlo_comp are taken about the centre of the pair. The
# helpers below add this offset, which puts the cell's lower left corner on (0, 0).
set comp_origin {43.7 16.1}

proc comp_paint {layer x1 y1 x2 y2} {
    lassign $::comp_origin ox oy
    set box [list [expr {min($x1, $x2) + $ox}] [expr {min($y1, $y2) + $oy}] \
        [expr {max($x1, $x2) + $ox}] [expr {max($y1, $y2) + $oy}]]
    rect $layer {*}[lmap v $box {format %.3f $v}]
}

proc comp_pin {name layer x1 y1 x2 y2 index} {
    lassign $::comp_origin ox oy
    pin $name $layer {*}[lmap v [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] \
        [expr {$x2 + $ox}] [expr {$y2 + $oy}]] {format %.3f $v}] $index
}

# horizontal and vertical wires by their centre line
proc comp_h {layer y x1 x2 {half 0.2}} {
    comp_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc comp_v {layer x y1 y2 {half 0.2}} {
    comp_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc comp_via {cut x y} {
    via_pads $cut $x $y comp_paint
}

# metal1 up to metal3 in one place
proc comp_stack {x y} {
    comp_via via1 $x $y
    comp_via via2 $x $y
}

# Tap strip 0.5 um wide (kind psub or nsub), metal1 over its whole length so
# that strips which meet are joined.
proc comp_tap {kind x1 y1 x2 y2} {
    comp_paint ${kind}diff $x1 $y1 $x2 $y2
    foreach {layer inset side} [list ${kind}diffcont 0.13 0.165 locali 0.05 0.165 mcon 0.2 0.165 metal1 0 0.075] {
        if {$x2 - $x1 > $y2 - $y1} {
            comp_paint $layer [expr {$x1 + $inset}] [expr {$y1 + $side}] [expr {$x2 - $inset}] [expr {$y2 - $side}]
        } else {
            comp_paint $layer [expr {$x1 + $side}] [expr {$y1 + $inset}] [expr {$x2 - $side}] [expr {$y2 - $inset}]
        }
    }
}

# A generator device with its channel centred on (x, y); w is the width of one
# finger. The generator's box grows by a contact row on each side that has one,
# so the corner is worked out here. Returns the x of the diffusion strips, left
# to right.
proc comp_fet {type name x y w l nf topc botc} {
    set p [string match pfet* $type]
    set width [expr {$nf * $l + ($nf + 1) * 0.29 + ($p ? 0.36 : 0)}]
    set below [expr {$w / 2.0 + ($botc ? ($p ? 0.5 : 0.44) : ($p ? 0.31 : 0.13))}]
    lassign $::comp_origin ox oy
    place $type $name [format %.3f [expr {$x - $width / 2.0 + $ox}]] \
        [format %.3f [expr {$y - $below + $oy}]] w $w l $l nf $nf guard 0 topc $topc botc $botc
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return $strips
}

# Joins the gate contacts of every finger on one side (top or bottom) with a
# metal1 bar and returns the bar's centre y.
proc comp_gate {type x y w l nf side} {
    set offset [expr {$w / 2.0 + ([string match pfet* $type] ? 0.32 : 0.275)}]
    set yc [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + $pad}]
    comp_paint metal1 [expr {$x - $reach}] [expr {$yc - 0.115}] [expr {$x + $reach}] [expr {$yc + 0.115}]
    return $yc
}

proc draw_coqlo_comp {} {
    set left -43.7
    set right 43.7
    set yt 14.0
    set yn -12.0
    set vdd_y 19.6
    set vss_y -16.1

    # metal2 tracks between the rows
    set inp_y 6.1
    set vbpc_y 6.9
    set vbp_y 7.7
    set inn_y -6.1
    set x_y -6.9
    set hold_y -7.7

    # wells: VDD over the tail row and down both sides, the pair's own well
    # (its body is the tail) in the middle
    comp_paint nwell $left 8.4 $right 20.4
    comp_paint nwell $left -5.6 -27.1 8.4
    comp_paint nwell 27.1 -5.6 $right 8.4
    comp_paint nwell -25.8 -5.6 25.8 5.6

    # supply straps with their taps
    comp_tap nsub [expr {$left + 0.3}] $vdd_y [expr {$right - 0.3}] [expr {$vdd_y + 0.5}]
    comp_tap psub [expr {$left + 0.3}] $vss_y [expr {$right - 0.3}] [expr {$vss_y + 0.5}]
    foreach x [list [expr {$left + 0.55}] [expr {$right - 0.55}]] {
        comp_tap nsub [expr {$x - 0.25}] -5.0 [expr {$x + 0.25}] $vdd_y
        comp_paint metal1 [expr {$x - 0.175}] [expr {$vdd_y - 0.1}] [expr {$x + 0.175}] [expr {$vdd_y + 0.4}]
    }

    # Input pair, one row of 10 units of W=10 L=3.5: dummy, ABBA ABBA, dummy.
    # Drains face outwards from the centre, so each side has two units of
    # either orientation. MP1 (A) takes its gates from the top to INP, MP2 (B)
    # from the bottom to INN, and the two buses are mirror images of equal length.
    # The halves stand apart by 0.2 um for a well tap at the centre.
    set pattern {D A B B A A B B A D}
    set pitch 5.0
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {($i - 4.5) * $pitch + ($i < 5 ? -0.1 : 0.1)}]
        set unit [lindex $pattern $i]
        set contacts [dict get {D {1 1} A {1 0} B {0 1}} $unit]
        lassign [comp_fet pfet_01v8_lvt comp_pair_$i $x 0 10 3.5 1 {*}$contacts] strip_left strip_right
        if {$i < 5} {
            set drain $strip_left
            set source $strip_right
        } else {
            set drain $strip_right
            set source $strip_left
        }
        comp_via via1 $source 0
        switch $unit {
            A {
                comp_via via1 $drain 2.5
                comp_v metal1 $x 5.2 $inp_y 0.145
                comp_via via1 $x $inp_y
            }
            B {
                comp_via via1 $drain -2.5
                comp_v metal1 $x $inn_y -5.2 0.145
                comp_via via1 $x $inn_y
            }
            D {
                # Dummy: gate, source and drain all on the tail, so the LVS drops it.
                comp_via via1 $drain 0
                set outer [expr {$i == 0 ? -1 : 1}]
                comp_paint metal1 [expr {$x + $outer * 1.6}] 4.9 [expr {$x + $outer * 2.01}] 5.435
            }
        }
    }
    set reach [expr {3.5 * $pitch + 1.995}]
    comp_h metal2 0 -25.29 25.29 0.25
    comp_h metal2 2.5 -$reach $reach
    comp_h metal2 -2.5 [expr {$pitch - $reach}] [expr {$reach - $pitch}]
    comp_h metal2 $inp_y $left 17.8
    comp_h metal2 $inn_y $left 17.8

    # taps of the pair's well, on the tail bus
    foreach x {-25.29 0 25.29} {
        comp_tap nsub [expr {$x - 0.25}] -5.0 [expr {$x + 0.25}] 5.0
        comp_via via1 $x 0
    }

    # Tail row above the pair: MT1 MT3 MT4 MT2, gates below. The sources of
    # MT1 and MT2 run straight up to the VDD strap.
    foreach {name l x} {comp_mt1 5 -25.545 comp_mt3 1 -4.515 comp_mt4 1 4.515 comp_mt2 5 25.545} {
        set strips [comp_fet pfet_01v8_lvt $name $x $yt 10 $l 6 0 1]
        set gate_y [comp_gate pfet $x $yt 10 $l 6 bottom]
        set k 0
        foreach s $strips {
            set even [expr {$k % 2 == 0}]
            if {$l == 5 && $even} {
                comp_paint metal1 [expr {$s - 0.115}] [expr {$yt + 4.9}] [expr {$s + 0.115}] [expr {$vdd_y + 0.2}]
            } elseif {$l == 5 || $even} {
                comp_via via1 $s [expr {$yt + 2.0}]
            } else {
                comp_via via1 $s [expr {$yt - 2.0}]
            }
            incr k
        }
        set bus [expr {$l == 5 ? $vbp_y : $vbpc_y}]
        comp_v metal1 $x $bus $gate_y 0.145
        comp_via via1 $x $bus
    }
    comp_h metal2 [expr {$yt + 2.0}] -36.125 36.125 0.25
    comp_h metal2 [expr {$yt - 2.0}] -7.095 7.095 0.25

    # tail down to the pair
    comp_via via2 0 [expr {$yt - 2.0}]
    comp_v metal3 0 0 [expr {$yt - 2.0}]
    comp_via via2 0 0

    # bias buses, pins on the edges
    comp_h metal2 $vbp_y $left 37.07
    comp_h metal2 $vbpc_y -4.715 $right

    # taps of the side wells next to the pair
    foreach x {-27.55 27.55} {
        comp_tap nsub [expr {$x - 0.25}] -5.0 [expr {$x + 0.25}] 5.0
    }

    # second-stage load on the right: ML2 middle strip is OUT, ML1 outer strips VDD
    set ml2_x 29.6
    lassign [comp_fet pfet_01v8_lvt comp_ml2 $ml2_x 0 10 1 2 1 0] ml2_a ml2_out ml2_b
    lassign [comp_fet pfet_01v8_lvt comp_ml1 36.87 0 10 5 2 1 0] ml1_a ml1_mid ml1_b
    foreach x [list $ml2_a $ml2_b $ml1_mid] {
        comp_via via1 $x 2.5
    }
    comp_h metal2 2.5 $ml2_a $ml1_mid
    foreach x [list 27.55 $ml1_a $ml1_b [expr {$right - 0.55}]] {
        comp_via via1 $x -2.5
    }
    comp_h metal2 -2.5 27.55 [expr {$right - 0.55}]
    foreach {x l bus} [list $ml2_x 1 $vbpc_y 36.87 5 $vbp_y] {
        set gate_y [comp_gate pfet $x 0 10 $l 2 top]
        comp_v metal1 $x $gate_y $bus 0.145
        comp_via via1 $x $bus
    }

    # first-stage load, drains at the centre, MN1 diode-connected
    lassign [comp_fet nfet_01v8 comp_mn1 -6.0 $yn 6 10 1 1 0] mn1_source mn1_drain
    lassign [comp_fet nfet_01v8 comp_mn2 6.0 $yn 6 10 1 1 0] mn2_drain mn2_source
    set bar_y [expr {$yn + 3.275}]
    comp_paint metal1 -10.98 [expr {$bar_y - 0.115}] 10.98 [expr {$bar_y + 0.115}]
    comp_paint metal1 [expr {$mn1_drain - 0.115}] [expr {$yn + 2.95}] [expr {$mn1_drain + 0.115}] [expr {$bar_y + 0.1}]

    # d2 and x from the pair's drain buses down to the load
    foreach {x y} [list $mn1_drain -2.5 $mn2_drain 2.5] {
        comp_via via2 $x $y
        comp_v metal3 $x $yn $y
        comp_stack $x $yn
    }

    # second stage: MN3 and MOFF pull OUT down, OUT leaves on the right
    lassign [comp_fet nfet_01v8 comp_mn3 20.5 -14.0 1 4 1 1 0] mn3_source mn3_drain
    lassign [comp_fet nfet_01v8 comp_moff 25.0 -14.5 0.42 0.15 1 1 0] moff_drain moff_source
    comp_via via2 $mn2_drain $x_y
    comp_h metal2 $x_y $mn2_drain 20.7
    comp_v metal1 20.5 -13.34 $x_y 0.145
    comp_via via1 20.5 $x_y
    comp_v metal1 25.0 -14.13 $hold_y 0.145
    comp_via via1 25.0 $hold_y
    comp_via via1 $mn3_drain -14.5
    comp_via via1 $moff_drain -14.5
    comp_h metal2 -14.5 [expr {$mn3_drain - 0.2}] $right
    comp_stack $ml2_out -4.0
    comp_v metal3 $ml2_out -14.5 -4.0
    comp_via via2 $ml2_out -14.5

    # Enable and blanking on the left. Two inverter columns (EN to enb, holdb
    # to hold), MHC charging holdb from VBP, MHR emptying it and MHK as its
    # capacitor.
    set xe -41.0
    set xh -38.5
    set yp -3.5
    set ym -14.5
    foreach {x p n} [list $xe comp_mep comp_men $xh comp_mhp comp_mhn] {
        lassign [comp_fet pfet_01v8 $p $x $yp 0.42 0.15 1 0 1] source out
        comp_fet nfet_01v8 $n $x $ym 0.42 0.15 1 1 0
        comp_paint metal1 [expr {$x - 0.145}] [expr {$ym + 0.37}] [expr {$x + 0.145}] [expr {$yp - 0.415}]
        comp_paint metal1 [expr {$source - 0.115}] $yp [expr {$source + 0.115}] -2.5
        comp_paint metal1 [expr {$source - 0.115}] [expr {$vss_y + 0.3}] [expr {$source + 0.115}] $ym
        comp_stack $out $yp
        comp_stack $out $ym
        comp_v metal3 $out $ym $yp
    }
    comp_paint metal1 [expr {$left + 0.4}] -2.8 -27.4 -2.5

    lassign [comp_fet pfet_01v8_lvt comp_mhc -33.6 2.0 1 10 1 1 0] mhc_source holdb_x
    comp_paint metal1 [expr {$left + 0.4}] 1.85 [expr {$mhc_source + 0.115}] 2.15
    comp_v metal1 -33.6 [expr {2.0 + 0.705}] $vbp_y 0.145
    comp_via via1 -33.6 $vbp_y
    lassign [comp_fet nfet_01v8 comp_mhr [expr {$holdb_x - 0.22}] $ym 0.42 0.15 1 1 0] mhr_source
    lassign [comp_fet nfet_01v8 comp_mhk -31.0 -14.0 2 2 1 1 0] mhk_a mhk_b
    foreach x [list $mhr_source $mhk_a $mhk_b] {
        comp_paint metal1 [expr {$x - 0.115}] [expr {$vss_y + 0.3}] [expr {$x + 0.115}] $ym
    }
    comp_stack $holdb_x 2.0
    comp_stack $holdb_x $ym
    comp_v metal3 $holdb_x $ym 2.0

    # enb: column E to MHR's gate
    set enb_y -11.3
    comp_via via2 [expr {$xe + 0.22}] $enb_y
    comp_h metal2 $enb_y [expr {$xe + 0.22}] [expr {$holdb_x - 0.22}]
    comp_v metal1 [expr {$holdb_x - 0.22}] [expr {$ym + 0.37}] $enb_y 0.145
    comp_via via1 [expr {$holdb_x - 0.22}] $enb_y

    # holdb: MHC and MHR drains, MHK's gate, column H
    set holdb_y -10.5
    comp_via via1 $xh $holdb_y
    comp_h metal2 $holdb_y $xh $holdb_x
    comp_via via2 $holdb_x $holdb_y
    comp_v metal1 -31.0 -12.84 $holdb_y 0.145
    comp_via via1 -31.0 $holdb_y

    # hold across to MOFF
    comp_via via2 [expr {$xh + 0.22}] $hold_y
    comp_h metal2 $hold_y [expr {$xh + 0.22}] 25.0

    # sources of the load and the second stage to VSS
    foreach x [list $mn1_source $mn2_source $mn3_source $moff_source] {
        comp_paint metal1 [expr {$x - 0.115}] [expr {$vss_y + 0.3}] [expr {$x + 0.115}] $ym
    }

    # EN in from the left
    set en_y -9.5
    comp_via via1 $xe $en_y
    comp_h metal2 $en_y $left $xe

    # ports
    comp_pin VDD metal1 [expr {$left + 0.3}] [expr {$vdd_y + 0.075}] [expr {$left + 2.3}] [expr {$vdd_y + 0.425}] 0
    comp_pin VSS metal1 [expr {$left + 0.3}] [expr {$vss_y + 0.075}] [expr {$left + 2.3}] [expr {$vss_y + 0.425}] 1
    comp_pin EN metal2 $left [expr {$en_y - 0.2}] [expr {$left + 0.5}] [expr {$en_y + 0.2}] 2
    comp_pin VBP metal2 $left [expr {$vbp_y - 0.2}] [expr {$left + 0.5}] [expr {$vbp_y + 0.2}] 3
    comp_pin VBPC metal2 [expr {$right - 0.5}] [expr {$vbpc_y - 0.2}] $right [expr {$vbpc_y + 0.2}] 4
    comp_pin INP metal2 $left [expr {$inp_y - 0.2}] [expr {$left + 0.5}] [expr {$inp_y + 0.2}] 5
    comp_pin INN metal2 $left [expr {$inn_y - 0.2}] [expr {$left + 0.5}] [expr {$inn_y + 0.2}] 6
    comp_pin OUT metal2 [expr {$right - 0.5}] -14.7 $right -14.3 7
}


foreach cell $::env(LAYOUT_CELLS) {
    new_cell $cell
    draw_$cell
    write_cell $cell
}
quit -noprompt
