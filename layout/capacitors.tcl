# Capacitor array sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives

# The block array is the inductor's 2 pF: sixteen units of 125 fF at tt.
# The generator draws on a 0.01 um grid, so the unit is 9.08 um rather than
# the 9.075 um that analysis/derive.py solves for.
set samples {
    capacitors_small {w 6 rows 2 columns 3}
    capacitors_block {w 9.08 rows 4 columns 4}
}

if {[primitives::build_samples primitives::capacitors $samples]} {
    exit 1
}
quit -noprompt
