# Sample cells just inside each size limit of the primitives (issue 9).

lappend auto_path [file join [pwd] lib]
package require primitives

# Each sample sits at the smallest size that one mended cause once failed:
# dummy and diode ties at the kit's shortest gate, the pair's drain and gate
# landings at the sizes that shorted them, cascode links and risers at the
# shortest gate and the narrowest unit, and the capacitor strips of the
# smallest unit and of the shallowest dummy.
set mirrors {
    sweep_mirror_short   {type sg13_lv_nmos w 1 l 0.13 input 1 output 2}
    sweep_mirror_narrow  {type sg13_lv_pmos w 0.30 l 0.13 input 1 output 1}
    sweep_cascode_short  {type sg13_lv_nmos w 2 l 0.13 input 1 output 2 cascode 1}
    sweep_cascode_middle {type sg13_lv_pmos w 1 l 0.40 input 2 output 1 cascode 1}
    sweep_cascode_narrow {type sg13_lv_nmos w 0.30 l 1 input 2 output 1 cascode 1}
}
set pairs {
    sweep_pair_shorted   {type sg13_lv_pmos w 0.45 l 0.19 units 2 rows 1}
    sweep_pair_smallest  {type sg13_lv_nmos w 0.30 l 0.13 units 2 rows 2}
}
set capacitors {
    sweep_capacitors_small {w 2.3 rows 1 columns 2}
    sweep_capacitors_dummy {w 2.3 rows 1 columns 2 dummy 2.04}
}
set resistors {
    sweep_resistors_smallest {w 0.5 l 0.5 resistors {{name r1 units 2 connect series} {name r2 units 1 connect series}}}
}

set status 0
foreach {primitive samples} [list mirror $mirrors pair $pairs capacitors $capacitors resistors $resistors] {
    if {[primitives::build_samples primitives::$primitive $samples]} {
        set status 1
    }
}
if {$status} {
    exit 1
}
quit -noprompt
