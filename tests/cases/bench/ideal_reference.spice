* =============================================================================
* ideal_reference.spice    Ideal reference and loop tail for the bias deck
* =============================================================================

* The reference holds its gate line at level (1 V unless the instance sets
* it), and the tail sinks unit_current times the gate voltage, in volts,
* for every unit that its f0 code switches on. A unit current is therefore
* unit_current times level.

.subckt bp_reference vdd vss gate gatex gatec vcm level=1
Vgate  gate  vss {level}
Rgatex gatex vss 1meg
Rgatec gatec vss 1meg
Rvcm   vcm   vss 1meg
.ends

.subckt bp_tail_loop1 out gate vss f4 f3 f2 f1 f0
Btail out vss i = unit_current * v(gate, vss)
+ * (80 * u(v(f4, vss) - 0.5) + 40 * u(v(f3, vss) - 0.5) + 20 * u(v(f2, vss) - 0.5)
+ + 10 * u(v(f1, vss) - 0.5) + 5 * u(v(f0, vss) - 0.5))
.ends
