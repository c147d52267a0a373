# Drawing helpers shared by the block scripts. Coordinates are in um, snapped to the 5 nm grid.
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}

proc device {name params} {
    set merged [dict merge [sky130::${name}_defaults] $params]
    set merged [sky130::${name}_check $merged]
    return [magic::gencell_makecell sky130::$name {*}$merged]
}

proc place {cell id x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $id
}

proc port_label {name layer x y index} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}
