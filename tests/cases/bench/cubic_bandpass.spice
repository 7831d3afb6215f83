* =============================================================================
* cubic_bandpass.spice    Ideal band-pass filter with cubic outputs
* =============================================================================

* The deck sets f_step, f_offset, q_low, q_ratio, q_bend, q_tilt, c_node,
* cm_level, cm_swing, cm_tilt, cm_supply, cubic_1k and cubic_8k. At f0 code
* f and Q code q the resonator has
*   f0 = f_offset + f_step f
*   Q  = q_low q_ratio^q q_bend^(q (q - 1) / 2) (1 + q_tilt (f - 1) / 30)
* and a gain of 1 at f0. A negative q_low gives a loop that grows. The
* common mode carries a sine at f0 of amplitude
*   cm_swing (1 + cm_tilt (f - 1) / 30)
* in transient runs, and moves by cm_supply times the change of vdd from 1 V.
* The differential output is x - c x^3 of the resonator's node x, with c
* of cubic_1k below f0 code 11 and cubic_8k from code 11 on. A sine of
* peak X at the node gives a fundamental of X (1 - 3 c X^2 / 4) and a third
* harmonic of c X^3 / 4.

.subckt bandpass vdd vss inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0

* Codes
Bfcode fcode vss v = 16 * u(v(f4, vss) / v(vdd, vss) - 0.5) + 8 * u(v(f3, vss) / v(vdd, vss) - 0.5)
+ + 4 * u(v(f2, vss) / v(vdd, vss) - 0.5) + 2 * u(v(f1, vss) / v(vdd, vss) - 0.5)
+ + u(v(f0, vss) / v(vdd, vss) - 0.5)
Bqcode qcode vss v = 8 * u(v(q3, vss) / v(vdd, vss) - 0.5) + 4 * u(v(q2, vss) / v(vdd, vss) - 0.5)
+ + 2 * u(v(q1, vss) / v(vdd, vss) - 0.5) + u(v(q0, vss) / v(vdd, vss) - 0.5)

* f0, Q and loop transconductance
Bfrequency frequency vss v = f_offset + f_step * v(fcode, vss)
Bquality   quality   vss v = q_low * pwr(q_ratio, v(qcode, vss))
+ * pwr(q_bend, v(qcode, vss) * (v(qcode, vss) - 1) / 2) * (1 + q_tilt * (v(fcode, vss) - 1) / 30)
Bgm        gm        vss v = 2 * pi * c_node * v(frequency, vss)

* Resonator
Bin    vss   band  i = v(gm, vss) / abs(v(quality, vss)) * v(inp, inn)
Bloss  band  vss   i = v(gm, vss) / v(quality, vss) * v(band, vss)
Bfeed  band  vss   i = v(gm, vss) * v(store, vss)
Bback  vss   store i = v(gm, vss) * v(band, vss)
Cband  band  vss   {c_node}
Cstore store vss   {c_node}

* The loop has no gain at f0 code 0, where the first operating point is
* found, so both nodes are held at DC to keep that matrix from being
* singular. Their loss is below 1e-6 of the loop's.
Rband  band  vss   1e9
Rstore store vss   1e9

* Outputs
Bhold  vcm   vss   v = cm_level + cm_supply * (v(vdd, vss) - 1) + cm_swing * (1 + cm_tilt * (v(fcode, vss) - 1) / 30)
+ * sin(2 * pi * v(frequency, vss) * time)
Bcubic cubic vss   v = v(fcode, vss) < 10.5 ? cubic_1k : cubic_8k
Bshape shape vss   v = v(band, vss) - v(cubic, vss) * v(band, vss) * v(band, vss) * v(band, vss)
Eoutp  outp  vcm   shape vss 0.5
Eoutn  outn  vcm   shape vss -0.5
.ends
