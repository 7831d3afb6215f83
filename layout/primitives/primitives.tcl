# =============================================================================
# primitives.tcl    Loads the layout primitive library
# =============================================================================

set prim_folder [file dirname [file normalize [info script]]]
foreach part {params pattern weights draw ring generators capacitor array netlist} {
    source [file join $prim_folder $part.tcl]
}
unset prim_folder part
