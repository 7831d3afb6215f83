# =============================================================================
# sweep.tcl    A sweep whose capacitor unit is too small
# =============================================================================

set sweep {
    cap_small  capacitor_array  {unit {1.99 8} rows 1 caps {{top a bottom b units 2}}}
}
