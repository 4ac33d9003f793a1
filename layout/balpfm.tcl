# ============================================================================
# balpfm.tcl: placement and wiring of the drawn channel
# ============================================================================

# The core sits in the middle, the counter above it and the calibration
# source below it, turned so that its ports face left and pc lies near the
# core. The analog and sequencer inputs leave the core's left edge straight
# to the channel's left edge, and the references and trim bits its right
# edge to the channel's right edge. pc and vbp drop to the calibration
# source down a column left of the core, below the sequencer wires, which
# fan out upward first. The counter's outputs run right along the gap under
# the counter on metal4. Two metal3 supply straps run the channel's height
# at its left edge, and every block's rails reach them.

drc off
snap internal

# ----------------------------------------------------------------------------
# Spacing, in um
# ----------------------------------------------------------------------------
set gap_top     6.00        ;# core to counter, seven metal4 tracks
set gap_bottom  3.00        ;# calibration source to core
set track       0.70        ;# track pitch in the gaps
set fan         0.80        ;# pitch of the sequencer wires after the fan-out
set strap_w     1.00        ;# supply straps, metal3: 6.8 mA average, above the 0.5 mA peak
set margin      0.60        ;# outline beyond the outermost metal

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] placement.tcl]

proc m2 {x1 y1 x2 y2} { wire metal2 0.26 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.30 $x1 $y1 $x2 $y2 }
proc m4 {x1 y1 x2 y2} { wire metal4 0.30 $x1 $y1 $x2 $y2 }

# metal3 at 0.5 um square meets its minimum area in a via2 and via3 stack
proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc cell_box {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# placed pin: layer, centre x, centre y and the box, after the block's move
# and turn
proc pin {block name} {
    global place
    lassign [dict get $place $block] x y flip
    lassign [dict get $place $block:box] bx1 by1 bx2 by2
    lassign [dict get $place $block:pins $name] layer x1 y1 x2 y2
    if {$flip} {
        lassign [list [expr {$x + $bx2 - $x2}] [expr {$x + $bx2 - $x1}]] x1 x2
        lassign [list [expr {$y + $by2 - $y2}] [expr {$y + $by2 - $y1}]] y1 y2
    } else {
        lassign [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]] x1 x2
        lassign [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]] y1 y2
    }
    return [list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $y1 $x2 $y2]
}

# block placed with the lower-left corner of its outline at x, y, turned
# through 180 degrees if flip is set
proc place_block {block id x y {flip 0}} {
    global place
    dict set place $block:pins [read_pins $block]
    dict set place $block [list $x $y $flip]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $block
    if {$flip} {
        upsidedown
        sideways
    }
    settle_cell $id $x $y
}

# channel port: its label box, kept until the ports are made in order
set ports [dict create]
proc channel_port {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    dict set ports $name [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# ----------------------------------------------------------------------------
# Blocks and placement
# ----------------------------------------------------------------------------
set place [dict create]
foreach block {balpfm_core balpfm_calsrc balpfm_counter} {
    dict set place $block:box [cell_box $block]
}
lassign [dict get $place balpfm_core:box]    cx1 cy1 cx2 cy2
lassign [dict get $place balpfm_calsrc:box]  sx1 sy1 sx2 sy2
lassign [dict get $place balpfm_counter:box] kx1 ky1 kx2 ky2

set core_top  [expr {$cy2 - $cy1}]
set cal_h     [expr {$sy2 - $sy1}]
set count_y   [expr {$core_top + $gap_top}]

load balpfm -force
place_block balpfm_core    xcore  $cx1 0
place_block balpfm_calsrc  xcal   $cx1 [expr {-$gap_bottom - $cal_h}] 1
place_block balpfm_counter xcount $cx1 $count_y

set bottom [expr {-$gap_bottom - $cal_h}]
set top    [expr {$count_y + $ky2 - $ky1}]
set right  [expr {max($cx2, $cx1 + $sx2 - $sx1, $cx1 + $kx2 - $kx1) + $margin}]

# left column, from the core outward: the turn of the top sequencer wire,
# pc, vbp, then the channel's edge
set turn_x [expr {$cx1 - 0.30}]
set pc_x   [expr {$cx1 - 0.90}]
set vbp_x  [expr {$cx1 - 1.70}]
set vss_x  [expr {$vbp_x - 1.00}]
set vdd_x  [expr {$vss_x - $strap_w - 0.40}]
set left   [expr {$vdd_x - $strap_w / 2 - $margin}]

# ----------------------------------------------------------------------------
# Core's left edge: the sequencer wires fan out upward, the topmost turning
# first, so that vbp can leave their 0.4 um pitch for a via; init turns down
# ----------------------------------------------------------------------------
proc left_port {name y} {
    global left
    m2 $left $y [expr {$left + 0.40}] $y
    channel_port $name metal2 $left [expr {$y - 0.13}] [expr {$left + 0.30}] [expr {$y + 0.13}]
}

# wire from a core pin on the left edge: across to x, up or down to y, then
# across to the channel's edge
proc left_wire {name x y} {
    global cx1 left
    lassign [pin balpfm_core $name] - - py
    m2 $cx1 $py $x $py
    m2 $x $py $x $y
    m2 $x $y $left $y
    left_port $name $y
}

lassign [pin balpfm_core cnt] - - cnt_y
left_wire blank [expr {$turn_x - 0.80}] [expr {$cnt_y + 0.60}]
left_wire gap   [expr {$turn_x - 0.40}] [expr {$cnt_y + 0.60 + $fan}]
lassign [pin balpfm_core init] - - init_y
left_wire init  $turn_x [expr {$init_y - 0.60}]

foreach name {pd vbdi cal} {
    lassign [pin balpfm_core $name] - - py
    left_wire $name $cx1 $py
}

# ----------------------------------------------------------------------------
# Core's right edge: references and trim bits straight out
# ----------------------------------------------------------------------------
foreach name {vrst vth trim0 trim1 trim2 trim3 trim4} {
    lassign [pin balpfm_core $name] - - py x1 y1 x2 y2
    m2 $x1 $py $right $py
    channel_port $name metal2 [expr {$right - 0.30}] $y1 $right $y2
}

# ----------------------------------------------------------------------------
# Supplies: two straps up the left edge; the rails of the counter and the
# calibration source run out to them on metal1, and the core's own straps
# join them on metal4 across the gap below the core
# ----------------------------------------------------------------------------
foreach x [list $vss_x $vdd_x] {
    rect metal3 [expr {$x - $strap_w / 2}] $bottom [expr {$x + $strap_w / 2}] $top
}

foreach block {balpfm_counter balpfm_calsrc} {
    foreach {net x} [list vss $vss_x vdd $vdd_x] {
        lassign [pin $block $net] - - ry - ry1 - ry2
        rect metal1 [expr {$x - 0.30}] $ry1 $cx1 $ry2
        via1 $x $ry
        via2 $x $ry
    }
}

set jog_y [expr {-$gap_bottom / 3}]
foreach {net x} [list vss $vss_x vdd $vdd_x] {
    lassign [pin balpfm_core $net] - sx - sx1 - sx2
    rect metal3 $sx1 $jog_y $sx2 0
    via3 $sx $jog_y
    m4 $sx $jog_y $x $jog_y
    via3 $x $jog_y
    set jog_y [expr {$jog_y * 2}]
}
channel_port vdd metal3 [expr {$vdd_x - $strap_w / 2}] [expr {$top - 1.0}] [expr {$vdd_x + $strap_w / 2}] $top
channel_port vss metal3 [expr {$vss_x - $strap_w / 2}] [expr {$top - 1.0}] [expr {$vss_x + $strap_w / 2}] $top

# ----------------------------------------------------------------------------
# Counter: cnt up the left column and across on metal4 under the counter;
# clr and the counts down to their own metal4 tracks and out to the right
# ----------------------------------------------------------------------------
set track_y [expr {$count_y - 0.80}]
lassign [pin balpfm_core cnt] - - py
lassign [pin balpfm_counter cnt] - kx - - ky1
m2 $cx1 $py $turn_x $py
m2 $turn_x $py $turn_x $track_y
via2 $turn_x $track_y
via3 $turn_x $track_y
m4 $turn_x $track_y $kx $track_y
via3 $kx $track_y
via2 $kx $track_y
m2 $kx $track_y $kx $ky1

foreach name {clr count0 count1 count2 count3 count4} {
    set track_y [expr {$track_y - $track}]
    lassign [pin balpfm_counter $name] - kx - - ky1
    m2 $kx $track_y $kx $ky1
    via2 $kx $track_y
    via3 $kx $track_y
    m4 $kx $track_y $right $track_y
    channel_port $name metal4 [expr {$right - 0.30}] [expr {$track_y - 0.15}] $right [expr {$track_y + 0.15}]
}
if {$track_y - 0.50 < $core_top} {
    error "counter tracks reach the core: raise gap_top"
}

# ----------------------------------------------------------------------------
# Calibration source: pc and vbp down their tracks to its left edge, iref
# straight out to the channel's edge
# ----------------------------------------------------------------------------
lassign [pin balpfm_core pc]     - - py
lassign [pin balpfm_calsrc pc]   layer - sy sx1 sy1 sx2 sy2
m2 $cx1 $py $pc_x $py
via2 $pc_x $py
m3 $pc_x $py $pc_x $sy
rect metal3 $pc_x [expr {$sy - 0.15}] $sx2 [expr {$sy + 0.15}]
if {$layer ne "metal3"} { error "calibration source pc is on $layer" }

lassign [pin balpfm_core vbp]    - - py
lassign [pin balpfm_calsrc vbp]  layer - sy sx1 sy1 sx2 sy2
m2 $cx1 $py $vbp_x $py
via2 $vbp_x $py
m3 $vbp_x $py $vbp_x $sy
via2 $vbp_x $sy
m2 $vbp_x $sy $sx2 $sy
if {$layer ne "metal2"} { error "calibration source vbp is on $layer" }

lassign [pin balpfm_calsrc iref] layer - sy sx1 sy1 sx2 sy2
m2 $left $sy $sx2 $sy
left_port iref $sy

# ----------------------------------------------------------------------------
# Ports in the subcircuit's order, then write the layout and its LEF
# ----------------------------------------------------------------------------
set order {pd vrst vth vbdi iref gap blank clr cal init trim0 trim1 trim2 trim3 trim4
           count0 count1 count2 count3 count4 vdd vss}
set index 0
foreach name $order {
    if {![dict exists $ports $name]} {
        error "channel port $name not drawn"
    }
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

select top cell
puts "balpfm: [box values]"
save balpfm
gds write balpfm.gds
lef write balpfm.lef -hide
quit -noprompt
