# =============================================================================
# sweep.tcl    A sweep whose merged list names a cell it lacks
# =============================================================================

set sweep {
    mid_nlvt_1to4  mirror_interdigitated  {type nlvt w 2 l 1 nf 2 ratio {1 4}}
    mcc_nlvt_1to3  mirror_centroid        {type nlvt w 2 l 2 nf 2 ratio {2 6} rows 2}
}

set merged {mcc_nlvt_1to3 mcc_nlvt_1to8}
