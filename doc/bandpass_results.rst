.. Written by doc/bandpass_datasheet.tcl from the run: signoff run signoff/bandpass.toml on commit dfe6143.
.. Run 'make datasheet' after 'make' to write it again.

The verdict of the run was ``SIGNOFF OPEN``.

The row table gives each row of the specification and the project's
own rows at every corner. "not run" marks a corner at which a row is
not measured, and a numbered note marks a statistic over mismatch
samples.

============= ========== ==== =========== ======== ======== ======== ========
Row           Limit      Unit tt          ss       ff       cold     hot     
============= ========== ==== =========== ======== ======== ======== ========
f0_low        max 1000   Hz   519         389      715      512      546
f0_high       min 8000   Hz   1.34e+04    1.01e+04 1.84e+04 1.25e+04 1.43e+04
q_low         max 2.0         1.67        1.67     1.68     1.68     1.68
q_high        min 5.0         12.5        11.9     13.2     12.5     13.9
q_step        max 1.3         1.19        1.18     1.19     1.19     1.2
stable        max 0.5         0.185       0.171    0.202    0.186    0.241
stable_mc     min 1.0         1 [1]_      not run  not run  not run  not run
cm_quiet      max 0.001  V    1.33e-09    1.21e-09 2.1e-09  1.54e-09 3.88e-09
idd_8k        max 1.5e-6 A    5.76e-07    6.3e-07  5.53e-07 4.69e-07 6.82e-07
thd_1k        min 0.010  V    0.0817      0.0836   0.0808   0.0689   0.0923
thd_8k        min 0.010  V    0.0912      0.0939   0.0889   0.077    0.11
f0_sigma_1k   max 0.05        0.0406 [2]_ not run  not run  not run  not run
f0_sigma_8k   max 0.05        0.0234 [2]_ not run  not run  not run  not run
area          max 50000  um2  not run     not run  not run  not run  not run
q_top         min 10          12.5        11.9     13.2     12.5     13.9
noise_1k      max 300e-6 V    8.34e-05    7.91e-05 8.79e-05 7.01e-05 8.9e-05
noise_8k      max 300e-6 V    8.26e-05    7.89e-05 8.7e-05  6.92e-05 9.14e-05
tail_headroom min 4           7.94        7.38     8.56     7.89     8.08
cm_margin     min 60     deg  70.5        72.9     67.3     72.8     69.1
============= ========== ==== =========== ======== ======== ======== ========

.. [1] Mean of 30 samples at tt, not a corner value.
.. [2] Sigma/mean of 30 samples at tt, not a corner value.

The settings table gives the codes that the tune bench found, the
spread of Q over the f0 codes at Q code 15, the ringdown Q at f0 code 31,
the least loop-tail VDS in V and the common-mode amplifiers' offsets in V.

====== ===== ===== ====== ======== ====== ======== ======== ========
Corner 1 kHz 8 kHz Q of 5 Q spread q_ring Tail VDS Offset A Offset B
====== ===== ===== ====== ======== ====== ======== ======== ========
tt     1     18    12     1.05     13     0.205    -0.00418 -0.00517
ss     2     25    12     1.05     12.5   0.191    -0.00559 -0.00664
ff     1     13    12     1.05     13.7   0.221    -0.00296 -0.00389
cold   2     19    12     1.05     13.1   0.159    -0.00582 -0.0067
hot    1     17    12     1.12     14     0.249    -0.00327 -0.00413
====== ===== ===== ====== ======== ====== ======== ======== ========

The linearity table gives the differential input peak in V for 1% THD
and for 1 dB compression of the gain at f0 at both settings, where ">"
marks a lower bound that the thd bench did not reach by 320 mV.

====== =========== =========== ================= =================
Corner Level 1 kHz Level 8 kHz Compression 1 kHz Compression 8 kHz
====== =========== =========== ================= =================
tt     0.0817      0.0912      0.0289            0.0306
ss     0.0836      0.0939      0.0298            0.0316
ff     0.0808      0.0889      0.0282            0.0297
cold   0.0689      0.077       0.0242            0.0255
hot    0.0923      0.11        0.031             0.0371
====== =========== =========== ================= =================

The distortion table gives the THD in percent and the gain at f0 at
each input peak at tt.

========= ============= ========== ============= ==========
Peak (mV) THD 1 kHz (%) Gain 1 kHz THD 8 kHz (%) Gain 8 kHz
========= ============= ========== ============= ==========
10        0.0541        0.892      0.0502        0.928
32        0.236         0.77       0.23          0.817
100       1.36          0.399      1.14          0.437
320       3.3           0.139      3             0.155
========= ============= ========== ============= ==========

The noise table gives the input-referred noise integrated over the
-3 dB band at both settings, in uV rms.

====== ===== =====
Corner 1 kHz 8 kHz
====== ===== =====
tt     83.4  82.6
ss     79.1  78.9
ff     87.9  87
cold   70.1  69.2
hot    89    91.4
====== ===== =====

The dynamic range and the figure of merit are

    DR = 20 log10(level / (sqrt(2) vin))        FOM = P / (N f0 DR)

where level is the input peak for 1% THD, so that level / sqrt(2) is the
rms value of that sine, and vin is the input-referred noise in V rms. P is
idd_8k times vdd (1.0 V), N = 2 is the filter order, f0 is the thd
bench's f0_8k, at which the level was measured, and DR enters the FOM as
a power ratio.

The dynamic-range table gives DR at both settings and the power, f0
and FOM of the 8 kHz setting.

====== ============= ============= ====== ======= ========
Corner DR 1 kHz (dB) DR 8 kHz (dB) P (nW) f0 (Hz) FOM (fJ)
====== ============= ============= ====== ======= ========
tt     56.8          57.9          576    8103    0.0583
ss     57.5          58.5          630    8293    0.0537
ff     56.3          57.2          553    8203    0.0645
cold   56.8          57.9          469    8041    0.0472
hot    57.3          58.6          682    8154    0.0583
====== ============= ============= ====== ======= ========

The matching table gives signoff's mismatch figures at tt beside the
same figures recomputed from the 30 sample logs, and splits sigma/mean
of f0 into the common term of the reference and the independent term
sqrt(total^2 - common^2).

============================================= ================================
Figure                                        Value                           
============================================= ================================
f0_sigma_1k by signoff                        0.0406
sigma/mean of f0_1k over the sample logs      0.0406
mean of f0_1k over the sample logs (Hz)       517
independent term of f0_sigma_1k               0.0274
f0_sigma_8k by signoff                        0.0234
sigma/mean of f0_8k over the sample logs      0.0234
mean of f0_8k over the sample logs (Hz)       8082
independent term of f0_sigma_8k               none (common term exceeds total)
common term, unit_sigma of the bias testbench 0.0299 (30 copies)
stable_mc by signoff                          1
least damping_least of the samples            0.0279 (sample 10, f0 code 2)
============================================= ================================

The common term is the sigma over mean of the unit current over
mismatch copies of the reference and gate-line diode at tt. It comes from
the bias testbench, which 'make datasheet' runs through 'make bias' before
it writes these tables, not from the sign-off run. The damping is 1/Q at
the highest Q code.

The common-mode margin table gives the phase margin in degrees of the
loops of nodes A and B at f0 codes 1 and 31, at Q codes 15 and 0, and the
least of them.

====== ==== ==== ==== ==== ======== ======== ========= ========= =====
Corner A 1  B 1  A 31 B 31 A 1, Q 0 B 1, Q 0 A 31, Q 0 B 31, Q 0 Least
====== ==== ==== ==== ==== ======== ======== ========= ========= =====
tt     79.8 85.6 77   80.6 76.6     85.7     70.5      80.8      70.5
ss     81.3 86.3 78.9 81.4 78.4     86.3     72.9      81.6      72.9
ff     78.1 84.9 74.5 79.4 74.5     84.9     67.3      79.6      67.3
cold   79.3 85.4 79.3 81.1 75.8     85.5     72.8      81.3      72.8
hot    79.9 85.7 75.9 80.5 76.8     85.7     69.1      80.7      69.1
====== ==== ==== ==== ==== ======== ======== ========= ========= =====

The fault table gives each planted fault's status and the first
figure that caught it.

==================== ====== ===================================================================
Fault                Status Outcome                                                            
==================== ====== ===================================================================
nr_pair_widened      pass   caught by spec:stable/schematic: 9.237362 (at most 0.5) at cold
loop_mirror_halved   pass   caught by spec:f0_high/schematic: 7394.162 Hz (at least 8000) at ss
unit_current_tripled pass   caught by spec:f0_low/schematic: 2044.794 Hz (at most 1000) at ff
==================== ====== ===================================================================
