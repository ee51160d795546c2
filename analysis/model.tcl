# Lp, Rp and QL of the MICCII- grounded inductor and its alpha region, and of the gyrator.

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
    if {$sign eq "nonnegative" && $value < 0} {
        error "$name must not be negative, got '$value'"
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

# Gyrator of two conveyors, Zin = Rs + 1/Yin with
# Yin = GL + k/(s (C + Cn) + Gn) and k = |alpha_a beta_a alpha_b beta_b| G^2.
# Lp = Im(Zin)/omega, Rp = 1/Re(1/Zin) and QL = Im(Zin)/Re(Zin), as
# analysis/cores.py reads them at the pin, so Lp is (C + Cn)/k only with GL = 0.
proc inductor_model::gyrator_figures {alpha_a beta_a alpha_b beta_b g c cn gn gl rs frequency} {
    variable open
    set loop 1.0
    foreach name {alpha_a beta_a alpha_b beta_b} {
        set gain [number $name [set $name]]
        if {$gain == 0} {
            set loop 0.0
        } elseif {$loop != 0} {
            set loop [expr {$loop * abs($gain)}]
        }
    }
    set g [number G $g positive]
    set c [number C $c positive]
    set cn [number Cn $cn nonnegative]
    set gn [number Gn $gn nonnegative]
    set gl [number GL $gl nonnegative]
    set rs [number Rs $rs nonnegative]
    set frequency [number frequency $frequency positive]

    # Inputs far outside a circuit's range can overflow a double
    if {[catch {gyrator_pin_figures $loop $g $c $cn $gn $gl $rs $frequency} result]} {
        error "the gyrator's figures leave the range of a double at these inputs"
    }

    # A figure past the open stand-in reads as open
    foreach name {lp rp ql} {
        set value [dict get $result $name]
        if {$value == 0} {
            dict set result $name 0.0
        } elseif {$value > $open} {
            dict set result $name $open
        }
    }
    return $result
}

proc inductor_model::gyrator_pin_figures {loop g c cn gn gl rs frequency} {
    variable open
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set k [expr {$loop * $g * $g}]
    set susceptance [expr {$omega * ($c + $cn)}]

    # Zin = (Rs D + N)/D, N = Gn + j omega (C + Cn), D = k + GL N
    set d_real [expr {$k + $gl * $gn}]
    set d_imag [expr {$susceptance * $gl}]
    set d_squared [expr {$d_real * $d_real + $d_imag * $d_imag}]
    set top_real [expr {$rs * $d_real + $gn}]
    set top_imag [expr {$susceptance * ($rs * $gl + 1.0)}]

    # Re(Zin) |D|^2, never negative
    set loss [expr {$rs * $d_squared + $gn * $d_real + $susceptance * $d_imag}]

    # D = 0 only with an open loop and no GL, nothing at the pin
    if {$d_squared == 0} {
        set lp $open
    } else {
        set lp [expr {($c + $cn) * $k / $d_squared}]
    }
    if {$loss == 0} {
        set rp $open
    } else {
        set rp [expr {($top_real * $top_real + $top_imag * $top_imag) / $loss}]
    }
    # An open loop stores no energy, so its QL is 0 even with nothing at the pin
    if {$k == 0} {
        set ql 0.0
    } elseif {$loss == 0} {
        set ql $open
    } else {
        set ql [expr {$susceptance * $k / $loss}]
    }
    return [dict create lp $lp rp $rp ql $ql]
}

proc inductor_model::print {result} {
    puts [format "model_lp_uh = %.6g" [expr {[dict get $result lp] * 1e6}]]
    puts [format "model_rp_kohm = %.6g" [expr {[dict get $result rp] * 1e-3}]]
    puts [format "model_ql = %.6g" [dict get $result ql]]
}

# Command line: tclsh model.tcl alpha beta G C frequency, or
# tclsh model.tcl gyrator alpha_a beta_a alpha_b beta_b G C Cn Gn GL Rs frequency
proc inductor_model::main {arguments} {
    if {[lindex $arguments 0] eq "gyrator"} {
        if {[llength $arguments] != 12} {
            error "usage: tclsh model.tcl gyrator alpha_a beta_a alpha_b beta_b G C Cn Gn GL Rs frequency"
        }
        set result [gyrator_figures {*}[lrange $arguments 1 end]]
        print $result
        return
    }
    if {[llength $arguments] != 5} {
        error "usage: tclsh model.tcl alpha beta G C frequency, or tclsh model.tcl gyrator alpha_a beta_a alpha_b beta_b G C Cn Gn GL Rs frequency"
    }
    set result [figures {*}$arguments]
    set codes {inverted short negative_inductance resistive negative_resistance lossless positive_resistance}
    print $result
    puts [format "model_region = %d" [expr {[lsearch $codes [dict get $result region]] + 1}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {inductor_model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
