* =============================================================================
* floating_bandpass.spice    Ideal band-pass filter whose lines float when off
* =============================================================================

* The filter of node_bandpass.spice, with the same parameters and node A
* lines, whose outputs are biased only above f0 code float_code. There the
* common mode is cm_level and outp sits out_split above outn at DC. At f0
* code float_code and below, the lines float as a filter with every tail off
* does: the common mode is float_level and outp sits float_split above outn.
* A float_code of -1 holds the lines at every code, and 0 floats them in the
* off state alone. The DC levels leave the small-signal response unchanged.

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

* The loop has no gain at f0 code 0, so both nodes are held at DC to keep
* that matrix from being singular. Their loss is below 1e-6 of the loop's.
Rband  band  vss   1e9
Rstore store vss   1e9

* Bias of the lines
Bheld  held  vss   v = v(fcode, vss) > float_code + 0.5 ? 1 : 0
Bhold  vcm   vss   v = v(held, vss) > 0.5 ? cm_level : float_level
Bsplit split vss   v = v(held, vss) > 0.5 ? out_split : float_split
Boffp  offp  vcm   v = 0.5 * v(split, vss)
Boffn  offn  vcm   v = -0.5 * v(split, vss)

* Node A and outputs
Eap    ap    offp  band vss {0.5 * a_sign}
Ean    an    offn  band vss {-0.5 * a_sign}
Eoutp  outp  offp  band vss 0.5
Eoutn  outn  offn  band vss -0.5
.ends
