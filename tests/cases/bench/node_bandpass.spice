* =============================================================================
* node_bandpass.spice    Ideal band-pass filter with node A lines
* =============================================================================

* The ideal filter of ideal_bandpass.spice with the same f0 and Q laws,
* whose band node is brought out on the lines ap and an around a fixed vcm
* of cm_level. The deck also sets grow_code and grow_q: at f0 code
* grow_code, Q is grow_q in place of the law, and a negative grow_q gives
* a loop that grows at that code alone. Setting a_sign to -1 turns both
* lines of node A over without changing the outputs.

.subckt bandpass vdd vss inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0

* Codes
Bfcode fcode vss v = 16 * u(v(f4, vss) / v(vdd, vss) - 0.5) + 8 * u(v(f3, vss) / v(vdd, vss) - 0.5)
+ + 4 * u(v(f2, vss) / v(vdd, vss) - 0.5) + 2 * u(v(f1, vss) / v(vdd, vss) - 0.5)
+ + u(v(f0, vss) / v(vdd, vss) - 0.5)
Bqcode qcode vss v = 8 * u(v(q3, vss) / v(vdd, vss) - 0.5) + 4 * u(v(q2, vss) / v(vdd, vss) - 0.5)
+ + 2 * u(v(q1, vss) / v(vdd, vss) - 0.5) + u(v(q0, vss) / v(vdd, vss) - 0.5)

* f0, Q and loop transconductance
Bfrequency frequency vss v = f_offset + f_step * v(fcode, vss)
Blaw       law       vss v = q_low * pwr(q_ratio, v(qcode, vss))
+ * pwr(q_bend, v(qcode, vss) * (v(qcode, vss) - 1) / 2) * (1 + q_tilt * (v(fcode, vss) - 1) / 30)
Bquality   quality   vss v = abs(v(fcode, vss) - grow_code) < 0.5 ? grow_q : v(law, vss)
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

* Node A and outputs
Bhold  vcm   vss   v = cm_level
Eap    ap    vcm   band vss {0.5 * a_sign}
Ean    an    vcm   band vss {-0.5 * a_sign}
Eoutp  outp  vcm   band vss 0.5
Eoutn  outn  vcm   band vss -0.5
.ends
