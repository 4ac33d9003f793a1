# ============================================================================
# balpfm_comparator.tcl: comparator leaf with common-centroid input pairs
# ============================================================================

set leaf    balpfm_comparator
set scratch balpfm_comparator_draw

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# via1 with the extra metal1 overlap along y and metal2 overlap along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# locali to metal1 contact
proc mcon {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# vertical metal1 of half width hw, and horizontal metal2 track
proc m1v {x y0 y1 {hw 0.07}} {
    rect metal1 [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
}
proc m2h {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.07}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.07}]
}

# bounding box in um of one layer of a cell
proc layer_box {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# box turned a quarter clockwise about the origin
proc quarter {b} {
    lassign $b x0 y0 x1 y1
    list $y0 [expr {-$x1}] $y1 [expr {-$x0}]
}

# Generate a device and place its diffusion's lower-left corner at x y.
# The record keeps the diffusion box, the gate contact box and the row.
# A leading "turned" lays the fingers along x, with top contacts on the right.
set parking 0
proc device {name model x y args} {
    global scratch parking geometry
    set turned [expr {[lindex $args 0] eq "turned"}]
    if {$turned} {set args [lrange $args 1 end]}
    set park [expr {200 + 40 * $parking}]
    incr parking
    box values [um $park] 0 [um $park] 0
    magic::gencell sky130::sky130_fd_pr__$model $name guard 0 {*}$args
    select cell $name
    if {$turned} {clockwise 90}
    set def [instance list celldef $name]
    set diff [layer_box $def [expr {[string match pfet* $model] ? "pdiff" : "ndiff"}]]
    set cont [layer_box $def polycont]
    load $def
    select top cell
    set frame [lmap v [select bbox] {expr {$v * 0.005}}]
    if {$turned} {
        set diff  [quarter $diff]
        set frame [quarter $frame]
        if {[llength $cont] == 4} {set cont [quarter $cont]}
    }
    load $scratch
    set dx [expr {$x - [lindex $diff 0] + [lindex $frame 0]}]
    set dy [expr {$y - [lindex $diff 1] + [lindex $frame 1]}]
    select cell $name
    move to [um $dx] [um $dy]
    select clear
    set sx [expr {$x - [lindex $diff 0]}]
    set sy [expr {$y - [lindex $diff 1]}]
    lassign $diff a b c d
    set record [dict create diff [list $x $y [expr {$c + $sx}] [expr {$d + $sy}]] \
        row [string index $model 0]]
    if {[llength $cont] == 4} {
        lassign $cont a b c d
        dict set record pad [list [expr {$a + $sx}] [expr {$b + $sy}] [expr {$c + $sx}] [expr {$d + $sy}]]
    }
    dict set geometry $name $record
}

proc diff {name} {dict get $::geometry $name diff}
proc pad  {name} {dict get $::geometry $name pad}

# centre of the left or right source/drain stripe
proc stripe {name side} {
    lassign [diff $name] x0 y0 x1 y1
    expr {$side eq "left" ? $x0 + 0.145 : $x1 - 0.145}
}

# Line from a stripe into the channel, just outside the gate contact, for a
# column whose longest gate is lc. A pmos line runs down, an nmos line up.
proc line {name side lc yend} {
    lassign [diff $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set sx [stripe $name $side]
    set lx [expr {$side eq "left" ? $cx - $lc / 2.0 - 0.355 : $cx + $lc / 2.0 + 0.355}]
    if {[dict get $::geometry $name row] eq "p"} {
        rect metal1 [expr {min($sx - 0.115, $lx - 0.07)}] $y0 [expr {max($sx + 0.115, $lx + 0.07)}] [expr {$y0 + 0.2}]
        m1v $lx $yend [expr {$y0 + 0.2}]
    } else {
        rect metal1 [expr {min($sx - 0.115, $lx - 0.07)}] [expr {$y1 - 0.2}] [expr {max($sx + 0.115, $lx + 0.07)}] $y1
        m1v $lx [expr {$y1 - 0.2}] $yend
    }
    return $lx
}

# gate contact of a device down or up to y
proc gate {name y} {
    lassign [pad $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    m1v $cx [expr {min($y, $y0 - 0.03)}] [expr {max($y, $y1 + 0.03)}] 0.145
    return $cx
}

# supply stripe run to the vdd rail (up) or the vss bus (down)
proc rail {name side y} {
    lassign [diff $name] x0 y0 x1 y1
    set sx [stripe $name $side]
    rect metal1 [expr {$sx - 0.115}] [expr {min($y, $y0)}] [expr {$sx + 0.115}] [expr {max($y, $y1)}]
}

drc off
snap internal
load $scratch

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# Eighteen bars of 27 um, turned to lie along x, in one guard ring; the
# outer two are dummies. The ring's lower side sits in the vss rail.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XR w 0.35 l 27 nx 18 guard 1
select cell XR
clockwise 90
select cell XR
set frame [lmap v [select bbox] {expr {$v * 0.005}}]
set ringW [expr {[lindex $frame 2] - [lindex $frame 0] - 0.36}]
set ringH [expr {[lindex $frame 3] - [lindex $frame 1] - 0.36}]

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
set ringBot 0.18
set ringTop [expr {$ringBot + $ringH}]
set busLow  [expr {$ringTop - 0.20}]    ;# vss bus over the ring's upper side
set busHigh [expr {$ringTop + 0.20}]
set yA      [expr {$busHigh + 0.30}]    ;# out hop down to the array
set yB      [expr {$yA + 0.46}]         ;# vb hop down to the array
set yNb     [expr {$yB + 0.45}]         ;# nmos pair diffusion bottom
set yNt     [expr {$yNb + 4.2}]         ;# nmos pair diffusion top
set yPb     [expr {$yNt + 1.75}]        ;# pmos diffusion bottoms
set yPt     [expr {$yPb + 4.45}]        ;# pmos pair diffusion top
set height  [expr {$yPt + 1.10}]

# The channel between the pairs carries out and vb apart from each other and
# from the inn gate bars. The small devices face each other across it, so
# that the second stage and inverter nets stay short.
set yOut    [expr {$yNt + 0.62}]
set yVb     [expr {$yNt + 0.96}]
set ySmall  [expr {$yNt - 0.10}]        ;# small nmos diffusion tops
set yNs     [expr {$ySmall - 0.21}]
set yPs     [expr {$yPb + 0.40}]
set yInp    [expr {$yNb + 2.00}]
set yTrip   [expr {$yNt + 0.85}]

# columns: inverters, second stage, first tail; then the inp line and the pairs
lassign {0.80 1.90 3.00 4.45 6.55 10.25} c1 c2 c3 c4 c5 c6
set xInp    [expr {$c6 + 1.09}]
set xP0     [expr {$c6 + 1.33}]
set pitchP  4.18                        ;# 2 x (1.8 + 0.29)
set pitchN  3.38                        ;# 2 x (1.4 + 0.29)
set xP1     [expr {$xP0 + 2.38 + 0.27 + 4 * $pitchP + 0.29 + 0.27 + 2.38}]
set xPc     [expr {($xP0 + $xP1) / 2.0}]
set xN0     [expr {$xPc - 9.155}]
set xN1     [expr {$xPc + 9.155}]
set width   [expr {$xP1 + 0.20}]
set xInn    [expr {$xP1 - 0.50}]

set ringR   [expr {$width - 0.20}]
set ringL   [expr {$ringR - $ringW}]
select cell XR
move to [um [expr {$ringL - 0.18}]] [um [expr {$ringBot - 0.18}]]
select clear

# ----------------------------------------------------------------------------
# Input pairs
# ----------------------------------------------------------------------------
# Each device is two units of two fingers, placed A B B A so that both
# centroids meet at xPc. Units share their outer source stripes. The inn
# gates (XM3, XM1) face the channel; the inp gates face away.
set xPu [expr {$xP0 + 2.38 + 0.27}]
set xNu [expr {$xN0 + 1.98 + 0.27}]
foreach k {0 1 2 3} dev {XM3 XM4 XM4 XM3} ndev {XM1 XM2 XM2 XM1} {
    set inner [expr {$k == 1 || $k == 2}]
    device ${dev}_$k pfet_01v8_lvt [expr {$xPu + $k * $pitchP}] $yPb \
        w 4.45 l 1.8 nf 2 topc $inner botc [expr {!$inner}] viagate 0
    device ${ndev}_$k nfet_01v8_lvt [expr {$xNu + $k * $pitchN}] $yNb \
        w 4.2 l 1.4 nf 2 topc [expr {!$inner}] botc $inner viagate 0
}

# dummies: the left ones take their gate contact on the channel side, clear
# of the inp bars, the right ones away from it, clear of the inn bars
device DP_left  pfet_01v8_lvt $xP0 $yPb w 4.45 l 1.8 nf 1 topc 0 botc 1
device DP_right pfet_01v8_lvt [expr {$xP1 - 2.38}] $yPb w 4.45 l 1.8 nf 1 topc 1 botc 0
device DN_left  nfet_01v8_lvt $xN0 $yNb w 4.2 l 1.4 nf 1 topc 1 botc 0
device DN_right nfet_01v8_lvt [expr {$xN1 - 1.98}] $yNb w 4.2 l 1.4 nf 1 topc 0 botc 1

proc stripe_p {j} {expr {$::xPu + 0.145 + 2.09 * $j}}
proc stripe_n {j} {expr {$::xNu + 0.145 + 1.69 * $j}}

# sources to the ps and ns tracks
foreach j {0 2 4 6 8} {
    via1 [stripe_p $j] $yPs
    via1 [stripe_n $j] $yNs
}

# drains into the channel: vb on the outer units, out on the inner ones
foreach j {1 3 5 7} track [list $yVb $yOut $yOut $yVb] {
    set x [stripe_p $j]
    rect metal1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] $yPb
    via1 $x $track
    set xn [stripe_n $j]
    rect metal1 [expr {$xn - 0.115}] $yNt [expr {$xn + 0.115}] [expr {$track + 0.16}]
    via1 $xn $track
    if {abs($x - $xn) < 0.6} {
        rect metal2 [expr {min($x, $xn) - 0.16}] [expr {$track - 0.13}] [expr {max($x, $xn) + 0.16}] [expr {$track + 0.13}]
    }
}

# gate bars on locali, so that drain stripes cross them on metal1
lassign [pad XM3_0] x0 y0 ; lassign [pad XM3_3] a b x1 y1
rect locali $x0 $y0 [expr {$xInn + 0.165}] $y1
lassign [pad XM1_0] x0 y0 ; lassign [pad XM1_3] a b x1 y1
rect locali $x0 $y0 [expr {$xInn + 0.165}] $y1
set innLow [expr {$y1 - 0.17}]
lassign [pad XM3_0] a innHigh
rect locali [expr {$xInn - 0.165}] $innLow [expr {$xInn + 0.165}] [expr {$innHigh + 0.17}]
set yInn [expr {round(($innLow + $innHigh + 0.17) * 50) / 100.0}]

lassign [pad XM4_2] a b x1 y1
rect locali [expr {$xInp - 0.13}] [expr {$y1 - 0.17}] $x1 $y1
set inpTop [expr {$y1 - 0.085}]
lassign [pad XM2_2] a y0 x1
rect locali [expr {$xInp - 0.13}] $y0 $x1 [expr {$y0 + 0.17}]
set inpBottom [expr {$y0 + 0.085}]

# inp line from the pmos bar down to the nmos bar
m1v $xInp [expr {$inpBottom - 0.145}] [expr {$inpTop + 0.145}] 0.13
mcon $xInp $inpTop
mcon $xInp $inpBottom

# inn contact and pin stub; via1 sits beside the contact, since Magic
# replaces a contact painted over another
mcon $xInn $yInn
rect metal1 [expr {$xInn - 0.13}] [expr {$yInn - 0.16}] [expr {$xInn + 0.48}] [expr {$yInn + 0.16}]
via1 [expr {$xInn + 0.35}] $yInn
rect metal2 [expr {$xInn + 0.19}] [expr {$yInn - 0.13}] $width [expr {$yInn + 0.13}]

# dummies: gate, source and drain on their rail
lassign [diff DP_left] x0 y0 x1 y1
lassign [pad DP_left] a b
rect metal1 [expr {$x0 + 0.03}] [expr {$b - 0.03}] [expr {$x1 - 0.03}] [expr {$y0 + 0.10}]
rail DP_left left $height
rail DP_left right $height
lassign [diff DP_right] x0 y0 x1 y1
rect metal1 [expr {$x0 + 0.03}] [expr {$y1 - 0.10}] [expr {$x1 - 0.03}] [expr {$height - 0.40}]
lassign [diff DN_left] x0 y0 x1 y1
lassign [pad DN_left] a b c d
rect metal1 [expr {$x0 + 0.03}] [expr {$y1 - 0.10}] [expr {$x1 - 0.03}] [expr {$d + 0.03}]
rail DN_left left $busHigh
rail DN_left right $busHigh
lassign [diff DN_right] x0 y0 x1 y1
lassign [pad DN_right] a b
rect metal1 [expr {$x0 + 0.03}] [expr {$b - 0.03}] [expr {$x1 - 0.03}] [expr {$y0 + 0.10}]
rail DN_right left $busHigh
rail DN_right right $busHigh

# ----------------------------------------------------------------------------
# Tails, second stage and output inverters
# ----------------------------------------------------------------------------
#   device  model          column  w     l
set small {
    M16     pfet_01v8      c1      0.84  0.15
    M17     nfet_01v8      c1      0.42  0.15
    M14     pfet_01v8      c2      0.42  0.15
    M15     nfet_01v8      c2      0.42  0.15
    M12     pfet_01v8      c3      0.84  0.15
    M13     nfet_01v8      c3      0.84  0.15
    M11     pfet_01v8_lvt  c4      0.42  1
    M9      nfet_01v8_lvt  c4      1.6   0.4
    M10     pfet_01v8_lvt  c5      1.26  1
    M8      nfet_01v8_lvt  c5      1.6   0.4
    M6      pfet_01v8_lvt  c6      0.8   1
    M5      nfet_01v8_lvt  c6      0.42  1.05
}
# pmos rise from the channel, nmos hang below it
foreach {dev model column w l} $small {
    set cx [set $column]
    set x [expr {$cx - $l / 2.0 - 0.29}]
    if {[string match pfet* $model]} {
        device $dev $model $x $yPb w $w l $l nf 1 topc 0 botc 1
    } else {
        device $dev $model $x [expr {$ySmall - $w}] w $w l $l nf 1 topc 1 botc 0
    }
}

# supplies
foreach dev {M16 M14 M12 M11 M10} {rail $dev right $height}
foreach dev {M17 M15 M13} {rail $dev right $busHigh}
rail M6 left $height
rail M5 left $busHigh

# inverters: gate columns, drain lines across the channel, and jumpers at
# the nmos gate contacts to the next gate
foreach {p n} {M16 M17 M14 M15 M12 M13} {
    lassign [pad $n] a b c top
    gate $p [expr {$top + 0.03}]
}
set lines {}
foreach {p n lc} {M16 M17 0.15 M14 M15 0.15 M12 M13 0.15 M11 M9 1} {
    lappend lines [line $p left $lc [expr {$ySmall - 0.10}]]
    line $n left $lc $ySmall
}
lassign $lines trip o4 o3 o2
lassign [pad M13] a b c d
foreach {from to} [list $c1 $o4 $c2 $o3 $c3 $o2] {
    rect metal1 $from [expr {$b - 0.03}] [expr {$to + 0.07}] [expr {$d + 0.03}]
}
via1 $trip $yTrip
rect metal2 [expr {$c1 - 0.68}] [expr {$yTrip - 0.16}] [expr {$c1 - 0.18}] $height

# mirror: m2 from M10 down to M8, gates of M10 and M11 joined at their pads
line M10 left 1 [expr {$ySmall - 0.10}]
line M8 left 1 $ySmall
lassign [pad M10] a b c d
rect metal1 $c4 [expr {$b - 0.03}] $c5 [expr {$d + 0.03}]

# vb and out gates onto their tracks
gate M9 $yVb
gate M8 $yOut
gate M5 $yVb
foreach x [list $c4 $c6] {via1 $x $yVb}
via1 $c5 $yOut
m2h $c4 [stripe_p 7] $yVb
m2h $c5 [stripe_p 5] $yOut

# tail drains onto the ps and ns tracks
via1 [stripe M6 right] $yPs
via1 [stripe M5 right] $yNs
m2h [stripe M6 right] [stripe_p 8] $yPs
m2h [stripe M5 right] [stripe_n 8] $yNs

# ----------------------------------------------------------------------------
# Second-stage tail and bias reference, below the small nmos
# ----------------------------------------------------------------------------
# Both take their gate from inp (vth), so their currents do not follow the
# supply. The tail's drain sits under M9's source stripe, and the reference
# runs along the free strip over the vss bus. Their gate contacts face down,
# since long gates carry contacts the length of the gate.
set s2Low [expr {$ySmall - 1.6 - 1.65}]
device M7 nfet_01v8_lvt [expr {[stripe M9 right] - 0.145}] $s2Low w 0.42 l 2 nf 1 topc 0 botc 1
device Mr nfet_01v8_lvt 3.50 [expr {$busHigh + 0.66}] w 0.42 l 5.5 nf 1 topc 0 botc 1

# s2: M9 and M8 sources joined on metal2, M9's stripe down to the tail
set ySource [expr {$ySmall - 1.25}]
foreach dev {M9 M8} {via1 [stripe $dev right] $ySource}
m2h [stripe M9 right] [stripe M8 right] $ySource
lassign [diff M7] x0 y0 x1 y1
lassign [diff M9] a b
rect metal1 [expr {[stripe M9 right] - 0.115}] $y0 [expr {[stripe M9 right] + 0.115}] [expr {$b + 0.2}]

# tail source to the vss bus on metal2, over the reference's gate contact;
# the reference's source stripe lies under M5's rail
set xTail [stripe M7 right]
via1 $xTail [expr {($y0 + $y1) / 2.0}]
rect metal2 [expr {$xTail - 0.13}] [expr {$busLow + 0.2}] [expr {$xTail + 0.13}] [expr {($y0 + $y1) / 2.0}]
via1 $xTail [expr {$busLow + 0.2}]

# gates onto the inp line
foreach dev {M7 Mr} {
    via1 [gate $dev $yInp] $yInp
}

# pb: reference drain up on metal1, across the channel on metal2 to the
# diode right of M10, then over and down to the gate of M6
lassign [diff Mr] x0 y0 x1 y1
set xPb [stripe Mr left]
set yJump [expr {$ySmall - 0.80}]
rect metal1 [expr {$xPb - 0.115}] $y0 [expr {$xPb + 0.115}] [expr {$yJump + 0.16}]
via1 $xPb $yJump

# diode turned on its side between the rails of M10 and M6: top stripe
# vdd, bottom stripe pb, joined to the gate contact on its right
lassign [diff M10] x0 y0 x1 y1
device Md pfet_01v8_lvt 7.62 [expr {$y1 + 0.44}] turned w 0.42 l 1.58 nf 1 topc 1 botc 0
lassign [diff Md] x0 y0 x1 y1
lassign [pad Md] a b c d
set yPbTrack [expr {$y0 + 0.145}]
rect metal1 $x0 [expr {$y1 - 0.26}] $x1 [expr {$height - 0.40}]
rect metal1 $x0 [expr {$y0 + 0.03}] [expr {$c + 0.03}] [expr {$b + 0.03}]
via1 [expr {($x0 + $x1) / 2.0}] $yPbTrack

lassign [pad M6] a b c d
set yGate6 [expr {($b + $d) / 2.0}]
via1 $c6 $yGate6
rect metal2 [expr {$xPb - 0.16}] [expr {$yJump - 0.13}] [expr {$xPb + 0.16}] [expr {$yPbTrack + 0.07}]
m2h $xPb $c6 $yPbTrack
rect metal2 [expr {$c6 - 0.16}] $yGate6 [expr {$c6 + 0.16}] [expr {$yPbTrack + 0.07}]

# inp from the left edge
via1 $xInp $yInp
rect metal2 0 [expr {$yInp - 0.13}] [expr {$xInp + 0.16}] [expr {$yInp + 0.13}]

# ----------------------------------------------------------------------------
# Resistor wiring
# ----------------------------------------------------------------------------
# Bars from the bottom: 0 and 17 are dummies, 1 to 16 run in series with
# both ends on the right. out takes the short hop to bar 16 and vb the long
# one to bar 1, because out is the more sensitive node.
proc bar_y {j} {expr {$::ringBot + 0.825 + 0.83 * $j}}
set padL0 [expr {$ringL + 0.68}]
set padR1 [expr {$ringL + $ringW - 0.68}]
for {set j 1} {$j < 16} {incr j 2} {
    rect metal1 $padL0 [expr {[bar_y $j] - 0.125}] [expr {$padL0 + 0.52}] [expr {[bar_y [expr {$j + 1}]] + 0.125}]
}
for {set j 2} {$j < 15} {incr j 2} {
    rect metal1 [expr {$padR1 - 0.52}] [expr {[bar_y $j] - 0.125}] $padR1 [expr {[bar_y [expr {$j + 1}]] + 0.125}]
}
foreach j {0 17} {
    rect metal1 [expr {$ringL - 0.03}] [expr {[bar_y $j] - 0.125}] [expr {$padL0 + 0.52}] [expr {[bar_y $j] + 0.125}]
    rect metal1 [expr {$padR1 - 0.52}] [expr {[bar_y $j] - 0.125}] [expr {$ringR + 0.03}] [expr {[bar_y $j] + 0.125}]
}

set xOut [expr {$ringR - 1.60}]
set xVb  [expr {$ringR - 0.95}]
set x [stripe_n 5]
rect metal1 [expr {$x - 0.115}] [expr {$yA - 0.16}] [expr {$x + 0.115}] $yNb
via1 $x $yA
m2h $x $xOut $yA
rect metal2 [expr {$xOut - 0.16}] [bar_y 16] [expr {$xOut + 0.16}] $yA
via1 $xOut [bar_y 16]
set x [stripe_n 7]
rect metal1 [expr {$x - 0.115}] [expr {$yB - 0.16}] [expr {$x + 0.115}] $yNb
via1 $x $yB
m2h $x $xVb $yB
rect metal2 [expr {$xVb - 0.16}] [bar_y 1] [expr {$xVb + 0.16}] $yB
via1 $xVb [bar_y 1]

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------
rect metal1 0 0 $width 0.48
rect metal1 0 [expr {$height - 0.48}] $width $height

# guard ring strapped in metal1 on all sides; its upper side is the vss bus
rect viali [expr {$ringL + 0.2}] $ringBot [expr {$ringR - 0.2}] [expr {$ringBot + 0.17}]
rect viali [expr {$ringL + 0.2}] [expr {$ringTop - 0.17}] [expr {$ringR - 0.2}] $ringTop
rect viali $ringL [expr {$ringBot + 0.4}] [expr {$ringL + 0.17}] [expr {$ringTop - 0.4}]
rect viali [expr {$ringR - 0.17}] [expr {$ringBot + 0.4}] $ringR [expr {$ringTop - 0.4}]
rect metal1 [expr {$ringL - 0.03}] 0 [expr {$ringL + 0.2}] $busHigh
rect metal1 [expr {$ringR - 0.2}] 0 [expr {$ringR + 0.03}] $busHigh
rect metal1 0 $busLow $width $busHigh

# the upper side continues to the left edge under the inverters
rect psubdiffcont 0.25 [expr {$ringTop - 0.17}] [expr {$ringL + 0.3}] $ringTop
rect viali 0.35 [expr {$ringTop - 0.17}] $ringL $ringTop

set ntLow  [expr {$height - 0.47}]
set ntHigh [expr {$height - 0.18}]
rect nsubdiff     0.20 $ntLow [expr {$width - 0.20}] $ntHigh
rect nsubdiffcont 0.32 [expr {$ntLow + 0.06}] [expr {$width - 0.32}] [expr {$ntHigh - 0.06}]
rect locali       0.24 [expr {$ntLow + 0.06}] [expr {$width - 0.24}] [expr {$ntHigh - 0.06}]
rect viali        0.40 [expr {$ntLow + 0.06}] [expr {$width - 0.40}] [expr {$ntHigh - 0.06}]
rect nwell 0 [expr {$yPb - 0.50}] $width $height

# ----------------------------------------------------------------------------
# Flatten, ports and save
# ----------------------------------------------------------------------------
select top cell
flatten $leaf
load $leaf
cellname delete $scratch

set pins [list \
    inp  metal2 0 [expr {$yInp - 0.13}] 0.26 [expr {$yInp + 0.13}] \
    inn  metal2 [expr {$width - 0.26}] [expr {$yInn - 0.13}] $width [expr {$yInn + 0.13}] \
    trip metal2 [expr {$c1 - 0.68}] [expr {$height - 0.50}] [expr {$c1 - 0.18}] $height \
    vdd  metal1 0 [expr {$height - 0.48}] $width $height \
    vss  metal1 0 0 $width 0.48]
set index 1
foreach {name layer x0 y0 x1 y1} $pins {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    puts "port $name $layer [format {%.3f %.3f %.3f %.3f} $x0 $y0 $x1 $y1]"
    incr index
}
puts "size [format {%.2f x %.2f} $width $height]"
save $leaf
quit -noprompt
