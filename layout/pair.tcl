# Common-centroid pair sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives
random seed 1
drc off
crashbackups stop

set samples {
    pair_nmos_small {type sg13_lv_nmos w 2 l 1 units 2 rows 1}
    pair_nmos_large {type sg13_lv_nmos w 4 l 2 units 4 rows 2}
    pair_pmos_small {type sg13_lv_pmos w 2 l 1 units 2 rows 1}
}

set only [expr {[info exists ::env(SAMPLES)] ? $::env(SAMPLES) : [dict keys $samples]}]
set status 0
dict for {name options} $samples {
    if {$name ni $only} continue
    if {[catch {
        set result [primitives::pair ${name}_core {*}$options]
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
