# =============================================================================
# sweep.tcl    Primitive sweep cells and their parameters
# =============================================================================

# Each cell is listed here once. The Magic build, the schematic netlists, the
# sign-off configuration and the mirror bench are all made from this list.

set sweep {
    dev_nlvt_min      device                {type nlvt    w 0.42 l 0.35 nf 1}
    dev_plvt_large    device                {type plvt    w 5    l 4    nf 4}
    dev_nnative_min   device                {type nnative w 0.42 l 0.5  nf 1}
    dev_nnative_wide  device                {type nnative w 2    l 0.9  nf 2}

    mid_nlvt_2to2     mirror_interdigitated {type nlvt w 1    l 0.5  nf 2 ratio {2 2}}
    mid_nlvt_1to4     mirror_interdigitated {type nlvt w 2    l 1    nf 2 ratio {1 4}}
    mid_plvt_2to3     mirror_interdigitated {type plvt w 2    l 4    nf 1 ratio {2 3}}
    mid_nlvt_1to3     mirror_interdigitated {type nlvt w 0.42 l 0.35 nf 2 ratio {1 3}}

    mcc_nlvt_2x2      mirror_centroid       {type nlvt w 1    l 1    nf 1 ratio {2 2} rows 2}
    mcc_nlvt_1to3     mirror_centroid       {type nlvt w 2    l 2    nf 2 ratio {2 6} rows 2}
    mcc_plvt_1to8     mirror_centroid       {type plvt w 1    l 4    nf 1 ratio {1 8} rows 3}

    mid_plvt_2to4     mirror_interdigitated {type plvt w 9.5  l 8    nf 4 ratio {2 4}}
    mid_nlvt_1to8     mirror_interdigitated {type nlvt w 9.5  l 4    nf 2 ratio {1 8}}
    mid_plvt_load_a   mirror_interdigitated {type plvt w 1.26 l 8    nf 1 ratio {4 10}}
    mid_plvt_load_b   mirror_interdigitated {type plvt w 0.42 l 8    nf 1 ratio {9 10}}

    arr_loop_tail     mirror_array          {type nlvt w 2    l 2    weights {5 10 20 40 80} rows 8}
    arr_cm_tail       mirror_array          {type nlvt w 1    l 1    weights {1 2 4 8 16} rows 4 switch {0.42 1.5}}
    arr_negative_tail mirror_array          {type nlvt w 0.42 l 2    weights {2 4 8 16 32 64 128} rows 10}
    arr_odd_min       mirror_array          {type nlvt w 0.42 l 0.5  weights {1 2 3} rows 2 dummies 2}
    arr_loss_tail     mirror_array          {type nlvt w 2    l 2    rows 6 weights {
                                                 {units 6 stacked 1} {units 12 stacked 1} 12 24 48}}
    arr_product_tail  mirror_array          {type nlvt w 0.42 l 2    rows 4 weights {
                                                 {units 4 stacked 1 gates {f0 q0}} {units 8 stacked 1 gates {f0 q1}}
                                                 {units 16 stacked 1 gates {f0 q2}} {units 4 gates {f1 q0}}
                                                 {units 8 gates {f1 q1}} {units 16 gates {f1 q2}}
                                                 {units 8 gates {f2 q0}} {units 16 gates {f2 q1}}
                                                 {units 32 gates {f2 q2}}}}
    arr_short_switch  mirror_array          {type nlvt w 2    l 2    weights {8 16} rows 2 switch {0.42 0.35}}

    pair_nlvt_min     pair                  {type nlvt w 0.42 l 0.35 nf 1 tail 0}
    pair_nlvt_tail    pair                  {type nlvt w 2    l 1    nf 2 tail 1 tail_units 2 tail_nf 4}
    pair_plvt_large   pair                  {type plvt w 5    l 4    nf 4 units 4 tail 1 tail_units 2 tail_nf 2}

    ring_sub_small    ring_substrate        {inner {1 1}   width 0.41 net vss  probe {type nlvt w 0.42 l 0.35 nf 1}}
    ring_sub_wide     ring_substrate        {inner {20 8}  width 1    net vss  probe {type nnative w 1 l 0.5 nf 1}}
    ring_sub_tall     ring_substrate        {inner {3 30}  width 0.5  net gnd  probe {type nlvt w 1 l 1 nf 2}}
    ring_nw_small     ring_nwell            {inner {1 1}   width 0.41 net vdd  probe {type plvt w 0.42 l 0.35 nf 1}}
    ring_nw_wide      ring_nwell            {inner {20 8}  width 1    net vdd  probe {type plvt w 1 l 1 nf 1}}
    ring_nw_tall      ring_nwell            {inner {3 30}  width 0.5  net vpwr probe {type plvt w 2 l 0.5 nf 2}}

    cap_ab_8u         capacitor_array       {unit {8 8}   rows 4 dummy strip caps {
                                                 {top ap bottom an units 8 both 1} {top bp bottom bn units 8 both 1}}}
    cap_124_10u       capacitor_array       {unit {10 10} rows 3 dummy unit caps {
                                                 {top t1 bottom com units 1} {top t2 bottom com units 2}
                                                 {top t4 bottom com units 4}}}
    cap_min_2u        capacitor_array       {unit {2 2}   rows 4 dummy unit caps {
                                                 {top ap bottom an units 8 both 1} {top bp bottom bn units 8 both 1}}}
    cap_max_30u       capacitor_array       {unit {30 30} rows 1 dummy strip caps {
                                                 {top t1 bottom com units 1} {top t2 bottom com units 2}}}
    cap_rect_7x9      capacitor_array       {unit {7 9}   rows 2 dummy strip caps {
                                                 {top x1 bottom com units 2} {top x3 bottom com units 6}}}
    cap_node_a        capacitor_array       {unit {8 8}   rows 6 dummy strip caps {
                                                 {top ap bottom an units 64 both 1} {top ap bottom vss units 9}
                                                 {top an bottom vss units 9}}}
    cap_dense_20u     capacitor_array       {unit {20 20} rows 4 dummy strip caps {
                                                 {top ap bottom an units 8 both 1} {top bp bottom bn units 8 both 1}}}
    cap_node          capacitor_array       {unit {15 15} rows 4 dummy strip caps {
                                                 {top ap bottom an units 8 both 1} {top ap bottom vss units 2}
                                                 {top an bottom vss units 2}}}
}

# Each switch that is off leaks about 0.6 pA into the output at ff, 0.2% of
# a unit at 0.3 nA. The common-mode tile's switches are therefore 1.5 um
# long, against 1 um in the block, and the product tile leaves out the
# block's single-unit weight, so that array_ratio holds every output.
# arr_loss_tail is the block's loss tail, its two least weights stacked (a
# stacked weight of N units carries N/2 units' current). arr_product_tail
# is a 3 by 3 corner of the block's product tail, each weight behind two
# switches in series on shared gate nets, at twice the block's units for
# the reason above. The two product tiles draw the block's 0.42/2 um units
# behind 0.42/1 um switches, against 0.42/2 um in the block: at the bench's
# 3 nA a unit the 128-unit weight misses array_ratio at ss through the
# longer switch, and row chains of the longer switch overlap.
# arr_short_switch draws switches of the least length, whose gate contact
# alone is below the metal1 area rule.

# Cells signed off on their own merged extraction from 'make merged', whose
# benches run far faster than on one device a finger
set merged {mid_plvt_2to4 mid_nlvt_1to8 arr_loop_tail arr_cm_tail arr_negative_tail arr_loss_tail arr_product_tail}
