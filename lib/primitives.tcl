# Layout primitives for SG13G2, drawn in Magic 8.3.

package provide primitives 1.0

namespace eval primitives {
    variable build [file normalize build]
    variable grid 0.005

    # Offsets of a unit's active area from its gencell's lower-left corner,
    # read off the kit generator's layout (nf 1, topc 1, botc 0, no vias).
    variable active_origin {sg13_lv_nmos {0 0.18} sg13_lv_pmos {0.31 0.31}}

    variable models {
        sg13_lv_nmos {ports {d g s b} sizes {w l ng}}
        sg13_lv_pmos {ports {d g s b} sizes {w l ng}}
        rppd         {ports {1 2 bn} sizes {w l b}}
        cap_cmim     {ports {plus minus} sizes {w l}}
    }

    # Smallest sizes of the kit's generators
    variable minimum {
        sg13_lv_nmos {w 0.15 l 0.13}
        sg13_lv_pmos {w 0.15 l 0.13}
        rppd         {w 0.5 l 0.5}
        cap_cmim     {w 2.0 l 2.0}
    }
}

# Netlist writer (runs without Magic)

proc primitives::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc primitives::check_size {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, got '$value'"
    }
}

proc primitives::check_range {name value low high reason} {
    check_size $name $value
    if {$value < $low - 1e-9} {
        error "$name must be at least $low um ($reason), got $value"
    }
    if {$high ne "" && $value > $high + 1e-9} {
        error "$name must be at most $high um ($reason), got $value"
    }
}

# Below the kit's minimum the generator raises the size with only a printed
# line, so the netlist would carry a size that is not drawn.
proc primitives::check_kit_size {type key value {label ""}} {
    variable minimum
    if {$label eq ""} {
        set label $key
    }
    set high [expr {$type eq "cap_cmim" ? 30 : ""}]
    check_range $label $value [dict get $minimum $type $key] $high "the kit's $type limit"
}

# A device record is a dict: name, model, nets (in the model's port order)
# and the model's size parameters in microns.
proc primitives::device_record {name model nets sizes} {
    variable models
    if {![dict exists $models $model]} {
        error "unknown device model '$model'"
    }
    set ports [dict get $models $model ports]
    if {[llength $nets] != [llength $ports]} {
        error "$name: $model takes [llength $ports] nets ($ports), got [llength $nets]"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z0-9_]+$} $net]} {
            error "$name: bad net name '$net'"
        }
    }
    foreach key [dict get $models $model sizes] {
        if {![dict exists $sizes $key]} {
            error "$name: $model needs $key"
        }
        if {$key in {w l}} {
            check_size "$name $key" [dict get $sizes $key]
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni [dict get $models $model sizes]} {
            error "$name: $model takes no parameter '$key'"
        }
    }
    return [dict create name $name model $model nets $nets sizes $sizes]
}

proc primitives::format_value {key value} {
    if {$key in {w l}} {
        return "[format %g $value]u"
    }
    return $value
}

proc primitives::netlist_text {cell ports devices {subcircuits {}}} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "bad cell name '$cell'"
    }
    if {[llength $ports] == 0} {
        error "$cell: no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$cell: repeated port in '$ports'"
    }
    if {[llength $devices] == 0} {
        error "$cell: no devices"
    }
    set names {}
    set used {}
    set lines [list "* $cell, written by lib/primitives.tcl" ""]
    foreach text $subcircuits {
        lappend lines $text
    }
    lappend lines ".subckt $cell [join $ports]"
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $names} {
            error "$cell: repeated device name '$name'"
        }
        lappend names $name
        set used [concat $used [dict get $device nets]]
        set parameters {}
        dict for {key value} [dict get $device sizes] {
            lappend parameters "$key=[format_value $key $value]"
        }
        if {[dict get $device model] eq "subcircuit"} {
            lappend lines "x$name [join [dict get $device nets]] [dict get $device cell]"
        } else {
            lappend lines "X$name [join [dict get $device nets]] [dict get $device model] [join $parameters]"
        }
    }
    foreach port $ports {
        if {$port ni $used} {
            error "$cell: port '$port' reaches no device"
        }
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

proc primitives::write_netlist {file cell ports devices {subcircuits {}}} {
    set text [netlist_text $cell $ports $devices $subcircuits]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Unit order for an interdigitated row: the smaller group goes in mirrored
# pairs spread over the row, and an odd one in the middle, so the two
# centroids coincide when that group is even and lie within one unit
# pitch otherwise.
proc primitives::interleave {first second} {
    foreach {name count} [list first $first second $second] {
        if {![string is integer -strict $count] || $count < 1} {
            error "$name unit count must be a positive integer, got '$count'"
        }
    }
    set total [expr {$first + $second}]
    if {$first <= $second} {
        set few A
        set many B
        set count $first
    } else {
        set few B
        set many A
        set count $second
    }
    set order [lrepeat $total $many]
    for {set k 0} {$k < $count / 2} {incr k} {
        set position [expr {int(floor(($k + 0.5) * $total / double($count)))}]
        lset order $position $few
        lset order [expr {$total - 1 - $position}] $few
    }
    if {$count % 2} {
        lset order [expr {($total - 1) / 2}] $few
    }
    return $order
}

# Drawing helpers (need Magic)

proc primitives::paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc primitives::label_at {text layer x y} {
    variable labels
    lappend labels [list $text $layer $x $y]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text FreeSans 0.1 0 0 0 c $layer
    port make
}

# Via stacks from metal1 up to metal3. Metal2 on its own must reach 0.144 um2
# (M2.d), so the metal2 landing is drawn 0.30 by 0.50 um.
proc primitives::via1 {x y} {
    paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc primitives::via12 {x y} {
    via1 $x $y
    paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    paint_box via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Places one kit device through the kit's generator with its lower-left
# corner at (x, y), and returns the instance name.
proc primitives::device {type name x y args} {
    set options [dict create {*}$args]
    switch -- $type {
        sg13_lv_nmos - sg13_lv_pmos {
            foreach key {w l} { check_kit_size $type $key [dict get $options $key] }
            set parameters [dict merge {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0} $options]
        }
        rppd {
            foreach key {w l} { check_kit_size $type $key [dict get $options $key] }
            # bar 0 for CntB.h1; the ring of the primitive replaces the
            # generator's own guard ring. extblock.py adds EXTBlock to the GDS.
            set parameters [dict merge $options {bar 0 guard 0}]
        }
        cap_cmim {
            foreach key {w l} { check_kit_size $type $key [dict get $options $key] }
            if {[dict exists $options guard] && [dict get $options guard] != 0} {
                error "cap_cmim with guard 1 becomes a cap_rfcmim"
            }
            set parameters $options
        }
        default {
            error "unknown device type '$type'"
        }
    }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$parameters
    return $name
}

# Saves the cell and the device cells under it into build/mag.
proc primitives::save_cell {cell} {
    variable build
    file mkdir $build/mag $build/gds
    set here [pwd]
    cd $build/mag
    cellname writeable $cell true
    uplevel #0 [list save $cell]
    writeall force
    cd $here
}

proc primitives::write_gds {cell} {
    variable build
    file mkdir $build/gds
    load $cell
    gds write $build/gds/$cell.gds
}

proc primitives::new_cell {cell} {
    variable build
    file mkdir $build/mag
    if {[file exists $build/mag/$cell.mag]} {
        file delete $build/mag/$cell.mag
    }
    load $cell -silent
}

# Options shared by the MOS primitives
proc primitives::check_units {primitive type w l dummies} {
    if {$type ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "$primitive type must be sg13_lv_nmos or sg13_lv_pmos, got '$type'"
    }
    check_kit_size $type l $l
    # Below 0.30 um the generator widens the diffusion around the contacts
    # and moves the gate pad, which the unit geometry does not follow.
    check_range w $w 0.30 "" "the generator's contact width"
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "dummies must be a non-negative integer, got '$dummies'"
    }
}

# Geometry of one MOS unit from the kit's generator, relative to its active
# area's lower-left corner: unit width and pitch, the generator's offset,
# the metal1 stripes' ends, the gate pad's bottom and top, and the height of
# via squares on the stripes.
#
# A via square's metal1 is 0.3 um high, so at w/2 it comes within w/2 - 0.01
# of the gate pad. Below w = 0.38 it is lowered to keep M1.b.
proc primitives::unit_geometry {type w l} {
    variable active_origin
    lassign [dict get $active_origin $type] offset_x offset_y
    set width [expr {$l + 0.68}]
    set pad_low [expr {$w + 0.14}]
    return [dict create width $width pitch [expr {$width + 0.6}] \
        offset_x $offset_x offset_y $offset_y \
        stripe_low 0.07 stripe_high [expr {$w - 0.07}] \
        pad_low $pad_low pad_high [expr {$w + 0.30}] \
        via_y [expr {min($w / 2.0, $pad_low - 0.18 - 0.15)}]]
}

# Metal1 that ties a dummy's drain, gate and source together: one box over
# the whole unit, since two boxes at its ends leave a notch of l - 0.12 um.
proc primitives::dummy_tie {x base geometry} {
    dict with geometry {}
    paint_box metal1 [expr {$x + 0.02}] [expr {$base + $stripe_high}] [expr {$x + $width - 0.02}] [expr {$base + $pad_high}]
}

# Metal1 from the gate pad to a via square over the source stripe, where
# the via clears the drain stripe's via at every l. The metal1 takes the
# via's full height, so it leaves no notch against a gate bus. Returns the
# via's x.
proc primitives::gate_landing {x base geometry} {
    dict with geometry {}
    set via_x [expr {$x + $width - 0.15}]
    set gate [expr {$base + $pad_low + 0.13}]
    paint_box metal1 [expr {$x + $width / 2.0}] [expr {$gate - 0.15}] [expr {$x + $width}] [expr {$gate + 0.15}]
    return $via_x
}

# Mirror: one row of unit devices, plus an optional cascode row above it.
#
# Nets: in (input, diode-connected through the cascode when there is one),
# out, s (common source), b (body), cas (cascode gates, cascode only).
proc primitives::mirror {cell args} {
    variable build
    set options [dict merge {type sg13_lv_nmos w 2 l 1 input 1 output 1 dummies 1 cascode 0} $args]
    dict with options {}
    check_units mirror $type $w $l $dummies
    set order [interleave $input $output]
    set columns [concat [lrepeat $dummies D] $order [lrepeat $dummies D]]

    set geometry [unit_geometry $type $w $l]
    dict with geometry {}
    set row_height [expr {$w + 1.1}]

    new_cell $cell
    set source_low -0.6
    set source_high -0.3
    set rows [expr {$cascode ? 2 : 1}]
    set devices {}
    set tops {}

    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * ($row_height + 0.5)}]
        set counts {A 0 B 0 D 0}
        set column 0
        foreach kind $columns {
            set x [expr {$column * $pitch}]
            set instance [device $type u${row}_$column [expr {$x - $offset_x}] [expr {$base - $offset_y}] w $w l $l]
            if {$row == 1} {
                # Cascode units are mirrored so that their source sits above
                # the lower unit's drain.
                select cell $instance
                sideways
                set left_net s
                set right_net d
            } else {
                set left_net d
                set right_net s
            }
            set left [list [expr {$x + 0.02}] [expr {$x + 0.28}]]
            set right [list [expr {$x + $width - 0.28}] [expr {$x + $width - 0.02}]]
            dict set tops $row $column [list $left $right]

            # Dummies: drain, gate and source tied together
            if {$kind eq "D"} {
                dummy_tie $x $base $geometry
            }

            # Lower row: sources down to the source bus
            if {$row == 0} {
                lassign $right x1 x2
                paint_box metal1 $x1 $source_low $x2 [expr {$stripe_low + 0.1}]
                if {$kind eq "D"} {
                    lassign $left x1 x2
                    paint_box metal1 $x1 $source_low $x2 [expr {$stripe_low + 0.1}]
                }
            }

            # Diode: input drain to the gate bus, without cascode. The
            # drain stripe rises to the pad at its own width and turns in
            # at pad height, which keeps 0.18 um from the source stripe's
            # end at any l.
            if {$kind eq "A" && !$cascode} {
                paint_box metal1 [expr {$x + 0.02}] [expr {$base + $stripe_high}] [expr {$x + 0.28}] [expr {$base + $pad_high}]
                paint_box metal1 [expr {$x + 0.02}] [expr {$base + $pad_low}] [expr {$x + 0.40}] [expr {$base + $pad_high}]
            }

            # Cascode link: lower drain to upper source in metal2. Dummies
            # need none, as their tie already joins both.
            if {$cascode && $row == 0 && $kind ne "D"} {
                set middle [expr {$x + 0.15}]
                via1 $middle $via_y
                via1 $middle [expr {$row_height + 0.5 + $via_y}]
                paint_box metal2 [expr {$middle - 0.13}] $via_y [expr {$middle + 0.13}] [expr {$row_height + 0.5 + $via_y}]
            }

            # Device record
            set unit_name "[string tolower $kind][dict get $counts $kind]"
            if {$row == 1} {
                set unit_name "c$unit_name"
            }
            dict incr counts $kind
            switch -- $kind.$row.$cascode {
                A.0.0 { set nets {in in s b} }
                B.0.0 { set nets {out in s b} }
                A.0.1 { set nets [list n_a$column in s b] }
                B.0.1 { set nets [list n_b$column in s b] }
                A.1.1 { set nets [list in cas n_a$column b] }
                B.1.1 { set nets [list out cas n_b$column b] }
                D.0.0 - D.0.1 { set nets {s s s b} }
                D.1.1 { set nets {s s s b} }
            }
            lappend devices [device_record $unit_name $type $nets [dict create w $w l $l ng 1]]
            incr column
        }

        # Gate bus over the active units
        set first [lsearch -not -exact $columns D]
        set last [expr {[llength $columns] - 1 - [lsearch -not -exact [lreverse $columns] D]}]
        paint_box metal1 [expr {$first * $pitch + 0.36}] [expr {$base + $pad_low}] [expr {$last * $pitch + $width - 0.36}] [expr {$base + $pad_high + 0.1}]
    }

    # Source bus
    set right_end [expr {([llength $columns] - 1) * $pitch + $width}]
    paint_box metal1 0 $source_low $right_end $source_high

    # Output buses above the top row
    set top_base [expr {($rows - 1) * ($row_height + 0.5)}]
    set out_low [expr {$top_base + $pad_high + 0.5}]
    set out_high [expr {$out_low + 0.3}]
    paint_box metal2 0 $out_low $right_end $out_high
    set in_low [expr {$out_high + 0.5}]
    set in_high [expr {$in_low + 0.3}]
    if {$cascode} {
        paint_box metal3 0 $in_low $right_end $in_high
    }
    set column 0
    foreach kind $columns {
        set x [expr {$column * $pitch}]
        # Drain stripe of the top row: left without cascode, right with it
        if {$cascode} {
            set middle [expr {$x + $width - 0.15}]
        } else {
            set middle [expr {$x + 0.15}]
        }
        set y [expr {$top_base + $via_y}]
        if {$kind eq "B"} {
            via1 $middle $y
            paint_box metal2 [expr {$middle - 0.13}] $y [expr {$middle + 0.13}] $out_high
        }
        if {$kind eq "A" && $cascode} {
            # Lower gate bus to the input, over the source stripe and in
            # line with the drain's via, so one metal3 riser takes both.
            via12 $middle $y
            set gate [expr {$pad_low + 0.13}]
            via12 [gate_landing $x 0 $geometry] $gate
            paint_box metal3 [expr {$middle - 0.15}] $gate [expr {$middle + 0.15}] $in_high
        }
        incr column
    }

    # Labels
    variable labels {}
    set first [lsearch -not -exact $columns D]
    set gate_x [expr {$first * $pitch + $width / 2.0}]
    label_at s metal1 0.3 [expr {($source_low + $source_high) / 2.0}]
    label_at out metal2 0.3 [expr {($out_low + $out_high) / 2.0}]
    if {$cascode} {
        label_at in metal3 0.3 [expr {($in_low + $in_high) / 2.0}]
        label_at cas metal1 $gate_x [expr {$top_base + $pad_low + 0.13}]
        set ports {in out s cas b}
    } else {
        label_at in metal1 $gate_x [expr {$pad_low + 0.13}]
        set ports {in out s b}
    }
    save_cell $cell

    set bbox [list 0 [expr {$source_low - 0.2}] $right_end [expr {$in_high + 0.1}]]
    if {$type eq "sg13_lv_pmos"} {
        set bbox [list -0.31 [expr {$source_low - 0.2}] [expr {$right_end + 0.31}] [expr {$in_high + 0.1}]]
    }
    write_netlist $build/netlist/$cell.spice $cell $ports $devices
    return [dict create cell $cell ports $ports devices $devices bbox $bbox type $type labels $labels]
}

# Rings. Each draws a closed tap ring around an inner box, as its own cell.

proc primitives::ring_paint {diffusion contact inner width} {
    lassign $inner x1 y1 x2 y2
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer X1 Y1 X2 Y2
    set sides [list \
        [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]]
    foreach side $sides {
        paint_box $diffusion {*}$side
        paint_box metal1 {*}$side
    }
    # Contacts 0.07 um inside the diffusion on every side
    set inset 0.07
    foreach side [list \
        [list [expr {$X1 + $inset}] [expr {$Y1 + $inset}] [expr {$X2 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$X1 + $inset}] [expr {$y2 + $inset}] [expr {$X2 - $inset}] [expr {$Y2 - $inset}]] \
        [list [expr {$X1 + $inset}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}]] \
        [list [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$X2 - $inset}] [expr {$y2 + $inset}]]] {
        paint_box $contact {*}$side
    }
    return $outer
}

proc primitives::ring_args {inner width} {
    if {[llength $inner] != 4} {
        error "inner box needs four numbers, got '$inner'"
    }
    foreach value $inner {
        if {![string is double -strict $value]} {
            error "inner box holds a non-number '$value'"
        }
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "inner box '$inner' is empty"
    }
    check_size width $width
    if {$width < 0.30} {
        error "ring width $width is below the 0.30 um a contact row needs"
    }
}

proc primitives::substrate_ring {cell inner {width 0.36} {net b}} {
    variable build
    ring_args $inner $width
    new_cell $cell
    set outer [ring_paint psd psc $inner $width]
    lassign $outer X1 Y1
    label_at $net metal1 [expr {$X1 + $width / 2.0}] [expr {$Y1 + $width / 2.0}]
    save_cell $cell
    write_gds $cell
    file mkdir $build/netlist
    set channel [open $build/netlist/$cell.spice w]
    puts $channel "* $cell, written by lib/primitives.tcl\n\n.subckt $cell $net\n.ends $cell"
    close $channel
    return [dict create cell $cell outer $outer net $net label [list [expr {$X1 + $width / 2.0}] [expr {$Y1 + $width / 2.0}]]]
}

# The n-well covers the ring and, with fill 1, everything inside it.
proc primitives::nwell_ring {cell inner {width 0.36} {net w} {fill 1}} {
    variable build
    ring_args $inner $width
    new_cell $cell
    set outer [ring_paint nsd nsc $inner $width]
    lassign $outer X1 Y1 X2 Y2
    set margin 0.31
    if {$fill} {
        paint_box nwell [expr {$X1 - $margin}] [expr {$Y1 - $margin}] [expr {$X2 + $margin}] [expr {$Y2 + $margin}]
    } else {
        lassign $inner x1 y1 x2 y2
        set well [list [expr {$X1 - $margin}] [expr {$Y1 - $margin}] [expr {$X2 + $margin}] [expr {$Y2 + $margin}]]
        lassign $well W1 V1 W2 V2
        paint_box nwell $W1 $V1 $W2 [expr {$y1 + $margin}]
        paint_box nwell $W1 [expr {$y2 - $margin}] $W2 $V2
        paint_box nwell $W1 $V1 [expr {$x1 + $margin}] $V2
        paint_box nwell [expr {$x2 - $margin}] $V1 $W2 $V2
    }
    label_at $net metal1 [expr {$X1 + $width / 2.0}] [expr {$Y1 + $width / 2.0}]
    save_cell $cell
    write_gds $cell
    file mkdir $build/netlist
    set channel [open $build/netlist/$cell.spice w]
    puts $channel "* $cell, written by lib/primitives.tcl\n\n.subckt $cell $net\n.ends $cell"
    close $channel
    return [dict create cell $cell outer $outer net $net label [list [expr {$X1 + $width / 2.0}] [expr {$Y1 + $width / 2.0}]]]
}

# A sample cell: a primitive inside its ring, flattened, with its ports
# labelled in the top cell.
proc primitives::enclose {cell inner_result {clearance 0.6} {width 0.36}} {
    variable build
    set inner [dict get $inner_result cell]
    set type [dict get $inner_result type]
    lassign [dict get $inner_result bbox] x1 y1 x2 y2
    set box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    if {$type eq "sg13_lv_pmos"} {
        set ring [nwell_ring ${cell}_ring $box $width b 1]
    } else {
        set ring [substrate_ring ${cell}_ring $box $width b]
    }

    new_cell ${cell}_hierarchy
    getcell $inner child 0 0 parent 0 0
    getcell [dict get $ring cell] child 0 0 parent 0 0
    save_cell ${cell}_hierarchy
    if {[file exists $build/mag/$cell.mag]} {
        file delete $build/mag/$cell.mag
    }
    flatten -nolabels $cell
    load $cell
    foreach item [dict get $inner_result labels] {
        label_at {*}$item
    }
    label_at b metal1 {*}[dict get $ring label]
    save_cell $cell
    gds write $build/gds/$cell.gds

    set devices {}
    foreach device [dict get $inner_result devices] {
        lappend devices $device
    }
    write_netlist $build/netlist/$cell.spice $cell [dict get $inner_result ports] $devices
    return [dict merge $inner_result [dict create cell $cell ring [dict get $ring outer]]]
}

# Builds each sample of a dict of name and options with the given primitive,
# inside its ring. SAMPLES in the environment picks some. Returns 1 when one
# failed, after trying the rest.
proc primitives::build_samples {primitive samples} {
    random seed 1
    drc off
    crashbackups stop
    set only [expr {[info exists ::env(SAMPLES)] ? $::env(SAMPLES) : [dict keys $samples]}]
    set status 0
    dict for {name options} $samples {
        if {$name ni $only} continue
        if {[catch {
            enclose $name [$primitive ${name}_core {*}$options]
        }]} {
            puts stderr "SAMPLE FAILED $name: $::errorInfo"
            set status 1
        }
    }
    return $status
}

# The other primitives
foreach part {pair resistors capacitors row block} {
    source [file join [file dirname [info script]] $part.tcl]
}
