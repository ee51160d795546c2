# Primitive sample cells for signoff/primitives.toml.

lappend auto_path [file join [pwd] lib]
package require primitives

set samples {
    nmos_1to1_small   {type sg13_lv_nmos w 2 l 1 input 2 output 2}
    nmos_1to1_large   {type sg13_lv_nmos w 4 l 2 input 2 output 2}
    nmos_5to11_small  {type sg13_lv_nmos w 2 l 1 input 5 output 11}
    nmos_5to11_large  {type sg13_lv_nmos w 4 l 2 input 5 output 11}
    nmos_5to11_cascode {type sg13_lv_nmos w 2 l 1 input 5 output 11 cascode 1}
    pmos_1to2_small   {type sg13_lv_pmos w 2 l 1 input 2 output 4}
    pmos_1to2_large   {type sg13_lv_pmos w 4 l 2 input 2 output 4}
}

if {[primitives::build_samples primitives::mirror $samples]} {
    exit 1
}
quit -noprompt
