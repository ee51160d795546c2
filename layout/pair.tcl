# Common-centroid pair sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives

set samples {
    pair_nmos_small {type sg13_lv_nmos w 2 l 1 units 2 rows 1}
    pair_nmos_large {type sg13_lv_nmos w 4 l 2 units 4 rows 2}
    pair_pmos_small {type sg13_lv_pmos w 2 l 1 units 2 rows 1}
}

if {[primitives::build_samples primitives::pair $samples]} {
    exit 1
}
quit -noprompt
