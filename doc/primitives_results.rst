.. Written by doc/datasheet.tcl from the run: signoff run signoff/primitives.toml on commit dfe6143.
.. Run 'make datasheet' after 'make' to write it again.

The verdict of the run was ``SIGNOFF PASS``.

The mirror table gives each cell's worst ratio error of the two
currents per corner and the sigma over mean of its ratio at tt.

============= ===== ======== ======== ======== ==========
Cell          Ratio tt       ss       ff       Sigma/mean
============= ===== ======== ======== ======== ==========
mid_nlvt_2to2 2:2   1.89e-11 3.2e-11  2.76e-11 0.136
mid_nlvt_1to4 1:4   6.67e-11 6.81e-12 3.2e-11  0.0798
mid_plvt_2to3 2:3   1.56e-13 9.96e-12 2.73e-12 0.048
mid_nlvt_1to3 1:3   4.49e-12 1.56e-13 8.79e-13 0.358
mcc_nlvt_2x2  2:2   2.73e-12 5.94e-12 5.94e-12 0.148
mcc_nlvt_1to3 2:6   1.43e-11 2.62e-11 2.73e-12 0.0451
mcc_plvt_1to8 1:8   1.33e-13 1.11e-12 7.07e-12 0.0667
============= ===== ======== ======== ======== ==========

The current array table gives each array's worst output error of the
two currents per corner and the sigma over mean of its least weight at tt.

============= =============== ======== ======== ======== ==========
Cell          Weights         tt       ss       ff       Sigma/mean
============= =============== ======== ======== ======== ==========
arr_loop_tail 10:20:40:80:160 0.000518 0.00044  0.000797 0.0484
arr_cm_tail   9:18:36:72:144  0.000773 0.000705 0.00106  0.0521
arr_odd_min   1:2:3           0.00733  0.00764  0.00795  0.369
============= =============== ======== ======== ======== ==========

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
============= ====== ======== ======== ======== ======= ===============

The area table gives each cell's bounding box as signoff reports it.

================ ===================== ==========
Cell             Generator             Area (um2)
================ ===================== ==========
dev_nlvt_min     device                32.8
dev_plvt_large   device                232.2
dev_nnative_min  device                33.6
dev_nnative_wide device                54.6
mid_nlvt_2to2    mirror_interdigitated 135.1
mid_nlvt_1to4    mirror_interdigitated 233.2
mid_plvt_2to3    mirror_interdigitated 342.7
mid_nlvt_1to3    mirror_interdigitated 125.3
mcc_nlvt_2x2     mirror_centroid       241.7
mcc_nlvt_1to3    mirror_centroid       867.7
mcc_plvt_1to8    mirror_centroid       721.3
arr_loop_tail    mirror_array          2316.8
arr_cm_tail      mirror_array          2127.7
arr_odd_min      mirror_array          119.1
pair_nlvt_min    pair                  122.6
pair_nlvt_tail   pair                  415.4
pair_plvt_large  pair                  2834.8
ring_sub_small   ring_substrate        30.8
ring_sub_wide    ring_substrate        228.1
ring_sub_tall    ring_substrate        244.4
ring_nw_small    ring_nwell            32.3
ring_nw_wide     ring_nwell            231.6
ring_nw_tall     ring_nwell            217.3
cap_ab_8u        capacitor_array       3314.1
cap_124_10u      capacitor_array       5635.4
cap_min_2u       capacitor_array       1560.3
cap_max_30u      capacitor_array       5088.8
cap_rect_7x9     capacitor_array       1869.4
cap_node_a       capacitor_array       13793.8
cap_dense_20u    capacitor_array       11144.8
================ ===================== ==========
