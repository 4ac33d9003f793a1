# ============================================================================
# placement.tcl: drawing helpers of the core and channel scripts
# ============================================================================

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# straight wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.185
    square via2 $x $y 0.14
}

# pins of a block, read from its .mag file: name -> {layer x1 y1 x2 y2} in um
proc read_pins {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set pins [dict create]
    foreach {all layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set pins $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
            [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    return $pins
}

# name the cell just placed, then move its outline's lower-left corner to
# x, y, since a turned or flipped cell lands away from the box
proc settle_cell {id x y} {
    identify $id
    select clear
    select cell $id
    box values {*}[select bbox]
    move to [um $x] [um $y]
    select clear
}
