# ============================================================================
# balpfm_calsrc.tcl: layout of the calibration current source
# ============================================================================

# The PMOS mirror fills the upper part. Each unit is one row of four series
# 3/20 gates, all rows under four poly columns, with its LVT cascode turned
# across at the right end of the row. The output unit is the middle row with
# five input units on each side, and a dummy row closes each end. The NMOS
# turnaround lies below in rows of W 4, each holding half a stack: diode,
# sink, sink, diode, strapped row to row. The 32/4 top devices are four
# fingers at the right end of those rows, with a dummy row at each end. The
# LVT diode top and the vbp NMOS stand right of the rows, the vbp PMOS in the
# well above them, and the park capacitor covers the right of the mirror.

drc off
snap internal
load balpfm_calsrc
box 0 0 0 0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} { format %.3fum [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact strip, local interconnect 0.08 beyond it at both ends
proc contact {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    } else {
        rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    }
}

# local interconnect to metal1, metal1 0.06 beyond the strip at its ends
proc mcon {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

source [file join [file dirname [info script]] leaf_drawing.tcl]

# tap strip along x with its contact row up to metal1
proc tap {kind x1 x2 y1 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    set c1 [expr {$y1 + 0.06}]
    set c2 [expr {$y2 - 0.06}]
    rect $cont   [expr {$x1 + 0.13}] $c1 [expr {$x2 - 0.13}] $c2
    rect locali  [expr {$x1 + 0.05}] $c1 [expr {$x2 - 0.05}] $c2
    rect viali   [expr {$x1 + 0.30}] $c1 [expr {$x2 - 0.30}] $c2
    rect metal1  $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Floor plan, in um
# ----------------------------------------------------------------------------
set width       106.50
set rail        0.48
set tap_h       0.29        ;# tap strips
set pc_gap_n    0.19        ;# poly contact to n diffusion or to a tap
set pc_gap_p    0.235       ;# poly contact to p diffusion or p tap (licon.9)
foreach side {n p} {
    # a gate beyond its row to the end of its contact, and the gap from a
    # contacted row to the next dummy
    set outer($side)   [expr {[set pc_gap_$side] + 0.17 + 0.08}]
    set end_gap($side) [expr {$outer($side) + 0.21 + 0.13}]
}
set tap_gap     [expr {2 * ($pc_gap_p + 0.17 + $pc_gap_n) + $tap_h}]

# columns shared by mirror and turnaround rows
set x_diff      1.02        ;# left end of every row
set long_l      20.0
set gate_gap    0.40        ;# gate to gate in a row, room for a contact
set row_end     0.29        ;# diffusion beyond the last gate
for {set k 0} {$k < 4} {incr k} {
    set xg($k) [expr {$x_diff + $row_end + $k * ($long_l + $gate_gap)}]
}
set x_long_end  [expr {$xg(3) + $long_l}]

# mirror
set unit_w      3.00
set unit_gap    0.27
set x_unit_end  [expr {$x_long_end + $row_end}]
set x_cas       [expr {$x_unit_end + 0.27}]     ;# cascode diffusion, W 4 along x
set cas_w       4.00
set x_cas_end   [expr {$x_cas + $cas_w}]
set x_cas_pc    [expr {$x_cas_end + $pc_gap_p}] ;# cascode gate contact
set x_spine     [expr {$x_cas_pc - 0.06}]       ;# iref spine, metal1

# turnaround
set stack_w     4.00
set stack_gap   0.27
set dummy_nw    1.00
set finger_l    4.00
for {set f 0} {$f < 4} {incr f} {
    set xf($f) [expr {$x_long_end + $gate_gap + $f * ($finger_l + $gate_gap)}]
}
set x_stack_end [expr {$xf(3) + $finger_l + $row_end}]
set x_diode     [expr {$x_stack_end + 0.27}]    ;# LVT diode top, 10/1
set x_bias      [expr {$x_diode + 1.58 + 0.27}] ;# vbp NMOS, 2.2/20 along y

# gaps of a row (centre, net class): long gaps, then the finger gaps, whose
# joint class is the node between the long gates and the fingers
set gaps {}
for {set k 0} {$k < 3} {incr k} {lappend gaps [expr {$xg($k) + $long_l + $gate_gap / 2}] long}
for {set f 0} {$f < 4} {incr f} {
    lappend gaps [expr {$xf($f) - $gate_gap / 2}] [expr {$f % 2 ? "drain" : "joint"}]
}
set x_end_cont [expr {$x_stack_end - 0.145}]

# rows, bottom to top
set y_ptap      0.13
set y_n0        [expr {$y_ptap + $tap_h + $pc_gap_p + 0.17 + $pc_gap_n}]
set y_n1        [expr {$y_n0 + $dummy_nw + $end_gap(n)}]
for {set r 1} {$r <= 4} {incr r} {set yn($r) [expr {$y_n1 + ($r - 1) * ($stack_w + $stack_gap)}]}
set y_n5        [expr {$yn(4) + $stack_w + $end_gap(n)}]
set y_ptap_top  [expr {$y_n5 + $dummy_nw + $pc_gap_n + 0.17 + $pc_gap_p}]
set y_well      [expr {$y_ptap_top + $tap_h + 0.34}]
set y_ntap      [expr {$y_well + 0.18}]
set y_p0        [expr {$y_ntap + $tap_h + $pc_gap_n + 0.17 + $pc_gap_p}]

# The mirror's units stand in three groups split by well taps, which keep
# every p diffusion within 15 um of a tap (LU.3); the taps lie symmetric
# about the output unit.
set mirror_groups {{1 3} {4 8} {9 11}}
set y [expr {$y_p0 + $unit_w + $end_gap(p)}]
set mirror_taps {}
foreach group $mirror_groups {
    lassign $group first last
    for {set r $first} {$r <= $last} {incr r} {
        set yp($r) $y
        set y [expr {$y + $unit_w + $unit_gap}]
    }
    set y [expr {$y - $unit_gap}]
    if {$last < 11} {
        lappend mirror_taps [expr {$y + $pc_gap_p + 0.17 + $pc_gap_n}]
        set y [expr {$y + $tap_gap}]
    }
}
set y_p12       [expr {$yp(11) + $unit_w + $end_gap(p)}]
set y_ntap_top  [expr {$y_p12 + $unit_w + $pc_gap_p + 0.17 + $pc_gap_n}]
set height      [expr {$y_ntap_top + 0.47}]

# mirror rows: output in the middle
set mirror_rows {unit1 unit2 unit3 unit4 unit5 out unit6 unit7 unit8 unit9 unit10}

# turnaround rows, bottom to top, and the net on each row's upper bus
set stack_rows {diode drain sink drain sink joint diode joint}

# ----------------------------------------------------------------------------
# Mirror rows
# ----------------------------------------------------------------------------
# A row: vdd contacts, four gates, the drain contacts of the unit, then the
# cascode, its drain strip below and its source strip above.
proc mirror_row {y kind} {
    global x_diff x_unit_end xg long_l gate_gap unit_w x_cas x_cas_end x_cas_pc
    set y2 [expr {$y + $unit_w}]
    rect pdiff $x_diff $y $x_unit_end $y2
    contact pdc [expr {$x_diff + 0.06}] [expr {$y + 0.08}] [expr {$x_diff + 0.23}] [expr {$y2 - 0.08}]
    contact pdc [expr {$x_unit_end - 0.23}] [expr {$y + 0.08}] [expr {$x_unit_end - 0.06}] [expr {$y2 - 0.08}]

    rect pdiff   $x_cas [expr {$y + 0.21}] $x_cas_end [expr {$y + 2.79}]
    rect poly    [expr {$x_cas - 0.13}] [expr {$y + 0.5}] [expr {$x_cas_pc + 0.25}] [expr {$y + 2.5}]
    rect pfetlvt $x_cas [expr {$y + 0.5}] $x_cas_end [expr {$y + 2.5}]
    contact pdc [expr {$x_cas + 0.06}] [expr {$y + 0.275}] [expr {$x_cas_end - 0.37}] [expr {$y + 0.445}]
    contact pdc [expr {$x_cas + 0.06}] [expr {$y + 2.555}] [expr {$x_cas_end - 0.37}] [expr {$y + 2.725}]
    contact polycont $x_cas_pc [expr {$y + 0.915}] [expr {$x_cas_pc + 0.17}] [expr {$y + 2.085}]

    # unit drain to cascode source
    rect locali [expr {$x_unit_end - 0.23}] [expr {$y + 2.555}] [expr {$x_cas + 0.06}] [expr {$y + 2.725}]

    # cascode drain on its gate, except at the output
    if {$kind ne "out"} {
        rect locali [expr {$x_cas_end - 0.37}] [expr {$y + 0.275}] [expr {$x_cas_pc + 0.17}] [expr {$y + 0.445}]
        rect locali $x_cas_pc [expr {$y + 0.275}] [expr {$x_cas_pc + 0.17}] [expr {$y + 0.915}]
    }

    # dummies: contacts between the gates, everything on vdd
    if {[string match dummy* $kind]} {
        for {set k 0} {$k < 3} {incr k} {
            set x [expr {$xg($k) + $long_l + $gate_gap / 2}]
            contact pdc [expr {$x - 0.085}] [expr {$y + 0.08}] [expr {$x + 0.085}] [expr {$y2 - 0.08}]
        }
    }
}

# dummy gates and the reach of every dummy contact to the sheet outside
proc dummy_gates {y w side gap gates sheet contacts} {
    set y2 [expr {$y + $w}]
    set reach [expr {$gap + 0.25}]
    foreach {x1 x2} $gates {
        if {$side eq "up"} {
            rect poly $x1 [expr {$y - 0.13}] $x2 [expr {$y2 + $reach}]
            rect polycont [expr {$x1 + 0.3}] [expr {$y2 + $gap}] [expr {$x2 - 0.3}] [expr {$y2 + $gap + 0.17}]
        } else {
            rect poly $x1 [expr {$y - $reach}] $x2 [expr {$y2 + 0.13}]
            rect polycont [expr {$x1 + 0.3}] [expr {$y - $gap - 0.17}] [expr {$x2 - 0.3}] [expr {$y - $gap}]
        }
    }
    foreach {x1 x2} $contacts {
        if {$side eq "up"} {
            rect locali $x1 $y $x2 [expr {$y2 + $gap}]
        } else {
            rect locali $x1 [expr {$y - $gap}] $x2 $y2
        }
    }
    lassign $sheet x1 x2
    if {$side eq "up"} {
        rect locali $x1 [expr {$y2 + $gap}] $x2 [expr {$y2 + $gap + 0.17}]
    } else {
        rect locali $x1 [expr {$y - $gap - 0.17}] $x2 [expr {$y - $gap}]
    }
}

mirror_row $y_p0 dummy_low
mirror_row $y_p12 dummy_high
foreach r {1 2 3 4 5 6 7 8 9 10 11} kind $mirror_rows {
    mirror_row $yp($r) $kind
}

# long gates over each group of units, contacted at both ends of the group;
# iref strips on the contacts run to the spine over the cascode gate contacts
set gate_rows {}
foreach group $mirror_groups {
    lassign $group first last
    set low  [expr {$yp($first) - $pc_gap_p - 0.17}]
    set high [expr {$yp($last) + $unit_w + $pc_gap_p}]
    lappend gate_rows $low $high
    for {set k 0} {$k < 4} {incr k} {
        rect poly $xg($k) [expr {$yp($first) - $outer(p)}] [expr {$xg($k) + $long_l}] \
            [expr {$yp($last) + $unit_w + $outer(p)}]
        foreach yc [list $low $high] {
            rect polycont [expr {$xg($k) + 0.3}] $yc [expr {$xg($k) + $long_l - 0.3}] [expr {$yc + 0.17}]
            rect viali    [expr {$xg($k) + 0.3}] $yc [expr {$xg($k) + $long_l - 0.3}] [expr {$yc + 0.17}]
        }
    }
}
foreach yc $gate_rows {
    rect locali [expr {$xg(0) + 0.22}] $yc [expr {$x_long_end - 0.22}] [expr {$yc + 0.17}]
    rect metal1 [expr {$xg(0) + 0.24}] [expr {$yc - 0.03}] [expr {$x_spine + 0.29}] [expr {$yc + 0.2}]
}
set y_gate_low  [lindex $gate_rows 0]
set y_gate_high [lindex $gate_rows end]
rect metal1 $x_spine [expr {$y_gate_low - 0.03}] [expr {$x_spine + 0.29}] [expr {$y_gate_high + 0.2}]
for {set r 1} {$r <= 11} {incr r} {
    mcon $x_cas_pc [expr {$yp($r) + 1.0}] [expr {$x_cas_pc + 0.17}] [expr {$yp($r) + 2.0}]
}

# well taps between the groups, tied through the left spine
foreach y $mirror_taps {
    set x2 [expr {$x_cas_pc + 0.5}]
    rect nsd 0.30 $y $x2 [expr {$y + $tap_h}]
    rect nsc 0.43 [expr {$y + 0.06}] [expr {$x2 - 0.13}] [expr {$y + $tap_h - 0.06}]
    rect locali 0.43 [expr {$y + 0.06}] [expr {$x2 - 0.05}] [expr {$y + $tap_h - 0.06}]
}

# dummy rows: gates, cascode gate and every contact up or down to the sheet
set mirror_gates {}
for {set k 0} {$k < 4} {incr k} {lappend mirror_gates $xg($k) [expr {$xg($k) + $long_l}]}
set mirror_reach [list [expr {$x_unit_end - 0.23}] [expr {$x_unit_end - 0.06}] \
    $x_cas_pc [expr {$x_cas_pc + 0.17}]]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$xg($k) + $long_l + $gate_gap / 2}]
    lappend mirror_reach [expr {$x - 0.085}] [expr {$x + 0.085}]
}
set mirror_sheet [list 0.43 [expr {$x_cas_pc + 0.17}]]
dummy_gates $y_p0  $unit_w down $pc_gap_p $mirror_gates $mirror_sheet $mirror_reach
dummy_gates $y_p12 $unit_w up   $pc_gap_p $mirror_gates $mirror_sheet $mirror_reach

# ----------------------------------------------------------------------------
# Turnaround rows
# ----------------------------------------------------------------------------
# In the finger gaps the contacts keep clear of the bus of the other net,
# which runs along the row's upper or lower edge over the fingers.
proc stack_row {y upper} {
    global x_diff x_stack_end xf finger_l gaps stack_w x_end_cont x_diode
    set y2 [expr {$y + $stack_w}]
    rect ndiff $x_diff $y $x_stack_end $y2
    contact ndc [expr {$x_diff + 0.06}] [expr {$y + 0.08}] [expr {$x_diff + 0.23}] [expr {$y2 - 0.08}]
    set row_gaps [concat $gaps [list $x_end_cont joint]]
    foreach {x net} $row_gaps {
        if {$net eq "long"} {
            set c [list [expr {$y + 0.08}] [expr {$y2 - 0.08}]]
        } elseif {$net eq $upper} {
            set c [list [expr {$y + 0.62}] [expr {$y2 - 0.08}]]
        } else {
            set c [list [expr {$y + 0.08}] [expr {$y2 - 0.62}]]
        }
        contact ndc [expr {$x - 0.085}] [lindex $c 0] [expr {$x + 0.085}] [lindex $c 1]
        if {$net ne "long"} {lappend spans($net) $x}
    }
    foreach net {joint drain} {
        set x1 [expr {[lindex $spans($net) 0] - 0.085}]
        set x2 [expr {[lindex $spans($net) end] + 0.085}]
        if {$net eq "drain" && $::stack_kind($y) eq "diode"} {set x2 [expr {$x_diode + 0.23}]}
        if {$net eq $upper} {
            rect locali $x1 [expr {$y2 - 0.25}] $x2 $y2
        } else {
            rect locali $x1 $y $x2 [expr {$y + 0.25}]
        }
    }
}

# the metal1 landing on a row's contact at one gap, by the contact's shape
proc landing {y net upper} {
    if {$net eq "long"} {return [list [expr {$y + 1.2}] [expr {$y + 1.7}] [expr {$y + 2.3}]]}
    if {$net eq $upper} {return [list [expr {$y + 1.8}] [expr {$y + 2.3}] [expr {$y + 2.9}]]}
    return [list [expr {$y + 0.8}] [expr {$y + 1.3}] [expr {$y + 1.9}]]
}

foreach r {1 2 3 4} {kind upper} $stack_rows {
    set stack_kind($yn($r)) $kind
    set stack_upper($r) $upper
    stack_row $yn($r) $upper
}

# gates over the four rows and the LVT diode, contacted in both end gaps
set y_ngate_low  [expr {$yn(1) - $pc_gap_n - 0.17}]
set y_ngate_high [expr {$yn(4) + $stack_w + $pc_gap_n}]
set stack_gates {}
for {set k 0} {$k < 4} {incr k} {lappend stack_gates $xg($k) [expr {$xg($k) + $long_l}]}
for {set f 0} {$f < 4} {incr f} {lappend stack_gates $xf($f) [expr {$xf($f) + $finger_l}]}
set x_diode_gate [expr {$x_diode + 0.29}]
foreach {x1 x2} [concat $stack_gates [list $x_diode_gate [expr {$x_diode_gate + 1.0}]]] {
    rect poly $x1 [expr {$yn(1) - $outer(n)}] $x2 [expr {$yn(4) + $stack_w + $outer(n)}]
    set inset [expr {$x2 - $x1 > 1.0 ? 0.3 : 0.415}]
    foreach yc [list $y_ngate_low $y_ngate_high] {
        rect polycont [expr {$x1 + $inset}] $yc [expr {$x2 - $inset}] [expr {$yc + 0.17}]
        rect viali    [expr {$x1 + $inset}] $yc [expr {$x2 - $inset}] [expr {$yc + 0.17}]
    }
}

# straps between the two rows of each stack at every gap: diode rows on
# metal2, sink rows on metal1
foreach {x net} $gaps {
    lassign [landing $yn(1) $net $stack_upper(1)] m1 m2 v1
    lassign [landing $yn(4) $net $stack_upper(4)] n1 n2 v4
    mcon [expr {$x - 0.085}] $m1 [expr {$x + 0.085}] $m2
    mcon [expr {$x - 0.085}] $n1 [expr {$x + 0.085}] $n2
    rect metal1 [expr {$x - 0.115}] $m1 [expr {$x + 0.115}] $v1
    rect metal1 [expr {$x - 0.115}] $n1 [expr {$x + 0.115}] $v4
    via1 $x $v1
    via1 $x $v4
    rect metal2 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v4

    lassign [landing $yn(2) $net $stack_upper(2)] s1 s2
    lassign [landing $yn(3) $net $stack_upper(3)] t1 t2
    mcon [expr {$x - 0.085}] $s1 [expr {$x + 0.085}] $s2
    mcon [expr {$x - 0.085}] $t1 [expr {$x + 0.085}] $t2
    rect metal1 [expr {$x - 0.115}] $s1 [expr {$x + 0.115}] $t2
}

# gate_n strips, joined through the diode's gate and drain
set x_strip_end [expr {$x_diode + 1.58}]
foreach yc [list $y_ngate_low $y_ngate_high] {
    rect locali [expr {$xg(0) + 0.22}] $yc $x_strip_end [expr {$yc + 0.17}]
    rect metal1 [expr {$xg(0) + 0.24}] [expr {$yc - 0.03}] $x_strip_end [expr {$yc + 0.2}]
}

# LVT diode top: dd on the left, gate_n on the right up to the strip
set y_diode [expr {($yn(1) + $yn(4) + $stack_w) / 2 - 5.0}]
rect ndiff   $x_diode $y_diode [expr {$x_diode + 1.58}] [expr {$y_diode + 10.0}]
rect nfetlvt $x_diode_gate $y_diode [expr {$x_diode_gate + 1.0}] [expr {$y_diode + 10.0}]
contact ndc [expr {$x_diode + 0.06}] [expr {$y_diode + 0.08}] [expr {$x_diode + 0.23}] [expr {$y_diode + 9.92}]
contact ndc [expr {$x_diode + 1.35}] [expr {$y_diode + 0.08}] [expr {$x_diode + 1.52}] [expr {$y_diode + 9.92}]
rect locali [expr {$x_diode + 1.35}] $y_diode [expr {$x_diode + 1.52}] [expr {$y_ngate_high + 0.17}]

# pc: out of the sink rows between them, past the diode and the vbp NMOS
set y_pc [expr {($yn(2) + $stack_w + $yn(3)) / 2}]
set x_pc_strap [lindex $gaps end-1]
rect metal1 [expr {$x_pc_strap - 0.115}] [expr {$y_pc - 0.15}] [expr {$width - 0.8}] [expr {$y_pc + 0.15}]

# dummy rows of the turnaround
proc stack_dummy {y} {
    global x_diff x_stack_end dummy_nw gaps x_end_cont
    rect ndiff $x_diff $y $x_stack_end [expr {$y + $dummy_nw}]
    contact ndc [expr {$x_diff + 0.06}] [expr {$y + 0.08}] [expr {$x_diff + 0.23}] [expr {$y + $dummy_nw - 0.08}]
    foreach {x net} [concat $gaps [list $x_end_cont joint]] {
        contact ndc [expr {$x - 0.085}] [expr {$y + 0.08}] [expr {$x + 0.085}] [expr {$y + $dummy_nw - 0.08}]
    }
}
stack_dummy $y_n0
stack_dummy $y_n5
set stack_reach {}
foreach {x net} [concat $gaps [list $x_end_cont joint]] {
    lappend stack_reach [expr {$x - 0.085}] [expr {$x + 0.085}]
}
set stack_sheet [list 0.43 $x_stack_end]
dummy_gates $y_n0 $dummy_nw down $pc_gap_n $stack_gates $stack_sheet $stack_reach
dummy_gates $y_n5 $dummy_nw up   $pc_gap_n $stack_gates $stack_sheet $stack_reach

# ----------------------------------------------------------------------------
# Bias vbp
# ----------------------------------------------------------------------------
# NMOS 2.2/20 with its channel along y, source on the vss sheet, gate from
# the lower gate_n strip
set y_bias  [expr {$y_ptap + $tap_h + 0.33}]
set y_bias2 [expr {$y_bias + 20.58}]
set x_bias2 [expr {$x_bias + 2.2}]
rect ndiff $x_bias $y_bias $x_bias2 $y_bias2
rect poly [expr {$x_bias - 0.13}] [expr {$y_bias + 0.29}] [expr {$x_bias2 + 0.44}] [expr {$y_bias2 - 0.29}]
contact ndc [expr {$x_bias + 0.06}] [expr {$y_bias + 0.06}] [expr {$x_bias2 - 0.06}] [expr {$y_bias + 0.23}]
contact ndc [expr {$x_bias + 0.06}] [expr {$y_bias2 - 0.23}] [expr {$x_bias2 - 0.06}] [expr {$y_bias2 - 0.06}]
rect locali [expr {$x_bias - 0.02}] [expr {$y_ptap + 0.06}] [expr {$x_bias2 + 0.02}] [expr {$y_bias + 0.23}]
contact polycont [expr {$x_bias2 + 0.19}] $y_ngate_low [expr {$x_bias2 + 0.36}] [expr {$y_ngate_low + 0.17}]
rect locali $x_strip_end $y_ngate_low [expr {$x_bias2 + 0.36}] [expr {$y_ngate_low + 0.17}]

set x_vbp [expr {$x_bias + 1.1}]
mcon [expr {$x_vbp - 0.6}] [expr {$y_bias2 - 0.23}] [expr {$x_vbp + 0.6}] [expr {$y_bias2 - 0.06}]
via1 $x_vbp [expr {$y_bias2 - 0.145}]

# LVT PMOS diode 1/1 in the well over the NMOS, source up to the vdd rail
set x_mpb 99.30
set y_mpb 57.00
rect pdiff   $x_mpb $y_mpb [expr {$x_mpb + 1.58}] [expr {$y_mpb + 1.0}]
rect poly    [expr {$x_mpb + 0.29}] [expr {$y_mpb - 0.13}] [expr {$x_mpb + 1.29}] [expr {$y_mpb + 1.0 + $outer(p)}]
rect pfetlvt [expr {$x_mpb + 0.29}] $y_mpb [expr {$x_mpb + 1.29}] [expr {$y_mpb + 1.0}]
contact pdc [expr {$x_mpb + 0.06}] [expr {$y_mpb + 0.08}] [expr {$x_mpb + 0.23}] [expr {$y_mpb + 0.92}]
contact pdc [expr {$x_mpb + 1.35}] [expr {$y_mpb + 0.08}] [expr {$x_mpb + 1.52}] [expr {$y_mpb + 0.92}]
set y_mpb_pc [expr {$y_mpb + 1.0 + $pc_gap_p}]
contact polycont [expr {$x_mpb + 0.705}] $y_mpb_pc [expr {$x_mpb + 0.875}] [expr {$y_mpb_pc + 0.17}]
rect locali [expr {$x_mpb + 0.625}] $y_mpb_pc [expr {$x_mpb + 1.52}] [expr {$y_mpb_pc + 0.17}]
rect locali [expr {$x_mpb + 1.35}] $y_mpb [expr {$x_mpb + 1.52}] [expr {$y_mpb_pc + 0.17}]
mcon [expr {$x_mpb + 0.06}] [expr {$y_mpb + 0.1}] [expr {$x_mpb + 0.23}] [expr {$y_mpb + 0.9}]
rect metal1 [expr {$x_mpb + 0.0}] [expr {$y_mpb + 0.04}] [expr {$x_mpb + 0.29}] $height
mcon [expr {$x_mpb + 1.35}] [expr {$y_mpb + 0.2}] [expr {$x_mpb + 1.52}] [expr {$y_mpb + 0.8}]
set x_vbp_top [expr {$x_mpb + 1.435}]
set y_vbp [expr {$y_mpb + 0.5}]
via1 $x_vbp_top $y_vbp
rect metal2 [expr {$x_vbp - 0.13}] [expr {$y_bias2 - 0.145}] [expr {$x_vbp + 0.13}] [expr {$y_vbp + 0.13}]
rect metal2 $x_vbp_top [expr {$y_vbp - 0.13}] $width [expr {$y_vbp + 0.13}]

# ----------------------------------------------------------------------------
# gate_n and iref leads
# ----------------------------------------------------------------------------
# output unit's cascode drain, over to the right of the spine and down to
# the upper gate_n strip
set y_out [expr {$yp(6) + 0.36}]
set x_gate_n [expr {$x_spine + 1.8}]
mcon [expr {$x_cas + 0.9}] [expr {$yp(6) + 0.275}] [expr {$x_cas + 2.9}] [expr {$yp(6) + 0.445}]
via1 [expr {$x_cas + 2.4}] $y_out
rect metal2 [expr {$x_cas + 2.4}] [expr {$y_out - 0.13}] [expr {$x_gate_n + 0.13}] [expr {$y_out + 0.13}]
set y_gate_n [expr {$y_ngate_high + 0.085}]
via1 $x_gate_n $y_gate_n
rect metal2 [expr {$x_gate_n - 0.13}] $y_gate_n [expr {$x_gate_n + 0.13}] $y_out

# iref from the upper gate strip to the right edge
set y_iref [expr {$y_gate_high + 0.085}]
set x_iref [expr {$x_spine + 2.4}]
rect metal1 $x_spine [expr {$y_gate_high - 0.03}] [expr {$x_iref + 0.16}] [expr {$y_gate_high + 0.2}]
via1 $x_iref $y_iref
rect metal2 $x_iref [expr {$y_iref - 0.13}] $width [expr {$y_iref + 0.13}]

# ----------------------------------------------------------------------------
# Park capacitor
# ----------------------------------------------------------------------------
# The 31.5 um plate lies over the right of the mirror, its metal3 bottom
# plate (vss) shielding the devices and dropping to the vss strap over the
# upper substrate tap. The top plate leaves on metal4 to the pc riser on
# metal3, which Magic keeps 1.34 um from the plate (capm.11).
set mim_side 31.50
set x_mim    71.00
set y_mim    [expr {$y_well + 2.5}]
set x_mim2   [expr {$x_mim + $mim_side}]
set y_mim2   [expr {$y_mim + $mim_side}]
rect mimcap $x_mim $y_mim $x_mim2 $y_mim2
rect metal4 [expr {$x_mim2 - 0.705}] [expr {$y_mim + 0.195}] [expr {$x_mim2 - 0.195}] [expr {$y_mim2 - 0.195}]
rect mimcc  [expr {$x_mim2 - 0.7}] [expr {$y_mim + 0.2}] [expr {$x_mim2 - 0.2}] [expr {$y_mim2 - 0.2}]
rect metal3 [expr {$x_mim - 0.2}] [expr {$y_mim - 0.2}] [expr {$x_mim2 + 0.2}] [expr {$y_mim2 + 0.2}]

set y_vss_strap [expr {$y_ptap_top + $tap_h / 2}]
rect metal3 [expr {$x_mim + 2.0}] [expr {$y_vss_strap - 0.3}] [expr {$x_mim + 8.0}] $y_mim
foreach x [list [expr {$x_mim + 3.0}] [expr {$x_mim + 7.0}]] {
    via2 $x $y_vss_strap
    via1 [expr {$x - 0.8}] $y_vss_strap
    rect metal2 [expr {$x - 0.8}] [expr {$y_vss_strap - 0.13}] $x [expr {$y_vss_strap + 0.13}]
}

set x_riser [expr {$x_mim2 + 1.6 + 0.3}]
set y_lead  [expr {($y_mim + $y_mim2) / 2}]
rect metal4 [expr {$x_mim2 - 0.705}] [expr {$y_lead - 0.25}] [expr {$x_riser + 0.25}] [expr {$y_lead + 0.25}]
via3 $x_riser $y_lead
rect metal3 [expr {$x_riser - 0.3}] [expr {$y_pc - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_lead + 0.3}]
via2 $x_riser $y_pc
set x_pc_via [expr {$width - 0.95}]
via1 $x_pc_via $y_pc
rect metal2 $x_riser [expr {$y_pc - 0.13}] $x_pc_via [expr {$y_pc + 0.13}]
rect metal3 $x_riser [expr {$y_pc - 0.3}] $width [expr {$y_pc + 0.3}]

# ----------------------------------------------------------------------------
# Taps, wells and rails
# ----------------------------------------------------------------------------
# Substrate taps run along the bottom rail, above the turnaround and down
# its left edge; well taps along the top rail, under the mirror and down
# its left edge, each under a metal1 spine that also takes the row ends.
rect metal1 0 0 $width $rail
tap p 0.30 [expr {$width - 0.30}] $y_ptap [expr {$y_ptap + $tap_h}]
tap p 0.30 [expr {$x_bias - 0.5}] $y_ptap_top [expr {$y_ptap_top + $tap_h}]
rect psd 0.30 $y_ptap 0.72 [expr {$y_ptap_top + $tap_h}]
rect psc 0.43 [expr {$y_ptap + 0.06}] 0.60 [expr {$y_ptap_top + $tap_h - 0.06}]
rect locali 0.43 [expr {$y_ptap + 0.06}] [expr {$x_diff + 0.23}] [expr {$y_ptap_top + $tap_h - 0.06}]
rect viali 0.75 [expr {$y_ptap + $tap_h + 0.25}] 0.92 [expr {$y_ptap_top - 0.25}]
rect metal1 0.30 0 [expr {$x_diff + 0.29}] [expr {$y_ptap_top + $tap_h}]

rect nwell 0 $y_well $width $height
rect metal1 0 [expr {$height - $rail}] $width $height
tap n 0.30 [expr {$width - 0.30}] $y_ntap_top [expr {$y_ntap_top + $tap_h}]
tap n 0.30 [expr {$x_cas_pc + 0.5}] $y_ntap [expr {$y_ntap + $tap_h}]
rect nsd 0.30 $y_ntap 0.72 [expr {$y_ntap_top + $tap_h}]
rect nsc 0.43 [expr {$y_ntap + 0.06}] 0.60 [expr {$y_ntap_top + $tap_h - 0.06}]
rect locali 0.43 [expr {$y_ntap + 0.06}] [expr {$x_diff + 0.23}] [expr {$y_ntap_top + $tap_h - 0.06}]
rect viali 0.75 [expr {$y_ntap + $tap_h + 0.25}] 0.92 [expr {$y_ntap_top - 0.25}]
rect metal1 0.30 $y_ntap [expr {$x_diff + 0.29}] $height

# the dummies' sheets reach their taps
rect locali 0.43 [expr {$y_ptap + 0.06}] $x_bias2 [expr {$y_n0 - $pc_gap_n}]
rect locali 0.43 [expr {$y_n5 + $dummy_nw + $pc_gap_n}] $x_stack_end [expr {$y_ptap_top + $tap_h - 0.06}]
rect locali 0.43 [expr {$y_ntap + 0.06}] [lindex $mirror_sheet 1] [expr {$y_p0 - $pc_gap_p}]
rect locali 0.43 [expr {$y_p12 + $unit_w + $pc_gap_p}] [lindex $mirror_sheet 1] [expr {$y_ntap_top + $tap_h - 0.06}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Signal ports leave on the right edge: iref and vbp on metal2, pc on
# metal3. The left edge carries only the ends of the supply rails, so the
# channel's digital nets (gap, cal, clocks) should pass on that side and
# never over the cell, whose metal4 is the pc plate.
set pins [list \
    iref metal2 [expr {$width - 0.3}] [expr {$y_iref - 0.13}] $width [expr {$y_iref + 0.13}] \
    pc   metal3 [expr {$width - 0.3}] [expr {$y_pc - 0.3}] $width [expr {$y_pc + 0.3}] \
    vbp  metal2 [expr {$width - 0.3}] [expr {$y_vbp - 0.13}] $width [expr {$y_vbp + 0.13}] \
    vdd  metal1 0 [expr {$height - $rail}] $width $height \
    vss  metal1 0 0 $width $rail]
make_ports $pins $width $height

save balpfm_calsrc
gds write balpfm_calsrc.gds
quit -noprompt
