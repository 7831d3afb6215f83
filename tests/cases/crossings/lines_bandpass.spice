* =============================================================================
* lines_bandpass.spice    Stand-in filter with set line and tail voltages
* =============================================================================

* The deck sets cm_level, cm_a, cm_a_q, cm_b, split_a, split_b, tail1_base,
* tail2_base, tail_step, tail_off, ref_k, ref_n1, ref_gate and ref_gatex. At
* f0 code f and Q code q the lines are
*   ap, an = cm_level + cm_a + cm_a_q q / 15 +- split_a
*   bp, bn = cm_level + cm_b +- split_b
* and the drain of weight k of a loop tail sits at its base + k tail_step
* while its f0 bit is set, and at tail_off while it is clear. The reference
* nodes give VDS of ref_k on the K device and leave vdd - ref_n1, vdd -
* ref_gate and vdd - ref_gatex on the PMOS mirror outputs.

.subckt bandpass vdd vss inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0

* Codes
Bqcode qcode vss v = 8 * u(v(q3, vss) / v(vdd, vss) - 0.5) + 4 * u(v(q2, vss) / v(vdd, vss) - 0.5)
+ + 2 * u(v(q1, vss) / v(vdd, vss) - 0.5) + u(v(q0, vss) / v(vdd, vss) - 0.5)

* Lines
Vcm  vcm vss {cm_level}
Bap  ap  vss v = cm_level + cm_a + cm_a_q * v(qcode, vss) / 15 + split_a
Ban  an  vss v = cm_level + cm_a + cm_a_q * v(qcode, vss) / 15 - split_a
Bbp  bp  vss v = cm_level + cm_b + split_b
Bbn  bn  vss v = cm_level + cm_b - split_b
Eoutp outp vss ap vss 1
Eoutn outn vss an vss 1

* Loop tails
xtail1 vdd vss f4 f3 f2 f1 f0 lines_tail base={tail1_base}
xtail2 vdd vss f4 f3 f2 f1 f0 lines_tail base={tail2_base}

* Reference
xreference vdd vss lines_reference
Bgate  gate  vss v = ref_gate
Bgatex gatex vss v = ref_gatex
.ends

.subckt lines_tail vdd vss f4 f3 f2 f1 f0 base=0.2
Bd0 d0 vss v = tail_off + (base - tail_off) * u(v(f0, vss) / v(vdd, vss) - 0.5)
Bd1 d1 vss v = tail_off + (base + tail_step - tail_off) * u(v(f1, vss) / v(vdd, vss) - 0.5)
Bd2 d2 vss v = tail_off + (base + 2 * tail_step - tail_off) * u(v(f2, vss) / v(vdd, vss) - 0.5)
Bd3 d3 vss v = tail_off + (base + 3 * tail_step - tail_off) * u(v(f3, vss) / v(vdd, vss) - 0.5)
Bd4 d4 vss v = tail_off + (base + 4 * tail_step - tail_off) * u(v(f4, vss) / v(vdd, vss) - 0.5)
.ends

.subckt lines_reference vdd vss
Bns ns vss v = 0.05
Bn2 n2 vss v = 0.05 + ref_k
Bn1 n1 vss v = ref_n1
.ends
