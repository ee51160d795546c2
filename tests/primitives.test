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

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
