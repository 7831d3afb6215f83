.. Written by doc/bandpass_datasheet.tcl from the run: signoff run signoff/bandpass.toml on commit fc1627d.
.. Run 'make datasheet' after 'make' to write it again.

The verdict of the run was ``SIGNOFF OPEN``.

The row table gives each row of the specification and the project's
own rows at every corner. "not run" marks a corner at which a row is
not measured, and a numbered note marks a statistic over mismatch
samples.

============= ========== ==== =========== ======== ======== ======== ========
Row           Limit      Unit tt          ss       ff       cold     hot     
============= ========== ==== =========== ======== ======== ======== ========
f0_low        max 1000   Hz   509         383      699      500      542
f0_high       min 8000   Hz   1.36e+04    1.03e+04 1.86e+04 1.28e+04 1.45e+04
q_low         max 2.0         1.68        1.68     1.68     1.7      1.67
q_high        min 5.0         7.51        7.18     8.41     8.19     7.98
q_step        max 1.3         1.16        1.18     1.19     1.18     1.21
stable        max 0.5         0.0763      0.0748   0.0802   0.0841   0.0986
stable_mc     min 1.0         1 [1]_      not run  not run  not run  not run
cm_quiet      max 0.001  V    2.25e-09    2.76e-09 1.78e-09 2.21e-09 2.17e-09
idd_8k        max 1.5e-6 A    3.22e-07    3.27e-07 3.27e-07 2.63e-07 3.8e-07
thd_1k        min 0.010  V    0.0829      0.0774   0.078    0.0653   0.0881
thd_8k        min 0.010  V    0.0896      0.0843   0.0861   0.0748   0.109
f0_sigma_1k   max 0.05        0.0326 [2]_ not run  not run  not run  not run
f0_sigma_8k   max 0.05        0.0252 [2]_ not run  not run  not run  not run
area          max 50000  um2  not run     not run  not run  not run  not run
q_top         min 10          7.51        7.18     8.41     8.19     7.98
noise_1k      max 300e-6 V    0.000125    0.000111 0.000127 0.000102 0.000128
noise_8k      max 300e-6 V    0.000122    0.000108 0.000127 0.000102 0.000137
tail_headroom min 4           10.4        9.74     11.2     11       10.1
cm_margin     min 60     deg  72.6        74.6     69.9     73.4     71.9
tail_error    max 0.01        0.0306      0.0279   0.0343   0.00679  0.0733
product_error max 0.02        0.196       0.222    0.186    0.178    0.725
============= ========== ==== =========== ======== ======== ======== ========

.. [1] Mean of 30 samples at tt, not a corner value.
.. [2] Sigma/mean of 30 samples at tt, not a corner value.

The settings table gives the codes that the tune bench found, the
spread of Q over the f0 codes at Q code 15, the ringdown Q at f0 code 31,
the least loop-tail VDS in V and the common-mode amplifiers' offsets in V.

====== ===== ===== ====== ======== ====== ======== ======== ========
Corner 1 kHz 8 kHz Q of 5 Q spread q_ring Tail VDS Offset A Offset B
====== ===== ===== ====== ======== ====== ======== ======== ========
tt     2     18    13     1.14     8.16   0.27     -0.00415 -0.0053
ss     2     24    14     1.19     7.77   0.252    -0.00656 -0.00707
ff     1     13    13     1.1      8.67   0.29     -0.00276 -0.00369
cold   2     19    13     1.13     8.37   0.221    -0.00466 -0.00558
hot    1     17    13     1.32     8.03   0.313    -0.00472 -0.00589
====== ===== ===== ====== ======== ====== ======== ======== ========

The linearity table gives the differential input peak in V for 1% THD
and for 1 dB compression of the gain at f0 at both settings, where ">"
marks a lower bound that the thd bench did not reach by 320 mV.

====== =========== =========== ================= =================
Corner Level 1 kHz Level 8 kHz Compression 1 kHz Compression 8 kHz
====== =========== =========== ================= =================
tt     0.0829      0.0896      0.0312            0.0313
ss     0.0774      0.0843      0.0265            0.0262
ff     0.078       0.0861      0.0276            0.0297
cold   0.0653      0.0748      0.0236            0.0254
hot    0.0881      0.109       0.0302            0.04
====== =========== =========== ================= =================

The distortion table gives the THD in percent and the gain at f0 at
each input peak at tt.

========= ============= ========== ============= ==========
Peak (mV) THD 1 kHz (%) Gain 1 kHz THD 8 kHz (%) Gain 8 kHz
========= ============= ========== ============= ==========
10        0.0491        0.837      0.0481        0.873
32        0.218         0.74       0.22          0.773
100       1.35          0.392      1.18          0.415
320       3.31          0.137      3.01          0.146
========= ============= ========== ============= ==========

The noise table gives the input-referred noise integrated over the
-3 dB band at both settings, in uV rms.

====== ===== =====
Corner 1 kHz 8 kHz
====== ===== =====
tt     125   122
ss     111   108
ff     127   127
cold   102   102
hot    128   137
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
tt     53.4          54.3          322    8181    0.0736
ss     53.8          54.9          327    8120    0.0655
ff     52.7          53.6          327    8216    0.0868
cold   53.1          54.3          263    8186    0.0598
hot    53.8          55.0          380    8226    0.073
====== ============= ============= ====== ======= ========

The matching table gives signoff's mismatch figures at tt beside the
same figures recomputed from the 30 sample logs, and splits sigma/mean
of f0 into the common term of the reference and the independent term
sqrt(total^2 - common^2).

============================================= ================================
Figure                                        Value                           
============================================= ================================
f0_sigma_1k by signoff                        0.0326
sigma/mean of f0_1k over the sample logs      0.0326
mean of f0_1k over the sample logs (Hz)       993
independent term of f0_sigma_1k               0.0113
f0_sigma_8k by signoff                        0.0252
sigma/mean of f0_8k over the sample logs      0.0252
mean of f0_8k over the sample logs (Hz)       8151
independent term of f0_sigma_8k               none (common term exceeds total)
common term, unit_sigma of the bias testbench 0.0306 (30 copies)
stable_mc by signoff                          1
least damping_least of the samples            0.0444 (sample 7, f0 code 1)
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
tt     78.4 86.6 79.1 84.2 74.6     86.6     72.6      84.3      72.6
ss     79.8 87.2 80.5 84.8 76.4     87.2     74.6      84.9      74.6
ff     76.8 86   77.1 83.4 72.5     86       69.9      83.5      69.9
cold   77.4 86.3 79.9 83.7 73.5     86.3     73.4      83.8      73.4
hot    78.9 86.7 78.5 84.3 75.2     86.7     71.9      84.4      71.9
====== ==== ==== ==== ==== ======== ======== ========= ========= =====

The fault table gives each planted fault's status and the first
figure that caught it.

==================== ====== ===================================================================================================================================================================================================================================
Fault                Status Outcome                                                                                                                                                                                                                            
==================== ====== ===================================================================================================================================================================================================================================
nr_pair_widened      pass   caught by spec:stable/schematic: 15.68148 (at most 0.5) at tt
loop_mirror_halved   pass   caught by spec:f0_high/schematic: 1 of 5 runs gave no value: at ss, no line 'f0_highest_hz = number' was printed (only: coarse_peak, coarse_lower, coarse_upper, gain_peak, f_lower, f_upper, f_code_first, f_code_last and 1 more)
unit_current_tripled pass   caught by spec:f0_low/schematic: 1997.631 Hz (at most 1000) at ff
==================== ====== ===================================================================================================================================================================================================================================
