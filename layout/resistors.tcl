# Resistor array sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives

# The 10 kohm unit of the inductor block, and its 100 ohm pin resistor.
# The extraction adds 4.2 ohm to the pin resistor at tt (head contacts,
# vias and tracks, less the model's own allowance for contacts), so we
# draw it for 95.8 ohm.
set unit_w 1
set unit_l [primitives::rppd_length 10e3 $unit_w]
set pin_w 3
set pin_l [primitives::rppd_length 95.8 $pin_w]

set samples [list \
    resistors_small [list w 0.5 l 5 resistors {
        {name r1 units 1 connect series}
        {name r2 units 2 connect parallel}
    }] \
    resistors_large [list w 2 l 10 resistors {
        {name r1 units 3 connect series}
        {name r2 units 2 connect parallel}
    }] \
    resistors_block [list w $unit_w l $unit_l resistors [list \
        {name r1 units 2 connect series} \
        {name r2 units 1 connect series} \
        [list name pin units 1 connect series w $pin_w l $pin_l]]] \
]

if {[primitives::build_samples primitives::resistors $samples]} {
    exit 1
}
quit -noprompt
