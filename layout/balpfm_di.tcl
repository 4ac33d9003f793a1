# ============================================================================
# balpfm_di.tcl: layout of the direct-injection leaf
# ============================================================================

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with the extra metal1 overlap along y and metal2 overlap along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 wire of width 0.26 between two points on one axis
proc m1 {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

proc m2 {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

# Devices are placed by the lower-left corner of their diffusion. The kit's
# cell is centred on its poly and gate pad, so the move is made from the
# poly end (nfet, pad on top) or the nwell edge (pfet, pad below).
proc device {name type left bottom args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name guard 0 {*}$args
    select cell $name
    if {[string match *pfet* $type]} {
        move to [um [expr {$left - 0.18}]] [um [expr {$bottom - 0.5}]]
    } else {
        move to [um $left] [um [expr {$bottom - 0.13}]]
    }
    select clear
}

# substrate or well tap strip under a supply rail
proc tap {kind x1 x2 yc} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$yc - 0.18}] $x2 [expr {$yc + 0.18}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
set width   12.74
set rowA    1.445           ;# diffusion bottom, photodiode row
set rowB    4.845           ;# diffusion bottom, replica row
set busY    8.275           ;# substrate tap and vss bus
set rowN    9.175           ;# driver NMOS
set rowP    11.575          ;# driver PMOS
set height  14.075

set dumpX   0.70            ;# dump diffusion left edge
set diX     4.20            ;# DI diffusion left edge
set holdC   11.34           ;# hold switch centre
set calonX  3.54            ;# vertical to the lower dump gate
set vbdiX   3.94            ;# vertical joining the DI gates
set hsX     9.91            ;# vertical to the lower hold gate
set rsX     10.71           ;# vertical to the upper hold gate
set shieldX 10.31           ;# vss shield between the two
set integX  [expr {$holdC + 0.58}]
set pinY    [expr {$rowA + 3.15}]
set integY  [expr {($rowA + $rowB) / 2 + 2.775}]

set col     {1.7 2.9 6.3 7.5 8.7 9.9}
lassign $col c1 c2 c3 c4 c5 c6
set track1  [expr {$rowN + 0.75}]
set track2  [expr {$rowN + 1.15}]
set track3  [expr {$rowN + 1.55}]
set track4  [expr {$rowN + 1.95}]
set hopUp   [expr {$busY + 0.71}]
set hopDown [expr {$busY - 0.30}]

load balpfm_di_draw
box 0 0 0 0

# ----------------------------------------------------------------------------
# Photodiode row and replica row, drawn alike
# ----------------------------------------------------------------------------
foreach {row di dump hold} {A Mdi Mdump Mhold B Mrdi Mrdump Mrhold} {
    set y [set row$row]
    set yDump [expr {$y + 2.08}]

    device $di   sky130_fd_pr__nfet_01v8     $diX $y w 2.5 l 1 nf 4 topc 1 botc 0
    device $dump sky130_fd_pr__nfet_01v8     $dumpX $yDump w 0.42 l 2 topc 1 botc 0
    device $hold sky130_fd_pr__nfet_01v8_lvt [expr {$holdC - 0.365}] $yDump \
        w 0.42 l 0.15 topc 1 botc 0

    # gate bar of the four DI fingers
    rect metal1 [expr {$vbdiX - 0.13}] [expr {$y + 2.66}] [expr {$diX + 5.14}] [expr {$y + 2.89}]

    # source strap to the left edge, drain strap on to dump and switch
    set stripes {}
    for {set k 0} {$k < 5} {incr k} {lappend stripes [expr {$diX + 0.145 + 1.29 * $k}]}
    set ySource [expr {$y + 0.35}]
    set yDrain  [expr {$yDump + 0.21}]
    rect metal2 0 [expr {$ySource - 0.13}] [expr {[lindex $stripes 4] + 0.13}] [expr {$ySource + 0.13}]
    foreach k {0 2 4} {via1 [lindex $stripes $k] $ySource}
    m2 [expr {$dumpX + 2.435}] $yDrain [expr {$holdC - 0.22}] $yDrain
    foreach x [list [expr {$dumpX + 2.435}] [lindex $stripes 1] [lindex $stripes 3] \
        [expr {$holdC - 0.22}]] {via1 $x $yDrain}

    # dump drain to the vdd vertical at the left edge
    rect metal1 0.3 $yDump [expr {$dumpX + 0.26}] [expr {$yDump + 0.42}]

    # switch output, doglegged clear of the gate pad
    rect metal1 [expr {$holdC + 0.105}] $yDump [expr {$holdC + 0.71}] [expr {$yDump + 0.42}]
}

# verticals shared by the two rows
rect metal1 0 [expr {$rowA + 2.08}] 0.4 $height
m1 $vbdiX [expr {$rowA + 2.775}] $vbdiX [expr {$rowB + 2.775}]
rect metal1 [expr {$holdC + 0.45}] [expr {$rowA + 2.08}] [expr {$holdC + 0.71}] [expr {$rowB + 3.2}]

# lower dump and lower hold switch gates, reached from above past the replica
m1 $calonX $hopDown $calonX [expr {$rowA + 2.775}]
rect metal1 [expr {$dumpX + 2.2}] [expr {$rowA + 2.66}] [expr {$calonX + 0.13}] [expr {$rowA + 2.89}]
m1 $hsX $hopDown $hsX [expr {$rowA + 2.775}]
rect metal1 $hsX [expr {$rowA + 2.66}] [expr {$holdC + 0.145}] [expr {$rowA + 2.89}]

# upper dump and upper hold switch gates
m1 [expr {$c1 + 0.42}] $hopDown [expr {$c1 + 0.42}] [expr {$rowB + 2.775}]
m1 $rsX $hopDown $rsX [expr {$rowB + 2.775}]
rect metal1 $rsX [expr {$rowB + 2.66}] [expr {$holdC + 0.145}] [expr {$rowB + 2.89}]

# The lower hold gate passes the upper switch on its way down. A vss shield
# between them keeps hs and rs equally coupled to integ, so both switches
# leave the same charge there on closing.
rect metal1 [expr {$shieldX - 0.13}] [expr {$rowA + 3.03}] [expr {$shieldX + 0.13}] [expr {$busY + 0.1}]

# vbdi and integ pins
via1 $vbdiX $pinY
rect metal2 0 [expr {$pinY - 0.13}] [expr {$vbdiX + 0.13}] [expr {$pinY + 0.13}]
via1 $integX $integY
rect metal2 [expr {$integX - 0.13}] [expr {$integY - 0.13}] $width [expr {$integY + 0.13}]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
rect metal1 0 0 $width 0.48
tap p 0.2 [expr {$width - 0.2}] 0.31
rect metal1 0.55 $busY $width [expr {$busY + 0.41}]
tap p 0.7 [expr {$width - 0.7}] [expr {$busY + 0.205}]
rect metal1 [expr {$width - 0.5}] 0 $width [expr {$busY + 0.41}]
rect metal1 0 [expr {$height - 0.48}] $width $height
rect nwell [expr {$c1 - 0.6}] [expr {$rowP - 0.55}] [expr {$c6 + 0.75}] $height
tap n [expr {$c1 - 0.4}] [expr {$c6 + 0.55}] [expr {$height - 0.365}]

# ----------------------------------------------------------------------------
# Switch drivers: cal inverters, then the hs and rs gates
# ----------------------------------------------------------------------------
# columns: name of P, name of N, P width, stripes of P, stripes of N
set drivers {
    Mcalp1 Mcaln1 0.84 {vdd out}  {vss out}
    Mcalp2 Mcaln2 0.84 {vdd out}  {vss out}
    Mhsp1  Mhsn1  1.68 {vdd mid}  {vss mid}
    Mhsp2  Mhsn2  1.68 {mid out}  {mid vss}
    Mrsp1  Mrsn1  1.68 {vdd mid}  {vss mid}
    Mrsp2  Mrsn2  1.68 {mid out}  {mid vss}
}
set i 0
foreach {pName nName pWidth pStripes nStripes} $drivers {
    set c [lindex $col $i]
    device $pName sky130_fd_pr__pfet_01v8 [expr {$c - 0.365}] $rowP w $pWidth l 0.15 topc 0 botc 1
    device $nName sky130_fd_pr__nfet_01v8 [expr {$c - 0.365}] $rowN w 0.42 l 0.15 topc 1 botc 0

    # gate join
    rect metal1 [expr {$c - 0.145}] [expr {$rowN + 0.58}] [expr {$c + 0.145}] [expr {$rowP - 0.16}]

    foreach side {0 1} net $pStripes {
        set x [expr {$c + ($side ? 0.22 : -0.22)}]
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.115}] [expr {$rowP + 0.1}] [expr {$x + 0.115}] $height
        }
    }
    foreach side {0 1} net $nStripes {
        set x [expr {$c + ($side ? 0.22 : -0.22)}]
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.115}] [expr {$busY + 0.3}] [expr {$x + 0.115}] [expr {$rowN + 0.3}]
        }
    }
    incr i
}

# series PMOS nodes hsx and rsx, parallel NMOS outputs hs and rs
foreach {left right} [list $c3 $c4 $c5 $c6] {
    rect metal1 [expr {$left + 0.105}] [expr {$rowP + 0.6}] [expr {$right - 0.105}] [expr {$rowP + 1.1}]
    rect metal1 [expr {$left + 0.105}] $rowN [expr {$right - 0.105}] [expr {$rowN + 0.42}]
}

# inverter outputs cal_b and cal_on, each down to its dump gate
foreach c [list $c1 $c2] {
    rect metal1 [expr {$c + 0.105}] [expr {$rowN + 0.05}] [expr {$c + 0.55}] [expr {$rowN + 0.37}]
    rect metal1 [expr {$c + 0.105}] [expr {$rowP + 0.1}] [expr {$c + 0.55}] [expr {$rowP + 0.5}]
    m1 [expr {$c + 0.42}] $hopUp [expr {$c + 0.42}] [expr {$rowP + 0.37}]
}
rect metal1 [expr {$c1 + 0.29}] [expr {$track1 - 0.13}] [expr {$c2 + 0.145}] [expr {$track1 + 0.13}]

# hs and rs: NMOS side up to a bridge track, PMOS side down to it
foreach {left right track} [list $c3 $c4 $track3 $c5 $c6 $track2] {
    m1 [expr {$left + 0.6}] $hopUp [expr {$left + 0.6}] $track
    rect metal1 [expr {$right + 0.105}] [expr {$rowP + 0.1}] [expr {$right + 0.55}] [expr {$rowP + 0.5}]
    m1 [expr {$right + 0.42}] $track [expr {$right + 0.42}] [expr {$rowP + 0.37}]
    m2 [expr {$left + 0.6}] $track [expr {$right + 0.42}] $track
    via1 [expr {$left + 0.6}] $track
    via1 [expr {$right + 0.42}] $track
}

# tracks: cal, cal_b, cal_on, hold
rect metal2 0 [expr {$track1 - 0.13}] [expr {$c1 + 0.13}] [expr {$track1 + 0.13}]
via1 $c1 $track1
m2 $c2 $track1 $c6 $track1
via1 $c2 $track1
via1 $c6 $track1
m2 [expr {$c2 + 0.42}] $track2 $c4 $track2
via1 [expr {$c2 + 0.42}] $track2
via1 $c4 $track2
m2 $c3 $track4 $c5 $track4
via1 $c3 $track4
via1 $c5 $track4
set holdX [expr {$c4 + 0.9}]
rect metal2 [expr {$holdX - 0.25}] [expr {$track4 - 0.13}] [expr {$holdX + 0.25}] $height

# ----------------------------------------------------------------------------
# Hops over the vss bus
# ----------------------------------------------------------------------------
set x [expr {$c1 + 0.42}]
m2 $x $hopUp $x $hopDown
via1 $x $hopUp
via1 $x $hopDown

set x [expr {$c2 + 0.42}]
m2 $x $hopUp $x $hopDown
m2 $x $hopDown $calonX $hopDown
via1 $x $hopUp
via1 $calonX $hopDown

set x [expr {$c3 + 0.6}]
m2 $x $hopUp $x $hopDown
m2 $x $hopDown $hsX $hopDown
via1 $x $hopUp
via1 $hsX $hopDown

set x [expr {$c5 + 0.6}]
m2 $x $hopUp $rsX $hopUp
m2 $rsX $hopUp $rsX $hopDown
via1 $x $hopUp
via1 $rsX $hopDown

# ----------------------------------------------------------------------------
# Flatten, ports
# ----------------------------------------------------------------------------
flatten balpfm_di
load balpfm_di

set pins [list \
    pd    metal2 0 [expr {$rowA + 0.22}] 0.26 [expr {$rowA + 0.48}] \
    pc    metal2 0 [expr {$rowB + 0.22}] 0.26 [expr {$rowB + 0.48}] \
    integ metal2 [expr {$width - 0.26}] [expr {$integY - 0.13}] $width [expr {$integY + 0.13}] \
    vbdi  metal2 0 [expr {$pinY - 0.13}] 0.26 [expr {$pinY + 0.13}] \
    hold  metal2 [expr {$holdX - 0.25}] [expr {$height - 0.5}] [expr {$holdX + 0.25}] $height \
    cal   metal2 0 [expr {$track1 - 0.13}] 0.26 [expr {$track1 + 0.13}] \
    vdd   metal1 0 [expr {$height - 0.48}] $width $height \
    vss   metal1 0 0 $width 0.48]
set index 1
foreach {name layer x1 y1 x2 y2} $pins {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

save balpfm_di
quit -noprompt
