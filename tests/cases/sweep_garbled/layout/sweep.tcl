# =============================================================================
# sweep.tcl    A sweep whose last entry lost its parameters
# =============================================================================

set sweep {
    mid_nlvt_1to4  mirror_interdigitated  {type nlvt w 2 l 1 nf 2 ratio {1 4}}
    mid_nlvt_2to3  mirror_interdigitated
}
