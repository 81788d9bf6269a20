# coqlo_comp: tail row, input pair in its own well, NMOS load, second stage, blanking and input filter
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_comp.tcl
# Writes coqlo_comp.mag and coqlo_comp.gds into the working folder.

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Coordinates in draw_coqlo_comp are taken about the centre of the pair. The
# helpers below add this offset, which puts the cell's lower left corner (the
# input filter's tap row) on (0, 0).
set comp_origin {43.7 47.6}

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

# A generator device with its lower left corner at (x, y); returns its
# outline in the same coordinates.
proc comp_place {type name x y args} {
    lassign $::comp_origin ox oy
    lassign [place $type $name [format %.3f [expr {$x + $ox}]] [format %.3f [expr {$y + $oy}]] {*}$args] x1 y1 x2 y2
    return [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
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
    # from the bottom to inn_f behind the input filter. Both buses reach past
    # the outer A units, and only INP's goes on to the edge.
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
    comp_h metal2 $inn_y -17.8 17.8

    # taps of the pair's well, on the tail bus
    foreach x {-25.29 0 25.29} {
        comp_tap nsub [expr {$x - 0.25}] -5.0 [expr {$x + 0.25}] 5.0
        comp_via via1 $x 0
    }

    # Tail row above the pair: MT1 and MT2 mirrored about the centre, gates
    # below. Sources run straight up to the VDD strap, drains join on one bus.
    foreach {name x} {comp_mt1 -25.545 comp_mt2 25.545} {
        set strips [comp_fet pfet_01v8_lvt $name $x $yt 10 5 6 0 1]
        set gate_y [comp_gate pfet $x $yt 10 5 6 bottom]
        set k 0
        foreach s $strips {
            if {$k % 2 == 0} {
                comp_paint metal1 [expr {$s - 0.115}] [expr {$yt + 4.9}] [expr {$s + 0.115}] [expr {$vdd_y + 0.2}]
            } else {
                comp_via via1 $s [expr {$yt + 2.0}]
            }
            incr k
        }
        comp_v metal1 $x $vbp_y $gate_y 0.145
        comp_via via1 $x $vbp_y
    }
    comp_h metal2 [expr {$yt + 2.0}] -36.125 36.125 0.25

    # tail down to the pair
    comp_via via2 0 [expr {$yt + 2.0}]
    comp_v metal3 0 0 [expr {$yt + 2.0}]
    comp_via via2 0 0

    # bias buses, pins on the edges
    comp_h metal2 $vbp_y $left 37.07
    comp_h metal2 $vbpc_y 29.4 $right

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

    # First-stage load, one row of W=3 L=10 fingers: dummy, ABBA, dummy. MN1
    # (A) has the drains at both ends of the shared diffusion and MN2 (B) the
    # middle one. Both A drains run up into the gate bar, which makes MN1 the
    # diode. The dummies have their own diffusion because the row ends in d2.
    # The row is 63 um long, so it is placed 3.8 um right of the pair's centre
    # to clear MHR, with MN3 and MOFF beyond it at the right edge.
    set load_x 3.8
    lassign [comp_fet nfet_01v8 comp_load $load_x $yn 3 10 4 1 0] d2_left vss_left x_mid vss_right d2_right
    set bar_y [expr {$yn + 1.775}]
    comp_h metal1 $bar_y [expr {$d2_left - 0.115}] [expr {$d2_right + 0.115}] 0.115
    foreach x [list $d2_left $d2_right] {
        comp_paint metal1 [expr {$x - 0.115}] [expr {$yn + 1.45}] [expr {$x + 0.115}] $bar_y
    }
    set load_vss [list $vss_left $vss_right]

    # dummies, gate tied to the outer strip
    foreach {name side} {comp_load_dl -1 comp_load_dr 1} {
        set x [expr {$load_x + $side * 26.42}]
        lappend load_vss {*}[comp_fet nfet_01v8 $name $x $yn 3 10 1 1 0]
        comp_paint metal1 [expr {$x + $side * 4.85}] [expr {$yn + 1.45}] [expr {$x + $side * 5.26}] [expr {$bar_y + 0.115}]
    }

    # sources and dummy strips to VSS
    foreach x $load_vss {
        comp_paint metal1 [expr {$x - 0.115}] [expr {$vss_y + 0.3}] [expr {$x + 0.115}] $yn
    }

    # d2 down to the bar either side of x, x down to the middle strip
    foreach x [list [expr {$x_mid - 1.0}] [expr {$x_mid + 1.0}]] {
        comp_via via2 $x -2.5
        comp_v metal3 $x $bar_y -2.5
        comp_stack $x $bar_y
    }
    comp_via via2 $x_mid 2.5
    comp_v metal3 $x_mid $yn 2.5
    comp_stack $x_mid $yn

    # second stage: MN3 and MOFF pull OUT down, OUT leaves on the right
    set mn3_x 38.3
    set moff_x 42.0
    lassign [comp_fet nfet_01v8 comp_mn3 $mn3_x -14.0 1 4 1 1 0] mn3_source mn3_drain
    lassign [comp_fet nfet_01v8 comp_moff $moff_x -14.5 0.42 0.15 1 1 0] moff_drain moff_source
    comp_via via2 $x_mid $x_y
    comp_h metal2 $x_y $x_mid [expr {$mn3_x + 0.2}]
    comp_v metal1 $mn3_x -13.34 $x_y 0.145
    comp_via via1 $mn3_x $x_y
    comp_v metal1 $moff_x -14.13 $hold_y 0.145
    comp_via via1 $moff_x $hold_y
    comp_via via1 $mn3_drain -14.5
    comp_via via1 $moff_drain -14.5
    comp_h metal2 -14.5 [expr {$ml2_out - 0.2}] $right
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
    comp_h metal2 $hold_y [expr {$xh + 0.22}] $moff_x

    # second-stage sources to VSS
    foreach x [list $mn3_source $moff_source] {
        comp_paint metal1 [expr {$x - 0.115}] [expr {$vss_y + 0.3}] [expr {$x + 0.115}] $ym
    }

    # EN in from the left
    set en_y -9.5
    comp_via via1 $xe $en_y
    comp_h metal2 $en_y $left $xe

    # Input filter in a band below the VSS strap: Riso as 40 stripes of 25 um
    # in one row, joined at alternate ends, under Cint1 and Cint2 side by side.
    # The caps hang from the strap's lower edge, which leaves their capm 1.6 um
    # below the lowest metal3 above (capm.11 asks 1.34).
    set cap_left -42.6
    set cap_top $vss_y
    set cap_height 30.4
    set cap_bottom [expr {$cap_top - $cap_height}]
    set tap_y [expr {$cap_bottom - 1.1}]
    set c1_right [lindex [comp_place cap_mim_m3_1 comp_cint1 $cap_left $cap_bottom w 30 l 30] 2]
    set cap_right [lindex [comp_place cap_mim_m3_1 comp_cint2 $c1_right $cap_bottom w 30 l 30] 2]

    # Stripes centred under the pair of caps. The generator's outline is the
    # poly, 0.35 wide; each end contact carries a metal1 pad 0.25 wide, and
    # a via 1.08 from the stripe's end sits in the middle of that pad.
    set stripes 40
    set stripe_pitch 1.5
    set stripe_bottom [expr {$cap_bottom + 0.62}]
    set first [expr {($cap_left + $cap_right) / 2.0 - ($stripes - 1) / 2.0 * $stripe_pitch}]
    set xs {}
    for {set k 0} {$k < $stripes} {incr k} {
        set x [expr {$first + $k * $stripe_pitch}]
        set stripe_top [lindex [comp_place res_high_po_0p35 comp_riso_$k [expr {$x - 0.175}] $stripe_bottom l 25 guard 0] 3]
        lappend xs $x
    }
    set low [expr {$stripe_bottom + 1.08}]
    set high [expr {$stripe_top - 1.08}]

    # Series joins in metal1 across the end pads, bottom after an even stripe
    # and top after an odd one, so both ends of the string are on top.
    for {set k 0} {$k < $stripes - 1} {incr k} {
        set x1 [expr {[lindex $xs $k] - 0.125}]
        set x2 [expr {[lindex $xs [expr {$k + 1}]] + 0.125}]
        comp_h metal1 [expr {$k % 2 ? $high : $low}] $x1 $x2 0.16
    }

    # INN in from the left edge to the first stripe
    set inn_x [lindex $xs 0]
    comp_via via1 $inn_x $high
    comp_h metal2 $high $left $inn_x

    # inn_f: last stripe out past Cint2, then metal4 to both top plates and
    # up to MP2's gate bus. The generator brings each bottom plate up to
    # metal4 along the cap's right edge, so the plates are joined by a bar
    # above the caps rather than across them.
    set end_x [lindex $xs end]
    set riser_x [expr {$cap_right + 0.9}]
    set drop_x 17.0
    set plates_y [expr {$cap_top + 0.55}]
    comp_via via1 $end_x $high
    comp_h metal2 $high $end_x $riser_x
    comp_v metal4 $riser_x $high $plates_y
    comp_h metal4 $plates_y [expr {($cap_left + $c1_right) / 2.0 - 0.25}] [expr {$riser_x + 0.2}] 0.25
    foreach x [list [expr {($cap_left + $c1_right) / 2.0}] [expr {($c1_right + $cap_right) / 2.0}]] {
        comp_v metal4 $x [expr {$cap_top - 0.6}] $plates_y 0.25
    }
    comp_v metal4 $drop_x $plates_y $inn_y

    # metal2 to metal4, with enough metal3 for its minimum area (met3.6)
    foreach {x y} [list $riser_x $high $drop_x $inn_y] {
        comp_via via2 $x $y
        comp_v metal3 $x [expr {$y - 0.35}] [expr {$y + 0.35}]
        comp_via via3 $x $y
    }

    # substrate tap round the stripes, joined to the VSS strap at both sides
    set ring_right [expr {$riser_x + 1.0}]
    comp_tap psub [expr {$left + 0.3}] $tap_y $ring_right [expr {$tap_y + 0.5}]
    foreach x [list [expr {$left + 0.3}] [expr {$ring_right - 0.5}]] {
        comp_tap psub $x $tap_y [expr {$x + 0.5}] [expr {$vss_y + 0.5}]
    }

    # bottom plates down to the tap row
    set tap_mid [expr {$tap_y + 0.25}]
    comp_paint metal3 $cap_left [expr {$tap_mid - 0.2}] $cap_right $cap_bottom
    foreach k {1 3 5 7} {
        comp_stack [expr {$cap_left + $k * ($cap_right - $cap_left) / 8.0}] $tap_mid
    }

    # ports
    comp_pin VDD metal1 [expr {$left + 0.3}] [expr {$vdd_y + 0.075}] [expr {$left + 2.3}] [expr {$vdd_y + 0.425}] 0
    comp_pin VSS metal1 [expr {$left + 0.3}] [expr {$vss_y + 0.075}] [expr {$left + 2.3}] [expr {$vss_y + 0.425}] 1
    comp_pin EN metal2 $left [expr {$en_y - 0.2}] [expr {$left + 0.5}] [expr {$en_y + 0.2}] 2
    comp_pin VBP metal2 $left [expr {$vbp_y - 0.2}] [expr {$left + 0.5}] [expr {$vbp_y + 0.2}] 3
    comp_pin VBPC metal2 [expr {$right - 0.5}] [expr {$vbpc_y - 0.2}] $right [expr {$vbpc_y + 0.2}] 4
    comp_pin INP metal2 $left [expr {$inp_y - 0.2}] [expr {$left + 0.5}] [expr {$inp_y + 0.2}] 5
    comp_pin INN metal2 $left [expr {$high - 0.2}] [expr {$left + 0.5}] [expr {$high + 0.2}] 6
    comp_pin OUT metal2 [expr {$right - 0.5}] -14.7 $right -14.3 7
}

build coqlo_comp
