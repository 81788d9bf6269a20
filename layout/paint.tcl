# Coqlo layout: placing and painting primitives that every block script shares, all in um

drc off
units microns
snap internal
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

# Tap strip of diffusion kind diff (psubdiff or nsubdiff) with contacts kind
# cont, li and metal1 along its length.
proc tap_strip {diff cont x1 y1 x2 y2} {
    paint_box $diff $x1 $y1 $x2 $y2
    foreach {layer inset side} [list $cont 0.13 0.165 locali 0.05 0.165 mcon 0.2 0.165 metal1 0.1 0.075] {
        if {$x2 - $x1 > $y2 - $y1} {
            paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $side}] [expr {$x2 - $inset}] [expr {$y2 - $side}]
        } else {
            paint_box $layer [expr {$x1 + $side}] [expr {$y1 + $inset}] [expr {$x2 - $side}] [expr {$y2 - $inset}]
        }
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

# The block script that sourced this file draws its cell with draw_CELL.
proc build {name} {
    new_cell $name
    draw_$name
    write_cell $name
    quit -noprompt
}
