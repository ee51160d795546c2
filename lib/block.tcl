# Block builder for SG13G2: rows in their rings, joined by Metal3 risers.

# Reads the devices of a cell description (xschem/source/*.cir): one dict a
# device with name, model, nets and sizes in um, ng as given, and one a
# subcircuit instance with name, cell and nets.
proc primitives::read_description {path} {
    if {![file exists $path]} {
        error "no cell description $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    set instances {}
    set subckt ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} continue
        set parameters {}
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=([0-9.]+)u?$} $word -> key value]} {
                # m= would hide repeated devices from the layout
                if {$key ni {w l ng b}} {
                    error "$path: unknown parameter '$word' in '$line'"
                }
                dict set parameters $key $value
            } elseif {[string first = $word] >= 0} {
                error "$path: unparsed parameter '$word' in '$line'"
            } else {
                lappend positional $word
            }
        }
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] eq "X"} {
            if {[dict size $parameters] > 0 || [llength $positional] < 2} {
                error "$path: bad instance line '$line'"
            }
            dict set instances $name [dict create name $name cell [lindex $positional end] \
                nets [lrange $positional 0 end-1]]
            continue
        }
        switch -glob -- [string toupper [string index $name 0]] {
            M {
                if {[llength $positional] != 5} { error "$path: bad device line '$line'" }
                set model [lindex $positional 4]
                set nets [lrange $positional 0 3]
                foreach key {w l ng} {
                    if {![dict exists $parameters $key]} { error "$path: $name lacks $key" }
                }
            }
            R {
                if {[llength $positional] != 4} { error "$path: bad device line '$line'" }
                set model [lindex $positional 3]
                set nets [lrange $positional 0 2]
                dict set parameters ng 1
            }
            C {
                if {[llength $positional] != 3} { error "$path: bad device line '$line'" }
                set model [lindex $positional 2]
                set nets [lrange $positional 0 1]
                dict set parameters ng 1
            }
            default {
                error "$path: unsupported device line '$line'"
            }
        }
        dict set devices $name [dict create name $name model $model nets $nets \
            w [dict get $parameters w] l [dict get $parameters l] ng [dict get $parameters ng]]
    }
    if {$subckt eq ""} {
        error "$path holds no .subckt"
    }
    return [dict create cell $subckt ports $ports devices $devices instances $instances]
}

# Units of one device: ng fingers of w/ng, or the given count, with the
# device's terminal nets (a MOS loses its body, which the row's ring gives).
# An rppd split into units runs them in series, each a share of the length.
proc primitives::device_units {device {fingers ""}} {
    dict with device {}
    if {$fingers eq ""} {
        set fingers $ng
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name: finger count must be a positive integer, got '$fingers'"
    }
    set units {}
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set finger [format %.4g [expr {double($w) / $fingers}]]
            for {set k 0} {$k < $fingers} {incr k} {
                lappend units [row_unit ${name}_$k $model $finger $l [lrange $nets 0 2]]
            }
        }
        rppd {
            # Each unit adds its own heads, 70 ohm um / w, which LVS does
            # not see: it compares the summed length.
            set length [snap [expr {double($l) / $fingers}]]
            lassign $nets first last
            for {set k 0} {$k < $fingers} {incr k} {
                set low [expr {$k == 0 ? $first : "${name}_$k"}]
                set high [expr {$k == $fingers - 1 ? $last : "${name}_[expr {$k + 1}]"}]
                # Alternate so that each link joins two heads on one side
                set pair [expr {$k % 2 ? [list $high $low] : [list $low $high]}]
                lappend units [row_unit ${name}_$k rppd $w $length $pair]
            }
        }
        default {
            if {$fingers != 1} {
                error "$name: a $model cannot be split"
            }
            lappend units [row_unit ${name}_0 $model $w $l $nets]
        }
    }
    return $units
}

# Units of a row from a description: groups of device names in the given
# order, with dummies of the first group's size at both ends, all nets on
# the dummy net. A group is a list of devices whose units share a slot in
# the order; NAME:COUNT draws a device in COUNT units.
proc primitives::row_units {description groups order dummies dummy_net} {
    set lists {}
    set counts {}
    foreach group $groups {
        set units {}
        foreach entry $group {
            lassign [split $entry :] name fingers
            if {![dict exists $description devices $name]} {
                error "no device $name in [dict get $description cell]"
            }
            lappend units {*}[device_units [dict get $description devices $name] $fingers]
        }
        lappend lists $units
        lappend counts [llength $units]
    }
    set next [lrepeat [llength $lists] 0]
    set placed {}
    foreach index [row_order $order $counts] {
        lappend placed [lindex $lists $index [lindex $next $index]]
        lset next $index [expr {[lindex $next $index] + 1}]
    }
    if {$dummies > 0} {
        set first [lindex $lists 0 0]
        set nets [lrepeat [llength [dict get $first nets]] $dummy_net]
        set left {}
        set right {}
        set stem [dict get $first name]
        for {set k 0} {$k < $dummies} {incr k} {
            lappend left [row_unit ${stem}_left$k [dict get $first model] [dict get $first w] [dict get $first l] $nets]
            lappend right [row_unit ${stem}_right$k [dict get $first model] [dict get $first w] [dict get $first l] $nets]
        }
        set placed [concat $left $placed $right]
    }
    return $placed
}

# Block: rows stacked bottom up, each in its ring, with a substrate ring
# (tied to the ground net) around NMOS, resistors and capacitors and an
# n-well ring (tied to the supply net) around PMOS. Rings of neighbouring
# rows of one type share their edge. A net on more than one track, and
# every port, gets a Metal3 riser at its own x over the rows it joins, near
# the middle of its terminals; its tracks reach the riser and take Via2
# there. The level above may lengthen a port's riser anywhere within the
# block, since no other riser shares its x. Rail tracks run out to their
# ring.
#
# rows: list of {name units}; options: ports (in order), ground, supply,
# clearance, width. The block is flattened, so that lib/extblock.py merges
# the EXTBlock of neighbouring resistors.
proc primitives::block {cell rows args} {
    variable build
    variable row_track
    lassign $row_track height
    set options [dict merge {ports {} ground vss supply vdd clearance 0.6 width 0.36} $args]
    foreach key [dict keys $options] {
        if {$key ni {ports ground supply clearance width}} {
            error "block: unknown option '$key'"
        }
    }
    dict with options {}

    # Plans and the common ring width
    set plans {}
    set inner_width 0.0
    foreach item $rows {
        lassign $item name units
        set plan [row_plan $units]
        set models [dict get $plan models]
        set kind [expr {"sg13_lv_pmos" in $models ? "nwell" : "substrate"}]
        if {$kind eq "nwell" && [llength $models] > 1} {
            error "block $cell: row $name mixes PMOS with $models"
        }
        dict set plan name $name
        dict set plan kind $kind
        dict set plan rail [expr {$kind eq "nwell" ? $supply : $ground}]
        dict set plan capacitors [expr {"cap_cmim" in $models}]
        lappend plans $plan
        set inner_width [expr {max($inner_width, [dict get $plan right] - [dict get $plan left] + 2 * $clearance)}]
    }
    set inner_left $width
    set inner_right [expr {$width + $inner_width}]

    # Each row's x offset, and its stubs in block x
    set count {}
    set centres {}
    foreach plan $plans index [lsearch -all $plans *] {
        set offset [expr {$inner_left + $clearance - [dict get $plan left]}]
        lset plans $index [dict set plan offset_x $offset]
        set sides {}
        foreach stub [dict get $plan stubs] {
            lassign $stub net side x1 x2
            dict lappend centres $net [expr {$offset + ($x1 + $x2) / 2.0}]
            dict set sides $side,$net 1
        }
        dict for {key -} $sides {
            dict incr count [lindex [split $key ,] 1]
        }
        set rail [dict get $plan rail]
        if {![dict exists $sides below,$rail] && ![dict exists $sides above,$rail]} {
            dict incr count $rail
        }
    }

    # Risers: busiest nets first, each at the free slot nearest the mean of
    # its terminals
    set risers {}
    set rails [lsort -unique [lmap plan $plans {dict get $plan rail}]]
    foreach net [concat $ports $rails] {
        if {![dict exists $count $net]} {
            dict set count $net 0
        }
    }
    set wanted {}
    dict for {net tracks} $count {
        if {$tracks > 1 || $net in $ports || $net in $rails} {
            lappend wanted [list $net [expr {[dict exists $centres $net] ? [llength [dict get $centres $net]] : 0}]]
        }
    }
    set slots [expr {int(floor(($inner_right - $inner_left - 1.2) / 0.6)) + 1}]
    set taken {}

    # Slots over a capacitor's via stacks are blocked, as a riser there
    # would join its Metal3 landing
    set stacks {}
    foreach plan $plans {
        foreach unit [dict get $plan units] {
            if {[dict get $unit model] ne "cap_cmim"} continue
            set x [expr {[dict get $plan offset_x] + [dict get $unit x]}]
            lappend stacks [expr {$x + 0.3}] [expr {$x + 1.62}]
        }
    }
    for {set k 0} {$k < $slots} {incr k} {
        set x [expr {$inner_left + 0.45 + $k * 0.6}]
        foreach stack $stacks {
            if {$x < $stack + 0.15 + 0.25 && $x + 0.3 > $stack - 0.15 - 0.25} {
                dict set taken $k 1
            }
        }
    }
    foreach item [lsort -integer -decreasing -index 1 $wanted] {
        set net [lindex $item 0]
        if {[dict exists $centres $net]} {
            set values [dict get $centres $net]
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        } else {
            set mean [expr {$inner_right - 0.6}]
        }
        set best ""
        for {set k 0} {$k < $slots} {incr k} {
            if {[dict exists $taken $k]} continue
            set x [expr {$inner_left + 0.45 + $k * 0.6}]
            if {$best eq "" || abs($x - $mean) < abs($best - $mean)} {
                set best $x
                set slot $k
            }
        }
        if {$best eq ""} {
            error "block $cell: no room for the riser of $net"
        }
        dict set taken $slot 1
        dict set risers $net $best
    }

    # Tracks of each row, reaching their riser; rail tracks run out to the
    # nearer side of the ring
    foreach plan $plans index [lsearch -all $plans *] {
        set offset [dict get $plan offset_x]
        set rail [dict get $plan rail]
        set tracks {}
        set sides {}
        foreach track [row_tracks $plan] {
            lassign $track net side x1 x2
            dict set sides $net 1
            if {[dict exists $risers $net]} {
                set x [expr {[dict get $risers $net] + 0.15 - $offset}]
                set x1 [expr {min($x1, $x - 0.25)}]
                set x2 [expr {max($x2, $x + 0.25)}]
            }
            if {$net eq $rail} {
                if {$x1 + $x2 < $inner_left + $inner_right - 2 * $offset} {
                    set x1 [expr {$inner_left - $width - $offset}]
                } else {
                    set x2 [expr {$inner_right + $width - $offset}]
                }
            }
            lappend tracks [list $net $side $x1 $x2]
        }
        if {![dict exists $sides $rail]} {
            set x [expr {[dict get $risers $rail] + 0.15 - $offset}]
            lappend tracks [list $rail below [expr {$inner_left - $width - $offset}] [expr {$x + 0.25}]]
        }
        set levels [row_levels $plan $tracks]
        lset plans $index [dict merge $plan [dict create tracks $tracks levels $levels]]
    }

    # Vertical placement: rings of one type share an edge; an n-well reaches
    # 0.31 um past its ring, so the other type keeps clear of it
    set cursor 0.0
    set previous ""
    foreach plan $plans index [lsearch -all $plans *] {
        set kind [dict get $plan kind]
        if {$previous ne "" && $previous ne $kind} {
            set cursor [expr {$cursor + $width + 1.6}]
        }
        set bottom [dict get $plan levels bottom]
        set roof [dict get $plan levels roof]
        set inner [list $inner_left [expr {$cursor + $width}] $inner_right \
            [expr {$cursor + $width + $roof - $bottom + 2 * $clearance}]]
        set offset_y [expr {$cursor + $width + $clearance - $bottom}]
        lset plans $index [dict merge $plan [dict create inner $inner offset_y $offset_y]]
        set cursor [lindex $inner 3]
        set previous $kind
    }
    set block_bottom 0.0
    set block_top [expr {$cursor + $width}]

    # Rows, rings and ring ties
    new_cell ${cell}_hierarchy
    if {[file exists $build/mag/$cell.mag]} {
        file delete $build/mag/$cell.mag
    }
    set devices {}
    set keepout {}
    set reach {}
    foreach plan $plans {
        set offset_x [dict get $plan offset_x]
        set offset_y [dict get $plan offset_y]
        set rail [dict get $plan rail]
        set levels [dict get $plan levels levels]
        set row_devices [row_draw ${cell}_[dict get $plan name] $plan [dict get $plan tracks] $levels \
            [expr {[dict get $plan kind] eq "nwell" ? $supply : $ground}]]
        lappend devices {*}$row_devices
        load ${cell}_hierarchy
        box values [snap $offset_x]um [snap $offset_y]um [snap $offset_x]um [snap $offset_y]um
        getcell ${cell}_[dict get $plan name] child 0 0 parent [snap $offset_x]um [snap $offset_y]um

        lassign [dict get $plan inner] ix1 iy1 ix2 iy2
        if {[dict get $plan kind] eq "nwell"} {
            lassign [ring_paint nsd nsc [dict get $plan inner] $width] X1 Y1 X2 Y2
            paint_box nwell [expr {$X1 - 0.31}] [expr {$Y1 - 0.31}] [expr {$X2 + 0.31}] [expr {$Y2 + 0.31}]
        } else {
            lassign [ring_paint psd psc [dict get $plan inner] $width] X1 Y1 X2 Y2
        }
        foreach unit [dict get $plan units] {
            if {[dict get $unit model] ne "cap_cmim"} continue
            set x [expr {$offset_x + [dict get $unit x]}]
            set footprint [expr {[dict get $unit w] + 1.2}]
            foreach {sx sy} [list [expr {$x + 0.3}] 0.3 [expr {$x + 1.62}] [expr {$footprint + 1.42}]] {
                set sy [expr {$sy + $offset_y}]
                lappend keepout [list [expr {$sx - 0.15}] [expr {$sy - 0.25}] [expr {$sx + 0.15}] [expr {$sy + 0.25}]]
            }
        }

        foreach track [dict get $plan tracks] {
            lassign $track net side x1 x2
            set y [expr {[dict get $levels $side,$net] + $offset_y}]
            if {$net eq $rail} {
                foreach x [list [expr {$x1 + $offset_x}] [expr {$x2 + $offset_x}]] {
                    if {abs($x - ($ix1 - $width)) < 1e-6 || abs($x - ($ix2 + $width)) < 1e-6} {
                        set middle [expr {$x < $ix1 ? $ix1 - $width / 2.0 : $ix2 + $width / 2.0}]
                        paint_box via1 [expr {$middle - 0.15}] $y [expr {$middle + 0.15}] [expr {$y + $height}]
                    }
                }
            }
            if {[dict exists $risers $net]} {
                dict lappend reach $net $y
            }
        }
    }

    # Risers with Via2 at their tracks, ports down to the lower edge
    variable labels {}
    set pins {}
    dict for {net x} $risers {
        if {![dict exists $reach $net]} {
            error "block $cell: port $net reaches no track"
        }
        set ys [lsort -real [dict get $reach $net]]
        foreach y $ys {
            paint_box via2 $x $y [expr {$x + 0.3}] [expr {$y + $height}]
        }
        set low [lindex $ys 0]
        set high [expr {max([lindex $ys end] + $height, $low + 0.5)}]
        paint_box metal3 $x $low [expr {$x + 0.3}] $high
        if {$net in $ports} {
            label_at $net metal3 [expr {$x + 0.15}] [expr {$low + 0.15}]
            dict set pins $net [list [expr {$x}] $low $high]
        }
    }

    save_cell ${cell}_hierarchy
    flatten -nolabels $cell
    load $cell
    foreach item $labels {
        label_at {*}$item
    }
    save_cell $cell
    write_gds $cell

    # A ring's rail reaches no device in a row of capacitors alone
    set used [concat {*}[lmap device $devices {dict get $device nets}]]
    write_netlist $build/netlist/$cell.spice $cell [lmap port $ports {expr {$port in $used ? $port : [continue]}}] $devices
    set left [expr {-0.31}]
    set right [expr {$inner_right + $width + 0.31}]
    return [dict create cell $cell ports $ports devices $devices pins $pins \
        bbox [list $left [expr {$block_bottom - 0.31}] $right [expr {$block_top + 0.31}]] \
        labels $labels keepout $keepout]
}

# Assembly: child blocks side by side, bottoms aligned, and one Metal4
# trunk a net across the port risers it joins, with Via3 at each and the
# risers lengthened to reach it. Each trunk takes the free level that needs
# the least lengthening, clear of the capacitors' via stacks, which land on
# Metal4, and of trunks it overlaps. A lengthened riser stays within its
# own block's width, where no other block stands.
#
# children: list of {block result, nets in the order of its ports}.
proc primitives::assemble {cell children ports} {
    variable build
    set gap 1.0
    set right 0.0
    set placed {}
    set keepout {}
    set bottom 1e9
    set top -1e9
    foreach child $children {
        lassign $child result nets
        if {[llength $nets] != [llength [dict get $result ports]]} {
            error "assemble $cell: [dict get $result cell] has ports '[dict get $result ports]', given nets '$nets'"
        }
        lassign [dict get $result bbox] x1 y1 x2 y2
        set offset [expr {$right - $x1}]
        lappend placed [dict create result $result nets $nets offset $offset]
        set right [expr {$x2 + $offset + $gap}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        foreach keep [dict get $result keepout] {
            lassign $keep kx1 ky1 kx2 ky2
            lappend keepout [list [expr {$kx1 + $offset}] $ky1 [expr {$kx2 + $offset}] $ky2]
        }
    }

    # Pins: each port's riser, on its parent net, with its span
    set pins {}
    foreach item $placed {
        set risers [dict get $item result pins]
        foreach port [dict get $item result ports] net [dict get $item nets] {
            if {![dict exists $risers $port]} {
                error "assemble $cell: [dict get $item result cell] has no riser for port $port"
            }
            lassign [dict get $risers $port] x low high
            dict lappend pins $net [list [expr {$x + [dict get $item offset]}] $low $high]
        }
    }

    # Trunk levels, the nets with the most pins first
    set order {}
    dict for {net items} $pins {
        if {[llength $items] < 2 && $net ni $ports} continue
        lappend order [list $net [llength $items]]
    }
    set levels {}
    set used {}
    foreach net [lmap item [lsort -integer -decreasing -index 1 [lsort -index 0 $order]] {lindex $item 0}] {
        set items [dict get $pins $net]
        set xs [lsort -real [lmap item $items {lindex $item 0}]]
        set x1 [lindex $xs 0]
        set x2 [expr {max([lindex $xs end] + 0.3, $x1 + 0.6)}]
        set found ""
        set cost 1e9
        for {set y [expr {$bottom + 0.6}]} {$y + 0.3 <= $top - 0.3} {set y [expr {$y + 0.6}]} {
            set length 0.0
            foreach item $items {
                lassign $item - low high
                set length [expr {$length + max(0, $low - $y, $y + 0.5 - $high)}]
            }
            if {$length >= $cost} continue
            set clear 1
            foreach box [concat $keepout $used] {
                lassign $box bx1 by1 bx2 by2
                if {$x1 < $bx2 + 0.3 && $x2 > $bx1 - 0.3 && $y < $by2 + 0.3 && $y + 0.3 > $by1 - 0.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set found $y
                set cost $length
            }
        }
        if {$found eq ""} {
            error "assemble $cell: no room for the trunk of $net (pins $items)"
        }
        dict set levels $net [list $found $x1 $x2 $items]
        lappend used [list $x1 $found $x2 [expr {$found + 0.3}]]
    }

    new_cell ${cell}_hierarchy
    if {[file exists $build/mag/$cell.mag]} {
        file delete $build/mag/$cell.mag
    }
    foreach item $placed {
        set offset [snap [dict get $item offset]]
        box values ${offset}um 0um ${offset}um 0um
        getcell [dict get $item result cell] child 0 0 parent ${offset}um 0um
    }
    dict for {net level} $levels {
        lassign $level y left right items
        paint_box metal4 $left $y $right [expr {$y + 0.3}]
        foreach item $items {
            lassign $item riser low high
            paint_box via3 $riser $y [expr {$riser + 0.3}] [expr {$y + 0.3}]
            paint_box metal3 $riser [expr {min($low, $y)}] [expr {$riser + 0.3}] [expr {max($high, $y + 0.5)}]
        }
    }

    # Flattened, as a block is, with the port labels on the trunks
    variable labels {}
    save_cell ${cell}_hierarchy
    flatten -nolabels $cell
    load $cell
    dict for {net level} $levels {
        lassign $level y left
        if {$net in $ports} {
            label_at $net metal4 [expr {$left + 0.15}] [expr {$y + 0.15}]
        }
    }
    save_cell $cell
    write_gds $cell

    set channel [open $build/netlist/$cell.spice w]
    puts $channel "* $cell, written by lib/block.tcl\n"
    foreach item $placed {
        puts $channel ".include [dict get $item result cell].spice"
    }
    puts $channel ".subckt $cell [join $ports]"
    foreach item $placed index [lsearch -all $placed *] {
        puts $channel "x$index [join [dict get $item nets]] [dict get $item result cell]"
    }
    puts $channel ".ends $cell"
    close $channel
    return [dict create cell $cell ports $ports labels $labels bbox [list 0 $bottom $right $top]]
}
