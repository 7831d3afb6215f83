.. Written by doc/datasheet.tcl from the run: signoff run signoff/primitives.toml on commit fc1627d.
.. Run 'make datasheet' after 'make' to write it again.

The verdict of the run was ``SIGNOFF PASS``.

The mirror table gives each cell's worst ratio error of the two
currents per corner and the sigma over mean of its ratio at tt.

=============== ===== ======== ======== ======== ==========
Cell            Ratio tt       ss       ff       Sigma/mean
=============== ===== ======== ======== ======== ==========
mid_nlvt_2to2   2:2   1.89e-11 1.89e-11 1.89e-11 0.136
mid_nlvt_1to4   1:4   3.63e-11 4.93e-11 4.06e-11 0.0798
mid_plvt_2to3   2:3   5.94e-12 1.56e-13 1.75e-11 0.048
mid_nlvt_1to3   1:3   8.83e-12 7.11e-13 4.18e-12 0.358
mcc_nlvt_2x2    2:2   1.46e-11 2.73e-12 2.73e-12 0.148
mcc_nlvt_1to3   2:6   5.48e-11 3.74e-11 2.33e-11 0.0451
mcc_plvt_1to8   1:8   6.8e-12  3.01e-12 1.65e-12 0.0667
mid_plvt_2to4   2:4   1.1e-10  1.1e-10  1.1e-10  0.00853
mid_nlvt_1to8   1:8   1.68e-10 2.88e-11 2.88e-11 0.0162
mid_plvt_load_a 4:10  1.6e-12  5.77e-12 5.77e-12 0.0177
mid_plvt_load_b 9:10  2.47e-13 3.55e-13 8.97e-13 0.0153
=============== ===== ======== ======== ======== ==========

The current array table gives each array's worst output error of the
two currents per corner and the sigma over mean of its least weight at tt.

================= ======================== ======== ======== ======== ==========
Cell              Weights                  tt       ss       ff       Sigma/mean
================= ======================== ======== ======== ======== ==========
arr_loop_tail     5:10:20:40:80            0.00139  0.00127  0.00191  0.0564
arr_cm_tail       1:2:4:8:16               0.00755  0.00738  0.00902  0.195
arr_negative_tail 2:4:8:16:32:64:128       0.00479  0.0043   0.00681  0.157
arr_odd_min       1:2:3                    0.00733  0.00764  0.00795  0.312
arr_loss_tail     6s:12s:12:24:48          0.000393 0.000327 0.000623 0.0333
arr_product_tail  4s:8s:16s:4:8:16:8:16:32 0.00415  0.0041   0.00497  0.0737
arr_short_switch  8:16                     0.000227 0.000195 0.000403 0.0373
================= ======================== ======== ======== ======== ==========

The pair table gives each cell's balance per corner and the sigma of
its input offset at tt, in mV.

=============== ======== ======== == =================
Cell            tt       ss       ff Offset sigma (mV)
=============== ======== ======== == =================
pair_nlvt_min   0        0        0  16.41
pair_nlvt_tail  9.52e-12 9.71e-12 0  2.92
pair_plvt_large 2.24e-12 0        0  0.92
=============== ======== ======== == =================

The capacitor table gives each array's worst ratio error per corner,
the extracted capacitance of its first capacitor at tt in pF, and the
worst plate imbalance at tt of the capacitors drawn both ways.

============= ====== ======== ======== ======== ======= ===============
Cell          Units  tt       ss       ff       C1 (pF) Plate imbalance
============= ====== ======== ======== ======== ======= ===============
cap_ab_8u     8:8    7.48e-5  6.59e-5  8.55e-5  1.115   0.00141
cap_124_10u   1:2:4  0.000324 0.000287 0.000369 0.216   one way
cap_min_2u    8:8    0.0013   0.00109  0.00157  0.081   0.00148
cap_max_30u   1:2    2.69e-5  2.41e-5  3.02e-5  1.897   one way
cap_rect_7x9  2:6    5.52e-5  4.86e-5  6.31e-5  0.275   one way
cap_node_a    64:9:9 0.000271 0.000243 0.000303 9.061   4.41e-05
cap_dense_20u 8:8    1.18e-5  1.05e-5  1.33e-5  6.785   0.000531
cap_node      8:2:2  0.00228  0.00205  0.00256  3.869   0.000605
============= ====== ======== ======== ======== ======= ===============

The area table gives each cell's bounding box as signoff reports it.

================= ===================== ==========
Cell              Generator             Area (um2)
================= ===================== ==========
dev_nlvt_min      device                32.8
dev_plvt_large    device                232.2
dev_nnative_min   device                33.6
dev_nnative_wide  device                54.6
mid_nlvt_2to2     mirror_interdigitated 135.1
mid_nlvt_1to4     mirror_interdigitated 233.2
mid_plvt_2to3     mirror_interdigitated 342.7
mid_nlvt_1to3     mirror_interdigitated 125.3
mcc_nlvt_2x2      mirror_centroid       241.7
mcc_nlvt_1to3     mirror_centroid       867.7
mcc_plvt_1to8     mirror_centroid       721.3
mid_plvt_2to4     mirror_interdigitated 4465.0
mid_nlvt_1to8     mirror_interdigitated 1713.9
mid_plvt_load_a   mirror_interdigitated 1188.6
mid_plvt_load_b   mirror_interdigitated 1387.3
arr_loop_tail     mirror_array          1641.4
arr_cm_tail       mirror_array          342.6
arr_negative_tail mirror_array          2033.7
arr_odd_min       mirror_array          119.1
arr_loss_tail     mirror_array          1453.5
arr_product_tail  mirror_array          2944.1
arr_short_switch  mirror_array          379.6
pair_nlvt_min     pair                  122.6
pair_nlvt_tail    pair                  415.4
pair_plvt_large   pair                  2834.8
ring_sub_small    ring_substrate        30.8
ring_sub_wide     ring_substrate        228.1
ring_sub_tall     ring_substrate        244.4
ring_nw_small     ring_nwell            32.3
ring_nw_wide      ring_nwell            231.6
ring_nw_tall      ring_nwell            217.3
cap_ab_8u         capacitor_array       3314.1
cap_124_10u       capacitor_array       5635.4
cap_min_2u        capacitor_array       1560.3
cap_max_30u       capacitor_array       5088.8
cap_rect_7x9      capacitor_array       1869.4
cap_node_a        capacitor_array       13793.8
cap_dense_20u     capacitor_array       11144.8
cap_node          capacitor_array       5630.3
================= ===================== ==========
