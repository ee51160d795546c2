# Lp, Rp and QL of the MICCII- grounded inductor and its alpha region.

package provide inductor_model 1.0

namespace eval inductor_model {
    # Stand-in for an open element (an unbounded Lp, Rp or QL), in the
    # figure's own unit, so that a ratio built on it stays finite and fails.
    variable open 1e30
}

proc inductor_model::number {name value {sign any}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name must be a finite decimal number, got '$value'"
    }
    if {[catch {expr {double($value)}} number] || [string match -nocase *inf* $number]} {
        error "$name must be a finite decimal number, got '$value'"
    }
    set value $number
    if {$sign eq "positive" && $value <= 0} {
        error "$name must be positive, got '$value'"
    }
    return $value
}

# The Rp sign boundary, where 2 alpha + 2 alpha beta - beta - 3 = 0
proc inductor_model::rp_boundary {beta} {
    set beta [number beta $beta positive]
    return [expr {($beta + 3.0) / (2.0 * (1.0 + $beta))}]
}

# Regions in the order of rising alpha. With beta = 1 they are the five
# types of Section III of the paper, with its three boundaries named too.
proc inductor_model::region {alpha beta} {
    set alpha [number alpha $alpha]
    set boundary [rp_boundary $beta]
    if {$alpha < 0} {
        return inverted
    } elseif {$alpha == 0} {
        return short
    } elseif {$alpha < 0.5} {
        return negative_inductance
    } elseif {$alpha == 0.5} {
        return resistive
    } elseif {$alpha < $boundary} {
        return negative_resistance
    } elseif {$alpha == $boundary} {
        return lossless
    } else {
        return positive_resistance
    }
}

# Equations 8 and 9 of the paper, finite for every alpha
proc inductor_model::figures {alpha beta g c frequency} {
    variable open
    set alpha [number alpha $alpha]
    set beta [number beta $beta positive]
    set g [number G $g positive]
    set c [number C $c positive]
    set frequency [number frequency $frequency positive]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set gain [expr {2.0 * $alpha - 1.0}]
    set loss [expr {2.0 * $alpha + 2.0 * $alpha * $beta - $beta - 3.0}]

    if {$alpha == 0.5} {
        set lp $open
    } else {
        set lp [expr {$c * $alpha * $beta / ($g * $g * $gain)}]
    }
    if {$loss == 0} {
        set rp $open
        set ql $open
    } else {
        set rp [expr {2.0 * $alpha * $beta / ($g * $loss)}]
        set ql [expr {2.0 * $g * $gain / ($omega * $c * $loss)}]
    }
    # Drop the sign of a zero so that it prints as 0
    foreach name {lp rp ql} {
        if {[set $name] == 0} {
            set $name 0.0
        }
    }
    return [dict create lp $lp rp $rp ql $ql region [region $alpha $beta]]
}

# Command line: tclsh model.tcl alpha beta G C frequency
proc inductor_model::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh model.tcl alpha beta G C frequency"
    }
    set result [figures {*}$arguments]
    set codes {inverted short negative_inductance resistive negative_resistance lossless positive_resistance}
    puts [format "model_lp_uh = %.6g" [expr {[dict get $result lp] * 1e6}]]
    puts [format "model_rp_kohm = %.6g" [expr {[dict get $result rp] * 1e-3}]]
    puts [format "model_ql = %.6g" [dict get $result ql]]
    puts [format "model_region = %d" [expr {[lsearch $codes [dict get $result region]] + 1}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {inductor_model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
