# Capacitor array sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives
random seed 1
drc off
crashbackups stop

# The block array is the inductor's 2 pF: sixteen units of 125 fF at tt.
# The generator draws on a 0.01 um grid, so the unit is 9.08 um rather than
# the 9.075 um that analysis/derive.py solves for.
set samples {
    capacitors_small {w 6 rows 2 columns 3}
    capacitors_block {w 9.08 rows 4 columns 4}
}

set only [expr {[info exists ::env(SAMPLES)] ? $::env(SAMPLES) : [dict keys $samples]}]
set status 0
dict for {name options} $samples {
    if {$name ni $only} continue
    if {[catch {
        set result [primitives::capacitors ${name}_core {*}$options]
        primitives::enclose $name $result
    } message]} {
        puts stderr "SAMPLE FAILED $name: $::errorInfo"
        set status 1
    }
}
if {$status} {
    exit 1
}
quit -noprompt
