# Device row primitive for SG13G2, drawn in Magic 8.3.

namespace eval primitives {
    # Metal2 tracks of a row: height and pitch
    variable row_track {0.3 0.6}
}

# A unit is a dict: name, model, w, l and nets. MOS nets are {d g s},
# rppd nets {top bottom}, cap_cmim nets {plus minus}.
proc primitives::row_unit {name model w l nets} {
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            check_kit_size $model l $l
            check_range w $w 0.30 "" "the generator's contact width"
            set count 3
        }
        rppd {
            check_kit_size rppd w $w
            check_kit_size rppd l $l
            set count 2
        }
        cap_cmim {
            check_kit_size cap_cmim w $w
            check_kit_size cap_cmim l $l
            if {$w != $l} {
                error "$name: cap_cmim units must be square, got w $w and l $l"
            }
            # TopMetal1 over the plate must reach 1.64 um (TM1.a)
            if {$w < 2.1} {
                error "$name: cap_cmim side must be at least 2.1 um for its TopMetal1 strap, got $w"
            }
            set count 2
        }
        default {
            error "$name: unknown model '$model'"
        }
    }
    if {[llength $nets] != $count} {
        error "$name: $model takes $count nets, got '$nets'"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z0-9_]+$} $net]} {
            error "$name: bad net name '$net'"
        }
    }
    return [dict create name $name model $model w $w l $l nets $nets]
}

# Unit order of a row from groups of units: mirror interleaves them as the
# resistor array does (the smaller group spread over the row), pair repeats
# ABBA for two groups of equal count, sequence keeps them as listed.
proc primitives::row_order {order counts} {
    switch -- $order {
        mirror {
            return [resistor_order $counts]
        }
        pair {
            if {[llength $counts] != 2 || [lindex $counts 0] != [lindex $counts 1]} {
                error "a pair row needs two groups of equal count, got '$counts'"
            }
            set units [lindex $counts 0]
            if {![string is integer -strict $units] || $units < 1} {
                error "pair units must be a positive integer, got '$units'"
            }
            return [string map {A 0 B 1} [pair_order $units 1 0]]
        }
        sequence {
            set result {}
            foreach count $counts index [lsearch -all $counts *] {
                if {![string is integer -strict $count] || $count < 1} {
                    error "unit count must be a positive integer, got '$count'"
                }
                lappend result {*}[lrepeat $count $index]
            }
            return $result
        }
        default {
            error "unknown row order '$order'"
        }
    }
}

# Footprint of a unit along the row and its terminal stubs, relative to the
# unit's lower-left corner: each stub is {net side x1 x2 y}, where y is the
# end of the terminal's metal1 that the stub continues.
proc primitives::unit_stubs {unit} {
    variable rppd_head
    variable rppd_metal
    dict with unit {}
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set geometry [unit_geometry $model $w $l]
            set width [dict get $geometry width]
            set middle [expr {$width / 2.0}]
            lassign $nets d g s
            return [dict create width $width height [expr {$w + 0.30}] stubs [list \
                [list $d below 0.02 0.28 0.17] \
                [list $s below [expr {$width - 0.28}] [expr {$width - 0.02}] 0.17] \
                [list $g above [expr {$middle - 0.13}] [expr {$middle + 0.13}] [expr {$w + 0.14}]]]]
        }
        rppd {
            lassign $rppd_metal near
            lassign $nets top bottom
            return [dict create width $w height [expr {$l + 2 * $rppd_head}] stubs [list \
                [list $top above 0.02 [expr {$w - 0.02}] [expr {$l + $rppd_head + $near}]] \
                [list $bottom below 0.02 [expr {$w - 0.02}] [expr {$rppd_head - $near}]]]]
        }
        cap_cmim {
            # The top plate leaves through TopMetal1 and TopVia1 to a Metal5
            # island above the unit; the bottom plate through Via4 in its
            # own margin. Both come down to metal1 in via stacks.
            lassign $nets plus minus
            set footprint [expr {$w + 1.2}]
            return [dict create width $footprint height [expr {$footprint + 2.6}] stubs [list \
                [list $plus above 1.49 1.75 [expr {$footprint + 1.42}]] \
                [list $minus below 0.15 0.45 0.15]]]
        }
    }
}

# Draws a cap_cmim unit's two via stacks and its top plate strap.
proc primitives::cap_terminals {x w} {
    set footprint [expr {$w + 1.2}]

    # Bottom plate: Via4 in the plate margin, stacked down to metal1
    stack_down [expr {$x + 0.3}] 0.3 metal5

    # Top plate: a TopMetal1 strap from the plate's own TopMetal1 up to
    # TopVia1 over a Metal5 island, stacked down to metal1
    set left [expr {$x + 0.8}]
    set right [expr {$left + 1.64}]
    set island_low [expr {$footprint + 0.6}]
    set island_high [expr {$island_low + 1.64}]
    paint_box metal6 $left [expr {$w + 0.4 - 0.5}] $right $island_high
    paint_box metal5 $left $island_low $right $island_high
    paint_box via5 [expr {$left + 0.5}] [expr {$island_low + 0.5}] [expr {$right - 0.5}] [expr {$island_high - 0.5}]
    stack_down [expr {$left + 0.82}] [expr {$island_low + 0.82}] metal5
}

# A via stack from a metal down to metal1 at (x, y), with 0.3 by 0.5 um
# landings on the metals between (Mn.d).
proc primitives::stack_down {x y top} {
    set levels {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set index [lsearch $levels $top]
    if {$index < 1} {
        error "no via stack from '$top'"
    }
    for {set k 0} {$k < $index} {incr k} {
        paint_box [lindex $vias $k] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    for {set k 1} {$k < $index} {incr k} {
        paint_box [lindex $levels $k] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Plan of a row: units side by side from x = 0 with their terminal stubs
# ({net side x1 x2 y}), the height of the tallest unit and the right end.
proc primitives::row_plan {units {gap 0.6}} {
    check_size gap $gap
    if {[llength $units] == 0} {
        error "row: no units"
    }
    set x 0.0
    set stubs {}
    set top 0.0
    set placed {}
    set models {}
    foreach unit $units {
        set shape [unit_stubs $unit]
        dict set unit x $x
        lappend placed $unit
        dict set models [dict get $unit model] 1
        foreach stub [dict get $shape stubs] {
            lassign $stub net side x1 x2 y
            lappend stubs [list $net $side [expr {$x + $x1}] [expr {$x + $x2}] $y]
        }
        set top [expr {max($top, [dict get $shape height])}]
        set x [expr {$x + [dict get $shape width] + $gap}]
    }
    set models [dict keys $models]
    if {"cap_cmim" in $models && [llength $models] > 1} {
        error "row: cap_cmim units need a row of their own"
    }
    set left [expr {"sg13_lv_pmos" in $models ? -0.31 : 0.0}]
    set right [expr {$x - $gap - $left}]
    return [dict create units $placed stubs $stubs top $top left $left right $right models $models]
}

# Track levels of a row: on each side the tracks, given as {net side x1 x2},
# in order of their left end and then of name, take the lowest level whose
# last track ends 0.3 um before them. Returns
# side,net -> the track's lower edge, and the row's lowest and highest
# metal.
proc primitives::row_levels {plan tracks} {
    variable row_track
    lassign $row_track height pitch
    set levels {}
    set bottom 0.0
    set roof [dict get $plan top]
    foreach side {below above} {
        set ends {}
        foreach track [lsort -real -index 2 [lsort -index 0 [lsearch -all -inline -index 1 $tracks $side]]] {
            lassign $track net - x1 x2
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] + 0.3 > $x1} {
                incr level
            }
            if {$level == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $level $x2
            }
            if {$side eq "below"} {
                set y [expr {-0.6 - $level * $pitch}]
                set bottom [expr {min($bottom, $y)}]
            } else {
                set y [expr {[dict get $plan top] + 0.5 + $level * $pitch}]
                set roof [expr {max($roof, $y + $height)}]
            }
            dict set levels $side,$net $y
        }
    }
    return [dict create levels $levels bottom $bottom roof $roof]
}

# Draws a planned row: its devices, metal1 stubs to their tracks, Via1 at
# the tracks and the Metal2 tracks over the given spans ({net side x1 x2}).
# Returns the device records.
proc primitives::row_draw {cell plan tracks levels body} {
    variable row_track
    lassign $row_track height
    new_cell $cell
    set devices {}
    foreach unit [dict get $plan units] {
        dict with unit {
            switch -- $model {
                sg13_lv_nmos - sg13_lv_pmos {
                    set geometry [unit_geometry $model $w $l]
                    device $model $name [expr {$x - [dict get $geometry offset_x]}] [expr {-[dict get $geometry offset_y]}] w $w l $l
                    lappend devices [device_record $name $model [concat $nets $body] [dict create w $w l $l ng 1]]
                }
                rppd {
                    device rppd $name $x 0 w $w l $l vias 0
                    lappend devices [device_record $name rppd [concat $nets $body] [dict create w $w l $l b 0]]
                }
                cap_cmim {
                    device cap_cmim $name $x 0 w $w l $l
                    cap_terminals $x $w
                    lappend devices [device_record $name cap_cmim $nets [dict create w $w l $l]]
                }
            }
        }
    }
    foreach stub [dict get $plan stubs] {
        lassign $stub net side x1 x2 y
        set level [dict get $levels $side,$net]
        if {$side eq "below"} {
            paint_box metal1 $x1 $level $x2 $y
        } else {
            paint_box metal1 $x1 $y $x2 [expr {$level + $height}]
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        paint_box via1 [expr {$middle - 0.15}] $level [expr {$middle + 0.15}] [expr {$level + $height}]
    }
    foreach track $tracks {
        lassign $track net side x1 x2
        set level [dict get $levels $side,$net]
        paint_box metal2 $x1 $level $x2 [expr {$level + $height}]
    }
    save_cell $cell
    return $devices
}

# Spans of a row's tracks from its stubs: {net side x1 x2} each.
proc primitives::row_tracks {plan} {
    set spans {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net side x1 x2
        set middle [expr {($x1 + $x2) / 2.0}]
        set low [expr {$middle - 0.25}]
        set high [expr {$middle + 0.25}]
        if {[dict exists $spans $side,$net]} {
            lassign [dict get $spans $side,$net] - - old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set spans $side,$net [list $net $side $low $high]
    }
    return [dict values $spans]
}

# Row: units side by side, every terminal on a metal1 stub to a Metal2
# track of its net, drains, sources and bottom heads below the row, gates
# and top heads above it. A net gets one track on each side it appears, and
# tracks that do not overlap share a level.
#
# Options: body (the net of MOS bodies and resistor bodies), gap (between
# units, um).
proc primitives::row {cell units args} {
    variable build
    set options [dict merge {body b gap 0.6} $args]
    foreach key [dict keys $options] {
        if {$key ni {body gap}} {
            error "row: unknown option '$key'"
        }
    }
    set plan [row_plan $units [dict get $options gap]]
    set tracks [row_tracks $plan]
    set levels [row_levels $plan $tracks]
    set devices [row_draw $cell $plan $tracks [dict get $levels levels] [dict get $options body]]
    set ports [lsort -unique [lmap track $tracks {lindex $track 0}]]
    if {[dict get $plan models] ne "cap_cmim" && [dict get $options body] ni $ports} {
        lappend ports [dict get $options body]
    }
    write_netlist $build/netlist/$cell.spice $cell $ports $devices
    return [dict create cell $cell devices $devices \
        bbox [list [dict get $plan left] [dict get $levels bottom] [dict get $plan right] [dict get $levels roof]]]
}
