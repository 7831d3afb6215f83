.. Written by doc/crossings.tcl from the run: signoff sim signoff/crossings.toml tune ringdown lines on commit 680ac2d, netlist MD5 d0ed5c20.
.. Run 'make crossings' to write it again.

At the 4 crossings, 32 of the 32 figures of the row table are met,
0 missed and 0 are missing. Of the 88 lines and reference figures,
0 are missing.

The corners that were run are listed below, with the run time of each
corner's three benches on one core.

========== ======= ============== ======= =============== ============
Corner     Process Resistors, MIM VDD (V) Temperature (C) Run time (s)
========== ======= ============== ======= =============== ============
ss_cold    ss      high, high     0.95    -40             123
ff_hot     ff      low, low       0.95    85              109
ss_rc_low  ss      low, low       1.0     27              132
ff_rc_high ff      high, high     1.0     27              129
========== ======= ============== ======= =============== ============

The row table gives each judged row at every crossing. "miss" marks a
figure past its limit, and "missing" one that was not printed or not read.

============= ========= ==== ========== ========== ========== ==========
Row           Limit     Unit ss_cold    ff_hot     ss_rc_low  ff_rc_high
============= ========= ==== ========== ========== ========== ==========
f0_low        max 1000  Hz   377.56     777.36     685.92     406.66
f0_high       min 8000  Hz   9319.2     20191      17598      10589
q_low         max 2.0        1.6773     1.699      1.6738     1.6744
q_high        min 5.0        12.05      14.458     12.133     12.943
q_step        max 1.3        1.1837     1.199      1.1855     1.1914
stable        max 0.5        0.17403    0.29319    0.1796     0.19409
cm_quiet      max 0.001 V    1.3487e-09 4.0884e-09 1.1576e-09 1.56e-09
tail_headroom min 4          6.8342     7.6593     7.0453     7.4555
============= ========= ==== ========== ========== ========== ==========

The lines table gives, at each pair of f0 and Q codes, the common mode
of the lines of A and of B less vcm and the least load VSD in mV, and the
least VDS of the loop tails' weights that are on in mV and over UT.

========== ======= ====== ======= ====== ======== ======== =======
Corner     f0 code Q code CM A    CM B   Load VSD Tail VDS Tail/UT
========== ======= ====== ======= ====== ======== ======== =======
ss_cold    1       15     -7.366  -5.393 392.4    215.6    10.73
ss_cold    1       0      5.306   -5.721 381.7    217      10.8
ss_cold    31      15     -11.14  -8.759 395.8    137.3    6.834
ss_cold    31      0      5.223   -9.409 381.8    138.8    6.908
ff_hot     1       15     -0.2336 2.398  390.2    354.6    11.49
ff_hot     1       0      19.48   1.949  373.1    356.5    11.55
ff_hot     31      15     -7.408  -3.835 396.5    236.4    7.659
ff_hot     31      0      15.06   -4.502 377.6    238.8    7.738
ss_rc_low  1       15     -6.31   -3.914 431.8    280.3    10.84
ss_rc_low  1       0      9.46    -4.3   418.4    282.1    10.9
ss_rc_low  31      15     -9.898  -7.092 435      182.2    7.045
ss_rc_low  31      0      9.501   -7.753 418.4    184      7.116
ff_rc_high 1       15     -3.647  -1.165 468.1    288.9    11.17
ff_rc_high 1       0      11.96   -1.526 455      290.7    11.24
ff_rc_high 31      15     -7.23   -4.372 471.3    192.8    7.455
ff_rc_high 31      0      11.72   -4.972 455.2    194.8    7.53
========== ======= ====== ======= ====== ======== ======== =======

The settings table gives the codes that the tune bench found, the
ringdown Q at f0 code 31, and the least VDS of the reference's K device
and PMOS mirror outputs over the four pairs of codes, in mV and over UT.

========== ===== ===== ====== ====== ============= ============
Corner     1 kHz 8 kHz Q of 5 q_ring Reference VDS Reference/UT
========== ===== ===== ====== ====== ============= ============
ss_cold    2     27    12     12.58  375.6         18.7
ff_hot     1     12    12     14.48  392.6         12.72
ss_rc_low  1     14    12     12.81  427.9         16.54
ff_rc_high 2     23    12     13.41  467           18.05
========== ===== ===== ====== ====== ============= ============
