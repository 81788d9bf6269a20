# coqlo_rdac: trim string, tap tree, select buffers, follower and Ron
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coqlo_rdac.tcl
# Writes coqlo_rdac.mag and coqlo_rdac.gds into the working folder.

set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]

# stripe names and lengths in the sheet's order: dummy, string from tap 0 down, dummy
proc rdac_lengths {schematic} {
    set stripes {}
    set file [open $schematic]
    foreach line [split [read $file] "\n"] {
        if {[regexp {name=(R[a-z]+[0-9]+) .* L=([0-9.]+)} $line -> name length]} {
            lappend stripes [list $name $length]
        }
    }
    close $file
    return $stripes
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
# reverse. Sources go down to vss and, unless vdd is empty, up to vdd. A longer
# p side moves its strips out, so the output wire spans both devices' strips.
proc rdac_inverter {name x dir nw pw nl pl yn yp vss vdd} {
    set nstrip [expr {$nl / 2.0 + 0.145}]
    set pstrip [expr {$pl / 2.0 + 0.145}]
    rdac_fet nfet_01v8 ${name}n $x $yn $nw $nl
    rdac_fet pfet_01v8 ${name}p $x $yp $pw $pl
    set nout [expr {$x + $dir * $nstrip}]
    set out [expr {$x + $dir * $pstrip}]
    set nsource [expr {$x - $dir * $nstrip}]
    set source [expr {$x - $dir * $pstrip}]
    set input [expr {$x - $dir * 0.5}]
    set yg [expr {$yn + 1.35}]

    # gate and input
    rect metal1 [expr {$x - 0.145}] [expr {$yn + $nw + 0.16}] [expr {$x + 0.145}] [expr {$yp - 0.205}]
    rect metal1 [expr {min($x, $input) - 0.16}] [expr {$yg - 0.16}] [expr {max($x, $input) + 0.16}] [expr {$yg + 0.16}]
    via_pads via1 $input $yg

    # output
    set ylow [expr {$yn + $nw / 2.0}]
    set yhigh [expr {$yp + $pw / 2.0}]
    via_pads via1 $nout $ylow
    via_pads via1 $out $yhigh
    rect metal2 [expr {min($nout, $out) - 0.16}] [expr {$ylow - 0.16}] [expr {max($nout, $out) + 0.16}] [expr {$yhigh + 0.16}]

    # sources
    rect metal1 [expr {$nsource - 0.115}] $vss [expr {$nsource + 0.115}] [expr {$yn + 0.1}]
    if {$vdd ne ""} {
        rect metal1 [expr {$source - 0.115}] [expr {$yp + $pw - 0.1}] [expr {$source + 0.115}] $vdd
    }
    return [list $input $yg $out $source]
}

proc draw_coqlo_rdac {} {
    global here
    # The 1.15 um gap between stripes keeps each return wire off the poly, and
    # the 4 um pitch keeps the switch tree's offsets within a group on its 2 um grid.
    set pitch 4.0
    set first 2.0
    set half_width 1.425
    # the generator's two end contacts add 2.08 um each to the drawn length
    set overhang 4.16

    # columns: Rdummy0, Rs0..Rs62, Rb0..Rb65, Rdummy1
    set columns [rdac_lengths [file join $here .. xschem coqlo_rdac.sch]]
    set last [expr {[llength $columns] - 1}]
    set width [expr {$first + $last * $pitch + $pitch / 2.0 + 1.0}]
    set top [expr {[tcl::mathfunc::max {*}[lmap column $columns {lindex $column 1}]] + $overhang + 1.0}]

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
        place res_high_po_2p85 $name [expr {$x - $half_width}] $bottom l $length guard 0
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
        set xend [lindex $xs [expr {8 * $i + 8}]]

        # coarse gate, taken up in the gap between the third and fourth switch
        set xg [expr {$x0 + 11.0}]
        rect metal1 [expr {$x0 - 0.645}] [expr {$yswitch + 5.16}] [expr {$xend + 0.645}] [expr {$yswitch + 5.39}]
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
        lassign [rdac_inverter Bf${i}1 [expr {$x0 + 7.0}] -1 0.42 1.26 0.15 0.25 $yn $yp $vss1 $vdd0] fine yg out1
        lassign [rdac_inverter Bf${i}2 [expr {$x0 + 5.0}] -1 0.84 2.52 0.15 0.25 $yn $yp $vss1 $vdd0] input yg out2
        rect metal2 [expr {$input - 0.16}] [expr {$yg - 0.16}] [expr {$out1 + 0.16}] [expr {$yg + 0.16}]
        rect metal2 [expr {$xm - 0.16}] [expr {$yn + 5.39}] [expr {$out2 + 0.16}] [expr {$yn + 5.71}]
        rect metal2 [expr {$out2 - 0.16}] [expr {$yp + 1.0}] [expr {$out2 + 0.16}] [expr {$yn + 5.71}]

        # coarse buffer, its output meets the coarse gate from below
        lassign [rdac_inverter Bc${i}1 [expr {$x0 + 8.78}] 1 0.42 1.26 0.15 0.25 $yn $yp $vss1 $vdd0] coarse yg out1
        lassign [rdac_inverter Bc${i}2 [expr {$x0 + 10.78}] 1 0.84 2.52 0.15 0.25 $yn $yp $vss1 $vdd0] input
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
    lassign [rdac_inverter Men $xen 1 0.42 1.26 0.15 0.25 $yn $yp $vss1 $vdd0] input yg enable
    rect metal2 [expr {$input - 0.16}] $yg [expr {$input + 0.16}] $ceiling
    pin EN metal2 [expr {$input - 0.16}] [expr {$ceiling - 0.6}] [expr {$input + 0.16}] $ceiling 2
    lassign [rdac_inverter Mron_sw $xgate 1 0.42 1.0 0.5 0.5 $yn $yp $vss1 ""] input yg rongate vref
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

build coqlo_rdac
