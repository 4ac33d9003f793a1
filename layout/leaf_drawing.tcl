# ============================================================================
# leaf_drawing.tcl: via stacks and ports of the bank and the calibration source
# ============================================================================
#
# Sourced after the script's own um and rect, which paint in um. Enclosures, along
# x then y: metal1 and metal2 0.03 and 0 around via1 (0.26), metal2 0.045
# and 0 and metal3 0.025 around via2 (0.28), metal3 0.03 and 0 and metal4
# 0.005 around via3 (0.32).

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}

# label each pin {name layer x1 y1 x2 y2 ...} on its layer and make it a
# port in the list's order, then print the pins and the cell's size
proc make_ports {pins width height} {
    set index 1
    foreach {name layer x1 y1 x2 y2} $pins {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        puts "port $name $layer [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2]"
        incr index
    }
    puts "size [format {%.3f x %.3f} $width $height]"
}
