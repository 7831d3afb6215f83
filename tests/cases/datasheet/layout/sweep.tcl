# =============================================================================
# sweep.tcl    A small sweep for the datasheet writer
# =============================================================================

set sweep {
    mir_a   mirror_interdigitated {type nlvt w 1 l 1 nf 1 ratio {1 2}}
    mir_b   mirror_centroid       {type nlvt w 1 l 1 nf 1 ratio {2 2} rows 2}
    pair_a  pair                  {type nlvt w 1 l 1 nf 1 tail 0}
    arr_a   mirror_array          {type nlvt w 1 l 2 weights {2 4} rows 2}
    arr_b   mirror_array          {type nlvt w 1 l 2 weights {3 5 7} rows 2}
    cap_r   capacitor_array       {unit {8 8} rows 3 dummy unit caps {
                {top c1 bottom com units 1} {top c2 bottom com units 2} {top c4 bottom com units 4}}}
    cap_f   capacitor_array       {unit {8 8} rows 2 dummy strip caps {
                {top ap bottom an units 2 both 1} {top bp bottom bn units 2 both 1}}}
}
