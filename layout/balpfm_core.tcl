# ============================================================================
# balpfm_core.tcl: placement and wiring of the drawn core
# ============================================================================

# The direct-injection path and the capacitor bank share the bottom row,
# so that integ joins them across a short gap. The comparator stands over
# the bank, mirrored so that its inn pin faces that gap, and the one-shot
# runs along the top. integ climbs the gap on metal3, while hold climbs
# over the empty space above the direct-injection path and rst_b passes
# right of the comparator, each well away from integ. Supplies leave the
# leaves' metal1 rails for two metal3 straps on the left.

drc off
snap internal

# ----------------------------------------------------------------------------
# Spacing, in um
# ----------------------------------------------------------------------------
set gap_di      3.00        ;# direct-injection path to bank, integ column
set gap_row     2.00        ;# bank to comparator, rst_b track
set gap_top     4.20        ;# comparator to one-shot, hold and trip tracks clear of its MIM
set strap_w     1.00        ;# supply straps
set margin      0.60        ;# outline beyond the outermost metal

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] placement.tcl]

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc cell_size {cell} {
    load $cell
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# placed pin: centre x, centre y and the box, after the leaf's move and flip
proc pin {leaf name} {
    global place
    lassign [dict get $place $leaf] x0 y0 width flip
    lassign [dict get $place $leaf:pins $name] - x1 y1 x2 y2
    if {$flip} {
        set nx1 [expr {$x0 + $width - $x2}]
        set nx2 [expr {$x0 + $width - $x1}]
    } else {
        set nx1 [expr {$x0 + $x1}]
        set nx2 [expr {$x0 + $x2}]
    }
    set ny1 [expr {$y0 + $y1}]
    set ny2 [expr {$y0 + $y2}]
    return [list [expr {($nx1 + $nx2) / 2}] [expr {($ny1 + $ny2) / 2}] $nx1 $ny1 $nx2 $ny2]
}

proc place_leaf {leaf x y flip} {
    global place
    dict set place $leaf:pins [read_pins $leaf]
    lassign [dict get $place $leaf:size] width height
    dict set place $leaf [list $x $y $width $flip]
    box [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell $leaf h
    } else {
        getcell $leaf
    }
    set id x[string map {balpfm_ ""} $leaf]
    # a flipped cell lands mirrored about the box, so its outline is moved back
    settle_cell $id $x $y
}

# core port: a metal label on the given box, made a port in order
set port_index 0
proc core_port {name layer x1 y1 x2 y2} {
    global port_index
    incr port_index
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $port_index
}

# ----------------------------------------------------------------------------
# Leaf sizes and placement
# ----------------------------------------------------------------------------
set place [dict create]
foreach leaf {balpfm_di balpfm_capbank balpfm_comparator balpfm_oneshot} {
    dict set place $leaf:size [cell_size $leaf]
}
lassign [dict get $place balpfm_di:size]         di_w di_h
lassign [dict get $place balpfm_capbank:size]    cap_w cap_h
lassign [dict get $place balpfm_comparator:size] cmp_w cmp_h
lassign [dict get $place balpfm_oneshot:size]    os_w os_h

set cap_x [expr {$di_w + $gap_di}]
set cmp_y [expr {$cap_h + $gap_row}]
set os_y  [expr {max($cmp_y + $cmp_h, $di_h) + $gap_top}]

load balpfm_core -force
place_leaf balpfm_di         0       0       0
place_leaf balpfm_capbank    $cap_x  0       0
place_leaf balpfm_comparator $cap_x  $cmp_y  1
place_leaf balpfm_oneshot    0       $os_y   0

set right [expr {max($cap_x + $cap_w, $cap_x + $cmp_w, $os_w)}]
set top   [expr {$os_y + $os_h}]
set vss_x [expr {-2 * $strap_w - 1.5}]
set vdd_x [expr {-$strap_w - 1.0}]
set left  [expr {$vss_x - $strap_w / 2 - $margin}]
set edge  [expr {$right + $margin + 1.0}]

# metal2 stub from a pin out of its leaf, through the given edge, ending in
# a via2 clear of the leaf; returns the via's centre
proc stub {leaf name side} {
    lassign [pin $leaf $name] px py x1 y1 x2 y2
    switch $side {
        top    {set vx $px; set vy [expr {$y2 + 0.45}]; rect metal2 $x1 $y1 $x2 [expr {$vy + 0.13}]}
        bottom {set vx $px; set vy [expr {$y1 - 0.45}]; rect metal2 $x1 [expr {$vy - 0.13}] $x2 $y2}
        left   {set vx [expr {$x1 - 0.45}]; set vy $py; rect metal2 [expr {$vx - 0.13}] $y1 $x2 $y2}
        right  {set vx [expr {$x2 + 0.45}]; set vy $py; rect metal2 $x1 $y1 [expr {$vx + 0.13}] $y2}
    }
    via2 $vx $vy
    return [list $vx $vy]
}

# metal3 path through a list of points, each leg on one axis
proc path3 {args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        wire metal3 0.40 $x1 $y1 $x2 $y2
    }
}

# ----------------------------------------------------------------------------
# integ: direct-injection path to bank across the gap on metal2, then up
# the gap on metal3 to the comparator's inn
# ----------------------------------------------------------------------------
set column [expr {$di_w + $gap_di / 2}]
lassign [pin balpfm_di integ]          dx dy dx1 dy1 dx2 dy2
lassign [pin balpfm_capbank integ]     bx by bx1 by1 bx2 by2
wire metal2 0.30 $dx2 $dy $column $dy
wire metal2 0.30 $column $dy $column $by
wire metal2 0.30 $column $by $bx1 $by
via2 $column $by
lassign [stub balpfm_comparator inn left] cx cy
path3 $column $by $column $cy $cx $cy

# ----------------------------------------------------------------------------
# hold: up over the space left of the comparator, then along the top gap;
# trip below it, from the comparator's top
# ----------------------------------------------------------------------------
set hold_y [expr {$os_y - 1.60}]
set trip_y [expr {$os_y - 2.60}]
lassign [stub balpfm_di hold top]            hx hy
lassign [stub balpfm_oneshot hold bottom]    ox oy
path3 $hx $hy $hx $hold_y $ox $hold_y $ox $oy

lassign [stub balpfm_comparator trip top]    tx ty
lassign [stub balpfm_oneshot trip bottom]    ux uy
path3 $tx $ty $tx $trip_y $ux $trip_y $ux $uy

# ----------------------------------------------------------------------------
# rst_b: along the gap over the bank, then up right of the comparator
# ----------------------------------------------------------------------------
set rst_y [expr {$cap_h + $gap_row / 2}]
lassign [stub balpfm_capbank rst_b top]      rx ry
lassign [stub balpfm_oneshot rst_b bottom]   sx sy
path3 $rx $ry $rx $rst_y $sx $rst_y $sx $sy

# ----------------------------------------------------------------------------
# Supplies: the metal1 rails of the direct-injection path, comparator and
# one-shot run left to two metal3 straps; the bank's rails join the
# direct-injection path's across the gap
# ----------------------------------------------------------------------------
wire metal3 $strap_w $vss_x 0 $vss_x $top
wire metal3 $strap_w $vdd_x 0 $vdd_x $top

foreach leaf {balpfm_di balpfm_comparator balpfm_oneshot} {
    foreach {net x} [list vss $vss_x vdd $vdd_x] {
        lassign [pin $leaf $net] px py x1 y1 x2 y2
        set x0 [lindex [dict get $place $leaf] 0]
        rect metal1 [expr {$x - 0.3}] $y1 $x0 $y2
        via1 $x $py
        via2 $x $py
    }
}

lassign [pin balpfm_di vss]      - - - vy1 - vy2
rect metal1 $di_w $vy1 $cap_x $vy2
lassign [pin balpfm_capbank vdd] - - - cy1 - cy2
lassign [pin balpfm_di vdd]      - - - dy1 - dy2
set bridge [expr {$di_w + 0.7}]
rect metal1 $bridge $cy1 $cap_x $cy2
rect metal1 $bridge $cy1 [expr {$bridge + 0.5}] $dy2
rect metal1 $di_w $dy1 [expr {$bridge + 0.5}] $dy2

# ----------------------------------------------------------------------------
# Core ports, in the order of the subcircuit
# ----------------------------------------------------------------------------
# each port's wire is as wide as its pin, since some pins sit at minimum pitch
proc port_left {name leaf pin_name} {
    global left
    lassign [pin $leaf $pin_name] px py x1 y1 x2 y2
    rect metal2 $left $y1 $x2 $y2
    core_port $name metal2 $left $y1 [expr {$left + 0.30}] $y2
}

proc port_right {name leaf pin_name} {
    global edge
    lassign [pin $leaf $pin_name] px py x1 y1 x2 y2
    rect metal2 $x1 $y1 $edge $y2
    core_port $name metal2 [expr {$edge - 0.30}] $y1 $edge $y2
}

port_left  pd    balpfm_di         pd
port_left  pc    balpfm_di         pc
port_left  vbp   balpfm_oneshot    vbp
port_right vrst  balpfm_capbank    vrst
port_right vth   balpfm_comparator inp
port_left  vbdi  balpfm_di         vbdi
port_left  gap   balpfm_oneshot    gap
port_left  blank balpfm_oneshot    blank
port_left  cal   balpfm_di         cal
port_left  init  balpfm_oneshot    init
foreach bit {0 1 2 3 4} {
    port_right trim$bit balpfm_capbank trim$bit
}
port_left  cnt   balpfm_oneshot    cnt
core_port  vdd metal3 [expr {$vdd_x - $strap_w / 2}] [expr {$top - 1.0}] [expr {$vdd_x + $strap_w / 2}] $top
core_port  vss metal3 [expr {$vss_x - $strap_w / 2}] 0 [expr {$vss_x + $strap_w / 2}] 1.0

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
puts "balpfm_core: [box values]"
save balpfm_core
gds write balpfm_core.gds
quit -noprompt
