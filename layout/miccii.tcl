# Cells of the specified block, drawn from the primitive library.

lappend auto_path [file join [pwd] lib]
package require primitives

namespace eval cells {
    variable source [file join [pwd] xschem source]
}

proc cells::description {cell} {
    variable source
    return [primitives::read_description [file join $source $cell.cir]]
}

# Current copy: the 5:11 Z mirror and its cascodes below, the Z source
# above. The replica of the output device is drawn in the buffer.
proc cells::copy_miccii {} {
    set cell copy_miccii
    set d [description $cell]
    set rows [list \
        [list switch [primitives::row_units $d {M9} sequence 0 vss]] \
        [list mirror [primitives::row_units $d {M4 M6} mirror 1 vss]] \
        [list cascode [primitives::row_units $d {M3 M5} mirror 1 vss]] \
        [list source [primitives::row_units $d {M7 M8} sequence 1 vdd]]]
    return [primitives::block $cell $rows ports [dict get $d ports]]
}

# Buffer: the nulling resistor beside the sink and tails, the folding
# cascodes beside the input pairs, the folding PMOS cascodes and switches
# beside the load and the sink bias, and the output device with the copy's
# replica in one mirror beside their cascodes, with the compensation
# capacitor on top. The devices on the first-stage outputs a and m start
# each row, so that those nets stay at the left edge. Each input device is
# drawn in two units so that both pairs take a common-centroid ABBA order.
# Every other device keeps the fingers of its description, since narrower
# fingers carry a different current (doc/layout.rst).
proc cells::buffer {} {
    set cell buffer
    set d [description $cell]
    set rows [list \
        [list tails [concat \
            [primitives::row_units $d {R1:8} sequence 0 vss] \
            [primitives::row_units $d {M22 M17} mirror 1 vss] \
            [primitives::row_units $d {M5 M6} mirror 1 vss] \
            [primitives::row_units $d {M18 M19 M23} sequence 0 vss]]] \
        [list pairs [concat \
            [primitives::row_units $d {M7 M8} mirror 1 vss] \
            [primitives::row_units $d {M1:2 M2:2} pair 1 vss] \
            [primitives::row_units $d {M3:2 M4:2} pair 1 vss]]] \
        [list upper [concat \
            [primitives::row_units $d {M9 M10} mirror 1 vdd] \
            [primitives::row_units $d {M13 M14} sequence 0 vdd] \
            [primitives::row_units $d {M11 M12} mirror 1 vdd] \
            [primitives::row_units $d {M20 M21} mirror 1 vdd] \
            [primitives::row_units $d {M24} sequence 0 vdd]]] \
        [list output [concat \
            [primitives::row_units $d {M15 M25} mirror 1 vdd] \
            [primitives::row_units $d {M16 M26} mirror 1 vdd]]] \
        [list capacitor [primitives::row_units $d {C1} sequence 0 vss]]]
    return [primitives::block $cell $rows ports [dict get $d ports]]
}

# Bias: the resistors beside the constant-gm loop, whose single fingers of
# 8 and 32 um are as tall as the folded resistors, the cascode lines, the
# reference mirror beside the loop's replicas, and the switches below, the
# PMOS mirror beside its switches, the cascode lines and the sources above,
# and the capacitors on top. The loop keeps its described fingers: drawn in
# units of 4 um it carried 4.6% less supply at ff_hot_rcmin, and the
# gyrator, which shares the bias, no longer returned from an overload at
# ss_hot_rcmin with those fingers on its schematic (doc/layout.rst).
proc cells::bias {} {
    set cell bias
    set d [description $cell]
    set rows [list \
        [list resistors [concat \
            [primitives::row_units $d {R1:3 R2:3 R3:3 R4:3 R5:2 R6:2} sequence 1 vss] \
            [primitives::row_units $d {M22 M23} mirror 1 vss]]] \
        [list cascodes [primitives::row_units $d {M10 M50} mirror 0 vss]] \
        [list reference [concat \
            [primitives::row_units $d {M4 M6 M12 M19 M52} mirror 1 vss] \
            [primitives::row_units $d {M30 M34} mirror 1 vss] \
            [primitives::row_units $d {M35 M36 M39 M32} sequence 0 vss]]] \
        [list switches [concat \
            [primitives::row_units $d {M2 M5 M11 M18 M27 M31 M51 M43 M45 M47 M53} sequence 0 vss] \
            [primitives::row_units $d {M16 M17} sequence 0 vss]]] \
        [list mirror [concat \
            [primitives::row_units $d {M7 M9 M15 M48} mirror 1 vdd] \
            [primitives::row_units $d {M24 M25} mirror 1 vdd] \
            [primitives::row_units $d {M38} sequence 0 vdd] \
            [primitives::row_units $d {M1 M3 M8 M14 M21 M28 M40 M42 M44 M46 M49 M55} sequence 0 vdd]]] \
        [list pcascodes [primitives::row_units $d {M13 M54 M20} mirror 0 vdd]] \
        [list sources [primitives::row_units $d {M26 M29 M33 M37 M41} sequence 0 vdd]] \
        [list capacitors [primitives::row_units $d {C1 C2 C3} sequence 0 vss]]]
    return [primitives::block $cell $rows ports [dict get $d ports]]
}

# Conveyor: bias, buffer and copy side by side, and the cancelling
# capacitor in a ring of its own at the left (doc/layout.rst gives why the
# copy does not stand above the buffer).
proc cells::conveyor_miccii {} {
    set cell conveyor_miccii
    set d [description $cell]
    set cancel [primitives::block ${cell}_cancel \
        [list [list capacitor [primitives::row_units $d {C1} sequence 0 vss]]] \
        ports {y qn vss}]
    set children [list [list $cancel {y qn vss}]]
    foreach name {X1 X2 X3} {
        set instance [dict get $d instances $name]
        set child [dict get $instance cell]
        lappend children [list [$child] [dict get $instance nets]]
    }
    return [primitives::assemble $cell $children [dict get $d ports]]
}

# R1, R2 and the pin resistor in one array with a dummy at each end. Each
# resistor's units and sizes come from the cell description: the chain of
# rppd from NAMEa to NAMEb, so that a description drawing R2 with two units
# draws them here too.
proc cells::miccii_resistors {} {
    set devices [dict values [dict get [description miccii_resistors] devices]]
    set entries {}
    foreach name {r1 r2 pin} {
        set net ${name}a
        set chain {}
        while {$net ne "${name}b"} {
            set next ""
            foreach device $devices {
                lassign [dict get $device nets] first second
                if {[dict get $device name] in $chain} continue
                if {$first eq $net} {
                    set next $second
                } elseif {$second eq $net} {
                    set next $first
                } else {
                    continue
                }
                lappend chain [dict get $device name]
                set unit $device
                break
            }
            if {$next eq ""} {
                error "miccii_resistors: no rppd chain from ${name}a to ${name}b"
            }
            set net $next
        }
        set entry [list name $name units [llength $chain] connect series]
        if {$name eq "pin"} {
            lappend entry w [dict get $unit w] l [dict get $unit l]
        } else {
            set w [dict get $unit w]
            set l [dict get $unit l]
        }
        lappend entries $entry
    }
    set core [primitives::resistors miccii_resistors_core w $w l $l resistors $entries]
    return [primitives::enclose miccii_resistors $core]
}

# The 2 pF array in its ring. Its value, not a ratio, matters, so the
# dummies are only as deep as the narrowest the primitive draws clean,
# which keeps every active unit's edge as it is inside the array.
proc cells::capacitor {} {
    return [primitives::enclose capacitor [primitives::capacitors capacitor_core w 9.08 rows 4 columns 4 dummy 2.04]]
}

# Build the cells named in CELLS, or all
set all {capacitor miccii_resistors conveyor_miccii}
set only [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : $all}]
drc off
crashbackups stop
set status 0
foreach cell $only {
    if {[catch {cells::$cell} message]} {
        puts stderr "CELL FAILED $cell: $::errorInfo"
        set status 1
    }
}
if {$status} {
    exit 1
}
quit -noprompt
