.. Written by doc/bandpass_datasheet.tcl from the run: signoff run signoff/bandpass.toml on commit e72ab7e.
.. Run 'make datasheet' after 'make' to write it again.

The verdict of the run was ``SIGNOFF OPEN``.

The row table gives each row of the specification and the project's
own tail_headroom at every corner. "not run" marks a row whose bench is
not written yet.

============= ========== ==== ======== ======== ======== ======== ========
Row           Limit      Unit tt       ss       ff       cold     hot     
============= ========== ==== ======== ======== ======== ======== ========
f0_low        max 1000   Hz   524      389      730      509      559
f0_high       min 8000   Hz   1.35e+04 1.01e+04 1.87e+04 1.25e+04 1.47e+04
q_low         max 2.0         1.66     1.65     1.66     1.67     1.66
q_high        min 5.0         11.6     11.1     12.2     11.6     12.9
q_step        max 1.3         1.18     1.18     1.19     1.18     1.19
stable        max 0.5         0.162    0.151    0.178    0.165    0.212
stable_mc     min 1.0         not run  not run  not run  not run  not run
cm_quiet      max 0.001  V    1.43e-09 1.8e-09  1.35e-09 1.42e-09 1.63e-09
idd_8k        max 1.5e-6 A    4.25e-07 4.5e-07  4.24e-07 3.4e-07  5.12e-07
thd_1k        min 0.010  V    not run  not run  not run  not run  not run
thd_8k        min 0.010  V    not run  not run  not run  not run  not run
f0_sigma_1k   max 0.05        not run  not run  not run  not run  not run
f0_sigma_8k   max 0.05        not run  not run  not run  not run  not run
area          max 50000  um2  not run  not run  not run  not run  not run
q_top         min 10          11.6     11.1     12.2     11.6     12.9
noise_1k      max 300e-6 V    not run  not run  not run  not run  not run
noise_8k      max 300e-6 V    not run  not run  not run  not run  not run
tail_headroom min 4           7.81     7.19     8.49     7.68     8.04
cm_margin     min 60     deg  not run  not run  not run  not run  not run
============= ========== ==== ======== ======== ======== ======== ========

The settings table gives the codes that the tune bench found, the
spread of Q over the f0 codes at Q code 15, the ringdown Q at f0 code 31,
the least loop-tail VDS in V and the common-mode amplifiers' offsets in V.

====== ===== ===== ====== ======== ====== ======== ======== ========
Corner 1 kHz 8 kHz Q of 5 Q spread q_ring Tail VDS Offset A Offset B
====== ===== ===== ====== ======== ====== ======== ======== ========
tt     1     18    12     1.05     12.1   0.202    -0.00275 -0.00381
ss     2     25    12     1.05     11.6   0.186    -0.00403 -0.00514
ff     1     13    12     1.06     12.7   0.22     -0.00168 -0.00269
cold   2     19    12     1.05     12.2   0.154    -0.00424 -0.00515
hot    1     17    12     1.11     13     0.248    -0.00176 -0.00274
====== ===== ===== ====== ======== ====== ======== ======== ========

The fault table gives each planted fault's status and the first
figure that caught it.

==================== ====== ===================================================================
Fault                Status Outcome                                                            
==================== ====== ===================================================================
nr_pair_widened      pass   caught by spec:stable/schematic: 8.950547 (at most 0.5) at cold
loop_mirror_halved   pass   caught by spec:f0_high/schematic: 7397.037 Hz (at least 8000) at ss
unit_current_tripled pass   caught by spec:f0_low/schematic: 2082.584 Hz (at most 1000) at ff
==================== ====== ===================================================================
