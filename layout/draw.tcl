# Random draw of accepted primitive sizes, a score of the library and no gate.

lappend auto_path [file join [pwd] lib]
package require primitives

# Sizes are drawn evenly on a log scale, so small units, where the rules
# bite, come up as often as large ones.
expr {srand($::env(SEED))}

proc pick {low high} {
    set value [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
    return [format %.2f [expr {max($low, round($value * 100) / 100.0)}]]
}

proc count {low high} {
    return [expr {$low + int(rand() * ($high - $low + 1))}]
}

proc mos {} {
    return [lindex {sg13_lv_nmos sg13_lv_pmos} [count 0 1]]
}

set draws {}
for {set k 0} {$k < 14} {incr k} {
    lappend draws mirror draw_mirror$k [list type [mos] w [pick 0.30 3] l [pick 0.13 2] \
        input [count 1 4] output [count 1 5] cascode [count 0 1] dummies [count 0 2]]
}
for {set k 0} {$k < 10} {incr k} {
    # One row needs an even count per side, two rows take any
    set rows [count 1 2]
    set units [expr {$rows == 1 ? 2 * [count 1 2] : 2 * [count 1 3]}]
    lappend draws pair draw_pair$k [list type [mos] w [pick 0.30 3] l [pick 0.13 2] \
        units $units rows $rows dummies [count 0 2]]
}
for {set k 0} {$k < 5} {incr k} {
    lappend draws capacitors draw_capacitors$k [list w [pick 2.3 8] rows [count 1 3] columns [count 1 3]]
}
for {set k 0} {$k < 5} {incr k} {
    lappend draws resistors draw_resistors$k [list w [pick 0.5 2.5] l [pick 0.5 8] dummies [count 1 2] \
        resistors [list [list name ra units [count 1 3] connect series] [list name rb units [count 1 3] connect parallel]]]
}

set cells {}
set status 0
foreach {primitive name options} $draws {
    puts "$name $options"
    if {[primitives::build_samples primitives::$primitive [list $name $options]]} {
        set status 1
    }
    lappend cells "\"$name\""
}

# A configuration for the drawn cells, beside them in build/
set channel [open build/draw.toml w]
puts $channel "# Written by layout/draw.tcl with SEED $::env(SEED).\n"
puts $channel "include = \"signoff/primitives.limits.toml\"\n"
puts $channel "\[library\]\ncells = \[[join $cells {, }]\]"
puts $channel "layout = \"build/gds/{cell}.gds\"\nschematic = \"build/netlist/{cell}.spice\"\nparasitics = \"rc\""
close $channel

if {$status} {
    exit 1
}
quit -noprompt
