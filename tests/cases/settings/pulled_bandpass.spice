* =============================================================================
* pulled_bandpass.spice    Ideal band-pass filter whose f0 moves with Q
* =============================================================================

* The deck sets f_step, f_offset, f_pull, q_low, q_ratio, q_tilt, c_node,
* cm_level and float_level. At f0 code f and Q code q the resonator has
*   f0 = (f_offset + f_step f) (1 + f_pull (q - 15))
*   Q  = q_low q_ratio^q (1 + q_tilt (f - 1) / 30)
* and a gain of 1 at f0, so the settings found at Q code 15 move at the Q
* of 5 code. The common mode is cm_level, and float_level at f0 code 0,
* where a filter with every tail off floats.

.subckt bandpass vdd vss inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0

* Codes
Bfcode fcode vss v = 16 * u(v(f4, vss) / v(vdd, vss) - 0.5) + 8 * u(v(f3, vss) / v(vdd, vss) - 0.5)
+ + 4 * u(v(f2, vss) / v(vdd, vss) - 0.5) + 2 * u(v(f1, vss) / v(vdd, vss) - 0.5)
+ + u(v(f0, vss) / v(vdd, vss) - 0.5)
Bqcode qcode vss v = 8 * u(v(q3, vss) / v(vdd, vss) - 0.5) + 4 * u(v(q2, vss) / v(vdd, vss) - 0.5)
+ + 2 * u(v(q1, vss) / v(vdd, vss) - 0.5) + u(v(q0, vss) / v(vdd, vss) - 0.5)

* f0, Q and loop transconductance
Bfrequency frequency vss v = (f_offset + f_step * v(fcode, vss)) * (1 + f_pull * (v(qcode, vss) - 15))
Bquality   quality   vss v = q_low * pwr(q_ratio, v(qcode, vss)) * (1 + q_tilt * (v(fcode, vss) - 1) / 30)
Bgm        gm        vss v = 2 * pi * c_node * v(frequency, vss)

* Resonator
Bin    vss   band  i = v(gm, vss) / v(quality, vss) * v(inp, inn)
Bloss  band  vss   i = v(gm, vss) / v(quality, vss) * v(band, vss)
Bfeed  band  vss   i = v(gm, vss) * v(store, vss)
Bback  vss   store i = v(gm, vss) * v(band, vss)
Cband  band  vss   {c_node}
Cstore store vss   {c_node}

* Both nodes are held at DC for the operating point at f0 code 0, where the
* loop has no gain.
Rband  band  vss   1e9
Rstore store vss   1e9

* Outputs
Bhold  vcm   vss   v = v(fcode, vss) > 0.5 ? cm_level : float_level
Eoutp  outp  vcm   band vss 0.5
Eoutn  outn  vcm   band vss -0.5
.ends
