# Resistor array primitive for SG13G2, drawn in Magic 8.3.

namespace eval primitives {
    # Head geometry of the kit's rppd generator (vias 0, bar 0), relative to
    # the unit's lower-left corner: the poly head beyond each body end, and
    # the head's metal1 above the body end.
    variable rppd_head 0.43
    variable rppd_metal {0.20 0.36}

    # Metal2 tracks above and below the row: height, row pitch, and
    # clearance from the row
    variable track {0.3 0.6 0.4}
}

# Body length of an rppd unit of the given value at tt and 27 C, from the
# kit's model: 260 ohm/sq on w + 0.012 um, and 35 ohm um at each head.
proc primitives::rppd_length {ohms w} {
    check_size ohms $ohms
    check_size w $w
    set body [expr {$ohms - 2 * 35.0 / $w}]
    if {$body <= 0} {
        error "rppd of w $w cannot reach $ohms ohm, its heads alone give [expr {70.0 / $w}]"
    }
    return [snap [expr {$body * ($w + 0.012) / 260.0}]]
}

# A resistor list entry is a dict: name, units, connect (series or
# parallel), and optionally its own w and l. Entries without their own
# size share the array unit and the matched row.
proc primitives::resistor_entries {resistors} {
    if {[llength $resistors] == 0} {
        error "resistors: the list is empty"
    }
    set names {}
    set entries {}
    foreach entry $resistors {
        if {[llength $entry] % 2} {
            error "resistors: entry '$entry' is not a dict"
        }
        foreach key [dict keys $entry] {
            if {$key ni {name units connect w l}} {
                error "resistors: entry '$entry' has unknown key '$key'"
            }
        }
        foreach key {name units connect} {
            if {![dict exists $entry $key]} {
                error "resistors: entry '$entry' lacks $key"
            }
        }
        set name [dict get $entry name]
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "resistors: bad resistor name '$name'"
        }
        if {$name in $names} {
            error "resistors: repeated resistor name '$name'"
        }
        lappend names $name
        set units [dict get $entry units]
        if {![string is integer -strict $units] || $units < 1} {
            error "resistors: $name unit count must be a positive integer, got '$units'"
        }
        if {[dict get $entry connect] ni {series parallel}} {
            error "resistors: $name connect must be series or parallel, got '[dict get $entry connect]'"
        }
        if {[dict exists $entry w] != [dict exists $entry l]} {
            error "resistors: $name needs both w and l, or neither"
        }
        if {[dict exists $entry w]} {
            check_kit_size rppd w [dict get $entry w] "$name w"
            check_kit_size rppd l [dict get $entry l] "$name l"
        }
        lappend entries $entry
    }
    return $entries
}

# Row order of the matched resistors, as indices into their list. Two
# resistors take the mirror's interleave; more go in mirrored halves,
# round robin, with the odd units in the middle.
proc primitives::resistor_order {counts} {
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "unit count must be a positive integer, got '$count'"
        }
    }
    switch -- [llength $counts] {
        0 { error "no resistors to order" }
        1 { return [lrepeat [lindex $counts 0] 0] }
        2 { return [string map {A 0 B 1} [interleave {*}$counts]] }
    }
    set remaining {}
    set middle {}
    foreach count $counts index [lsearch -all $counts *] {
        lappend remaining [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $index
        }
    }
    set half {}
    while {[tcl::mathop::+ {*}$remaining] > 0} {
        foreach index [lsearch -all $remaining *] {
            if {[lindex $remaining $index] > 0} {
                lappend half $index
                lset remaining $index [expr {[lindex $remaining $index] - 1}]
            }
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# Nets of the heads of a resistor's units, in row order: {top bottom} each.
# Series units alternate so that each link joins two heads on one side.
proc primitives::resistor_nets {name units connect} {
    set first ${name}a
    set last ${name}b
    set nets {}
    for {set k 0} {$k < $units} {incr k} {
        if {$connect eq "parallel"} {
            lappend nets [list $first $last]
            continue
        }
        set low [expr {$k == 0 ? $first : "${name}_$k"}]
        set high [expr {$k == $units - 1 ? $last : "${name}_[expr {$k + 1}]"}]
        if {$k % 2} {
            lappend nets [list $high $low]
        } else {
            lappend nets [list $low $high]
        }
    }
    return $nets
}

# Via1 across a metal1 stub, as one region 0.3 um high centred at y, from
# which Magic cuts the via array. The region stays 0.05 um inside the stub
# so that each cut keeps the metal1 endcap.
proc primitives::via1_row {x1 x2 y} {
    paint_box via1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

# Lower edge of a track row above (top) or below (bottom) the units.
proc primitives::track_y {side row top} {
    variable track
    lassign $track height pitch clear
    if {$side eq "top"} {
        return [expr {$top + $clear + $row * $pitch}]
    }
    return [expr {-$clear - $height - $row * $pitch}]
}

# Tracks of one side of a group: each net gets the lowest row whose last
# track ends far enough to its left. Returns net -> row.
proc primitives::track_rows {spans} {
    set gap 0.4
    set rows {}
    set ends {}
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net left right
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + $gap > $left} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $row $right
        }
        dict set rows $net $row
    }
    return $rows
}

# Resistors: identical rppd units in one row, dummies at both ends, and
# resistors of their own size to the right of the row.
#
# Nets: NAMEa and NAMEb for each resistor, b (substrate). Dummies are tied
# to b through metal1 strips that run out into the enclosing ring, so reach
# must equal the ring clearance that enclose uses.
proc primitives::resistors {cell args} {
    variable build
    variable rppd_head
    variable rppd_metal
    variable track
    set options [dict merge {w 1 l 10 dummies 1 resistors {} reach 0.6} $args]
    foreach key [dict keys $options] {
        if {$key ni {w l dummies resistors reach}} {
            error "resistors: unknown option '$key'"
        }
    }
    set w [dict get $options w]
    set l [dict get $options l]
    set dummies [dict get $options dummies]
    set reach [dict get $options reach]
    check_kit_size rppd w $w
    check_kit_size rppd l $l
    check_size reach $reach
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "dummies must be a non-negative integer, got '$dummies'"
    }
    set entries [resistor_entries [dict get $options resistors]]
    set matched {}
    set own {}
    foreach entry $entries {
        if {[dict exists $entry w]} {
            lappend own $entry
        } else {
            lappend matched $entry
        }
    }
    if {[llength $matched] == 0 && $dummies > 0} {
        error "resistors: dummies need a matched row"
    }

    # Columns: dummy strip, dummies, matched units, dummies, strip, own sizes
    set gap 0.6
    set strip 0.3
    set strip_gap 0.3
    set columns {}
    set strips {}
    set x 0.0
    if {$dummies > 0} {
        lappend strips [list $x [expr {$x + $strip}]]
        set x [expr {$x + $strip + $strip_gap}]
    }
    for {set k 0} {$k < $dummies} {incr k} {
        lappend columns [dict create kind left x $x w $w l $l]
        set x [expr {$x + $w + $gap}]
    }
    if {[llength $matched]} {
        set counts {}
        foreach entry $matched {
            lappend counts [dict get $entry units]
        }
        set placed [lrepeat [llength $matched] 0]
        foreach index [resistor_order $counts] {
            set entry [lindex $matched $index]
            lappend columns [dict create kind unit entry $entry number [lindex $placed $index] x $x w $w l $l]
            lset placed $index [expr {[lindex $placed $index] + 1}]
            set x [expr {$x + $w + $gap}]
        }
    }
    for {set k 0} {$k < $dummies} {incr k} {
        lappend columns [dict create kind right x $x w $w l $l]
        set x [expr {$x + $w + $gap}]
    }
    if {$dummies > 0} {
        set x [expr {$x - $gap + $strip_gap}]
        lappend strips [list $x [expr {$x + $strip}]]
        set x [expr {$x + $strip + $strip_gap}]
    }
    foreach entry $own {
        for {set k 0} {$k < [dict get $entry units]} {incr k} {
            lappend columns [dict create kind unit entry $entry number $k x $x w [dict get $entry w] l [dict get $entry l]]
            set x [expr {$x + [dict get $entry w] + $gap}]
        }
    }
    set right_end [expr {$x - $gap}]

    # Ports and the head nets of every unit
    set ports {}
    set heads {}
    foreach entry $entries {
        set name [dict get $entry name]
        lappend ports ${name}a ${name}b
        dict set heads $name [resistor_nets $name [dict get $entry units] [dict get $entry connect]]
    }
    lappend ports b

    # Units. The matched row and each resistor of its own size are groups,
    # and a group's top tracks sit above its own units.
    new_cell $cell
    set devices {}
    set stubs {}
    set tops {}
    set dummy_count 0
    lassign $rppd_metal metal_near metal_far
    foreach column $columns index [lsearch -all $columns *] {
        set x [dict get $column x]
        set unit_w [dict get $column w]
        set unit_l [dict get $column l]
        device rppd u$index $x 0 w $unit_w l $unit_l vias 0
        set sizes [dict create w $unit_w l $unit_l b 0]
        set group {}
        if {[dict get $column kind] eq "unit" && [dict exists $column entry w]} {
            set group [dict get $column entry name]
        }
        set top [expr {$unit_l + 2 * $rppd_head}]
        if {[dict exists $tops $group]} {
            set top [expr {max($top, [dict get $tops $group])}]
        }
        dict set tops $group $top
        if {[dict get $column kind] ne "unit"} {
            lappend devices [device_record d$dummy_count rppd {b b b} $sizes]
            incr dummy_count
            continue
        }
        set name [dict get $column entry name]
        set number [dict get $column number]
        lassign [lindex [dict get $heads $name] $number] top_net bottom_net
        lappend devices [device_record ${name}_$number rppd [list $top_net $bottom_net b] $sizes]
        set x1 [expr {$x + 0.02}]
        set x2 [expr {$x + $unit_w - 0.02}]
        lappend stubs [list $top_net top $group $x1 $x2 [expr {$unit_l + $rppd_head + $metal_near}]]
        lappend stubs [list $bottom_net bottom $group $x1 $x2 [expr {$rppd_head - $metal_near}]]
    }

    # Track rows, for each side of each group
    set extents {}
    foreach stub $stubs {
        lassign $stub net side group x1 x2
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] - - low high
            set x1 [expr {min($x1, $low)}]
            set x2 [expr {max($x2, $high)}]
        }
        dict set extents $net [list $side $group $x1 $x2]
    }
    set spans {}
    dict for {net extent} $extents {
        lassign $extent side group x1 x2
        dict lappend spans [list $side $group] [list $net [expr {$x1 - 0.1}] [expr {$x2 + 0.1}]]
    }
    set levels {}
    dict for {key items} $spans {
        lassign $key side group
        dict for {net row} [track_rows $items] {
            dict set levels $net [track_y $side $row [dict get $tops $group]]
        }
    }
    set height [lindex $track 0]

    # Metal2 tracks, labels on the ports
    variable labels {}
    set low_y 0.0
    set high_y [tcl::mathfunc::max {*}[dict values $tops]]
    dict for {key items} $spans {
        foreach item $items {
            lassign $item net x1 x2
            set y [dict get $levels $net]
            paint_box metal2 $x1 $y $x2 [expr {$y + $height}]
            set low_y [expr {min($low_y, $y)}]
            set high_y [expr {max($high_y, $y + $height)}]
            set right_end [expr {max($right_end, $x2)}]
            if {$net in $ports} {
                label_at $net metal2 [expr {$x1 + 0.15}] [expr {$y + $height / 2.0}]
            }
        }
    }

    # Metal1 stubs from each head to its track, with vias at the track
    foreach stub $stubs {
        lassign $stub net side group x1 x2 head
        set y [dict get $levels $net]
        if {$side eq "top"} {
            paint_box metal1 $x1 $head $x2 [expr {$y + $height}]
        } else {
            paint_box metal1 $x1 $y $x2 $head
        }
        via1_row $x1 $x2 [expr {$y + $height / 2.0}]
    }

    # Dummies: both heads to a strip that ends in the middle of the ring
    if {$dummies > 0} {
        set into_ring 0.18
        foreach pair $strips {
            lassign $pair x1 x2
            paint_box metal1 $x1 [expr {$low_y - $reach - $into_ring}] $x2 [expr {$high_y + $reach + $into_ring}]
        }
        foreach column $columns {
            set x [dict get $column x]
            set unit_w [dict get $column w]
            set unit_l [dict get $column l]
            switch -- [dict get $column kind] {
                left {
                    set x1 [lindex $strips 0 0]
                    set x2 [expr {$x + $unit_w - 0.02}]
                }
                right {
                    set x1 [expr {$x + 0.02}]
                    set x2 [lindex $strips 1 1]
                }
                default continue
            }
            paint_box metal1 $x1 [expr {$rppd_head - $metal_far}] $x2 [expr {$rppd_head - $metal_near}]
            paint_box metal1 $x1 [expr {$unit_l + $rppd_head + $metal_near}] $x2 [expr {$unit_l + $rppd_head + $metal_far}]
        }
    }

    save_cell $cell
    write_netlist $build/netlist/$cell.spice $cell $ports $devices
    set bbox [list 0 $low_y $right_end $high_y]
    return [dict create cell $cell ports $ports devices $devices bbox $bbox type rppd labels $labels]
}
