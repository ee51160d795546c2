# Unit-capacitor array primitive for SG13G2, drawn in Magic 8.3.

# Capacitor array: rows by columns of square cap_cmim units in parallel,
# inside a ring of dummy units.
#
# The dummies may be narrower than the units: dummy sets their side across
# the ring, so a side dummy is dummy by w and a corner one dummy by dummy.
#
# Nets: top (top plates), bottom (bottom plates), b (the dummies' plates and
# the substrate).
#
# The top net runs in TopMetal2, since in TopMetal1 it could not pass the
# dummies' top plates on its way out. The dummies' plates go to b rather
# than to bottom: the netlist writer needs a device on every port, and
# without b as a port the extracted plate capacitance to the substrate hangs
# on a floating node.
proc primitives::capacitors {cell args} {
    variable build
    set options [dict merge {w 9.08 l {} rows 4 columns 4 dummy {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {w l rows columns dummy}} {
            error "capacitors takes no option '$key'"
        }
    }
    dict with options {}
    if {$l eq ""} {
        set l $w
    }
    check_size w $w
    check_size l $l
    if {$w != $l} {
        error "units must be square, got w $w and l $l"
    }
    # The generator centres the plate on its own grid, so a side that is no
    # multiple of 0.01 um is drawn larger or smaller than the netlist says.
    if {abs($w * 100 - round($w * 100)) > 1e-6} {
        error "w must be a multiple of 0.01 um, got $w"
    }
    # TopVia2 needs 1.9 um of top plate contact, 0.2 um inside the plate;
    # the generator stops at 30 um.
    if {$w < 2.3 || $w > 30} {
        error "w must lie between 2.3 and 30 um, got $w"
    }
    foreach {name count} [list rows $rows columns $columns] {
        if {![string is integer -strict $count] || $count < 1} {
            error "$name must be a positive integer, got '$count'"
        }
    }
    if {$dummy eq ""} {
        set dummy $w
    }
    check_size dummy $dummy
    if {abs($dummy * 100 - round($dummy * 100)) > 1e-6} {
        error "dummy must be a multiple of 0.01 um, got $dummy"
    }
    # The corner strips of TopMetal1 are dummy - 0.4 um wide (TM1.a, 1.64 um).
    if {$dummy < 2.04} {
        error "dummy must be at least 2.04 um (the corner strips' TopMetal1 width), got $dummy"
    }
    if {$dummy > $w} {
        error "dummy must be at most $w um (the unit's side w), got $dummy"
    }

    # Unit geometry, from a unit's lower-left Metal5 corner
    set enclosure 0.6
    set footprint [expr {$w + 2 * $enclosure}]
    set dummy_footprint [expr {$dummy + 2 * $enclosure}]
    set contact_low [expr {$enclosure + 0.2}]
    set middle [expr {$footprint / 2.0}]
    set via_half [expr {min(1.0, ($w - 0.4) / 2.0)}]

    # Unit positions. Units of one sheet stand 0.1 um apart, which keeps
    # their top plates 1.7 um apart (TM1.b); the two sheets stand 0.6 um
    # apart (Mn.f).
    set margin 0.84
    set near 0.1
    set far 0.6

    # Columns of small units stand further apart, so that their 2 um
    # TopMetal2 strips keep TM2.b's 2.0 um.
    set near_x [expr {max($near, 2.0 + 2.0 - $footprint)}]
    foreach {axis count step} [list x $columns $near_x y $rows $near] {
        set positions [list $margin [expr {$margin + $dummy_footprint + $far}]]
        for {set k 1} {$k < $count} {incr k} {
            lappend positions [expr {[lindex $positions end] + $footprint + $step}]
        }
        lappend positions [expr {[lindex $positions end] + $footprint + $far}]
        set $axis $positions
    }
    set width [expr {[lindex $x end] + $dummy_footprint + $margin}]
    set height [expr {[lindex $y end] + $dummy_footprint + $margin}]
    set inner_low_x [lindex $x 1]
    set inner_low_y [lindex $y 1]
    set inner_high_x [expr {[lindex $x end-1] + $footprint}]
    set inner_high_y [expr {[lindex $y end-1] + $footprint}]

    new_cell $cell

    # Metal5 sheets
    paint_box metal5 $inner_low_x $inner_low_y $inner_high_x $inner_high_y
    set gap_low_x [expr {$inner_low_x - $far}]
    set gap_low_y [expr {$inner_low_y - $far}]
    set gap_high_x [expr {$inner_high_x + $far}]
    set gap_high_y [expr {$inner_high_y + $far}]
    paint_box metal5 0 0 $width $gap_low_y
    paint_box metal5 0 $gap_high_y $width $height
    paint_box metal5 0 $gap_low_y $gap_low_x $gap_high_y
    paint_box metal5 $gap_high_x $gap_low_y $width $gap_high_y

    # Units
    set devices {}
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            set x0 [lindex $x $column]
            set y0 [lindex $y $row]
            set side_x $w
            set side_y $l
            if {$column == 0 || $column == $last_column} {
                set side_x $dummy
            }
            if {$row == 0 || $row == $last_row} {
                set side_y $dummy
            }
            device cap_cmim u${row}_$column $x0 $y0 w $side_x l $side_y
            set x1 [expr {$x0 + $contact_low}]
            set x2 [expr {$x0 + $enclosure + $side_x - 0.2}]
            set y1 [expr {$y0 + $contact_low}]
            set y2 [expr {$y0 + $enclosure + $side_y - 0.2}]

            # Active: TopVia2 column on the top plate
            if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                set centre [expr {$x0 + $middle}]
                paint_box via6 [expr {$centre - $via_half}] $y1 [expr {$centre + $via_half}] $y2
                lappend devices [device_record u${row}_$column cap_cmim {top bottom} [dict create w $w l $l]]
                continue
            }

            # Dummy: top plate out to TopVia1 on the margin. The cut lies
            # 0.42 um inside the TopMetal1 edge (TV1.d) and 0.6 um from the
            # plate.
            if {$column == 0} {
                paint_box metal6 0 $y1 $x1 $y2
                paint_box via5 0.32 [expr {$y1 + 0.32}] 0.94 [expr {$y2 - 0.32}]
            } elseif {$column == $last_column} {
                paint_box metal6 $x2 $y1 $width $y2
                paint_box via5 [expr {$width - 0.94}] [expr {$y1 + 0.32}] [expr {$width - 0.32}] [expr {$y2 - 0.32}]
            } elseif {$row == 0} {
                paint_box metal6 $x1 0 $x2 $y1
                paint_box via5 [expr {$x1 + 0.32}] 0.32 [expr {$x2 - 0.32}] 0.94
            } else {
                paint_box metal6 $x1 $y2 $x2 $height
                paint_box via5 [expr {$x1 + 0.32}] [expr {$height - 0.94}] [expr {$x2 - 0.32}] [expr {$height - 0.32}]
            }
            lappend devices [device_record u${row}_$column cap_cmim {b b} [dict create w $side_x l $side_y]]
        }
    }

    # Substrate taps under the outer sheet's corners
    set centre [expr {$margin / 2.0}]
    foreach {cx cy} [list $centre $centre [expr {$width - $centre}] $centre \
                         $centre [expr {$height - $centre}] [expr {$width - $centre}] [expr {$height - $centre}]] {
        paint_box psd [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}]
        paint_box metal1 [expr {$cx - 0.3}] [expr {$cy - 0.3}] [expr {$cx + 0.3}] [expr {$cy + 0.3}]
        paint_box psc [expr {$cx - 0.23}] [expr {$cy - 0.23}] [expr {$cx + 0.23}] [expr {$cy + 0.23}]
        foreach metal {metal2 metal3 metal4} {
            paint_box $metal [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
        }
        foreach via {via1 via2 via3 via4} {
            paint_box $via [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
        }
    }

    # Bottom plates out in Metal4: a Via4 row in each lower active unit's
    # plate margin, a bar under them and a strap down to the lower edge.
    set bar_low [expr {$inner_low_y + 0.05}]
    set bar_high [expr {$inner_low_y + 0.55}]
    paint_box metal4 $inner_low_x $bar_low $inner_high_x $bar_high
    for {set column 1} {$column <= $columns} {incr column} {
        set x0 [lindex $x $column]
        paint_box via4 [expr {$x0 + $enclosure}] [expr {$inner_low_y + 0.15}] [expr {$x0 + $enclosure + $w}] [expr {$inner_low_y + 0.45}]
    }
    set strap [expr {[lindex $x 1] + $middle}]
    paint_box metal4 [expr {$strap - 0.5}] 0 [expr {$strap + 0.5}] $bar_high

    # Top plate strips and bus
    set bus_middle [expr {[lindex $y end] + $dummy_footprint / 2.0}]
    set bus_low [expr {$bus_middle - 1.0}]
    set bus_high [expr {$bus_middle + 1.0}]
    for {set column 1} {$column <= $columns} {incr column} {
        set centre [expr {[lindex $x $column] + $middle}]
        paint_box metal7 [expr {$centre - 1.0}] [expr {$inner_low_y + $contact_low}] [expr {$centre + 1.0}] $bus_high
    }
    set first [expr {[lindex $x 1] + $middle - 1.0}]
    set last [expr {[lindex $x $columns] + $middle + 1.0}]
    paint_box metal7 $first $bus_low $last $bus_high

    # Labels
    variable labels {}
    label_at top metal7 [expr {($first + $last) / 2.0}] $bus_middle
    label_at bottom metal4 $strap [expr {$margin / 2.0}]
    save_cell $cell

    set ports {top bottom b}
    write_netlist $build/netlist/$cell.spice $cell $ports $devices
    return [dict create cell $cell ports $ports devices $devices bbox [list 0 0 $width $height] type cap_cmim labels $labels]
}
