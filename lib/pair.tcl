# Common-centroid pair primitive for SG13G2, drawn in Magic 8.3.

# Unit order of one row of a common-centroid pair: ABBA repeated, cut to
# 2 units per side, and swapped on odd rows so that an odd count per row
# still gives a common centroid over two rows.
proc primitives::pair_order {units rows row} {
    foreach {name value} [list units $units rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "pair $name must be a positive integer, got '$value'"
        }
    }
    if {$units % $rows} {
        error "pair units per side ($units) must divide into $rows rows"
    }
    set per_row [expr {$units / $rows}]
    if {$per_row % 2 && $rows % 2} {
        error "pair with $per_row units per side in each row needs an even number of rows"
    }
    set order {}
    for {set k 0} {$k < 2 * $per_row} {incr k} {
        lappend order [lindex {A B B A} [expr {$k % 4}]]
    }
    if {$row % 2} {
        set order [string map {A B B A} $order]
    }
    return $order
}

# Pair: rows of unit devices, sources to a common bus, drains and gates of
# each side to their own buses. Row buses join in straps beyond the row ends.
#
# Nets: da db (drains), ga gb (gates), s (common source), b (body).
proc primitives::pair {cell args} {
    variable build
    set options [dict merge {type sg13_lv_nmos w 2 l 1 units 2 rows 1 dummies 1} $args]
    dict with options {}
    check_units pair $type $w $l $dummies
    pair_order $units $rows 0

    set geometry [unit_geometry $type $w $l]
    dict with geometry {}
    set gate_y [expr {$pad_low + 0.13}]

    # Buses of a row, relative to its base: below it s, da and db, above it ga and gb
    set buses [dict create \
        s  [list -0.6 -0.3 metal1] \
        da [list -1.2 -0.9 metal2] \
        db [list -1.8 -1.5 metal3] \
        ga [list [expr {$w + 0.8}] [expr {$w + 1.1}] metal2] \
        gb [list [expr {$w + 1.5}] [expr {$w + 1.8}] metal3]]
    set row_pitch [expr {$w + 4.1}]

    new_cell $cell
    set devices {}
    set counts {A 0 B 0 D 0}
    set columns [expr {2 * $units / $rows + 2 * $dummies}]
    set right_end [expr {($columns - 1) * $pitch + $width}]

    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $row_pitch}]
        set kinds [concat [lrepeat $dummies D] [pair_order $units $rows $row] [lrepeat $dummies D]]
        set column 0
        foreach kind $kinds {
            set x [expr {$column * $pitch}]
            device $type u${row}_$column [expr {$x - $offset_x}] [expr {$base - $offset_y}] w $w l $l
            set drain_x [expr {$x + 0.15}]

            # Sources down to the source bus
            paint_box metal1 [expr {$x + $width - 0.28}] [expr {$base - 0.6}] [expr {$x + $width - 0.02}] [expr {$base + $stripe_low + 0.1}]

            switch -- $kind {
                D {
                    # Dummies: drain, gate and source tied to s
                    dummy_tie $x $base $geometry
                    paint_box metal1 [expr {$x + 0.02}] [expr {$base - 0.6}] [expr {$x + 0.28}] [expr {$base + $stripe_low + 0.1}]
                    set nets {s s s b}
                }
                A {
                    via1 $drain_x [expr {$base + $via_y}]
                    paint_box metal2 [expr {$drain_x - 0.13}] [expr {$base - 1.2}] [expr {$drain_x + 0.13}] [expr {$base + $via_y}]
                    set gate_x [gate_landing $x $base $geometry]
                    via1 $gate_x [expr {$base + $gate_y}]
                    paint_box metal2 [expr {$gate_x - 0.13}] [expr {$base + $gate_y}] [expr {$gate_x + 0.13}] [expr {$base + $w + 1.1}]
                    set nets {da ga s b}
                }
                B {
                    via12 $drain_x [expr {$base + $via_y}]
                    paint_box metal3 [expr {$drain_x - 0.15}] [expr {$base - 1.8}] [expr {$drain_x + 0.15}] [expr {$base + $via_y}]
                    set gate_x [gate_landing $x $base $geometry]
                    via12 $gate_x [expr {$base + $gate_y}]
                    paint_box metal3 [expr {$gate_x - 0.15}] [expr {$base + $gate_y}] [expr {$gate_x + 0.15}] [expr {$base + $w + 1.8}]
                    set nets {db gb s b}
                }
            }
            set name "[string tolower $kind][dict get $counts $kind]"
            dict incr counts $kind
            lappend devices [device_record $name $type $nets [dict create w $w l $l ng 1]]
            incr column
        }

        # Row buses, each reaching out to its own strap beyond the row ends
        set reach [dict create s {-2.2 0} da {-1.0 0} gb {-1.6 0} db {0 1.0} ga {0 1.6}]
        if {$rows == 1} {
            set reach [dict create s {0 0} da {0 0} gb {0 0} db {0 0} ga {0 0}]
        }
        dict for {net bus} $buses {
            lassign $bus low high layer
            lassign [dict get $reach $net] left right
            paint_box $layer $left [expr {$base + $low}] [expr {$right_end + $right}] [expr {$base + $high}]
        }
    }

    # Straps joining the rows
    set bottom 0
    set top [expr {($rows - 1) * $row_pitch}]
    if {$rows > 1} {
        set straps [dict create s {-2.2 -1.9} da {-1.0 -0.7} gb {-1.6 -1.3} db {0.7 1.0} ga {1.3 1.6}]
        dict for {net span} $straps {
            lassign [dict get $buses $net] low high layer
            lassign $span left right
            if {$left > 0} {
                set left [expr {$right_end + $left}]
                set right [expr {$right_end + $right}]
            }
            paint_box $layer $left [expr {$bottom + $low}] $right [expr {$top + $high}]
        }
    }

    # Labels on the bottom row's buses
    variable labels {}
    dict for {net bus} $buses {
        lassign $bus low high layer
        label_at $net $layer [expr {$pitch * $dummies + 0.3}] [expr {($low + $high) / 2.0}]
    }
    save_cell $cell

    if {$rows > 1} {
        set bbox [list -2.2 -2.0 [expr {$right_end + 1.6}] [expr {$top + $w + 1.9}]]
    } else {
        set bbox [list 0 -2.0 $right_end [expr {$w + 1.9}]]
    }
    if {$type eq "sg13_lv_pmos"} {
        lassign $bbox x1 y1 x2 y2
        set bbox [list [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]]
    }
    set ports {da db ga gb s b}
    write_netlist $build/netlist/$cell.spice $cell $ports $devices
    return [dict create cell $cell ports $ports devices $devices bbox $bbox type $type labels $labels]
}
