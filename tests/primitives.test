# Tests of the primitive library's netlist writer and layout arguments.

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. lib primitives.tcl]

proc centroid {order name} {
    set sum 0.0
    set count 0
    foreach unit $order position [lsearch -all $order *] {
        if {$unit eq $name} {
            set sum [expr {$sum + $position}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

proc swap {order} {
    return [string map {A B B A} $order]
}

# Interleaving

test interleave-counts {every unit placed, in both orders} -body {
    set bad {}
    for {set a 1} {$a <= 12} {incr a} {
        for {set b 1} {$b <= 24} {incr b} {
            set order [primitives::interleave $a $b]
            if {[llength [lsearch -all $order A]] != $a || [llength [lsearch -all $order B]] != $b} {
                lappend bad "$a:$b"
            }
        }
    }
    set bad
} -result {}

test interleave-centroid {centroids within one pitch, equal when the smaller group is even} -body {
    set bad {}
    for {set a 1} {$a <= 12} {incr a} {
        for {set b 1} {$b <= 24} {incr b} {
            set order [primitives::interleave $a $b]
            set offset [expr {abs([centroid $order A] - [centroid $order B])}]
            if {$offset > 1.0 || (min($a, $b) % 2 == 0 && $offset > 1e-9)} {
                lappend bad "$a:$b"
            }
        }
    }
    set bad
} -result {}

test interleave-even-symmetric {an even group is mirror symmetric} -body {
    primitives::interleave 2 4
} -result {B A B B A B}

test interleave-equal {equal groups nest} -body {
    primitives::interleave 2 2
} -result {B A A B}

test interleave-order {swapping the counts swaps the names} -body {
    list [expr {[primitives::interleave 11 5] eq [swap [primitives::interleave 5 11]]}] \
        [expr {[primitives::interleave 4 2] eq [swap [primitives::interleave 2 4]]}]
} -result {1 1}

test interleave-one {one unit each is the smallest row} -body {
    primitives::interleave 1 1
} -result {A B}

test interleave-zero {zero units refused} -body {
    primitives::interleave 0 3
} -returnCodes error -result {first unit count must be a positive integer, got '0'}

test interleave-fraction {a fraction refused} -body {
    primitives::interleave 2 1.5
} -returnCodes error -result {second unit count must be a positive integer, got '1.5'}

test interleave-garbled {a word refused} -body {
    primitives::interleave two 3
} -returnCodes error -match glob -result {first unit count must be*}

# Device records

test device-smallest {a tiny positive size passes} -body {
    dict get [primitives::device_record m1 sg13_lv_nmos {d g s b} {w 0.001 l 0.13 ng 1}] sizes
} -result {w 0.001 l 0.13 ng 1}

test device-zero-width {zero width refused} -body {
    primitives::device_record m1 sg13_lv_nmos {d g s b} {w 0 l 0.13 ng 1}
} -returnCodes error -result {m1 w must be a positive number, got '0'}

test device-negative-length {negative length refused} -body {
    primitives::device_record m1 sg13_lv_pmos {d g s b} {w 1 l -0.13 ng 1}
} -returnCodes error -result {m1 l must be a positive number, got '-0.13'}

test device-garbled-size {a word for a size refused} -body {
    primitives::device_record r1 rppd {a b sub} {w 0.5 l wide b 0}
} -returnCodes error -result {r1 l must be a positive number, got 'wide'}

test device-unknown-model {another kit's model refused} -body {
    primitives::device_record m1 nokit_nmos {d g s b} {w 1 l 1}
} -returnCodes error -result {unknown device model 'nokit_nmos'}

test device-net-count {a missing net refused} -body {
    primitives::device_record m1 sg13_lv_nmos {d g s} {w 1 l 1 ng 1}
} -returnCodes error -match glob -result {m1: sg13_lv_nmos takes 4 nets*}

test device-net-name {a bad net name refused} -body {
    primitives::device_record c1 cap_cmim {top bot-1} {w 5 l 5}
} -returnCodes error -result {c1: bad net name 'bot-1'}

test device-missing-size {a missing size refused} -body {
    primitives::device_record c1 cap_cmim {top bot} {w 5}
} -returnCodes error -result {c1: cap_cmim needs l}

test device-extra-size {a parameter of no model refused} -body {
    primitives::device_record c1 cap_cmim {top bot} {w 5 l 5 m 2}
} -returnCodes error -result {c1: cap_cmim takes no parameter 'm'}

# Netlist text

proc pair_devices {} {
    return [list \
        [primitives::device_record m1 sg13_lv_nmos {in in s b} {w 2 l 1 ng 1}] \
        [primitives::device_record m2 sg13_lv_nmos {out in s b} {w 2 l 1 ng 1}]]
}

test netlist-text {one line per unit, no m=} -body {
    primitives::netlist_text mirror_test {in out s b} [pair_devices]
} -result {* mirror_test, written by lib/primitives.tcl

.subckt mirror_test in out s b
Xm1 in in s b sg13_lv_nmos w=2u l=1u ng=1
Xm2 out in s b sg13_lv_nmos w=2u l=1u ng=1
.ends mirror_test
}

test netlist-repeated-device {a repeated device name refused} -body {
    set devices [pair_devices]
    lappend devices [lindex $devices 0]
    primitives::netlist_text mirror_test {in out s b} $devices
} -returnCodes error -result {mirror_test: repeated device name 'm1'}

test netlist-loose-port {a port that reaches no device refused} -body {
    primitives::netlist_text mirror_test {in out s b cas} [pair_devices]
} -returnCodes error -result {mirror_test: port 'cas' reaches no device}

test netlist-repeated-port {a repeated port refused} -body {
    primitives::netlist_text mirror_test {in out s s b} [pair_devices]
} -returnCodes error -result {mirror_test: repeated port in 'in out s s b'}

test netlist-no-ports {no ports refused} -body {
    primitives::netlist_text mirror_test {} [pair_devices]
} -returnCodes error -result {mirror_test: no ports}

test netlist-no-devices {no devices refused} -body {
    primitives::netlist_text mirror_test {in out} {}
} -returnCodes error -result {mirror_test: no devices}

test netlist-cell-name {a bad cell name refused} -body {
    primitives::netlist_text 1mirror {in out s b} [pair_devices]
} -returnCodes error -result {bad cell name '1mirror'}

test netlist-file {the file holds the text} -setup {
    set file [makeFile {} mirror_test.spice]
} -body {
    primitives::write_netlist $file mirror_test {in out s b} [pair_devices]
    set channel [open $file]
    set text [read $channel]
    close $channel
    expr {$text eq [primitives::netlist_text mirror_test {in out s b} [pair_devices]]}
} -cleanup {
    removeFile mirror_test.spice
} -result 1

# Ring arguments

test ring-width-rule {a ring of 0.30 um passes} -body {
    primitives::ring_args {0 0 10 10} 0.30
} -result {}

test ring-width-below {a ring 5 nm under 0.30 um refused} -body {
    primitives::ring_args {0 0 10 10} 0.295
} -returnCodes error -result {ring width 0.295 is below the 0.30 um a contact row needs}

test ring-empty-box {an empty inner box refused} -body {
    primitives::ring_args {0 0 10 0} 0.36
} -returnCodes error -result {inner box '0 0 10 0' is empty}

test ring-short-box {three numbers refused} -body {
    primitives::ring_args {0 0 10} 0.36
} -returnCodes error -result {inner box needs four numbers, got '0 0 10'}

test ring-garbled-box {a word in the box refused} -body {
    primitives::ring_args {0 0 ten 10} 0.36
} -returnCodes error -result {inner box holds a non-number 'ten'}

test ring-garbled-width {a word for the width refused} -body {
    primitives::ring_args {0 0 10 10} wide
} -returnCodes error -result {width must be a positive number, got 'wide'}


# Pair order

test pair-order-abba {two units per side give ABBA} -body {
    primitives::pair_order 2 1 0
} -result {A B B A}

test pair-order-rows {odd rows are swapped} -body {
    list [primitives::pair_order 4 2 0] [primitives::pair_order 4 2 1]
} -result {{A B B A} {B A A B}}

test pair-order-centroid {common centroid over all rows} -body {
    set bad {}
    foreach {units rows} {2 1 4 1 6 1 2 2 4 2 6 2 8 2 10 2 4 4} {
        set sum {A 0.0 B 0.0}
        for {set row 0} {$row < $rows} {incr row} {
            set order [primitives::pair_order $units $rows $row]
            foreach unit $order position [lsearch -all $order *] {
                dict set sum $unit [expr {[dict get $sum $unit] + $position + 100 * $row}]
            }
        }
        if {abs([dict get $sum A] - [dict get $sum B]) > 1e-9} {
            lappend bad "$units:$rows"
        }
    }
    set bad
} -result {}

test pair-order-odd-one-row {an odd count in one row refused} -body {
    primitives::pair_order 3 1 0
} -returnCodes error -result {pair with 3 units per side in each row needs an even number of rows}

test pair-order-odd-three-rows {an odd count per row over three rows refused} -body {
    primitives::pair_order 3 3 0
} -returnCodes error -result {pair with 1 units per side in each row needs an even number of rows}

test pair-order-uneven {units that do not divide into the rows refused} -body {
    primitives::pair_order 3 2 0
} -returnCodes error -result {pair units per side (3) must divide into 2 rows}

test pair-order-zero {zero units refused} -body {
    primitives::pair_order 0 1 0
} -returnCodes error -result {pair units must be a positive integer, got '0'}

test pair-order-one {one unit per side over two rows passes} -body {
    list [primitives::pair_order 2 2 0] [primitives::pair_order 2 2 1]
} -result {{A B} {B A}}

# Unit options of the MOS primitives

test units-type {another device type refused} -body {
    primitives::check_units pair rppd 2 1 1
} -returnCodes error -result {pair type must be sg13_lv_nmos or sg13_lv_pmos, got 'rppd'}

test units-no-dummies {zero dummies pass} -body {
    primitives::check_units mirror sg13_lv_pmos 2 1 0
} -result {}

test units-negative-dummies {one dummy below zero refused} -body {
    primitives::check_units mirror sg13_lv_nmos 2 1 -1
} -returnCodes error -result {dummies must be a non-negative integer, got '-1'}

test units-zero-length {zero length refused} -body {
    primitives::check_units pair sg13_lv_nmos 2 0 1
} -returnCodes error -result {l must be a positive number, got '0'}

# Refusal limits of the drawn sizes

test limits-mos-width {w at 0.30 um passes, 5 nm under is refused} -body {
    list [primitives::check_units mirror sg13_lv_nmos 0.30 1 1] \
        [catch {primitives::check_units pair sg13_lv_pmos 0.295 1 1} message] $message
} -result {{} 1 {w must be at least 0.30 um (the generator's contact width), got 0.295}}

test limits-mos-length {l at the kit's 0.13 um passes, 5 nm under is refused} -body {
    list [primitives::check_units pair sg13_lv_pmos 1 0.13 1] \
        [catch {primitives::check_units mirror sg13_lv_nmos 1 0.125 1} message] $message
} -result {{} 1 {l must be at least 0.13 um (the kit's sg13_lv_nmos limit), got 0.125}}

test limits-mirror-proc {the mirror refuses before drawing} -body {
    primitives::mirror refused type sg13_lv_pmos w 0.29 l 1 cascode 1
} -returnCodes error -result {w must be at least 0.30 um (the generator's contact width), got 0.29}

test limits-pair-proc {the pair refuses before drawing} -body {
    primitives::pair refused type sg13_lv_nmos w 1 l 0.12
} -returnCodes error -result {l must be at least 0.13 um (the kit's sg13_lv_nmos limit), got 0.12}

test limits-device-rppd {an rppd 5 nm under the kit's 0.5 um is refused} -body {
    primitives::device rppd r1 0 0 w 0.495 l 2
} -returnCodes error -result {w must be at least 0.5 um (the kit's rppd limit), got 0.495}

test limits-device-cmim {a cap_cmim over the generator's 30 um is refused} -body {
    primitives::device cap_cmim c1 0 0 w 30.01 l 10
} -returnCodes error -result {w must be at most 30 um (the kit's cap_cmim limit), got 30.01}

test limits-device-mos {a gate 5 nm under the kit's 0.13 um is refused} -body {
    primitives::device sg13_lv_pmos m1 0 0 w 1 l 0.125
} -returnCodes error -result {l must be at least 0.13 um (the kit's sg13_lv_pmos limit), got 0.125}

test limits-resistors-width {a resistor array 5 nm under the kit's width is refused} -body {
    primitives::resistors refused w 0.495 l 2 resistors {{name r1 units 1 connect series}}
} -returnCodes error -result {w must be at least 0.5 um (the kit's rppd limit), got 0.495}

test limits-resistors-length {a resistor array 5 nm under the kit's length is refused} -body {
    primitives::resistors refused w 1 l 0.495 resistors {{name r1 units 1 connect series}}
} -returnCodes error -result {l must be at least 0.5 um (the kit's rppd limit), got 0.495}

test limits-resistors-own {an own-size resistor under the kit's length is refused} -body {
    primitives::resistors refused w 1 l 2 resistors {{name r1 units 1 connect series} {name pin units 1 connect series w 3 l 0.49}}
} -returnCodes error -result {pin l must be at least 0.5 um (the kit's rppd limit), got 0.49}

test limits-capacitors-width {a unit 10 nm under 2.3 um is refused} -body {
    primitives::capacitors refused w 2.29 rows 1 columns 2
} -returnCodes error -result {w must lie between 2.3 and 30 um, got 2.29}

test limits-capacitors-garbled {a word for the unit is refused} -body {
    primitives::capacitors refused w wide rows 1 columns 2
} -returnCodes error -result {w must be a positive number, got 'wide'}

test limits-capacitors-dummy-floor {a dummy 10 nm under 2.04 um is refused} -body {
    primitives::capacitors refused w 9.08 rows 4 columns 4 dummy 2.03
} -returnCodes error -result {dummy must be at least 2.04 um (the corner strips' TopMetal1 width), got 2.03}

test limits-capacitors-dummy-above {a dummy 10 nm over the unit is refused} -body {
    primitives::capacitors refused w 6 rows 2 columns 3 dummy 6.01
} -returnCodes error -result {dummy must be at most 6 um (the unit's side w), got 6.01}

test limits-capacitors-dummy-grid {a dummy off the 0.01 um grid is refused} -body {
    primitives::capacitors refused w 9.08 rows 4 columns 4 dummy 2.305
} -returnCodes error -result {dummy must be a multiple of 0.01 um, got 2.305}

test limits-capacitors-dummy-zero {a dummy of zero is refused} -body {
    primitives::capacitors refused dummy 0
} -returnCodes error -result {dummy must be a positive number, got '0'}

test limits-capacitors-dummy-garbled {a word for the dummy is refused} -body {
    primitives::capacitors refused w 9.08 dummy small
} -returnCodes error -result {dummy must be a positive number, got 'small'}

# Row order

test row-order-mirror {a 5:11 mirror places every unit, centroids within one unit} -body {
    set order [primitives::row_order mirror {5 11}]
    list [llength [lsearch -all $order 0]] [llength [lsearch -all $order 1]] \
        [expr {abs([centroid $order 0] - [centroid $order 1]) <= 1.0}]
} -result {5 11 1}

test row-order-pair {two units a side give ABBA} -body {
    primitives::row_order pair {2 2}
} -result {0 1 1 0}

test row-order-pair-unequal {a pair of unequal counts refused} -body {
    primitives::row_order pair {2 3}
} -returnCodes error -result {a pair row needs two groups of equal count, got '2 3'}

test row-order-pair-odd {an odd count a side refused} -body {
    primitives::row_order pair {3 3}
} -returnCodes error -result {pair with 3 units per side in each row needs an even number of rows}

test row-order-unknown {an unknown order refused} -body {
    primitives::row_order spiral {2 2}
} -returnCodes error -result {unknown row order 'spiral'}

test row-order-sequence {groups kept in order} -body {
    primitives::row_order sequence {2 1 3}
} -result {0 0 1 2 2 2}

# Row units

test row-unit-model {an unknown model refused} -body {
    primitives::row_unit m1 sg13_lv_nfet 1 1 {d g s}
} -returnCodes error -result {m1: unknown model 'sg13_lv_nfet'}

test row-unit-net-count {a MOS with its body net refused} -body {
    primitives::row_unit m1 sg13_lv_nmos 1 1 {d g s b}
} -returnCodes error -result {m1: sg13_lv_nmos takes 3 nets, got 'd g s b'}

test row-unit-cmim-square {a cap_cmim that is not square refused} -body {
    primitives::row_unit c1 cap_cmim 5 6 {plus minus}
} -returnCodes error -result {c1: cap_cmim units must be square, got w 5 and l 6}

test row-unit-cmim-small {a cap_cmim 50 nm under 2.1 um refused} -body {
    primitives::row_unit c1 cap_cmim 2.05 2.05 {plus minus}
} -returnCodes error -result {c1: cap_cmim side must be at least 2.1 um for its TopMetal1 strap, got 2.05}

test row-unit-mos-width {w at 0.30 um passes, 5 nm under is refused} -body {
    list [dict get [primitives::row_unit m1 sg13_lv_pmos 0.30 1 {d g s}] w] \
        [catch {primitives::row_unit m1 sg13_lv_nmos 0.295 1 {d g s}} message] $message
} -result {0.30 1 {w must be at least 0.30 um (the generator's contact width), got 0.295}}

# Cell descriptions

test description-devices {devices and an instance with their nets and sizes} -setup {
    set file [makeFile {* row description
.subckt cell in out vdd vss
M1 out in vss vss sg13_lv_nmos w=8u l=1u ng=5
R1 in mid vss rppd w=0.5u l=40u b=0
C1 out vss cap_cmim w=5u l=5u
X1 in out vdd vss buffer
.ends} row_description.cir]
} -body {
    set description [primitives::read_description $file]
    list [dict get $description cell] [dict get $description ports] \
        [dict get $description devices M1] [dict get $description devices R1] \
        [dict get $description devices C1] [dict get $description instances X1]
} -cleanup {
    removeFile row_description.cir
} -result {cell {in out vdd vss} {name M1 model sg13_lv_nmos nets {out in vss vss} w 8 l 1 ng 5} {name R1 model rppd nets {in mid vss} w 0.5 l 40 ng 1} {name C1 model cap_cmim nets {out vss} w 5 l 5 ng 1} {name X1 cell buffer nets {in out vdd vss}}}

test description-garbled-parameter {a parameter that is not a number refused} -setup {
    set file [makeFile {.subckt cell in out vss
M1 out in vss vss sg13_lv_nmos w=abc l=1u ng=1
.ends} row_description.cir]
} -body {
    primitives::read_description $file
} -cleanup {
    removeFile row_description.cir
} -returnCodes error -match glob -result {*: unparsed parameter 'w=abc' in 'M1 out in vss vss sg13_lv_nmos w=abc l=1u ng=1'}

test description-multiplier {m= refused, as it would hide repeated devices} -setup {
    set file [makeFile {.subckt cell in out vss
M1 out in vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends} row_description.cir]
} -body {
    primitives::read_description $file
} -cleanup {
    removeFile row_description.cir
} -returnCodes error -match glob -result {*: unknown parameter 'm=2' in *}

test description-no-subckt {a file with no .subckt refused} -setup {
    set file [makeFile {M1 out in vss vss sg13_lv_nmos w=1u l=1u ng=1} row_description.cir]
} -body {
    primitives::read_description $file
} -cleanup {
    removeFile row_description.cir
} -returnCodes error -match glob -result {*row_description.cir holds no .subckt}

test description-missing {a missing file refused} -body {
    primitives::read_description [file join [temporaryDirectory] absent.cir]
} -returnCodes error -match glob -result {no cell description *absent.cir}

# Units of a device

test device-units-fingers {w 8 in five fingers gives five units of 1.6} -body {
    set units [primitives::device_units {name m1 model sg13_lv_nmos nets {d g s b} w 8 l 1 ng 5}]
    list [lmap unit $units {dict get $unit w}] [lsort -unique [lmap unit $units {dict get $unit nets}]]
} -result {{1.6 1.6 1.6 1.6 1.6} {{d g s}}}

test device-units-count {a count of two gives two units of 4} -body {
    set units [primitives::device_units {name m1 model sg13_lv_nmos nets {d g s b} w 8 l 1 ng 5} 2]
    lmap unit $units {dict get $unit w}
} -result {4 4}

test device-units-rppd-series {an rppd of l 40 in four units of 10 in series} -body {
    set units [primitives::device_units {name r1 model rppd nets {a b sub} w 0.5 l 40 ng 1} 4]
    set holders {}
    foreach unit $units index {0 1 2 3} {
        foreach net [dict get $unit nets] {
            dict lappend holders $net $index
        }
    }

    # Ends on the device's nets, each inner net new and on two neighbours
    set inner [dict remove $holders a b]
    list [lmap unit $units {expr {[dict get $unit l] == 10}}] \
        [dict get $holders a] [dict get $holders b] \
        [lsort [dict values $inner]] [expr {"sub" in [dict keys $inner]}]
} -result {{1 1 1 1} 0 3 {{0 1} {1 2} {2 3}} 0}

test device-units-zero {a finger count of 0 refused} -body {
    primitives::device_units {name m1 model sg13_lv_nmos nets {d g s b} w 8 l 1 ng 5} 0
} -returnCodes error -result {m1: finger count must be a positive integer, got '0'}

test device-units-cmim {a cap_cmim cannot be split} -body {
    primitives::device_units {name c1 model cap_cmim nets {plus minus} w 5 l 5 ng 1} 2
} -returnCodes error -result {c1: a cap_cmim cannot be split}

# Track levels

proc track_levels {tracks} {
    set result [primitives::row_levels {top 2.0} $tracks]
    set levels {}
    foreach key [lsort [dict keys [dict get $result levels]]] {
        lappend levels $key [format %.3f [dict get $result levels $key]]
    }
    return [list $levels [format %.3f [dict get $result bottom]] [format %.3f [dict get $result roof]]]
}

test row-levels-overlap {overlapping tracks on one side take two levels, either order} -body {
    list [track_levels {{a below 0 2} {b below 1 3}}] [track_levels {{b below 1 3} {a below 0 2}}]
} -result {{{below,a -0.600 below,b -1.200} -1.200 2.000} {{below,a -0.600 below,b -1.200} -1.200 2.000}}

test row-levels-apart {tracks 0.3 um apart share a level, either order} -body {
    list [track_levels {{a below 0 2.35} {b below 2.65 4}}] [track_levels {{b below 2.65 4} {a below 0 2.35}}]
} -result {{{below,a -0.600 below,b -0.600} -0.600 2.000} {{below,a -0.600 below,b -0.600} -0.600 2.000}}

test row-levels-same-start {overlapping tracks of one start take the same levels in either order} -body {
    set first [track_levels {{a below 0 2} {b below 0 3}}]
    set second [track_levels {{b below 0 3} {a below 0 2}}]
    expr {$first eq $second ? "same" : "'$first' against '$second'"}
} -result same

test row-levels-steps {below from -0.6 down, above from the top + 0.5 up, by 0.6} -body {
    track_levels {{a below 0 2} {b below 1 3} {c below 2 4} {d above 0 2} {e above 1 3}}
} -result {{above,d 2.500 above,e 3.100 below,a -0.600 below,b -1.200 below,c -1.800} -1.800 3.400}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
