======================================
Band-Pass Filter ``bandpass``, sky130A
======================================

1. Design
=========

``bandpass`` is a fully differential second-order gyrator-C band-pass filter
biased in weak inversion on a 1.0 V rail. Two differential nodes, A and B,
each carry a floating MIM capacitor between their lines and a grounded MIM
capacitor on each line. The loop pair Gm2 drives B from A, and Gm1 drives A
from B with inverted sign. The input pair Gin drives A from ``inp`` and
``inn``. Node A also carries a loss pair, whose gates are tied to their own
drains (conductance Gl), and a cross-coupled negative-resistance pair
(conductance -Gx). Every pair drives its node from its drains, so no mirror
sits inside the loop.

With C the differential capacitance of a node,

    f0 = sqrt(Gm1 Gm2) / (2 pi C)        Q = sqrt(Gm1 Gm2) / (Gl - Gx + Go)

where Go is the drain conductance of both nodes. Every tail is a copy of one
unit current, so Q and the centre gain do not follow the f0 code. Loop, loss
and negative pairs use L = 4 um, which keeps Go near 0.02 Gm.

The bias comes from a constant-gm reference in weak inversion: an
nfet_01v8_lvt diode and a K = 8 device over a res_xhigh_po_0p35 resistor,
with a PMOS mirror and a start-up injector. The mirror devices are 38/8 um,
four times the area of the 19/4 um NMOS diode, because the mismatch between
the mirror and its copy to the gate line passes into every tail and f0 in
full (section 7). The injector's gate is pulled low
by a short device's leakage while the reference is off and pulled to vdd by a
small mirror copy once it runs. A copy of Iref feeds the gate-line diode,
which sits under a replica of a loop device and a replica switch, so that its
VDS equals the tails' drain voltage. A second copy feeds the diode of the
negative pair's gate line, which sits in the same kind of stack. With that
diode at its own VGS instead, the negative tails lost current against the
loss tail at -40 C and Q at Q code 15 fell to 7.8 there, against 10.7 at tt
(signoff run signoff/bandpass.toml on commit a7e4769).

Every tail array and its diode are copies of one unit device (W = 1 um,
L = 2 um), because the kit's model picks its bin by the total width and would
otherwise move the ratios. The f0 code switches binary weights of 10 units
(loop pairs), 6 (loss pair), 2 (input pair) and 9 (each half of each
common-mode amplifier) through one NMOS switch a weight. The negative pair's
tail holds one weight of 2^(i+j) units for every f0 bit i and Q bit j, behind
two series switches, so it is the product of both codes and is off at f0
code 0. Its units are 0.88/15 of a loss unit, which places Gx at 0.88 Gl at
Q code 15.

Each node's lines are loaded by long PMOS devices (W/L of 0.79 on A and 0.26
on B) whose gates come from the node's common-mode amplifier. The amplifier
is two NMOS pairs that compare each line with Vcm and share one
diode-connected PMOS load, with tails switched by the f0 code. The loop's
second pole sits on the load gates, so the diode carries a large share of the
load current (12 units against 15 on A, 9 against 5 on B), and each line of
A carries 9 grounded MIM units against 6 on B. Both keep the phase margin
above 60 degrees (section 9). Node A's larger capacitance raises Q by the
factor sqrt(CA/CB), about 1.01. Vcm is the VGS
of a replica of a loop device plus the drop of 40 nA on a res_xhigh_po_0p35
resistor (about 0.2 V, proportional to temperature). The lines of A are
buffered to ``outp`` and ``outn`` by nfet_03v3_nvt source followers with
NMOS tails.

The device sizes are written by ``sizing/bandpass.tcl`` into
``sizing/bandpass.sizes``, from the gm/ID tables of ``sizing/gmid.tcl`` and
the design point in the script. ``xschem/draw.tcl`` writes every schematic,
symbol and testbench under ``xschem/`` from that file, and
``sizing/sizes.tcl`` holds the netlist that xschem writes to it within 1%,
resistor lengths included.

2. Ports
========

The block has the ports below. The schematic is ``xschem/bandpass.sch``
(``xschem --rcfile xschem/xschemrc xschem/bandpass.sch``).

============ ========= ===============================================
Port         Direction Description
============ ========= ===============================================
vdd          supply    1.0 V rail
vss          supply    ground
inp, inn     input     differential input around vcm
outp, outn   output    buffered differential output of node A
vcm          output    common-mode reference for the input
f[4:0]       input     f0 code, rail-to-rail levels
q[3:0]       input     Q code, rail-to-rail levels
============ ========= ===============================================

3. Codes
========

The codes below set the tails. Code 0 of ``f[4:0]`` is the off state.

============ ===================================================================
Code         Effect
============ ===================================================================
f[4:0] = 0   every tail is off, the negative pair's included
f[4:0] = k   loop, input, loss and common-mode tails at k units, f0 near 0.44k kHz at tt
q[3:0] = 0   negative pair off, Q near 1.66
q[3:0] = j   Gx = 0.88 (j/15) Gl at every f0 code
============ ===================================================================

4. Sizes
========

The main devices are listed below. The whole list is
``sizing/bandpass.sizes``. The currents and capacitances are from an
operating point of the schematic netlist at tt, f0 code 18 and Q code 12.

.. list-table::
   :header-rows: 1
   :widths: 25 35 30

   * - Device
     - Size
     - Current at the 8 kHz setting, tt
   * - loop pairs Gm1, Gm2
     - 16/4 um
     - 32 nA a side
   * - loss and negative pairs
     - 8/4 um
     - 19 nA and 14 nA a side
   * - input pair
     - 4/4 um
     - 6.4 nA a side
   * - loads of A and B
     - 15 and 5 units of 0.42/8 um
     - 71 nA and 32 nA a line
   * - tail unit
     - 1/2 um, 10 units a loop code
     - 0.36 nA a unit
   * - reference
     - NMOS 19/4 um, K = 8, PMOS mirror 38/8 um, R of 2.95 MOhm
     - 20 nA
   * - capacitors
     - 64 floating units of 8 by 8 um a node, 9 (A) and 6 (B) grounded
       units a line
     - 9.10 pF (A), 8.90 pF (B)
   * - followers
     - nfet_03v3_nvt 5/0.9 um
     - 13 nA

5. Results on the Schematic
===========================

The tables below are written by ``doc/bandpass_datasheet.tcl`` from the last
whole sign-off run (``make datasheet``), which they name. The layout is not
drawn yet, so every row was measured on the schematic and stands in
``signoff/pending`` for its extracted item. The stretch row q_top is met at
every corner, and the noise rows are not measured yet.

.. include:: bandpass_results.rst

6. Checks Against Hand Results
==============================

``tests/bandpass_sim.test`` compares the figures of the same sign-off run at
tt with operating-point hand results from a separate ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - Figure
     - Ratio
     - Bound
   * - f0 at the 8 kHz setting over sqrt(Gm1 Gm2)/(2 pi C)
     - 0.978
     - 0.9 to 1.1
   * - Q at the 8 kHz setting and Q of 5 code over Gm/(Gl - Gx + Go)
     - 1.046
     - 0.9 to 1.1
   * - Q at f0 code 31 and Q code 15 over Gm/(Gl - Gx + Go)
     - 1.096
     - 0.9 to 1.1
   * - ringdown q_ring over the tune Q, f0 code 31 and Q code 15
     - 1.001
     - 0.9 to 1.1
   * - Iref over UT ln(K)/R at tt, ss and cold
     - 1.145, 1.111, 1.137
     - 1.0 to 1.25
   * - idd_8k over Iref times the units that are on, plus 6 Iref
     - 1.012
     - 0.9 to 1.1
   * - tail_vds against the least VDS of the loop tails that are on
     - 0.2020 V, equal
     - 1 mV
   * - drop on R 2 ms after vdd rises from 0 V in 100 us, over its operating point, tt and cold
     - 1.000, 1.000
     - 0.98 to 1.02

C is read from the kit's model instances of the drawn capacitors. Once the
reference runs, its start-up injector passes 3.7 pA at tt and 5.6 fA at
-40 C. Every comparison passes.

The code-31 window was checked at both ends on the schematic. f0 at code 31
is 10.13 kHz at ss, below the 11.0 kHz that keeps the loop_mirror_halved
fault visible. One tune run at ss, -40 C and 0.95 V (``signoff sim
signoff/bandpass.toml tune --corner ss --schematic --at temp=-40 --at
vdd=0.95``) gave 9.15 kHz at code 31, Q of 11.3 at code 15, and the 1 kHz
and 8 kHz settings at codes 2 and 27. It ran on the same files as the sign-off
run of section 5.

The planted faults of ``signoff/bandpass.toml`` are listed below. Their
outcomes are in section 5.

.. list-table::
   :header-rows: 1
   :widths: 25 45 20

   * - Fault
     - Patch
     - Must fail
   * - loop_mirror_halved
     - the Gm2 loop pair gets its own tail array with half of the units in
       every weight
     - f0_high
   * - nr_pair_widened
     - the negative pair and every unit of its tail are twice as wide
     - stable
   * - unit_current_tripled
     - both gate-line diodes have a third of their units, so every tail
       carries three times its unit current
     - f0_low

7. Run Time
===========

The table below gives the sign-off times of ``signoff/bandpass.toml`` and the
whole CI run (``.ci/run`` on a clean clone with an empty HOME) at commit
84bcada. One tune or supply run takes about 65 s on one core at tt, and one
ringdown run about 30 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - 8 cores
     - 2 cores (taskset)
   * - band-pass spec (15 bench runs)
     - 145 s
     - 380 s
   * - band-pass faults (15 bench runs)
     - 196 s
     - 501 s
   * - whole CI run
     - 545 s
     - 1252 s

The two-core run stays below the 45 minutes that the plan allows.
