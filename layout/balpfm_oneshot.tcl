# ============================================================================
# balpfm_oneshot.tcl: one-shot leaf in two device rows
# ============================================================================

set leaf    balpfm_oneshot
set scratch balpfm_oneshot_draw

# ----------------------------------------------------------------------------
# Devices and the net of each terminal
# ----------------------------------------------------------------------------
# The ramp sources XM48..53 and the kick dummies XM54..57 are each drawn as
# one multi-finger device; Magic extracts every finger as a device.
#   device   model          w     l     nf  drain           gate            source          body
set devices {
    XM1      pfet_01v8      0.42  0.15  1   blank_b         blank           vdd             vdd
    XM2      nfet_01v8      0.42  0.15  1   blank_b         blank           vss             vss
    XM3      pfet_01v8      0.42  0.15  1   gap_b           gap             vdd             vdd
    XM4      nfet_01v8      0.42  0.15  1   gap_b           gap             vss             vss
    XM5      pfet_01v8      0.84  0.15  1   set_mid         trip            vdd             vdd
    XM6      pfet_01v8      0.84  0.15  1   set_mid         blank_b         vdd             vdd
    XM7      pfet_01v8      0.84  0.15  1   set_b           pulse           set_mid         vdd
    XM8      nfet_01v8      0.84  0.15  1   set_b           trip            set_low         vss
    XM9      nfet_01v8      0.84  0.15  1   set_low         blank_b         vss             vss
    XM10     nfet_01v8      0.42  0.15  1   set_b           pulse           vss             vss
    XM11     pfet_01v8      1.26  0.15  1   latch_top       init            vdd             vdd
    XM12     pfet_01v8      1.26  0.15  1   latch_mid       done            latch_top       vdd
    XM13     pfet_01v8      1.26  0.15  1   pulse           set_b           latch_mid       vdd
    XM14     nfet_01v8      0.42  0.15  1   pulse           init            vss             vss
    XM15     nfet_01v8      0.42  0.15  1   pulse           done            vss             vss
    XM16     nfet_01v8      0.42  0.15  1   pulse           set_b           vss             vss
    XM17     pfet_01v8      0.84  0.15  1   pulse_b         pulse           vdd             vdd
    XM18     nfet_01v8      0.42  0.15  1   pulse_b         pulse           vss             vss
    XM19     pfet_01v8      0.84  0.15  1   cnt             pulse_b         vdd             vdd
    XM20     nfet_01v8      0.42  0.15  1   cnt             pulse_b         vss             vss
    XM21     pfet_01v8      0.42  1.5   1   stretch_mid     init            vdd             vdd
    XM22     pfet_01v8      0.42  1.5   1   active_slow_b   pulse           stretch_mid     vdd
    XM23     nfet_01v8      0.42  0.15  1   active_slow_b   pulse           vss             vss
    XM24     nfet_01v8      0.42  0.15  1   active_slow_b   init            vss             vss
    XM25     pfet_01v8      0.42  0.5   1   active          active_slow_b   vdd             vdd
    XM26     nfet_01v8      0.42  0.5   1   active          active_slow_b   vss             vss
    XM27     pfet_01v8      0.84  0.15  1   active_b        active          vdd             vdd
    XM28     nfet_01v8      0.42  0.15  1   active_b        active          vss             vss
    XM29     pfet_01v8      0.42  1.8   1   delay_mid       active_b        vdd             vdd
    XM30     nfet_01v8      0.42  1.8   1   delay_mid       active_b        vss             vss
    XM31     pfet_01v8      0.42  1.8   1   active_delay_b  delay_mid       vdd             vdd
    XM32     nfet_01v8      0.42  1.8   1   active_delay_b  delay_mid       vss             vss
    XM33     pfet_01v8      0.84  0.15  1   hold            active_b        vdd             vdd
    XM34     pfet_01v8      0.84  0.15  1   hold            active_delay_b  vdd             vdd
    XM35     pfet_01v8      0.84  0.15  1   hold            gap_b           vdd             vdd
    XM36     nfet_01v8      0.42  0.15  1   hold            active_b        hold_mid        vss
    XM37     nfet_01v8      0.42  0.15  1   hold_mid        active_delay_b  hold_low        vss
    XM38     nfet_01v8      0.42  0.15  1   hold_low        gap_b           vss             vss
    XM39     pfet_01v8      0.84  0.15  1   reset_mid       active_delay_b  vdd             vdd
    XM40     pfet_01v8      0.84  0.15  1   reset           active_b        reset_mid       vdd
    XM41     nfet_01v8      0.42  0.15  1   reset           active_b        vss             vss
    XM42     nfet_01v8      0.42  0.15  1   reset           active_delay_b  vss             vss
    XM43     pfet_01v8      0.84  0.15  1   rst_b           reset           vdd             vdd
    XM44     nfet_01v8      0.42  0.15  1   rst_b           reset           vss             vss
    XM45     pfet_01v8      0.84  0.15  1   ramp_supply     pulse_b         vdd             vdd
    XM46     nfet_01v8      0.42  0.15  1   ramp_supply     pulse_b         vss             vss
    XM47     nfet_01v8      0.42  0.15  1   ramp            pulse_b         vss             vss
    XM48_53  pfet_01v8_lvt  1     1     6   ramp            vbp             ramp_supply     vdd
    XM54_57  pfet_01v8_lvt  1     1     4   pulse_b         vbp             pulse_b         vdd
    XM58     pfet_01v8      0.84  0.5   1   done_b          ramp            vdd             vdd
    XM59     nfet_01v8      0.42  1     1   done_b          ramp            vss             vss
    XM60     pfet_01v8      0.42  0.15  1   done            done_b          vdd             vdd
    XM61     nfet_01v8      0.42  1     1   done            done_b          vss             vss
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Slots from left to right, pmos over nmos ("-" for none): ramp and its
# detector, hold gate, count buffers, input buffers, set gate, latch,
# stretch, nesting delay, reset gate. A trailing ~ puts the drain on the
# right. Facing diffusions of neighbours on one net are strapped in metal1
# and need no track there. XM47 sits under the ramp sources, offset so that
# its drain line is the sources' first drain line. The ramp block sits at
# the left edge to keep vbp short.
set slots {
    {XM45     XM46}
    {XM54_57  -}
    {XM48_53  {XM47 -3.44}}
    {XM58     XM59}
    {XM60     XM61}
    {XM35~    XM38~}
    {XM34     XM37~}
    {XM33~    XM36~}
    {XM19     XM20}
    {XM17     XM18}
    {XM1      XM2}
    {XM3      XM4}
    {XM5~     XM8}
    {XM6      XM9}
    {XM7~     XM10~}
    {XM13     XM16}
    {XM12     XM15~}
    {XM11     XM14}
    {XM22     XM23}
    {XM21     XM24}
    {XM25     XM26}
    {XM27     XM28}
    {XM29     XM30}
    {XM31     XM32}
    {XM39~    XM42~}
    {XM40~    XM41}
    {XM43     XM44}
}

# Metal2 tracks, numbered up from the lowest. Nets that share a track must
# not overlap along it, and a pmos line and an nmos line on one x must meet
# end to end; the script stops otherwise. The bias vbp runs between init and
# blank, which stay still while a pulse runs, since a kick on vbp stretches
# the pulse. ramp takes the lowest track, where the capacitor's via2 lands,
# and blank keeps the right of its track free.
set tracks {
    0   {ramp hold trip set_mid active_slow_b delay_mid rst_b}
    1   {init}
    2   {vbp done_b gap_b set_b active reset}
    3   {blank}
    4   {gap}
    5   {cnt pulse}
    6   {pulse_b blank_b}
    7   {ramp_supply done}
    8   {active_delay_b}
    9   {active_b}
}

# Ports in the schematic's order, less the rails: on the left edge at the end
# of their track, or on the bottom edge under the net's line at one device
set ports {
    trip    bottom  XM5
    gap     left    -
    blank   left    -
    init    left    -
    vbp     left    -
    hold    bottom  XM33
    rst_b   bottom  XM43
    cnt     left    -
}

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set rail        0.48    ;# supply rails
set margin      0.55    ;# outline to the first and last line
set line        0.14    ;# metal1 line to a track
set jog         0.20    ;# stripe to its line, inside the diffusion
set pad         0.26    ;# via1 landing
set pad_end     0.03    ;# extra metal beyond via1 along one axis
set space       0.14    ;# metal1 and metal2 spacing
set pitch       0.40    ;# track pitch
set line_out    0.355   ;# line outside the gate edge, clear of the gate pad
set line_gap    0.37    ;# between lines of two nets
set group_gate  0.40    ;# gate line outside the first stripe of a group
set tap_diff    0.27    ;# tap to device diffusion
set finger      0.29    ;# stripe pitch less the gate length
set ptap        {0.13 0.42}  ;# p-tap diffusion, up from the bottom edge
set ntap        {0.47 0.18}  ;# n-tap diffusion, down from the top edge
set tap_cont    0.06    ;# tap diffusion around its contact
set gate_tap    0.19    ;# poly contact to tap diffusion

proc um {v} {
    format %.3fum [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 with its landing, widened along x on metal1
proc via1 {x y} {
    set h [expr {$::pad / 2.0}]
    set w [expr {$h + $::pad_end}]
    rect metal1 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    rect via1   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc fail {message} {
    puts stderr "balpfm_oneshot: $message"
    quit -noprompt
}

# bounding box in um of one layer of a cell, or {} if absent
proc layer_box {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {$b eq "" || [lindex $b 0] > [lindex $b 2]} {return {}}
    set out {}
    foreach v $b {lappend out [expr {$v * 0.005}]}
    return $out
}

# ----------------------------------------------------------------------------
# Table checks
# ----------------------------------------------------------------------------
set names {}
foreach {dev model w l nf d g s b} $devices {
    lappend names $dev
    set row [string index $model 0]
    dict set device $dev [dict create model $model w $w l $l nf $nf \
        drain $d gate $g source $s body $b row $row]
    if {($row eq "p" && $b ne "vdd") || ($row eq "n" && $b ne "vss")} {
        fail "$dev body $b is not its row's well"
    }
}

set placed {}
foreach slot $slots {
    foreach entry $slot {
        set dev [string trimright [lindex $entry 0] ~]
        if {$dev eq "-"} continue
        if {![dict exists $device $dev]} {fail "slot holds unknown $dev"}
        lappend placed $dev
    }
}
if {[lsort $placed] ne [lsort $names]} {fail "slots and device table differ"}

# ----------------------------------------------------------------------------
# Generate the devices
# ----------------------------------------------------------------------------
# a failed run must leave no layout behind
file delete -force $leaf.mag
drc off
snap internal
load $scratch

set parking 0
foreach dev $names {
    set model [dict get $device $dev model]
    set row   [dict get $device $dev row]
    set nf    [dict get $device $dev nf]
    # gate contacts face the channel, except a pmos group's, which is joined over the top
    set topc [expr {$row eq "n" || $nf > 1}]
    # park apart, since two equal devices may not share a spot
    box values [um [expr {$parking * 15}]] 0 [um [expr {$parking * 15}]] 0
    incr parking
    magic::gencell sky130::sky130_fd_pr__$model $dev \
        w [dict get $device $dev w] l [dict get $device $dev l] nf $nf \
        guard 0 topc $topc botc [expr {!$topc}]
    select cell $dev
    set inst [select bbox]
    set def [instance list celldef $dev]
    set diff [layer_box $def [expr {$row eq "p" ? "pdiff" : "ndiff"}]]
    set cont [layer_box $def polycont]
    dict set device $dev well [layer_box $def nwell]
    load $def
    select top cell
    set defbox [select bbox]
    load $scratch
    # origin of the device in the scratch cell, now
    dict set device $dev at [list \
        [expr {([lindex $inst 0] - [lindex $defbox 0]) * 0.005}] \
        [expr {([lindex $inst 1] - [lindex $defbox 1]) * 0.005}]]
    dict set device $dev diff $diff
    # metal1 over the gate contacts
    dict set device $dev gpad [list [expr {[lindex $cont 0] - 0.06}] [expr {[lindex $cont 1] - 0.03}] \
        [expr {[lindex $cont 2] + 0.06}] [expr {[lindex $cont 3] + 0.03}]]
    dict set device $dev topc $topc
}

# ----------------------------------------------------------------------------
# Slot positions along x
# ----------------------------------------------------------------------------
# Lines of a single-finger pair sit at the longer gate of the two, so the
# pmos and nmos lines of a slot share their x.
proc stripes {dev} {
    global device finger
    set l  [dict get $device $dev l]
    set nf [dict get $device $dev nf]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {($k - $nf / 2.0) * ($l + $finger)}]
    }
    return $out
}

set x 0.0
set previous_right {}
set slot_index 0
foreach slot $slots {
    set lc 0.0
    set left 0.0
    set right 0.0
    set members {}
    foreach entry $slot {
        set name [lindex $entry 0]
        if {$name eq "-"} continue
        set dev [string trimright $name ~]
        set offset [expr {[llength $entry] > 1 ? [lindex $entry 1] : 0.0}]
        lappend members [list $dev [expr {$name ne $dev}] $offset]
        if {[dict get $device $dev nf] == 1 && $offset == 0.0} {
            set lc [expr {max($lc, [dict get $device $dev l])}]
        }
    }
    foreach member $members {
        lassign $member dev flip offset
        set st [stripes $dev]
        if {[dict get $device $dev nf] == 1} {
            set l [expr {$offset == 0.0 ? $lc : [dict get $device $dev l]}]
            set half [expr {$l / 2.0 + $line_out}]
            set left  [expr {max($left, $half - $offset)}]
            set right [expr {max($right, $half + $offset)}]
        } else {
            set left  [expr {max($left, -[lindex $st 0] + $group_gate)}]
            set right [expr {max($right, [lindex $st end])}]
        }
    }
    if {$previous_right eq {}} {
        set center [expr {$margin + $left}]
    } else {
        set center [expr {$x + $previous_right + $line_gap + $left}]
    }
    foreach member $members {
        lassign $member dev flip offset
        dict set device $dev slot $slot_index
        dict set device $dev cx [expr {$center + $offset}]
        dict set device $dev flip $flip
        dict set device $dev lc [expr {$offset == 0.0 && [dict get $device $dev nf] == 1 ? $lc : [dict get $device $dev l]}]
    }
    set x $center
    set previous_right $right
    incr slot_index
}
set width [expr {$x + $previous_right + $margin}]

# ----------------------------------------------------------------------------
# Terminals: stripes to rails, straps and lines to tracks
# ----------------------------------------------------------------------------
# Each terminal that leaves for a track becomes a line {net row x device
# kind stripe_x}: pmos lines run down to their track, nmos lines up.
set lines {}
set rail_stripes {}
set straps {}

# stripe nets left to right
proc stripe_nets {dev} {
    global device
    set d [dict get $device $dev drain]
    set s [dict get $device $dev source]
    if {[dict get $device $dev flip]} {lassign [list $s $d] d s}
    set out {}
    for {set k 0} {$k <= [dict get $device $dev nf]} {incr k} {
        lappend out [expr {$k % 2 ? $s : $d}]
    }
    return $out
}

# neighbours in one row, in slot order
foreach row {p n} {
    set order($row) {}
}
foreach dev $placed {
    lappend order([dict get $device $dev row]) $dev
}

foreach row {p n} {
    set supply [expr {$row eq "p" ? "vdd" : "vss"}]
    set other  [expr {$row eq "p" ? "vss" : "vdd"}]
    set devs $order($row)
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set dev [lindex $devs $i]
        set cx [dict get $device $dev cx]
        set nets [stripe_nets $dev]
        set xs [stripes $dev]
        set n [llength $nets]
        for {set k 0} {$k < $n} {incr k} {
            set net [lindex $nets $k]
            set xs_k [expr {$cx + [lindex $xs $k]}]
            if {$net eq $other} {fail "$dev stripe on $net in the $row row"}
            if {$net eq $supply} {
                lappend rail_stripes [list $dev $xs_k]
                continue
            }
            # strap to the facing stripe of the next device, whose line serves both
            if {$k == $n - 1 && $i + 1 < [llength $devs]} {
                set next [lindex $devs [expr {$i + 1}]]
                if {[dict get $device $next slot] == [dict get $device $dev slot] + 1
                        && [lindex [stripe_nets $next] 0] eq $net} {
                    lappend straps [list $dev $next $net]
                    continue
                }
            }
            if {[dict get $device $dev nf] == 1} {
                set side [expr {$k == 0 ? -1 : 1}]
                set lx [expr {$cx + $side * ([dict get $device $dev lc] / 2.0 + $line_out)}]
            } else {
                set lx $xs_k
            }
            lappend lines [list $net $row $lx $dev stripe $xs_k]
        }
        # gate line
        set g [dict get $device $dev gate]
        if {[dict get $device $dev nf] == 1} {
            lappend lines [list $g $row $cx $dev gate $cx]
        } else {
            lappend lines [list $g $row [expr {$cx + [lindex $xs 0] - $group_gate}] $dev bar $cx]
        }
    }
}

# a net left with one line and no port (a strapped stack node) needs no track
set port_nets [dict keys $ports]
set kept {}
foreach ln $lines {
    set net [lindex $ln 0]
    set count 0
    foreach other $lines {if {[lindex $other 0] eq $net} {incr count}}
    if {$count > 1 || $net in $port_nets} {lappend kept $ln}
}
set lines $kept

# ----------------------------------------------------------------------------
# Track order and spans
# ----------------------------------------------------------------------------
# A pmos line and an nmos line closer than line_gap must meet end to end:
# the pmos net's track lies above the nmos net's.
set above {}
foreach a $lines {
    foreach b $lines {
        lassign $a net_a row_a x_a
        lassign $b net_b row_b x_b
        if {$net_a eq $net_b || abs($x_a - $x_b) >= $line_gap - 0.001} continue
        if {$row_a eq $row_b} {fail "lines of $net_a and $net_b collide in the $row_a row"}
        if {$row_a eq "p"} {lappend above [list $net_a $net_b]}
    }
}

foreach ln $lines {
    lassign $ln net row x
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) x0 x1
    set span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}
foreach {net edge where} $ports {
    if {$edge eq "left"} {lset span($net) 0 [expr {-$pad / 2.0}]}
}

# on a track failure, list the spans so that the table can be redone
proc fail_tracks {message} {
    global span above
    foreach net [lsort [array names span]] {
        puts "span $net [lmap v $span($net) {format %.3f $v}]"
    }
    foreach pair [lsort -unique $above] {puts "above $pair"}
    fail $message
}

foreach {index nets} $tracks {
    foreach net $nets {
        if {[info exists track($net)]} {fail "$net on two tracks"}
        set track($net) $index
    }
}
foreach net [array names span] {
    if {![info exists track($net)]} {fail_tracks "$net has no track"}
}
foreach {a b} [join [lsort -unique $above]] {
    if {$track($a) <= $track($b)} {fail_tracks "track of $a must lie above $b"}
}
foreach a [array names span] {
    foreach b [array names span] {
        if {$a eq $b || $track($a) != $track($b)} continue
        lassign $span($a) a0 a1
        lassign $span($b) b0 b1
        if {$a1 + $pad + 2 * $pad_end + $space > $b0 && $b1 + $pad + 2 * $pad_end + $space > $a0} {
            fail_tracks "$a and $b overlap on track $track($a)"
        }
    }
}
set drops {}
foreach {net edge where} $ports {
    if {$edge ne "bottom"} continue
    set x {}
    foreach ln $lines {
        if {[lindex $ln 3] eq $where && [lindex $ln 0] eq $net} {set x [lindex $ln 2]}
    }
    if {$x eq {}} {fail "$net has no line at $where"}
    foreach other [array names span] {
        lassign $span($other) x0 x1
        if {$track($other) < $track($net) && $x0 - $pad - $space < $x && $x < $x1 + $pad + $space} {
            fail_tracks "drop of $net crosses $other"
        }
    }
    lappend drops $net $x
}
set tracks_used 0
foreach net [array names track] {set tracks_used [expr {max($tracks_used, $track($net) + 1)}]}

# ----------------------------------------------------------------------------
# Rows and tracks along y
# ----------------------------------------------------------------------------
# Taps run under the rails; nmos diffusions align at the bottom, pmos at the top.
set y_n [expr {[lindex $ptap 1] + $tap_diff}]

set n_top 0.0
set p_depth 0.0
set group_rise 0.0
set group_depth 0.0
foreach dev $names {
    lassign [dict get $device $dev diff] dx0 dy0 dx1 dy1
    lassign [dict get $device $dev gpad] gx0 gy0 gx1 gy1
    if {[dict get $device $dev row] eq "n"} {
        set n_top [expr {max($n_top, $y_n + $gy1 - $dy0)}]
    } elseif {[dict get $device $dev topc]} {
        set group_rise  [expr {max($group_rise, $gy1 - $dy1)}]
        set group_depth [expr {max($group_depth, $dy1 - $dy0)}]
    } else {
        set p_depth [expr {max($p_depth, $dy1 - $gy0)}]
    }
}
set track0 [expr {$n_top + $space + $pad / 2.0}]
proc track_y {net} {
    expr {$::track0 + $::track($net) * $::pitch}
}
set track_top [expr {$track0 + ($tracks_used - 1) * $pitch + $pad / 2.0 + $space}]

# pmos diffusion top below the n-tap, and a group's gate bar below the rail
set y_p [expr {$track_top + $p_depth}]
set height [expr {$y_p + $tap_diff + [lindex $ntap 0]}]
proc group_top {} {
    global height rail space group_rise ntap gate_tap
    set bar_top [expr {min($height - $rail - $space, $height - [lindex $ntap 0] - $gate_tap + 0.03)}]
    expr {$bar_top - $group_rise}
}
set y_group [group_top]
if {$y_group - $group_depth < $track_top} {
    set height [expr {$height + $track_top - $y_group + $group_depth}]
    set y_group [group_top]
}
set height [expr {round($height / 0.01) * 0.01}]
set width  [expr {round($width / 0.01) * 0.01}]

# ----------------------------------------------------------------------------
# Move the devices into their rows
# ----------------------------------------------------------------------------
proc shift {dev dx dy} {
    select cell $dev
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

foreach dev $names {
    lassign [dict get $device $dev at] ax ay
    lassign [dict get $device $dev diff] dx0 dy0 dx1 dy1
    if {[dict get $device $dev row] eq "n"} {
        set oy [expr {$y_n - $dy0}]
    } elseif {[dict get $device $dev topc]} {
        set oy [expr {$y_group - $dy1}]
    } else {
        set oy [expr {$y_p - $dy1}]
    }
    set ox [dict get $device $dev cx]
    shift $dev [expr {$ox - $ax}] [expr {$oy - $ay}]
    dict set device $dev oy $oy
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------
set top [expr {$height - $rail}]
rect metal1 0 0 $width $rail
rect metal1 0 $top $width $height

proc tap {diff cont y0 y1} {
    global width tap_cont
    set c0 [expr {$y0 + $tap_cont}]
    set c1 [expr {$y1 - $tap_cont}]
    rect $diff   0.20 $y0 [expr {$width - 0.20}] $y1
    rect $cont   0.32 $c0 [expr {$width - 0.32}] $c1
    rect locali  0.24 $c0 [expr {$width - 0.24}] $c1
    rect viali   0.40 $c0 [expr {$width - 0.40}] $c1
}
tap psubdiff psubdiffcont {*}$ptap
tap nsubdiff nsubdiffcont [expr {$height - [lindex $ntap 0]}] [expr {$height - [lindex $ntap 1]}]

set well_low $height
foreach dev $order(p) {
    set well_low [expr {min($well_low, [dict get $device $dev oy] + [lindex [dict get $device $dev well] 1])}]
}
rect nwell 0 $well_low $width $height

# ----------------------------------------------------------------------------
# Device wiring
# ----------------------------------------------------------------------------
proc diff_abs {dev} {
    global device
    lassign [dict get $device $dev diff] x0 y0 x1 y1
    set oy [dict get $device $dev oy]
    list [expr {$oy + $y0}] [expr {$oy + $y1}]
}

# supply stripes run into their rail
foreach entry $rail_stripes {
    lassign $entry dev xs
    lassign [diff_abs $dev] d0 d1
    if {[dict get $device $dev row] eq "p"} {
        rect metal1 [expr {$xs - 0.115}] $d1 [expr {$xs + 0.115}] $top
    } else {
        rect metal1 [expr {$xs - 0.115}] $rail [expr {$xs + 0.115}] $d0
    }
}

# straps between facing stripes
foreach strap $straps {
    lassign $strap left right net
    set x0 [expr {[dict get $device $left cx] + [lindex [stripes $left] end] - 0.115}]
    set x1 [expr {[dict get $device $right cx] + [lindex [stripes $right] 0] + 0.115}]
    lassign [diff_abs $left] a0 a1
    lassign [diff_abs $right] b0 b1
    rect metal1 $x0 [expr {max($a0, $b0)}] $x1 [expr {min($a1, $b1)}]
}

# lines to the tracks
set half [expr {$line / 2.0}]
foreach ln $lines {
    lassign $ln net row lx dev kind xs
    set ty [track_y $net]
    lassign [diff_abs $dev] d0 d1
    set oy [dict get $device $dev oy]
    lassign [dict get $device $dev gpad] gx0 gy0 gx1 gy1
    set g0 [expr {$oy + $gy0}]
    set g1 [expr {$oy + $gy1}]
    switch $kind {
        stripe {
            if {$row eq "p"} {
                set j0 $d0
                set j1 [expr {$d0 + $jog}]
            } else {
                set j0 [expr {$d1 - $jog}]
                set j1 $d1
            }
            rect metal1 [expr {min($xs, $lx) - $half}] $j0 [expr {max($xs, $lx) + $half}] $j1
            set end [expr {$row eq "p" ? $j1 : $j0}]
        }
        gate {
            set end [expr {$row eq "p" ? $g1 : $g0}]
        }
        bar {
            set cx [dict get $device $dev cx]
            rect metal1 [expr {$lx - $half}] $g0 [expr {$cx + $gx1}] $g1
            set end $g1
        }
    }
    if {$row eq "p"} {
        rect metal1 [expr {$lx - $half}] [expr {$ty - $pad / 2.0}] [expr {$lx + $half}] $end
    } else {
        rect metal1 [expr {$lx - $half}] $end [expr {$lx + $half}] [expr {$ty + $pad / 2.0}]
    }
    via1 $lx $ty
}

# metal2 tracks and the drops to bottom ports
foreach net [array names span] {
    lassign $span($net) x0 x1
    set ty [track_y $net]
    set reach [expr {$pad / 2.0 + $pad_end}]
    rect metal2 [expr {max(0, $x0 - $reach)}] [expr {$ty - $pad / 2.0}] [expr {$x1 + $reach}] [expr {$ty + $pad / 2.0}]
}
foreach {net x} $drops {
    rect metal2 [expr {$x - $pad / 2.0}] 0 [expr {$x + $pad / 2.0}] [track_y $net]
}

# ----------------------------------------------------------------------------
# Ramp capacitor
# ----------------------------------------------------------------------------
# The capacitor lies over the empty nmos row under the ramp sources. Its
# bottom plate (vss) drops through via2 and via1 onto the vss rail; the top
# plate (ramp) leaves on metal4 to an island of metal3 left of the plate,
# which lands by via2 on the ramp track. Magic keeps unrelated metal3 1.34 um
# from the capacitor (capm.11), hence the island's distance.
set mim_x [expr {[dict get $device XM48_53 cx] + 0.6}]
box values [um [expr {$parking * 15}]] 0 [um [expr {$parking * 15}]] 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 3.05 l 3.05
select cell XC1
set inst [select bbox]
set def [instance list celldef XC1]
set plate [layer_box $def metal3]
set capm  [layer_box $def mimcapcontact]
set ring  [layer_box $def mimcap]
load $def
select top cell
set defbox [select bbox]
load $scratch
lassign $plate px0 py0 px1 py1
set mim_y [expr {0.15 - $py0}]
shift XC1 [expr {$mim_x - ([lindex $inst 0] - [lindex $defbox 0]) * 0.005}] \
    [expr {$mim_y - ([lindex $inst 1] - [lindex $defbox 1]) * 0.005}]

set stack_x [expr {$mim_x + 1.35}]
rect metal2 [expr {$stack_x - 0.20}] 0.06 [expr {$stack_x + 0.20}] 0.54
rect via1   [expr {$stack_x - 0.13}] 0.10 [expr {$stack_x + 0.13}] 0.36
rect via2   [expr {$stack_x - 0.14}] 0.22 [expr {$stack_x + 0.14}] 0.50

set ramp_y [track_y ramp]
set island_x1 [expr {$mim_x + [lindex $ring 0] - 1.40}]
set island_x0 [expr {$island_x1 - 0.60}]
set island_c  [expr {($island_x0 + $island_x1) / 2.0}]
rect metal3 $island_x0 [expr {$ramp_y - 0.30}] $island_x1 [expr {$ramp_y + 0.30}]
rect via3   [expr {$island_c - 0.16}] [expr {$ramp_y - 0.16}] [expr {$island_c + 0.16}] [expr {$ramp_y + 0.16}]
rect via2   [expr {$island_c - 0.14}] [expr {$ramp_y - 0.175}] [expr {$island_c + 0.14}] [expr {$ramp_y + 0.105}]
rect metal2 [expr {$island_c - 0.20}] [expr {$ramp_y - 0.215}] [expr {$island_c + 0.20}] [expr {$ramp_y + $pad / 2.0}]
rect metal4 $island_x0 [expr {$ramp_y - 0.30}] [expr {$mim_x + [lindex $capm 0] + 0.50}] [expr {$ramp_y + 0.30}]
if {$island_c - 0.2 < [lindex $span(ramp) 0] - $pad / 2.0} {fail "capacitor island left of the ramp track"}

# ----------------------------------------------------------------------------
# Flatten, label the ports and save
# ----------------------------------------------------------------------------
select top cell
flatten $leaf
load $leaf
cellname delete $scratch

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

set index 1
foreach {net edge where} $ports {
    if {$edge eq "left"} {
        set ty [track_y $net]
        port_label $net metal2 0 [expr {$ty - $pad / 2.0}] $pad [expr {$ty + $pad / 2.0}] $index
    } else {
        set x [dict get $drops $net]
        port_label $net metal2 [expr {$x - $pad / 2.0}] 0 [expr {$x + $pad / 2.0}] $pad $index
    }
    incr index
}
port_label vdd metal1 0 $top 1.0 $height $index
port_label vss metal1 0 0 1.0 $rail [incr index]

puts "balpfm_oneshot: [format %.2f $width] x [format %.2f $height] um, $tracks_used tracks"
foreach {net edge where} $ports {
    if {$edge eq "left"} {
        puts "port $net left y [format %.3f [track_y $net]]"
    } else {
        puts "port $net bottom x [format %.3f [dict get $drops $net]]"
    }
}
save $leaf
quit -noprompt
