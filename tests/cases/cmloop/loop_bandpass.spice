* =============================================================================
* loop_bandpass.spice    Band-pass stand-in with two-pole common-mode loops
* =============================================================================

* The header sets gain_N, gate_pole_N and line_pole_N for node N (a or b),
* code_tilt and q_tilt. At f0 code f and Q code q the common-mode loop of
* node N has
*   T(s) = gain_N / ((1 + s / w1) (1 + s / w2))
*   w1   = 2 pi gate_pole_N f
*   w2   = 2 pi line_pole_N f (1 + code_tilt (f - 1) / 30) (1 + q_tilt (15 - q) / 15)
* The first pole is that of the loads' gates and the amplifier's output
* together. The amplifier drives its output from c_output and a conductance,
* and the gates load it with c_gate, so a voltage injection alone between
* the two misreads T. The tails carry the scales of the loop as voltages.

.param c_gate   = 0.5p
.param c_output = 1.5p
.param c_line   = 1p

.subckt bandpass vdd vss inp inn outp outn vcm f[4] f[3] f[2] f[1] f[0] q[3] q[2] q[1] q[0]
xcore vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb bp_core
xcma vdd vss ap an vcm pga cap can bp_cmfb_a
xcmb vdd vss bp bn vcm pgb cbp cbn bp_cmfb_b

* Codes
Bfcode fcode vss v = 16 * u(v(f[4], vss) / v(vdd, vss) - 0.5) + 8 * u(v(f[3], vss) / v(vdd, vss) - 0.5)
+ + 4 * u(v(f[2], vss) / v(vdd, vss) - 0.5) + 2 * u(v(f[1], vss) / v(vdd, vss) - 0.5)
+ + u(v(f[0], vss) / v(vdd, vss) - 0.5)
Bqcode qcode vss v = 8 * u(v(q[3], vss) / v(vdd, vss) - 0.5) + 4 * u(v(q[2], vss) / v(vdd, vss) - 0.5)
+ + 2 * u(v(q[1], vss) / v(vdd, vss) - 0.5) + u(v(q[0], vss) / v(vdd, vss) - 0.5)

* Tails: scale of the lines and of the amplifiers
Bline1 t1  vss v = v(fcode, vss) * (1 + code_tilt * (v(fcode, vss) - 1) / 30)
+ * (1 + q_tilt * (15 - v(qcode, vss)) / 15)
Eline2 t2  vss t1 vss 1
Bampa  cap vss v = v(fcode, vss)
Eampb  cbp vss cap vss 1
Rtin   tin vss 1meg
Rtl    tl  vss 1meg
Rtx    tx  vss 1meg
Rcan   can vss 1meg
Rcbn   cbn vss 1meg

* Common mode and outputs
Vcm    vcm  vss 0.5
Eoutp  outp vss ap vss 1
Eoutn  outn vss an vss 1
.ends

* Loads and lines of both nodes
.subckt bp_core vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb
Vrest  rest vss 0.5
Cgatea pga  vss {c_gate}
Cgateb pgb  vss {c_gate}
Bloadap ap vss i = 2 * pi * line_pole_a * c_line * v(t1, vss) * (v(pga, vss) - 0.5)
Bloadan an vss i = 2 * pi * line_pole_a * c_line * v(t1, vss) * (v(pga, vss) - 0.5)
Bloadbp bp vss i = 2 * pi * line_pole_b * c_line * v(t2, vss) * (v(pgb, vss) - 0.5)
Bloadbn bn vss i = 2 * pi * line_pole_b * c_line * v(t2, vss) * (v(pgb, vss) - 0.5)
Brestap ap rest i = 2 * pi * line_pole_a * c_line * v(t1, vss) * v(ap, rest)
Brestan an rest i = 2 * pi * line_pole_a * c_line * v(t1, vss) * v(an, rest)
Brestbp bp rest i = 2 * pi * line_pole_b * c_line * v(t2, vss) * v(bp, rest)
Brestbn bn rest i = 2 * pi * line_pole_b * c_line * v(t2, vss) * v(bn, rest)
Cap    ap   vss {c_line}
Can    an   vss {c_line}
Cbp    bp   vss {c_line}
Cbn    bn   vss {c_line}

* The lines are held at DC when every code is 0, where the first operating
* point is found. This loss is below 1e-6 of the loop's.
Rap    ap   rest 1e12
Ran    an   rest 1e12
Rbp    bp   rest 1e12
Rbn    bn   rest 1e12
.ends

* Amplifier of node A
.subckt bp_cmfb_a vdd vss linep linen vcm pg tailp tailn
Vref   ref vss 0.5
Bgain  vss pg i = gain_a * 2 * pi * gate_pole_a * (c_gate + c_output) * v(tailp, vss)
+ * ((v(linep, vss) + v(linen, vss)) / 2 - v(vcm, vss))
Bout   pg  ref i = 2 * pi * gate_pole_a * (c_gate + c_output) * v(tailp, vss) * v(pg, ref)
Cout   pg  vss {c_output}
Rout   pg  ref 1e12
.ends

* Amplifier of node B
.subckt bp_cmfb_b vdd vss linep linen vcm pg tailp tailn
Vref   ref vss 0.5
Bgain  vss pg i = gain_b * 2 * pi * gate_pole_b * (c_gate + c_output) * v(tailp, vss)
+ * ((v(linep, vss) + v(linen, vss)) / 2 - v(vcm, vss))
Bout   pg  ref i = 2 * pi * gate_pole_b * (c_gate + c_output) * v(tailp, vss) * v(pg, ref)
Cout   pg  vss {c_output}
Rout   pg  ref 1e12
.ends
