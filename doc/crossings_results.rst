.. Written by doc/crossings.tcl from the run: signoff sim signoff/crossings.toml tune ringdown lines and match on commit 219a685, netlist MD5 75bf0664.
.. Run 'make crossings' to write it again.

At the 4 crossings, 32 of the 32 figures of the row table are met,
0 missed and 0 are missing. Of the 88 lines and reference figures,
0 are missing.

The corners that were run are listed below, with the run time of each
corner's three benches on one core.

========== ======= ============== ======= =============== ============
Corner     Process Resistors, MIM VDD (V) Temperature (C) Run time (s)
========== ======= ============== ======= =============== ============
ss_cold    ss      high, high     0.95    -40             146
ff_hot     ff      low, low       0.95    85              98
ss_rc_low  ss      low, low       1.0     27              125
ff_rc_high ff      high, high     1.0     27              103
========== ======= ============== ======= =============== ============

The row table gives each judged row at every crossing. "miss" marks a
figure past its limit, and "missing" one that was not printed or not read.

============= ========= ==== ========== ========== ========== ==========
Row           Limit     Unit ss_cold    ff_hot     ss_rc_low  ff_rc_high
============= ========= ==== ========== ========== ========== ==========
f0_low        max 1000  Hz   371.96     772.34     658.69     408.03
f0_high       min 8000  Hz   9655.2     20402      17528      10987
q_low         max 2.0        1.685      1.6812     1.6798     1.6734
q_high        min 5.0        7.8727     8.4172     7.7434     7.8691
q_step        max 1.3        1.1704     1.2157     1.181      1.1689
stable        max 0.5        0.083967   0.11243    0.072234   0.084051
cm_quiet      max 0.001 V    2.5881e-09 1.4823e-09 1.6278e-09 2.1379e-09
tail_headroom min 4          9.7471     10.041     9.428      10.21
============= ========= ==== ========== ========== ========== ==========

The lines table gives, at each pair of f0 and Q codes, the common mode
of the lines of A and of B less vcm and the least load VSD in mV, and the
least VDS of the loop tails' weights that are on in mV and over UT.

========== ======= ====== ====== ======= ======== ======== =======
Corner     f0 code Q code CM A   CM B    Load VSD Tail VDS Tail/UT
========== ======= ====== ====== ======= ======== ======== =======
ss_cold    1       15     -5.293 -4.585  346.7    271.5    13.51
ss_cold    1       0      5.865  -4.795  336.3    271.9    13.54
ss_cold    31      15     -9.009 -8.513  350.7    195.8    9.747
ss_cold    31      0      4.621  -8.858  337.5    196      9.757
ff_hot     1       15     0.2894 9.356   328.9    424.3    13.75
ff_hot     1       0      18.6   9.008   319.6    431.5    13.98
ff_hot     31      15     -6.588 -4.844  343.1    309.9    10.04
ff_hot     31      0      12.87  -5.261  325.4    311.1    10.08
ss_rc_low  1       15     -4.79  -3.27   388      338.7    13.09
ss_rc_low  1       0      9.47   -3.527  375.2    339.8    13.14
ss_rc_low  31      15     -8.13  -7.536  392.2    243.9    9.428
ss_rc_low  31      0      8.369  -7.92   376.3    244.1    9.438
ff_rc_high 1       15     -2.19  -0.2986 410.6    358      13.84
ff_rc_high 1       0      11.92  -0.5463 398.4    359.4    13.89
ff_rc_high 31      15     -5.994 -4.779  415.1    264.1    10.21
ff_rc_high 31      0      10.35  -5.14   400      264.9    10.24
========== ======= ====== ====== ======= ======== ======== =======

The settings table gives the codes that the tune bench found, the
ringdown Q at f0 code 31, and the least VDS of the reference's K device
and PMOS mirror outputs over the four pairs of codes, in mV and over UT.

========== ===== ===== ====== ====== ============= ============
Corner     1 kHz 8 kHz Q of 5 q_ring Reference VDS Reference/UT
========== ===== ===== ====== ====== ============= ============
ss_cold    2     26    13     7.978  342.2         17.03
ff_hot     1     12    13     8.539  338.2         10.96
ss_rc_low  1     14    13     8.125  384.7         14.87
ff_rc_high 2     23    13     8.271  410.3         15.86
========== ===== ===== ====== ====== ============= ============

The mismatch table gives the match testbench's run over mismatch samples
at Q code 15: the samples whose phase falls through f0 at every f0 code,
the least damping 1/Q of all samples and codes, the mean and sigma of each
sample's least damping, their ratio, and signoff's verdict on the
stable_mc row of the crossing configuration, which every sample must meet.

====== ======= ====== ============= ======= ====== ========== ======= ============
Corner Samples Stable Least damping Mean    Sigma  Mean/sigma Verdict Run time (s)
====== ======= ====== ============= ======= ====== ========== ======= ============
ff_hot 30      30     0.03925       0.09542 0.0178 5.36       met     131
====== ======= ====== ============= ======= ====== ========== ======= ============
