# ============================================================================
# balpfm_capbank.tcl: layout of the integration capacitor bank
# ============================================================================

# The main plate and the five trim plates stand in one row over the vss
# rail, all the same gap apart, each top plate leaving on metal4 at its
# upper right corner. The trim plates hang from one line, so that every
# trim lead, island and switch is drawn alike. The integ bus, the reset
# switch and the trim switches run above the trim plates, each switch over
# its own plate, and the trim inverters form a column at the right edge.
# A row of NMOS holds above the gate tracks ties each off plate to vrst;
# its drain reaches the plate's island by a metal3 riser.

# ----------------------------------------------------------------------------
# Plates and switches
# ----------------------------------------------------------------------------
# Square plate side and the width of the pfet_01v8_lvt that switches it (the
# reset switch for the main plate), in um, main plate first.
#   bit     side    switch
set bank {
    main     9.30   4.00
    4        6.585  1.00
    3        4.56   0.50
    2        3.07   0.42
    1        1.95   0.42
    0        1.00   0.42
}

set switch_l    0.35
set hold_w      0.42
set inv_wp      0.84
set inv_wn      0.42
set inv_l       0.15

set gap         1.60        ;# plate to plate, bottom plates 1.2 apart
set keep        1.39        ;# plate to metal3 not under it (capm.11, 1.34)
set cap_y       0.60        ;# plate bottom
set rail        0.50
set pitch_row   1.20        ;# inverter rows
set pitch_track 0.40        ;# gate tracks over the switches

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

source [file join [file dirname [info script]] leaf_drawing.tcl]

# landing of a metal4 top plate lead: metal3 island, via3 above, via2 below
proc island {x y} {
    square metal3 $x $y 0.25
    via3 $x $y
    via2 $x $y
}

# MIM plate painted from its layers, with its top plate contact and metal4
# in a strip along the right edge. The kit's generator clamps a side under
# 2.0 um to 2.0 um, so every plate is painted here alike. Magic counts
# metal4 over a plate as wiring to the bottom plate although capm shields
# it, so the strip keeps that false load small.
proc plate {x y side} {
    set x2 [expr {$x + $side}]
    set y2 [expr {$y + $side}]
    rect mimcap $x $y $x2 $y2
    rect metal4 [expr {$x2 - 0.705}] [expr {$y + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
    rect mimcc [expr {$x2 - 0.7}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# kit device with the lower-left corner of its bounding box at x y
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name guard 0 {*}$args
}

# kit device without gate contacts, turned a quarter clockwise, centred
proc device_turned {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name guard 0 topc 0 botc 0 {*}$args
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

# tap strip with a contact row along its length
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2}]
        rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
foreach {bit plate_side switch_w} $bank {
    set side($bit) $plate_side
    set sw($bit)   $switch_w
}
set trims {4 3 2 1 0}

# plates left to right
set x 0.3
foreach bit [concat main $trims] {
    set left($bit)  $x
    set right($bit) [expr {$x + $side($bit)}]
    set x [expr {$right($bit) + $gap}]
}

# trim plates hang from one top line, so their leads are all alike
set tallest 0
foreach bit $trims {set tallest [expr {max($tallest, $side($bit))}]}
set base(main) $cap_y
foreach bit $trims {set base($bit) [expr {$cap_y + $tallest - $side($bit)}]}

# band over the trim plates
set island_y [expr {$cap_y + $tallest + $keep + 0.25}]
set bus_y    [expr {$island_y + 0.56}]
set switch_y [expr {$bus_y + 0.55}]
set off_sw   [expr {$switch_l / 2 + 0.145}]
set half_sw  [expr {$switch_l / 2 + 0.29}]

# switch centres, drain stripe over the plate's island
foreach bit $trims {
    set lead($bit) [expr {$right($bit) - 0.445}]
    set xs($bit)   [expr {$lead($bit) - $off_sw}]
}

# gate tracks rise in bit order, each at or above its own gate pad
set y [expr {$switch_y + $sw(0) + 0.32}]
foreach bit {0 1 2 3 4} {
    set y [expr {max($y, $switch_y + $sw($bit) + 0.32)}]
    set track($bit) $y
    set y [expr {$y + $pitch_track}]
}

# switch well tap under the last track, hold row above it, then vrst
set ntap_y [expr {$y - $pitch_track + 0.53}]
set well_top [expr {$ntap_y + 0.36}]
set hold_y [expr {$well_top + 0.34 + 0.1}]
set vrst_y [expr {$hold_y + $hold_w + 0.55}]

# reset switch left of the bit 4 switch, drawn as two fingers of half its
# width, which netgen merges back into the one device of the schematic
set rst_w  [expr {$sw(main) / 2}]
set xr     [expr {$xs(4) - $half_sw - 0.3 - $off_sw - $half_sw}]
set gate_r [expr {$switch_y + $rst_w + 0.32}]

set height [expr {max($cap_y + $side(main) + 0.1 + $rail, $vrst_y + 0.8)}]

# inverter column at the right edge
set xc     [expr {$right(0) + 0.3}]
set x_ntap [expr {$xc + 1.45}]
set x_p    [expr {$xc + 2.16 + $inv_wp / 2}]
set x_pad  [expr {$x_p + $inv_wp / 2 + 0.365}]
set x_n    [expr {$x_pad + 0.365 + $inv_wn / 2}]
set x_ptap [expr {$x_n + $inv_wn / 2 + 0.3}]
set width  [expr {$x_ptap + 0.61}]
foreach bit {0 1 2 3 4} {
    set row($bit)  [expr {$rail + 0.85 + $pitch_row * $bit}]
    set xv($bit)   [expr {$xc + 0.07 + 0.28 * $bit}]
}
set off_inv [expr {$inv_l / 2 + 0.145}]

load balpfm_capbank_draw
snap internal
box 0 0 0 0

# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------
foreach bit [concat main $trims] {
    plate $left($bit) $base($bit) $side($bit)

    # bottom plate, strapped down to the vss rail
    set x1 [expr {$left($bit) - 0.2}]
    set x2 [expr {$right($bit) + 0.2}]
    rect metal3 $x1 [expr {$base($bit) - 0.2}] $x2 [expr {$base($bit) + $side($bit) + 0.2}]
    if {$base($bit) > $cap_y} {
        set x1 [expr {($left($bit) + $right($bit)) / 2 - 0.45}]
        set x2 [expr {$x1 + 0.9}]
    }
    rect metal3 $x1 0 $x2 $base($bit)
    set count [expr {int(($x2 - $x1 - 0.4) / 1.2) + 1}]
    set step  [expr {($x2 - $x1) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {round(($x1 + $step * ($k + 0.5)) * 100) / 100.0}]
        via1 $x [expr {$rail / 2}]
        via2 $x [expr {$rail / 2}]
    }
}

# ----------------------------------------------------------------------------
# Top plate leads
# ----------------------------------------------------------------------------
# integ from the main plate to the switch band, and under the plate to the
# port at the left edge
set integ_x [expr {$right(main) + $keep + 0.25}]
rect metal4 [expr {$right(main) - 0.695}] [expr {$island_y - 0.25}] \
    [expr {$integ_x + 0.25}] [expr {$island_y + 0.25}]
island $integ_x $island_y
rect metal2 0 [expr {$island_y - 0.15}] $integ_x [expr {$island_y + 0.15}]
rect metal2 [expr {$integ_x - 0.185}] $island_y [expr {$integ_x + 0.185}] [expr {$bus_y + 0.15}]
via1 $integ_x [expr {$bus_y + 0.15}]

# trim leads, one shape for every plate
foreach bit $trims {
    rect metal4 [expr {$lead($bit) - 0.25}] [expr {$cap_y + $tallest - 0.5}] \
        [expr {$lead($bit) + 0.25}] [expr {$island_y + 0.25}]
    island $lead($bit) $island_y
}

# ----------------------------------------------------------------------------
# Integ bus, reset switch and trim switches
# ----------------------------------------------------------------------------
rect metal1 [expr {$integ_x - 0.16}] $bus_y [expr {$xs(0) - $off_sw + 0.115}] [expr {$bus_y + 0.3}]

device Mrst sky130_fd_pr__pfet_01v8_lvt [expr {$xr - $off_sw - $half_sw - 0.18}] \
    [expr {$switch_y - 0.31}] w $rst_w l $switch_l nf 2 topc 1 botc 0

# outer stripes to integ, middle stripe up to the vrst track
foreach side_x [list [expr {$xr - 2 * $off_sw}] [expr {$xr + 2 * $off_sw}]] {
    rect metal1 [expr {$side_x - 0.115}] $bus_y [expr {$side_x + 0.115}] $switch_y
}
via1 $xr [expr {$switch_y + $rst_w - 0.13}]
rect metal2 [expr {$xr - 0.13}] [expr {$switch_y + $rst_w - 0.26}] [expr {$xr + 0.13}] [expr {$vrst_y + 0.13}]
rect metal2 [expr {$xr - 0.13}] [expr {$vrst_y - 0.13}] $width [expr {$vrst_y + 0.13}]

# gate bar, rst_b down from the top edge at its left end
set x_rstb [expr {$xr - 2 * $off_sw - 0.11}]
rect metal1 [expr {$x_rstb - 0.16}] [expr {$gate_r - 0.115}] [expr {$xr + 2 * $off_sw - 0.165}] \
    [expr {$gate_r + 0.115}]
via1 $x_rstb $gate_r
rect metal2 [expr {$x_rstb - 0.13}] $gate_r [expr {$x_rstb + 0.13}] $height

foreach bit $trims {
    device Msw$bit sky130_fd_pr__pfet_01v8_lvt [expr {$xs($bit) - $half_sw - 0.18}] \
        [expr {$switch_y - 0.31}] w $sw($bit) l $switch_l topc 1 botc 0

    # source down to the bus, drain down to the plate's island
    rect metal1 [expr {$xs($bit) - $off_sw - 0.115}] $bus_y [expr {$xs($bit) - $off_sw + 0.115}] $switch_y
    via1 $lead($bit) [expr {$switch_y + 0.13}]
    rect metal2 [expr {$lead($bit) - 0.185}] $island_y [expr {$lead($bit) + 0.185}] \
        [expr {$switch_y + 0.13}]

    # gate up to its track, track over to the inverter column
    set gate_y [expr {$switch_y + $sw($bit) + 0.32}]
    rect metal1 [expr {$xs($bit) - 0.155}] $gate_y [expr {$xs($bit) + 0.155}] $track($bit)
    via1 $xs($bit) $track($bit)
    rect metal2 [expr {$xs($bit) - 0.16}] [expr {$track($bit) - 0.13}] [expr {$xv($bit) + 0.07}] \
        [expr {$track($bit) + 0.13}]
    rect metal2 [expr {$xv($bit) - 0.07}] [expr {$row($bit) - 0.35}] [expr {$xv($bit) + 0.07}] \
        [expr {$track($bit) + 0.13}]
}

# switch well, tapped under the vdd rail
set well_x1 [expr {$xr - $off_sw - $half_sw - 0.3}]
set well_x2 [expr {$xs(0) + $half_sw + 0.3}]
rect nwell $well_x1 [expr {$switch_y - 0.31}] $well_x2 $well_top

# The tap strip runs on locali alone, so the gate risers cross it on metal1;
# its left end climbs to the vdd rail.
set tap_y1 [expr {$ntap_y - 0.18}]
set tap_y2 [expr {$ntap_y + 0.18}]
rect nsd [expr {$well_x1 + 0.2}] $tap_y1 [expr {$well_x2 - 0.2}] $tap_y2
rect nsc [expr {$well_x1 + 0.32}] [expr {$ntap_y - 0.085}] [expr {$well_x2 - 0.32}] [expr {$ntap_y + 0.085}]
rect locali [expr {$well_x1 + 0.24}] [expr {$ntap_y - 0.085}] [expr {$well_x2 - 0.24}] [expr {$ntap_y + 0.085}]
set x_tap [expr {$well_x1 + 0.45}]
rect mcon [expr {$x_tap - 0.085}] [expr {$ntap_y - 0.085}] [expr {$x_tap + 0.085}] [expr {$ntap_y + 0.085}]
rect metal1 [expr {$x_tap - 0.145}] [expr {$ntap_y - 0.145}] [expr {$x_tap + 0.145}] $height

# ----------------------------------------------------------------------------
# Plate holds
# ----------------------------------------------------------------------------
# Each hold sits over its switch: gate on the switch's gate riser, source up
# to vrst, drain on a metal3 riser down to the plate's island.
foreach bit $trims {
    device Mhold$bit sky130_fd_pr__nfet_01v8_lvt [expr {$xs($bit) - $half_sw}] \
        [expr {$hold_y - 0.44}] w $hold_w l $switch_l topc 0 botc 1

    rect metal1 [expr {$xs($bit) - 0.155}] $track($bit) [expr {$xs($bit) + 0.155}] [expr {$hold_y - 0.2}]

    set x_source [expr {$xs($bit) - $off_sw}]
    rect metal1 [expr {$x_source - 0.115}] $hold_y [expr {$x_source + 0.115}] $vrst_y
    via1 $x_source $vrst_y

    set y_drain [expr {$hold_y + $hold_w / 2}]
    via1 $lead($bit) $y_drain
    via2 $lead($bit) $y_drain
    rect metal3 [expr {$lead($bit) - 0.165}] $island_y [expr {$lead($bit) + 0.165}] $y_drain
}

# ----------------------------------------------------------------------------
# Trim inverters
# ----------------------------------------------------------------------------
foreach bit {0 1 2 3 4} {
    set y $row($bit)
    device_turned Minvp$bit sky130_fd_pr__pfet_01v8 $x_p $y w $inv_wp l $inv_l
    device_turned Minvn$bit sky130_fd_pr__nfet_01v8 $x_n $y w $inv_wn l $inv_l

    # shared gate with its contact raised clear of the drain strap
    rect poly [expr {$x_p + $inv_wp / 2}] [expr {$y - $inv_l / 2}] [expr {$x_n - $inv_wn / 2}] \
        [expr {$y + $inv_l / 2}]
    rect poly [expr {$x_pad - 0.165}] [expr {$y - $inv_l / 2}] [expr {$x_pad + 0.165}] [expr {$y + 0.465}]
    square polycont $x_pad [expr {$y + 0.3}] 0.085
    rect locali [expr {$x_pad - 0.085}] [expr {$y + 0.135}] [expr {$x_pad + 0.085}] [expr {$y + 0.465}]
    square mcon $x_pad [expr {$y + 0.3}] 0.085
    via1 $x_pad [expr {$y + 0.3}]
    rect metal2 $x_pad [expr {$y + 0.17}] $width [expr {$y + 0.43}]

    # sources to the straps, drains joined and out to the gate vertical
    set top [expr {$y + $off_inv}]
    set bottom [expr {$y - $off_inv}]
    rect metal1 $x_ntap [expr {$top - 0.115}] $x_p [expr {$top + 0.115}]
    rect metal1 $x_n [expr {$top - 0.115}] [expr {$x_ptap + 0.41}] [expr {$top + 0.115}]
    rect metal1 [expr {$x_p + $inv_wp / 2 - 0.1}] [expr {$bottom - 0.115}] \
        [expr {$x_n - $inv_wn / 2 + 0.1}] [expr {$bottom + 0.115}]
    set x_out [expr {$x_p - $inv_wp / 2 + 0.19}]
    via1 $x_out $bottom
    rect metal2 [expr {$xv($bit) - 0.07}] [expr {$bottom - 0.13}] $x_out [expr {$bottom + 0.13}]
}

# inverter well and its tap with the vdd strap, substrate tap with the vss strap
set well_y1 [expr {$row(0) - 0.65}]
set well_y2 [expr {$row(4) + 0.65}]
rect nwell [expr {$x_ntap - 0.18}] $well_y1 [expr {$x_p + $inv_wp / 2 + 0.31}] $well_y2
tap n $x_ntap [expr {$well_y1 + 0.2}] [expr {$x_ntap + 0.41}] [expr {$well_y2 - 0.2}]
rect metal1 $x_ntap [expr {$well_y1 + 0.2}] [expr {$x_ntap + 0.41}] $height
tap p $x_ptap [expr {$well_y1 + 0.2}] [expr {$x_ptap + 0.41}] [expr {$well_y2 - 0.2}]
rect metal1 $x_ptap 0 [expr {$x_ptap + 0.41}] [expr {$well_y2 - 0.2}]

# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------
rect metal1 0 0 $width $rail
tap p 0.2 0.13 [expr {$width - 0.2}] 0.49
rect metal1 0 [expr {$height - $rail}] $width $height

# ----------------------------------------------------------------------------
# Flatten, ports
# ----------------------------------------------------------------------------
flatten balpfm_capbank
load balpfm_capbank

set pins [list \
    integ metal2 0 [expr {$island_y - 0.15}] 0.3 [expr {$island_y + 0.15}] \
    vrst  metal2 [expr {$width - 0.3}] [expr {$vrst_y - 0.13}] $width [expr {$vrst_y + 0.13}] \
    rst_b metal2 [expr {$x_rstb - 0.13}] [expr {$height - 0.3}] [expr {$x_rstb + 0.13}] $height]
foreach bit {0 1 2 3 4} {
    lappend pins trim$bit metal2 [expr {$width - 0.3}] [expr {$row($bit) + 0.17}] $width \
        [expr {$row($bit) + 0.43}]
}
lappend pins vdd metal1 0 [expr {$height - $rail}] $width $height
lappend pins vss metal1 0 0 $width $rail
make_ports $pins $width $height

save balpfm_capbank
quit -noprompt
