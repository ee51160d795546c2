# Tests of the Tcl inductor model.

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. analysis model.tcl]

proc figure {result name format} {
    return [format $format [dict get $result $name]]
}

# Published values, at omega = 1e7 rad/s

set published [inductor_model::figures 1.02 0.967 1e-3 100e-12 [expr {1e7 / (2 * acos(-1))}]]

test published-lp {Lp = 94.8 uH} -body {
    format %.1f [expr {[dict get $published lp] * 1e6}]
} -result 94.8

test published-rp {Rp = 43.18 kOhm} -body {
    format %.2f [expr {[dict get $published rp] * 1e-3}]
} -result 43.18

test published-ql {QL = 45.5} -body {
    figure $published ql %.1f
} -result 45.5

# Our design point at 1 MHz

set design [inductor_model::figures 1.1 1 50e-6 2e-12 1e6]

test design-lp {Lp = 0.733 mH} -body {
    format %.3f [expr {[dict get $design lp] * 1e3}]
} -result 0.733

test design-rp {Rp = 110 kOhm} -body {
    format %.1f [expr {[dict get $design rp] * 1e-3}]
} -result 110.0

test design-ql {QL = 23.9} -body {
    figure $design ql %.1f
} -result 23.9

test design-region {positive loss} -body {
    dict get $design region
} -result positive_resistance

# Region boundaries, just either side and on them

proc regions {beta} {
    set boundary [inductor_model::rp_boundary $beta]
    set names {}
    foreach edge [list 0.0 0.5 $boundary] {
        foreach step {-1e-9 0 1e-9} {
            lappend names [inductor_model::region [expr {$edge + $step}] $beta]
        }
    }
    return $names
}

set expected [list inverted short negative_inductance negative_inductance resistive \
    negative_resistance negative_resistance lossless positive_resistance]

test regions-beta-1 {boundaries at 0, 0.5 and 1} -body {
    regions 1
} -result $expected

test regions-beta-0967 {boundaries at 0, 0.5 and 1.0084} -body {
    regions 0.967
} -result $expected

test boundary-beta-0967 {Rp boundary moves with beta} -body {
    format %.4f [inductor_model::rp_boundary 0.967]
} -result 1.0084

test boundary-not-one {alpha 1.001 at beta 0.967 has negative Rp} -body {
    set result [inductor_model::figures 1.001 0.967 1e-3 100e-12 1e6]
    list [dict get $result region] [format %.1f [expr {[dict get $result rp] * 1e-3}]]
} -result {negative_resistance -66.6}

test rp-sign-either-side {Rp changes sign across the boundary} -body {
    set boundary [inductor_model::rp_boundary 0.967]
    set below [dict get [inductor_model::figures [expr {$boundary - 1e-6}] 0.967 50e-6 2e-12 1e6] rp]
    set above [dict get [inductor_model::figures [expr {$boundary + 1e-6}] 0.967 50e-6 2e-12 1e6] rp]
    list [expr {$below < 0}] [expr {$above > 0}]
} -result {1 1}

# Finite figures everywhere

test finite-every-alpha {finite Lp, Rp and QL at and near every boundary} -body {
    set bad {}
    foreach beta {1 0.967} {
        set boundary [inductor_model::rp_boundary $beta]
        foreach alpha [list -1 0 1e-12 0.4999999 0.5 0.5000001 $boundary 1.1 10] {
            set result [inductor_model::figures $alpha $beta 50e-6 2e-12 1e6]
            foreach name {lp rp ql} {
                set value [dict get $result $name]
                if {![string is double -strict $value] || [string match -nocase *inf* $value] || $value != $value} {
                    lappend bad "$alpha $beta $name $value"
                }
            }
        }
    }
    set bad
} -result {}

test half-is-open {alpha 0.5 opens Lp and gives QL 0} -body {
    set result [inductor_model::figures 0.5 1 50e-6 2e-12 1e6]
    list [expr {[dict get $result lp] == $inductor_model::open}] [dict get $result ql] [dict get $result region]
} -result {1 0.0 resistive}

# Input checks

test reject-word {a word for alpha} -body {
    inductor_model::figures one 1 50e-6 2e-12 1e6
} -returnCodes error -result {alpha must be a finite decimal number, got 'one'}

test reject-empty {an empty beta} -body {
    inductor_model::figures 1.1 {} 50e-6 2e-12 1e6
} -returnCodes error -result {beta must be a finite decimal number, got ''}

test reject-infinite {an infinite C} -body {
    inductor_model::figures 1.1 1 50e-6 Inf 1e6
} -returnCodes error -result {C must be a finite decimal number, got 'Inf'}

test reject-overflow {a C beyond a double} -body {
    inductor_model::figures 1.1 1 50e-6 1e400 1e6
} -returnCodes error -result {C must be a finite decimal number, got '1e400'}

test reject-negative-g {a negative G} -body {
    inductor_model::figures 1.1 1 -50e-6 2e-12 1e6
} -returnCodes error -result {G must be positive, got '-5e-5'}

test reject-zero-frequency {a zero frequency} -body {
    inductor_model::figures 1.1 1 50e-6 2e-12 0
} -returnCodes error -result {frequency must be positive, got '0.0'}

test reject-negative-beta {a negative beta} -body {
    inductor_model::region 1.1 -0.967
} -returnCodes error -result {beta must be positive, got '-0.967'}

test accept-negative-alpha {a negative alpha is a region} -body {
    inductor_model::region -1.1 1
} -result inverted

# Command line

set script [file join [file dirname [info script]] .. analysis model.tcl]

test command-line {name = number lines} -body {
    exec tclsh $script 1.1 1 50e-6 2e-12 1e6
} -result "model_lp_uh = 733.333\nmodel_rp_kohm = 110\nmodel_ql = 23.8732\nmodel_region = 7"

test command-line-missing {a missing argument fails} -body {
    exec tclsh $script 1.1 1 50e-6 2e-12
} -returnCodes error -match glob -result {*usage*}

test command-line-garbled {a garbled argument fails} -body {
    exec tclsh $script 1.1 1 50u 2e-12 1e6
} -returnCodes error -match glob -result {*G must be a finite decimal number*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
