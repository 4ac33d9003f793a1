# ============================================================================
# balpfm_counter.tcl: counter leaf, one row of hd cells
# ============================================================================

set leaf    balpfm_counter
set scratch balpfm_counter_draw
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ----------------------------------------------------------------------------
# Cells from left to right and the net on each signal pin
# ----------------------------------------------------------------------------
# Each toggle inverter follows its stage, so the stage's output reaches the
# inverter and the next stage's clock without a long track. Taps are added
# by the script.
#   instance  cell      pins
set cells {
    xclr      inv_1     {A clr Y clr_b}
    xfull4    and4_1    {A count0 B count1 C count2 D count3 X low4}
    xfull     nand2_1   {A low4 B count4 Y enable}
    xgate     and2_1    {A cnt B enable X clock0}
    xq0       dfrtp_1   {CLK clock0 D next0 RESET_B clr_b Q count0}
    xn0       inv_1     {A count0 Y next0}
    xq1       dfrtn_1   {CLK_N count0 D next1 RESET_B clr_b Q count1}
    xn1       inv_1     {A count1 Y next1}
    xq2       dfrtn_1   {CLK_N count1 D next2 RESET_B clr_b Q count2}
    xn2       inv_1     {A count2 Y next2}
    xq3       dfrtn_1   {CLK_N count2 D next3 RESET_B clr_b Q count3}
    xn3       inv_1     {A count3 Y next3}
    xq4       dfrtn_1   {CLK_N count3 D next4 RESET_B clr_b Q count4}
    xn4       inv_1     {A count4 Y next4}
}

# Ports in the subcircuit's order, less the rails, each on the bottom edge
# under the pin named
set ports {
    cnt     xgate.A
    clr     xclr.A
    count0  xq0.Q
    count1  xq1.Q
    count2  xq2.Q
    count3  xq3.Q
    count4  xq4.Q
}

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set tap_cell    tapvpwrvgnd_1
set tap_pitch   14.0    ;# tap to tap, at most
set well_out    0.19    ;# nwell beyond the row's ends and top
set rail        0.24    ;# rail half width about the row edge
set row_height  2.72
set pad         0.26    ;# via1 landing
set pad_end     0.03    ;# extra metal beyond via1 along one axis
set space       0.14    ;# metal1 and metal2 spacing
set pitch       0.40    ;# track pitch
set margin      0.14    ;# lowest track to the bottom edge

proc um {v} {
    format %.3fum [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc fail {message} {
    puts stderr "balpfm_counter: $message"
    quit -noprompt
}

# size and pin squares of a kit cell, from its .mag: {width pins}, where
# pins maps each pin to its label squares {x y} in um, lowest first
proc read_cell {cell} {
    set file [open $::library/sky130_fd_sc_hd__$cell.mag]
    set text [read $file]
    close $file
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $text all width]} {
        fail "$cell has no fixed outline"
    }
    set pins [dict create]
    foreach {all x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^flabel locali s (\d+) (\d+) (\d+) (\d+) .* (\S+)$} $text] {
        dict lappend pins $name [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
    }
    dict for {name squares} $pins {
        dict set pins $name [lsort -real -index 1 [lsort -real -index 0 $squares]]
    }
    list [expr {$width / 200.0}] $pins
}

# ----------------------------------------------------------------------------
# Row along x, with taps
# ----------------------------------------------------------------------------
set kit($tap_cell) [read_cell $tap_cell]
set tap_width [lindex $kit($tap_cell) 0]
set row {}
set x $well_out
set last_tap {}
foreach {inst cell pins} $cells {
    if {![info exists kit($cell)]} {set kit($cell) [read_cell $cell]}
    set cell_width [lindex $kit($cell) 0]
    if {$last_tap eq {} || $x + $cell_width + $tap_width - $last_tap > $tap_pitch} {
        lappend row tap[llength $row] $tap_cell $x
        set last_tap $x
        set x [expr {$x + $tap_width}]
    }
    lappend row $inst $cell $x
    dict set at $inst $x
    set x [expr {$x + $cell_width}]
}
if {$x - $last_tap > $tap_pitch} {fail "last tap too far"}
lappend row tap[llength $row] $tap_cell $x
set row_end [expr {$x + $tap_width}]
set width [expr {$row_end + $well_out}]

# ----------------------------------------------------------------------------
# Pin access points and the spans of the nets
# ----------------------------------------------------------------------------
# A pin is reached at its lowest label square (the leftmost of equals):
# mcon, a metal1 landing and via1, then a metal2 line straight down.
set access {}
foreach {inst cell pins} $cells {
    foreach {pin net} $pins {
        set squares [dict get [lindex $kit($cell) 1] $pin]
        lassign [lindex $squares 0] px py
        set px [expr {[dict get $at $inst] + $px}]
        lappend access [list $inst.$pin $net $px $py]
        lappend xs($net) $px
    }
}

foreach {net where} $ports {
    set found 0
    foreach point $access {
        if {[lindex $point 0] eq $where} {
            if {[lindex $point 1] ne $net} {fail "$where is not on $net"}
            dict set drop $where 1
            set found 1
        }
    }
    if {!$found} {fail "no pin $where"}
}

# lines crossing the row must keep apart
set order [lsort -real -index 2 $access]
for {set i 1} {$i < [llength $order]} {incr i} {
    set a [lindex $order [expr {$i - 1}]]
    set b [lindex $order $i]
    if {[lindex $b 2] - [lindex $a 2] < $pad + $space - 0.001} {
        fail "lines of [lindex $a 0] and [lindex $b 0] too close"
    }
}

# ----------------------------------------------------------------------------
# Tracks below the row, lowest free first
# ----------------------------------------------------------------------------
# Nets with one pin (cnt, clr) drop straight to the edge and need no track.
set reach [expr {$pad / 2.0 + $pad_end}]
set ends {}
set spans {}
foreach net [array names xs] {
    if {[llength $xs($net)] < 2} continue
    lappend spans [list $net [tcl::mathfunc::min {*}$xs($net)] [tcl::mathfunc::max {*}$xs($net)]]
}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x0 x1
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] + 2 * $reach + $space > $x0} {
        incr index
    }
    if {$index == [llength $ends]} {lappend ends $x1} else {lset ends $index $x1}
    set track($net) $index
    set span_of($net) [list $x0 $x1]
}
set tracks_used [llength $ends]

# track 0 sits just under the vss rail, the others below it
set row_y [expr {$margin + $pad / 2.0 + ($tracks_used - 1) * $pitch + $pad / 2.0 + $space + $rail}]
proc track_y {net} {
    expr {$::row_y - $::rail - $::space - $::pad / 2.0 - $::track($net) * $::pitch}
}
set height [expr {$row_y + $row_height + $rail}]

# ----------------------------------------------------------------------------
# Place the cells
# ----------------------------------------------------------------------------
# a failed run must leave no layout behind
file delete -force $leaf.mag
drc off
snap internal
load $scratch

foreach {inst cell x} $row {
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    getcell sky130_fd_sc_hd__$cell
    identify $inst
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
set half [expr {$pad / 2.0}]

# pin landings and lines down to the tracks or the edge
foreach point $access {
    lassign $point name net px py
    set py [expr {$row_y + $py}]
    rect mcon   [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
    rect metal1 [expr {$px - $reach}] [expr {$py - $half}] [expr {$px + $reach}] [expr {$py + $half}]
    rect via1   [expr {$px - $half}] [expr {$py - $half}] [expr {$px + $half}] [expr {$py + $half}]
    if {[dict exists $drop $name]} {
        set bottom 0
    } elseif {[info exists track($net)]} {
        set bottom [expr {[track_y $net] - $reach}]
    } else {
        fail "$name on $net leads nowhere"
    }
    rect metal2 [expr {$px - $half}] $bottom [expr {$px + $half}] [expr {$py + $reach}]
    if {[info exists track($net)]} {
        set ty [track_y $net]
        rect via1 [expr {$px - $half}] [expr {$ty - $half}] [expr {$px + $half}] [expr {$ty + $half}]
    }
}

# metal1 tracks
foreach net [array names track] {
    lassign $span_of($net) x0 x1
    set ty [track_y $net]
    rect metal1 [expr {$x0 - $reach}] [expr {$ty - $half}] [expr {$x1 + $reach}] [expr {$ty + $half}]
}

# rails out to the outline
foreach y [list $row_y [expr {$row_y + $row_height}]] {
    rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
}

# ----------------------------------------------------------------------------
# Flatten, label the ports and save
# ----------------------------------------------------------------------------
# The kit cells' own labels are dropped, because equal names on separate
# nets (A, Y, VPB...) would be joined by the extraction.
select top cell
flatten -nolabels $leaf
load $leaf
cellname delete $scratch

# The kit's cells mark their whole outline as standard cell (81/4), which
# relaxes rules such as licon.11 there. A flattened row keeps the mark only
# around its transistors, so it is given back over the row as a mask hint.
proc internal {v} {expr {round($v / 0.005)}}
property MASKHINTS_STDCELL {*}[lmap v [list $well_out $row_y $row_end [expr {$row_y + $row_height}]] {internal $v}]

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    puts "port $name $layer [format {%.3f %.3f %.3f %.3f} $x0 $y0 $x1 $y1]"
}

set index 1
foreach {net where} $ports {
    foreach point $access {
        if {[lindex $point 0] eq $where} {set px [lindex $point 2]}
    }
    port_label $net metal2 [expr {$px - $half}] 0 [expr {$px + $half}] $pad $index
    incr index
}
port_label vdd metal1 0 [expr {$height - 2 * $rail}] $width $height $index
port_label vss metal1 0 [expr {$row_y - $rail}] $width [expr {$row_y + $rail}] [incr index]

puts "balpfm_counter: [format %.2f $width] x [format %.2f $height] um, $tracks_used tracks"
save $leaf
gds write $leaf.gds
quit -noprompt
