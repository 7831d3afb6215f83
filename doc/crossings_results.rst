.. Written by doc/crossings.tcl from the run: signoff sim signoff/crossings.toml tune ringdown lines on commit 7721ca2 with uncommitted changes, netlist MD5 8647310e.
.. Run 'make crossings' to write it again.

At the 4 crossings, 32 of the 32 figures of the row table are met,
0 missed and 0 are missing. Of the 88 lines and reference figures,
0 are missing.

The corners that were run are listed below, with the run time of each
corner's three benches on one core.

========== ======= ============== ======= =============== ============
Corner     Process Resistors, MIM VDD (V) Temperature (C) Run time (s)
========== ======= ============== ======= =============== ============
ss_cold    ss      high, high     0.95    -40             350
ff_hot     ff      low, low       0.95    85              244
ss_rc_low  ss      low, low       1.0     27              274
ff_rc_high ff      high, high     1.0     27              232
========== ======= ============== ======= =============== ============

The row table gives each judged row at every crossing. "miss" marks a
figure past its limit, and "missing" one that was not printed or not read.

============= ========= ==== ========= ========= ========= ==========
Row           Limit     Unit ss_cold   ff_hot    ss_rc_low ff_rc_high
============= ========= ==== ========= ========= ========= ==========
f0_low        max 1000  Hz   371.8     771.64    658.44    407.92
f0_high       min 8000  Hz   9654.4    20403     17527     10987
q_low         max 2.0        1.685     1.7235    1.6798    1.6737
q_high        min 5.0        8.6397    16.93     8.6768    10.792
q_step        max 1.3        1.1932    1.2298    1.1854    1.1705
stable        max 0.5        0.099206  0.48322   0.10101   0.1404
cm_quiet      max 0.001 V    2.511e-09 1.704e-07 1.689e-09 2.4816e-09
tail_headroom min 4          9.7344    9.9788    9.4045    10.178
============= ========= ==== ========= ========= ========= ==========

The lines table gives, at each pair of f0 and Q codes, the common mode
of the lines of A and of B less vcm and the least load VSD in mV, and the
least VDS of the loop tails' weights that are on in mV and over UT.

========== ======= ====== ====== ======= ======== ======== =======
Corner     f0 code Q code CM A   CM B    Load VSD Tail VDS Tail/UT
========== ======= ====== ====== ======= ======== ======== =======
ss_cold    1       15     -5.141 -4.587  346.7    271.6    13.52
ss_cold    1       0      5.867  -4.793  336.3    272      13.54
ss_cold    31      15     -9.321 -8.505  350.7    195.6    9.734
ss_cold    31      0      4.621  -8.858  337.5    196      9.757
ff_hot     1       15     -2.086 9.437   328.8    422.3    13.68
ff_hot     1       0      18.03  9.055   320.2    431.6    13.98
ff_hot     31      15     -8.941 -4.793  343      308      9.979
ff_hot     31      0      12.83  -5.259  325.4    311.1    10.08
ss_rc_low  1       15     -4.909 -3.268  388      338.6    13.09
ss_rc_low  1       0      9.47   -3.526  375.2    339.8    13.14
ss_rc_low  31      15     -8.871 -7.519  392.2    243.2    9.405
ss_rc_low  31      0      8.369  -7.92   376.3    244.1    9.438
ff_rc_high 1       15     -2.711 -0.2893 410.6    357.5    13.82
ff_rc_high 1       0      11.89  -0.5446 398.4    359.4    13.9
ff_rc_high 31      15     -7.02  -4.756  415.1    263.2    10.18
ff_rc_high 31      0      10.35  -5.14   400      264.9    10.24
========== ======= ====== ====== ======= ======== ======== =======

The settings table gives the codes that the tune bench found, the
ringdown Q at f0 code 31, and the least VDS of the reference's K device
and PMOS mirror outputs over the four pairs of codes, in mV and over UT.

========== ===== ===== ====== ====== ============= ============
Corner     1 kHz 8 kHz Q of 5 q_ring Reference VDS Reference/UT
========== ===== ===== ====== ====== ============= ============
ss_cold    2     26    13     8.612  342.2         17.03
ff_hot     1     12    11     15.79  338.2         10.96
ss_rc_low  1     14    13     9.596  384.7         14.87
ff_rc_high 2     23    12     10.83  410.3         15.86
========== ===== ===== ====== ====== ============= ============
