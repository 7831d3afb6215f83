* =============================================================================
* noisy_bandpass.spice    Ideal band-pass filter with a known input noise
* =============================================================================

* The deck sets f_step, f_offset, q_low, q_ratio, q_bend, q_tilt, c_node,
* cm_level, r_noise, noise_power and out_gain. f0 and Q follow the laws of
* ideal_bandpass.spice, and the common mode is held at cm_level. The
* thermal noise of r_noise is injected at the band node with the input's
* transconductance, so at f0 code f the input-referred noise density is
*   4 k T r_noise f^(2 noise_power)
* flat in frequency. The differential gain at f0 is out_gain. A negative
* r_noise gives a negative noise density.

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
Rband  band  vss   1e9
Rstore store vss   1e9

* Noise source
* The resistor carries no current, and the weight is held at 1 below f0
* code 1 so that the first operating point, at code 0, stays finite.
Rnoise noise vss   {r_noise}
Bnoise vss   band  i = v(gm, vss) / abs(v(quality, vss)) * pwr(max(v(fcode, vss), 1), noise_power)
+ * v(noise, vss)

* Outputs
Vhold  vcm   vss   {cm_level}
Eoutp  outp  vcm   band vss {0.5 * out_gain}
Eoutn  outn  vcm   band vss {-0.5 * out_gain}
.ends
