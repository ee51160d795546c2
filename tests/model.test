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

# Gyrator: alpha = beta = 1, G = 50 uS, C = 2 pF, 1 MHz, and its losses one at a time

proc gyrator {args} {
    set defaults {alpha_a 1 beta_a 1 alpha_b 1 beta_b 1 g 50e-6 c 2e-12 cn 0 gn 0 gl 0 rs 0 frequency 1e6}
    set values [dict merge $defaults $args]
    return [inductor_model::gyrator_figures {*}[dict values $values]]
}

proc finite {result} {
    set bad {}
    dict for {name value} $result {
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || $value != $value
                || abs($value) > $inductor_model::open} {
            lappend bad "$name $value"
        }
    }
    return $bad
}

test gyrator-hand-lp {Lp = C/G^2 = 0.8 mH} -body {
    format %.12g [expr {[dict get [gyrator] lp] * 1e3}]
} -result 0.8

test gyrator-hand-lossless {no loss opens Rp and QL} -body {
    set result [gyrator]
    list [expr {[dict get $result rp] == $inductor_model::open}] [expr {[dict get $result ql] == $inductor_model::open}]
} -result {1 1}

test gyrator-hand-cn {Cn = 0.5 pF adds to C, Lp = 1 mH} -body {
    format %.12g [expr {[dict get [gyrator cn 0.5e-12] lp] * 1e3}]
} -result 1

test gyrator-hand-gn {Gn = 0.1 uS: 40 Ohm in series, QL = omega C/Gn = 125.66} -body {
    set result [gyrator gn 0.1e-6]
    list [format %.6f [expr {[dict get $result lp] * 1e3}]] [figure $result ql %.2f] \
        [format %.1f [expr {[dict get $result rp] * 1e-3}]]
} -result {0.800000 125.66 631.7}

test gyrator-hand-rs {Rs = 100 Ohm: QL = omega Lp/Rs = 50.27} -body {
    set result [gyrator rs 100]
    list [format %.6f [expr {[dict get $result lp] * 1e3}]] [figure $result ql %.2f]
} -result {0.800000 50.27}

test gyrator-hand-gl {GL = 10 uS: Rp = 100 kOhm, QL = Rp/(omega L), Lp = L/(1 + (omega L GL)^2)} -body {
    set result [gyrator gl 10e-6]
    list [format %.1f [expr {[dict get $result rp] * 1e-3}]] [figure $result ql %.3f] \
        [format %.4f [expr {[dict get $result lp] * 1e3}]]
} -result {100.0 19.894 0.7980}

# The loop's sign

test gyrator-sign-designed {alpha_a = -1 as designed, the same Lp} -body {
    expr {[dict get [gyrator alpha_a -1] lp] == [dict get [gyrator] lp]}
} -result 1

test gyrator-sign-both {both alphas negative, the same figures} -body {
    set losses {gn 0.1e-6 gl 10e-6 rs 100}
    expr {[gyrator alpha_a -1 alpha_b -1 {*}$losses] eq [gyrator {*}$losses]}
} -result 1

test gyrator-sign-beta {a negative beta, the same Lp} -body {
    expr {[dict get [gyrator beta_b -1 gl 10e-6] lp] == [dict get [gyrator gl 10e-6] lp]}
} -result 1

test gyrator-loop-product {alpha_a 2 and beta_b 0.5 give the loop of 1} -body {
    expr {[dict get [gyrator alpha_a 2 beta_b 0.5] lp] == [dict get [gyrator] lp]}
} -result 1

# Boundaries: an open loop, no GL, no loss at all, and just past each

test gyrator-open-pin {zero alpha and no GL: Lp and Rp open, QL 0} -body {
    set result [gyrator alpha_a 0 gn 0.1e-6 rs 100]
    list [expr {[dict get $result lp] == $inductor_model::open}] \
        [expr {[dict get $result rp] == $inductor_model::open}] [dict get $result ql] [finite $result]
} -result {1 1 0.0 {}}

test gyrator-past-open-pin {alpha 1e-9: Lp = 0.8 mH/1e-9, QL = omega C/Gn} -body {
    set result [gyrator alpha_a 1e-9 gn 0.1e-6]
    list [format %.6g [dict get $result lp]] [figure $result ql %.2f] [finite $result]
} -result {800000 125.66 {}}

test gyrator-open-loop {zero beta with GL: a resistor Rs + 1/GL} -body {
    set result [gyrator beta_a 0 gl 10e-6 rs 100]
    list [dict get $result lp] [format %.1f [dict get $result rp]] [dict get $result ql]
} -result {0.0 100100.0 0.0}

test gyrator-past-open-loop {GL 1e-15 after an open loop: Rp 1e15 Ohm, finite} -body {
    set result [gyrator beta_a 0 gl 1e-15]
    list [format %.6g [dict get $result rp]] [dict get $result ql] [finite $result]
} -result {1e+15 0.0 {}}

test gyrator-past-lossless {Rs 1e-9 Ohm: QL = omega Lp/Rs, finite} -body {
    set result [gyrator rs 1e-9]
    list [format %.4g [dict get $result ql]] [finite $result]
} -result {5.027e+12 {}}

test gyrator-finite-everywhere {finite Lp, Rp and QL at and near every boundary} -body {
    set bad {}
    foreach alpha {0 1e-12 -1 1} {
        foreach gl {0 1e-15 10e-6} {
            foreach gn {0 1e-15 0.1e-6} {
                foreach rs {0 1e-9 100} {
                    set result [gyrator alpha_b $alpha gl $gl gn $gn rs $rs]
                    foreach item [finite $result] {
                        lappend bad "$alpha $gl $gn $rs: $item"
                    }
                }
            }
        }
    }
    set bad
} -result {}

test gyrator-overflow {a loop beyond a double is refused} -body {
    gyrator alpha_a 1e200 beta_a 1e200
} -returnCodes error -result {the gyrator's figures leave the range of a double at these inputs}

test gyrator-overflow-open {a zero alpha beside huge ones is still an open loop} -body {
    dict get [gyrator alpha_a 1e200 beta_a 1e200 alpha_b 0] ql
} -result 0.0

# Gyrator input checks

test gyrator-reject-word {a word for beta_b} -body {
    gyrator beta_b one
} -returnCodes error -result {beta_b must be a finite decimal number, got 'one'}

test gyrator-reject-unit {a unit suffix on G} -body {
    gyrator g 50u
} -returnCodes error -result {G must be a finite decimal number, got '50u'}

test gyrator-reject-negative-gl {a negative GL} -body {
    gyrator gl -1e-6
} -returnCodes error -result {GL must not be negative, got '-1e-6'}

test gyrator-reject-negative-cn {a negative Cn} -body {
    gyrator cn -1e-15
} -returnCodes error -result {Cn must not be negative, got '-1e-15'}

test gyrator-reject-zero-c {a zero C} -body {
    gyrator c 0
} -returnCodes error -result {C must be positive, got '0.0'}

test gyrator-reject-missing {a missing argument} -body {
    inductor_model::gyrator_figures 1 1 1 1 50e-6 2e-12 0 0 0 0
} -returnCodes error -match glob -result {wrong # args*}

# Gyrator command line

test gyrator-command-line {name = number lines} -body {
    exec tclsh $script gyrator 1 1 1 1 50e-6 2e-12 0 0.1e-6 0 0 1e6
} -result "model_lp_uh = 800\nmodel_rp_kohm = 631.695\nmodel_ql = 125.664"

test gyrator-command-line-open {an open loop prints the open stand-in} -body {
    exec tclsh $script gyrator 0 1 1 1 50e-6 2e-12 0 0 0 0 1e6
} -result "model_lp_uh = 1e+36\nmodel_rp_kohm = 1e+27\nmodel_ql = 0"

test gyrator-command-line-missing {a missing argument fails with the usage} -body {
    exec tclsh $script gyrator 1 1 1 1 50e-6 2e-12 0 0 0 0
} -returnCodes error -match glob -result {*usage: tclsh model.tcl gyrator alpha_a*}

test gyrator-command-line-garbled {a garbled argument fails naming it} -body {
    exec tclsh $script gyrator 1 1 1 1 50e-6 2e-12 0 0 0 100R 1e6
} -returnCodes error -match glob -result {*Rs must be a finite decimal number, got '100R'*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
