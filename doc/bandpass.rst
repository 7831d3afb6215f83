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
f[4:0] = k   loop, input, loss and common-mode tails at k units, f0 near 0.43k kHz at tt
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
``signoff/pending`` for its extracted item. Every row except area is met on
the schematic, and so are the stretch rows q_top, noise_1k and noise_8k.

.. include:: bandpass_results.rst

6. Linearity
============

The thd testbench finds the 1 kHz and 8 kHz settings and the Q of 5 code as
the tune testbench does, then drives each setting at its f0 with a
differential sine of 10, 32, 100 and 320 mV peak. Each transient runs 14
cycles, and THD (harmonics 2 to 9) and the gain at f0 are read from a DFT of
the last 4. The level for 1% THD is interpolated in log amplitude and log
THD between the two amplitudes that bracket 1%, and 320 mV would be printed
as a lower bound. The 1 dB compression level is the amplitude at which the
gain at f0 has fallen 1 dB below its value at 10 mV.

At tt the 1% level is 82 mV at the 1 kHz setting and 91 mV at the 8 kHz
setting, against a limit of 10 mV, and it is lowest at -40 C (69 and 77 mV).
The gain at f0 is 1 dB down at about 29 and 31 mV, because the input pair
compresses long before the resonator's harmonics reach 1%. The tables of
section 5 give every corner. These figures are from the sign-off run that
section 5 names.

7. Matching
===========

The match testbench runs once for each of 30 mismatch samples at tt. It
reads f0 at the 1 kHz and 8 kHz codes that the tune testbench chose at tt
(f0 codes 1 and 18, Q code 12, written into ``benches/match.ctl``), and
requires the phase of node A's response to fall through f0 at Q code 15 at
every f0 code from 1 to 31. Each code's test is one AC sweep of 20 points a
decade, from which the peak and its two neighbours give f0 and the signed
damping of the resonance. A sample prints ``stable = 1`` only when the
damping is positive at all 31 codes.

Sigma of f0 has a common term, the error of the reference and its gate-line
diode, which moves every tail together, and an independent term from the two
loop tails' own units, which falls with the code. The bias testbench
(``xschem/bias_tb.sch``, run by ``make bias``) holds 30 copies of the
reference, each feeding a loop tail array at f0 code 31, and reads sigma over
mean of the unit current with the kit's mismatch models at tt. It gave 4.5%
on the sizes of commit 1b4d13b, where the reference's PMOS mirror was 19/4 um,
and 3.0% with the mirror at 38/8 um. The mismatch between the mirror and its
copy to the gate line dominated, because the pfet_01v8_lvt mismatch
coefficient is twice the nfet's.

Over the 30 samples sigma over mean of f0 is 4.1% at the 1 kHz code and 2.3%
at the 8 kHz code, against a limit of 5%. Every sample is stable at every
code. The least damping over all samples is 0.028 (Q near 36, at f0 code 2),
against about 0.077 without mismatch. Note that a sigma from 30 samples is
uncertain by about 13%, so the common term of the bias testbench and the
total at the 8 kHz code, which were drawn from different samples, cannot be
subtracted reliably.

8. Noise and Dynamic Range
==========================

The noise testbench finds the settings as the tune testbench does, reads the
-3 dB band of the differential gain H, runs a noise analysis of ``outp`` -
``outn`` over that band and integrates the output noise density over |H|^2.
At tt the input-referred noise is 83 uV rms at both settings, and 69 to
91 uV over the corners, against the stretch limit of 300 uV. The nfet pairs
at node A and the loop pairs carry most of it. The kit's nfet_01v8_lvt model
gives about 2.2 times the 2qI shot-noise power at these currents, and the
PMOS load units about 0.55 times.

The dynamic range is the 1% THD level as an rms sine over the integrated
noise, DR = 20 log10(level / (sqrt(2) vin)). The figure of merit at the 8 kHz
setting is FOM = P / (N f0 DR), with P the supply power (idd_8k times vdd),
N = 2 and DR as a power ratio. At tt DR is 56.8 dB at the 1 kHz setting and
57.9 dB at the 8 kHz setting, and FOM is 0.058 fJ. Section 5 gives every
corner.

9. Common-Mode Loops
====================

Each node's common-mode loop runs from the lines through the amplifier's two
pairs and its diode to the gates of the PMOS loads. The cmloop bench is a
command bench, because sign-off supplies the cell netlist and a deck cannot
place a probe inside it. ``benches/cmloop.tcl`` copies that netlist, moves
the loads' gate pin of ``xcore`` to a new net, and joins it to the
amplifier's output (``pga`` or ``pgb``) through a series voltage source with
a shunt current source beside it. Two AC runs give the voltage and current
return ratios, which combine into the loop gain T by Middlebrook's double
injection. Injection by voltage alone reads wrong here, because the loads'
gate capacitance outweighs the capacitance on the amplifier's output. The
margin is 180 degrees plus the phase of T where |T| falls through 1.

The bench runs f0 codes 1 and 31 at Q codes 15 and 0, because the margin is
least at Q code 0, where the negative pair is off and the amplifier runs
unbalanced. The least margin is 67.3 degrees at ff (node A, f0 code 31, Q
code 0, crossover near 170 kHz), and 70.5 degrees at tt. A sign-off run
with the first amplifier sizes (3 units in each half of the amplifier's
tail, a diode of 4 units on node A and 6 grounded MIM units a line, on
commit 1b4d13b with the reference mirror already at 38/8 um) gave 40.2 to
48.2 degrees from the same bench, and the row failed at every corner.

10. Checks Against Hand Results
===============================

``tests/bandpass_sim.test`` compares the figures of the same sign-off run at
tt with operating-point hand results from a separate ngspice run. The tests
of the linearity, matching, noise and common-mode benches compare one
figure each with a hand calculation or a second simulation. The ratios below
are from the sign-off run of section 5 and the tests run on it.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - Figure
     - Ratio
     - Bound
   * - f0 at the 8 kHz setting over sqrt(Gm1 Gm2)/(2 pi sqrt(CA CB))
     - 0.978
     - 0.9 to 1.1
   * - Q at the 8 kHz setting and Q of 5 code over Gm sqrt(CA/CB)/(Gl - Gx + Go)
     - 1.046
     - 0.9 to 1.1
   * - Q at f0 code 31 and Q code 15 over the same
     - 1.098
     - 0.9 to 1.1
   * - ringdown q_ring over the tune Q, f0 code 31 and Q code 15
     - 1.003
     - 0.9 to 1.1
   * - Iref over UT ln(K)/R at tt, ss and cold
     - 1.099, 1.076, 1.107
     - 1.0 to 1.25
   * - idd_8k over Iref times the units that are on, plus 6 Iref
     - 1.005
     - 0.9 to 1.1
   * - tail_vds against the least VDS of the loop tails that are on
     - 0.2054 V, equal
     - 1 mV
   * - THD at 10 and 32 mV, 8 kHz setting, over a tanh model of every pair
       propagated through the resonator at 3 f0
     - 0.98, 1.06
     - 0.7 to 1.3
   * - integrated input noise at the 1 kHz setting over the shot noise of
       node A's devices referred through Gin, node B's through Gm1
     - 0.994
     - 0.9 to 1.1
   * - rise time of the line common mode after a 0.5 mV step on the
       amplifier's vcm input, over the second-order prediction from the
       bench's crossover and margin, node A, f0 code 31, Q codes 15 and 0
     - 1.07, 1.06
     - 0.8 to 1.2
   * - mean unit current of the bias testbench without mismatch over the
       loop tails' current per unit in the filter at f0 code 31
     - 1.002
     - 0.97 to 1.03
   * - sigma over mean of the unit current over a Pelgrom estimate from the
       kit's mismatch coefficients
     - 0.97
     - 0.7 to 1.4

C is read from the kit's model instances of the drawn capacitors. The
THD model works each pair's fundamental out with its large-signal tanh gain,
because at 32 mV the loop is detuned by about 26 degrees and small-signal
phases put the harmonics in the wrong places. The noise check uses an
excess of 2.2 over 2qI for the nfet pairs and 0.55 for the PMOS load units,
each measured on one device at the filter's bias. The line common mode
overshoots by less than 2% in the common-mode check, so the rise time is
compared instead of the overshoot. With the first common-mode amplifier
sizes the overshoot was 9.6% and 19.0%, which gave 59.1 and 49.1 degrees
against the bench's 54.8 and 44.3. Once the reference runs, its start-up
injector passes under 1 nA at tt and -40 C. Every comparison passes.

The code-31 window was checked at both ends on the schematic. f0 at code 31
is 10.12 kHz at ss, below the 11.0 kHz that keeps the loop_mirror_halved
fault visible, and 9.32 kHz at the crossing of ss, -40 C and 0.95 V with
high passives (doc/crossings.rst).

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

11. Run Time
============

The table below gives the sign-off times of ``signoff/bandpass.toml`` and the
whole CI run (``.ci/run`` on a clean clone with an empty HOME), on eight cores
at commit 3d8fbd9 and on two cores (taskset) at commit 03c9be0, which differs
from it only in one test's way of finding the kit. One tune run takes about
65 s on one core at tt, a thd run about 130 s, a noise run about 70 s, a
match sample about 12 s and a cmloop run about 8 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - 8 cores
     - 2 cores (taskset)
   * - band-pass spec (60 bench runs, 30 of them match samples)
     - 337 s
     - 1211 s
   * - band-pass faults (15 bench runs)
     - 221 s
     - 586 s
   * - whole CI run
     - 1058 s
     - 2475 s

The two-core run stays below the 45 minutes that the plan allows, with
about 4 minutes to spare. On commit 0aa4704, which adds the primitive tiles
and leaves the band-pass unchanged, the whole CI run under ``taskset -c 0,1``
on an otherwise idle machine took 2385 s, with 1169 s for the band-pass spec
and 466 s for its faults. A run of the same commit on cores 0 and 1 while
another CI run used the other six cores took 3003 s (1550 s and 643 s), and
that other run took 1622 s on six cores (664 s and 345 s). An earlier two-core run of commit 680ac2d, whose
benches are the same, took 2108 s (985 s for the spec and 473 s for the
faults), so the two-core time varies by about 15% from run to run. The thd,
noise and supply benches each repeat the tune bench's search for the
settings, which is close to half of the spec's CPU time.

12. Area
========

The area row allows at most 50000 um2, and the block's budget target is
42500 um2, which leaves 15% of the limit for what an estimate misses. Until
the block is drawn, ``make area`` works the budget out from tiles that the
library draws in its sweep. Magic measures the bounding box of each tile's
GDS, and ``layout/area.tcl`` applies it to the devices of
``sizing/bandpass.sizes`` times the instances of the schematic. A region of
unit devices takes its units times the tile's area a unit, and a region of
sized devices takes its gate area over the tile's gate density (gate area of
the tile's devices over its box, dummies left out). The reference's two
res_xhigh_po_0p35 resistors are drawn with the kit's generator at the
lengths of the sizes file, as serpentines near a square, and measured. The
array tiles hold one switch a weight and their own substrate ring, so the
switches are counted in their unit area.

Guard rings, wiring and spacing are taken as 29% of the four device regions,
the proportion of the plan's own budget (9500 um2 against 33000 um2),
because no part of the block is placed yet. The tiles of the capacitor and
tail arrays already hold their dummies and rings, so the share covers the
rings of the reference and the signal core, the channels between the
regions and their spacing.

The table below gives each region with the tiles and the run that its
figure comes from, beside the plan's budget for the region.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 38 22

   * - Region
     - Area
     - Plan
     - Derivation
     - Tiles and run
   * - capacitor arrays of A and B
     - 26583 um2
     - 14000 um2
     - 82 units of 8 by 8 um on node A and 76 on node B, at 168.3 um2 a
       unit (13796 um2 over the tile's 82 units)
     - ``cap_node_a``, make area on commit dfe6143
   * - tail arrays, gate-line diodes and switches
     - 20561 um2
     - 9000 um2
     - 1116 common-mode tail units at 7.63 um2 a unit (2129 um2 over 279
       units), and 1611 other units of 1/2 um (two loop tails, loss, input
       and negative pair's tails, gate-line diodes, follower tails) at
       7.48 um2 a unit (2318 um2 over 310 units)
     - ``arr_cm_tail``, ``arr_loop_tail``, make area on commit dfe6143
   * - reference and its resistors
     - 8765 um2
     - 5000 um2
     - 2605 um2 of gate at 34.5% gate density (7560 um2), and R1 and R2 of
       399.9 and 677.5 um drawn in 22 and 29 segments (438 and 767 um2)
     - ``dev_plvt_large``, res_xhigh_po_0p35 drawn, make area on commit
       dfe6143
   * - pairs, loads, common-mode amplifiers and followers
     - 3933 um2
     - 5000 um2
     - 553 um2 of NMOS gate at 25.4% (2177 um2), and 205 um2 of PMOS load
       and amplifier diode gate at 11.7% (1756 um2)
     - ``pair_plvt_large``, ``mid_plvt_2to3``, make area on commit dfe6143
   * - guard rings, wiring and spacing
     - 17354 um2
     - 9500 um2
     - 29% of the 59842 um2 of the four regions above
     - no tile, make area on commit dfe6143
   * - total
     - 77196 um2
     - 42500 um2
     -
     -

The budget is over. Its total of 77196 um2 is 34696 um2 above the target of
42500 um2 and 27196 um2 above the limit of 50000 um2. The capacitor arrays
and the tail arrays take 47144 um2 between them, against the 23000 um2 that
the plan gives them, and the common-mode tails alone take 8515 um2. The
target does not change. The design change of the plan's levers closes the
gap in a later step, before the block is drawn. Drawn at the 57% plate
density of the 20 um tile ``cap_dense_20u``, the same plate area would take
17612 um2 instead of 26583 um2.
