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

where Go is the drain conductance of both nodes. Every tail is a copy of the
reference current, so Q and the centre gain do not follow the f0 code.
Loop, loss and negative pairs use L = 4 um, which keeps Go near 0.02 Gm.

Each node holds 8 floating units of 15 by 15 um, 4 turned each way, and 2
grounded units on each line. The sizing script puts C at 4.15 pF a node, and
both nodes carry the same capacitance. Before the change of the plan's
section 5.2 a node held 64 floating units of 8 um and 9 (node A) or 6
(node B) grounded units a line, about 9.1 pF.

The bias comes from a constant-gm reference in weak inversion: an
nfet_01v8_lvt diode of 9.5/4 um and a K = 8 device over a res_xhigh_po_0p35
resistor R1, with a PMOS mirror and a start-up injector. The mirror devices
are 38/8 um, eight times the area of the NMOS diode, because the mismatch
between the mirror and its copies to the gate lines passes into every tail
and f0 in full (section 7). The injector's gate is pulled low by a short
device's leakage while the reference is off and pulled to vdd by a small
mirror copy once it runs.

Three copies of the mirror feed three gate lines. Each line's diode sits
under a cascode and a replica switch, which bring its VDS toward the drain
voltage of the tails that it drives. The cascodes MC and MCX are sized to the
current density of a loop device at f0 code 31 and MCC to that of a
common-mode amplifier device. At -40 C the line's VGS leaves the cascode
headroom, but at 27 C and above the cascode runs near the edge of triode,
and the diode's VDS is close to its VGS, below the tails' drain voltage.
The main and negative lines therefore run their units at nearly one current
density, so that both diodes sit at nearly one VDS and the ratio of their
tails holds over temperature and process. The lines are listed below.

========= ============= ======= ============================ ======================
Line      Copy          Current Diode                        Tails
========= ============= ======= ============================ ======================
``gate``  MP3, 38/8 um  Iref    MD, 54 units of 2/2 um       loop, loss, input
``gatex`` MP5, 19/8 um  Iref/2  MDX, 169 units of 0.42/2 um  negative pair
``gatec`` MP6, 9.5/8 um Iref/4  MDC, 3 units of 1/1 um       common mode, followers
========= ============= ======= ============================ ======================

The main diode is rounded to a multiple of 18 units, so that the common-mode
diode holds whole units, and R1 (479.4 um) sets Iref to the main diode's
current, 16.7 nA by the sizing script (17.0 nA in the operating point of
section 4). With the negative pair's diode at its own VGS instead of under a
cascode, the negative tails lost current against the loss tail at -40 C and Q
at Q code 15 fell to 7.8 there, against 10.7 at tt (signoff run
signoff/bandpass.toml on commit a7e4769).

Every tail array and its diode are copies of one unit device of their line,
because the kit's model picks its bin by the total width and would otherwise
move the ratios. The f0 code switches binary weights of 5 main units
(each loop pair), 3 (loss pair) and 1 (input pair) through one NMOS switch a
weight. The two loop tails are cells of their own, ``bp_tail_loop1`` (Gm1)
and ``bp_tail_loop2`` (Gm2), each with its own rows in the sizes file, so
that a fault can change one of them alone. The loss tail's weights of f0
bits 0 and 1 are drawn as stacks of two units in series (MT over MU), twice
as many, which carry the same current with four times the gate area, and so
are the product tail's weights of f0 bit 0. These weights set the spread of
the damping at the lowest f0 codes over mismatch (section 7). A common-mode unit
carries 4.5 main units, so each half of each common-mode amplifier's tail
(weights of 1 to 16 units) carries 0.9 of a loop code, as before the change.
These tails set only the common-mode loop's crossover and second pole, so
short units serve there.

The negative pair's tail holds one weight of 2^(i+j) units for every f0 bit i
and Q bit j, 465 units of current in all (510 devices with the stacked
weights of f0 bit 0), behind two series switches, so it is the
product of both codes and is off at f0 code 0. Each unit carries 0.80/15 of
the loss tail's least weight, which places Gx at 0.80 Gl at Q code 15. The
units are 0.42/2 um, so that they carry that current at nearly the density
of a 2/2 um main unit. The switches are 0.42/2 um, twice the length of the
other tails' switches, because at 85 C every chain that is off leaks into
the tail, and at f0 code 1 sixteen chains are off against four switches of
the loss tail. The ratio of 0.80 was chosen for the stability margin over
mismatch at the crossing of ff, 85 C and low passives (section 7), and it
costs Q at the top code. Q at Q code 15 is 7.18 (ss) to 8.41 (ff) in the
sign-off run of section 5. q_high keeps its limit of 5 with a margin of 1.4
times, and the stretch row q_top (at least 10) is missed at every corner.

Each node's lines are loaded by long PMOS devices (W/L of 0.79 on A and 0.26
on B) whose gates come from the node's common-mode amplifier. Node A's load
is 5 units of 1.26/8 um a line and node B's 5 units of 0.42/8 um. The
amplifier is two NMOS pairs that compare each line with Vcm and share one
diode-connected PMOS load, with tails switched by the f0 code. The loop's
second pole sits on the load gates, so the diode carries a large share of the
load current (4 units of 1.26/8 um against 5 on A, 9 units of 0.42/8 um
against 5 on B), and each line carries 0.92 pF of grounded MIM. Both keep
the phase margin above 60 degrees (section 9).

Vcm is the VGS of a replica of a loop device (MR) plus the drop on a second
res_xhigh_po_0p35 resistor R2, and the drop rises with temperature. MP4
(38/4 um) is sized for twice Iref and R2 (812.2 um) for a drop of 0.2 V at
that current. In the operating point of section 4 MP4 carries 42.6 nA, 2.5
times Iref, so the drop is 0.25 V and Vcm is 0.60 V. The lines of A are
buffered to ``outp`` and ``outn`` by nfet_03v3_nvt source followers, each
with a tail of 6 common-mode units.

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

Every figure of this datasheet that is taken on the whole filter is
measured with 1 pF from each output to vss: each testbench of the filter
(every ``xschem/*_tb.sch`` except ``bias_tb``) holds the capacitors C1 on
``outp`` and C2 on ``outn``, drawn by ``xschem/draw.tcl``. The bias and tail
benches measure cells apart from the filter and have no outputs to load.
A larger load is not characterised.

3. Codes
========

The codes below set the tails. Code 0 of ``f[4:0]`` is the off state.

============ ==========================================================================================
Code         Effect
============ ==========================================================================================
f[4:0] = 0   every tail is off, the negative pair's included
f[4:0] = k   loop, input, loss and common-mode tails at k least weights, f0 near 0.44k kHz at tt
q[3:0] = 0   negative pair off, Q near 1.68
q[3:0] = j   negative pair's tail at 0.80 (j/15) of the loss tail's current, Q near 7.5 at j = 15 at tt
============ ==========================================================================================

The tail bench gives the negative line's unit current as 0.160 of the main
line's, the 0.80 times 3/15 of the design, within 0.2% at every corner (the
sign-off run of section 5). The product tail's stacked weights of f0 bit 0
carry about 5% more than half a unit (section 13), so at f0 code 1 Gx lies
a few percent above 0.80 Gl.

f0 at f0 code 31 is 13.64 kHz at tt on the schematic, inside the window of
12.8 to 14.0 kHz that the plan's section 3.2 bounds from both sides. The
bottom keeps f0 at code 31 above 8 kHz at the crossing of ss, -40 C and
0.95 V with high passives, where the schematic gives 9.66 kHz (``make
crossings`` on commit 219a685). The top keeps the loop_mirror_halved
fault visible. In the faults check of the sign-off run of section 5 that
fault prints f0 at code 31 of 9.36 kHz at tt, 13.2 kHz at ff, 8.32 kHz at
-40 C and 10.4 kHz at 85 C, all above 8 kHz, and at ss its Q falls so far
that no Q code reaches a Q of 5 at the 1 kHz setting. The tune testbench
then prints no range ends, and f0_high fails there for the missing figure,
not for a value below 8 kHz. The parasitic share is taken from Magic's
extraction of the node tile
``cap_node`` in the primitive sign-off: 0.197 pF between the lines and
0.105 pF from each line to vss, 6.0% of the node's 4.15 pF. The 8 um tile
of the design before the change had 0.70 pF on 9.1 pF (7.7%), so the larger
units keep the share from doubling, although the capacitance halved. With
that share f0 at the slow crossing falls to about 9.1 kHz, above 8 kHz, and
the faulted f0 only falls further. At tt f0 at code 31 would fall to about
12.8 kHz, the window's bottom, before any wiring to the core is counted, so
the window is placed again on the extracted netlist, as the plan asks.

4. Sizes
========

The main devices are listed below. The whole list is
``sizing/bandpass.sizes``. The currents and capacitances are from an
operating point of the schematic netlist at tt, f0 code 18 and Q code 12, on
a working tree after commit 7721ca2, and those of the negative pair and its
line from the same operating point on a working tree after commit fbf36ea.
C is read from the kit's model instances of the MIM units.

.. list-table::
   :header-rows: 1
   :widths: 25 35 30

   * - Device
     - Size
     - Current at the 8 kHz setting, tt
   * - loop pairs Gm1, Gm2
     - 16/4 um
     - 14.6 nA a side
   * - loss and negative pairs
     - 8/4 um
     - 8.7 nA and 5.6 nA a side
   * - input pair
     - 4/4 um
     - 2.9 nA a side
   * - loads of A and B
     - 5 units of 1.26/8 um (A), 5 units of 0.42/8 um (B)
     - 32 nA and 15 nA a line
   * - common-mode amplifier diodes
     - 4 units of 1.26/8 um (A), 9 units of 0.42/8 um (B)
     - 26 nA each
   * - main-line tail unit
     - 2/2 um, 5 units a loop code, 54 in the diode
     - 0.32 nA a unit
   * - common-mode line unit
     - 1/1 um, 1 unit a code in each tail half, 3 in the diode
     - 1.39 nA a unit
   * - negative pair's line unit
     - 0.42/2 um, 465 in the product array, 169 in the diode
     - 0.051 nA a unit
   * - reference
     - NMOS 9.5/4 um, K = 8, PMOS mirror 38/8 um, R1 of 3.54 MOhm
     - 17.0 nA
   * - capacitors
     - 8 floating units of 15 by 15 um a node, 2 grounded units a line
     - 4.13 pF a node
   * - followers
     - nfet_03v3_nvt 5/0.9 um, tail of 6 common-mode units
     - 10.5 nA

5. Results on the Schematic
===========================

The tables below are written by ``doc/bandpass_datasheet.tcl`` from the last
whole sign-off run (``make datasheet``), which they name. The layout is not
drawn yet, so every row was measured on the schematic and stands in
``signoff/pending`` for its extracted item. Every row except area is met on
the schematic, and so are the stretch rows noise_1k and noise_8k. The
stretch row q_top is missed at every corner (section 1).

.. include:: bandpass_results.rst

6. Linearity
============

The thd testbench finds the 1 kHz and 8 kHz settings and the Q of 5 code by
the tune testbench's rules through a short search (``benches/settings.ctl``),
then drives each setting at its f0 with a differential sine of 10, 32, 100
and 320 mV peak. Each transient runs 14 cycles, and THD (harmonics 2 to 9)
and the gain at f0 are read from a DFT of the last 4. The level for 1% THD
is interpolated in log amplitude and log THD between the two amplitudes that
bracket 1%, and 320 mV would be printed as a lower bound. The 1 dB
compression level is the amplitude at which the gain at f0 has fallen 1 dB
below its value at 10 mV.

The figures of sections 6 to 9 are from the sign-off run of section 5,
unless a section names another run. Before the short search replaced the
tune search in these benches, both were run at all five corners on the same
tree, and they found the same settings and the same figures.

At tt the 1% level is 83 mV at the 1 kHz setting and 90 mV at the 8 kHz
setting, against a limit of 10 mV, and it is lowest at -40 C (65 and 75 mV).
The gain at f0 is 1 dB down at about 31 mV at both settings, because the
input pair compresses long before the resonator's harmonics reach 1%. The
tables of section 5 give every corner.

7. Matching
===========

The match testbench runs once for each of 30 mismatch samples at tt. It
reads f0 at the 1 kHz and 8 kHz codes that the tune testbench chose at tt
(f0 codes 2 and 18, Q code 12, written into ``benches/match.ctl``), and
requires the phase of node A's response to fall through f0 at Q code 15 at
every f0 code from 1 to 31. Each code's test is one AC sweep of 20 points a
decade, from which the peak and its two neighbours give f0 and the signed
damping of the resonance. A sample prints ``stable = 1`` only when the
damping is positive at all 31 codes. The bias of the outputs is checked in
an operating point at the 1 kHz setting, because at f0 code 0 every tail is
off and the lines float on leakage.

With the change the 1 kHz setting at tt moved from f0 code 1 to code 2,
where f0 is 997 Hz. There the loop tails hold 10 main units each, twice the
gate area of the 10 units of 1/2 um at the former code 1.

Sigma of f0 has a common term, the error of the reference and its gate-line
diode, which moves every tail together, and an independent term from the two
loop tails' own units, which falls with the code. The bias testbench
(``xschem/bias_tb.sch``, run by ``make bias``) holds 30 copies of the
reference, each feeding a loop tail array at f0 code 31, and reads sigma over
mean of the unit current with the kit's mismatch models at tt. It gave 4.5%
on the sizes of commit 1b4d13b, where the reference's PMOS mirror was 19/4 um,
and 3.0% with the mirror at 38/8 um. The mismatch between the mirror and its
copy to the gate line dominated, because the pfet_01v8_lvt mismatch
coefficient is twice the nfet's. The changed design keeps that mirror, and
the testbench gives 3.0% again, with a mean unit current of 0.312 nA
(``make bias`` on a working tree after commit 7721ca2).

Over the 30 samples sigma over mean of f0 is 3.3% at the 1 kHz code and 2.5%
at the 8 kHz code, against a limit of 5%. Before the change it was 4.1% at
f0 code 1 and 2.3% at code 18. Note that a sigma from 30 samples is
uncertain by about 13%, so the rise at the 8 kHz code is within the spread,
and the common term of the bias testbench and the total at the 8 kHz code,
which were drawn from different samples, cannot be subtracted reliably.

Every sample is stable at every code. The least damping of a sample has a
mean of 0.106 and a sigma of 0.0194 over the 30 samples, and the least of
all is 0.044 (sample 7, f0 code 1). The least damped code is f0 code 1 in
13 samples and lies between f0 codes 2 and 31 in the others. Without
mismatch Q at Q code 15 is 8.55 at f0 code 1 and 8.16 at code 31 at tt in
the ringdown bench, and 9.50 and 8.03 at hot, so the damping without
mismatch is least at f0 code 1, 0.105 at hot.

The specification holds the mismatch samples at tt. The crossing study also
runs the match testbench at ff, 85 C and low passives over 30 samples at
0.95 V (doc/crossings.rst). Every sample is stable there, the least damping
of a sample has a mean of 0.0954 and a sigma of 0.0178, 5.4 sigma, and the
least of all is 0.039 (``make crossings`` on commit 219a685).

The stability margin and f0_sigma over 300 mismatch samples at tt, with the
least damping of all samples and its code, come from
``signoff sim signoff/bandpass.toml match --schematic --samples 300``.
On commit fc1627d every one of the 300 samples is stable at every f0 code.
The least damping of a sample has a mean of 0.107 and a sigma of 0.0171, so
the loop lies 6.3 sigma from oscillation, against 5.0 sigma with the 1/1 um
product units (mean 0.0838, sigma 0.0167, on a working tree after commit
7721ca2) and 3.1 sigma before the design change (mean 0.059, sigma 0.019).
The least of all samples is 0.044 (sample 7, f0 code 1). The least damped
code is f0 code 1 in 127 samples, 4 in 44, 2 in 39, 16 in 37, 8 in 28 and
another code in 25. Over the same samples sigma over mean of f0 is 3.5% at
the 1 kHz setting and 2.9% at the 8 kHz setting.

The plan aims at 4.5 sigma. The first trial of the changed design, with
only the loss tail's least weight stacked, gave 3.8 sigma over the same 300
samples (mean 0.0754, sigma 0.0199), with f0 codes 1 and 2 least damped in
192 of them. Stacking the loss tail's weights of f0 bits 0 and 1 and the
product tail's of f0 bit 0 cost 18 more units of 2/2 um and 45 of 1/1 um,
and reached the aim.
Stacking the product tail's f0 bit 1 as well would leave f0 code 4 as the
least damped code, so it was left out.

8. Noise and Dynamic Range
==========================

The noise testbench finds the settings by the tune testbench's rules through
the same short search, reads the -3 dB band of the differential gain H, runs
a noise analysis of ``outp`` - ``outn`` over that band and integrates the
output noise density over the squared magnitude of H. At tt the
input-referred noise is 125 uV rms at the 1 kHz setting and 122 uV rms at the
8 kHz setting, and 102 to 137 uV over the corners, against the stretch limit
of 300 uV. Before the change it was 83 uV at tt and 69 to 91 uV over the
corners. The rise by a factor of 1.5 follows the node capacitance, which fell
from 9.1 to 4.13 pF (sqrt(9.1/4.13) = 1.48), and the stretch rows keep a
margin of 2.2 times. The nfet pairs at node A and the loop pairs carry most
of the noise. At the currents before the change the kit's nfet_01v8_lvt model
gave about 2.2 times the 2qI shot-noise power, and the PMOS load units about
0.55 times.

The dynamic range is the 1% THD level as an rms sine over the integrated
noise, DR = 20 log10(level / (sqrt(2) vin)). The figure of merit at the 8 kHz
setting is FOM = P / (N f0 DR), with P the supply power (idd_8k times vdd),
N = 2 and DR as a power ratio. At tt DR is 53.4 dB at the 1 kHz setting and
54.3 dB at the 8 kHz setting, 3.4 and 3.6 dB below the figures before the
change (56.8 and 57.9 dB), because the noise rose and the 1% level did not.
The plan's section 5.2 expected about 2.6 dB. The supply power at tt fell
by a factor of 1.8, from 576 to 322 nW, while DR fell by a factor of 2.3 as
a power ratio, so FOM rose from 0.058 to 0.074 fJ. Section 5 gives every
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
margin is 180 degrees plus the phase of T where the magnitude of T falls
through 1.

The bench runs f0 codes 1 and 31 at Q codes 15 and 0, because the margin is
least at Q code 0, where the negative pair is off and the amplifier runs
unbalanced. The least margin is 69.9 degrees at ff (node A, f0 code 31, Q
code 0, crossover near 107 kHz), and 72.6 degrees at tt. Before the change
it was 67.3 degrees at ff and 70.5 degrees at tt, so the row gained 2.6
degrees at its worst corner. The change kept the ratio of each amplifier's
diode to its loads and the ratio of the amplifier's tail to the loop tails,
and each line carries 0.92 pF of grounded MIM. A sign-off run with the first
amplifier sizes (3 units in each half of the amplifier's tail, a diode of 4
units on node A and 6 grounded MIM units a line, on commit 1b4d13b with the
reference mirror already at 38/8 um) gave 40.2 to 48.2 degrees from the same
bench, and the row failed at every corner.

An off PMOS load leaks into its line, and at ff and 85 C the leakage must
stay below the least line current, at f0 code 1, or the lines rise to vdd
(case R7 of the design review table). The changed design carries less
current a line at the same load W/L, so the leakage takes a larger share of
the line current than before. The line common mode and the least load VSD
at f0 code 1, ff and 85 C are read by the lines testbench at the crossing
of ff, 85 C, 0.95 V and low passives (``make crossings`` on commit
219a685, doc/crossings.rst). There the common mode of node A's lines sits
18.6 mV above vcm at f0 code 1 and Q code 0, against 19.5 mV before the
change, and the least load VSD is 320 mV against 373 mV, so the lines stay
held and the loads keep 53 mV less headroom. At that crossing the ringdown
growth at Q code 15 is 0.112 against the limit of 0.5, and Q at Q code 15
is 8.42, because the negative pair's tail keeps its ratio to the loss tail
at 85 C (section 1).

10. Checks Against Hand Results
===============================

``tests/bandpass_sim.test`` compares the figures of the same sign-off run at
tt with operating-point hand results from a separate ngspice run. The tests
of the linearity, matching, noise and common-mode benches compare one
figure each with a hand calculation or a second simulation. The ratios below
are from the sign-off run of section 5 and the unit tests run on it (on a
working tree after commit fc1627d).

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - Figure
     - Ratio
     - Bound
   * - f0 at the 8 kHz setting over sqrt(Gm1 Gm2)/(2 pi sqrt(CA CB))
     - 0.956
     - 0.9 to 1.1
   * - Q at the 8 kHz setting and Q of 5 code over Gm sqrt(CA/CB)/(Gl - Gx + Go)
     - 1.085
     - 0.9 to 1.1
   * - Q at f0 code 31 and Q code 15 over the same
     - 1.129, missed
     - 0.9 to 1.1
   * - ringdown q_ring over the tune Q, f0 code 31 and Q code 15
     - 1.009
     - 0.9 to 1.1
   * - Iref over UT ln(K)/R at tt, ss and cold
     - 1.118, 1.093, 1.134
     - 1.0 to 1.25
   * - idd_8k over Iref times the units that are on, plus 5.75 Iref
     - 1.046
     - 0.9 to 1.1
   * - tail_vds against the least VDS of the loop tails that are on
     - 0.2697 V, equal
     - 1 mV
   * - THD at 10 and 32 mV, 8 kHz setting, over a tanh model of every pair
       propagated through the resonator at 3 f0
     - 1.09, 1.31 (missed)
     - 0.7 to 1.3
   * - integrated input noise at the 1 kHz setting over the shot noise of
       node A's devices referred through Gin, node B's through Gm1
     - 0.988
     - 0.9 to 1.1
   * - rise time of the line common mode after a 0.5 mV step on the
       amplifier's vcm input, over the second-order prediction from the
       bench's crossover and margin, node A, f0 code 31, Q codes 15 and 0
     - 0.99, 1.01
     - 0.8 to 1.2
   * - mean unit current of the bias testbench without mismatch over the
       loop tails' current per unit in the filter at f0 code 31
     - 0.978
     - 0.97 to 1.03
   * - sigma over mean of the unit current over a Pelgrom estimate from the
       kit's mismatch coefficients
     - 1.02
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
injector passes under 1 nA at tt and -40 C.

Two comparisons miss their bounds on the changed design and stand as
listed misses of the unit tests. Q at f0 code 31 and Q code 15 is 1.129
times the hand model (1.098 before the change). Near Q of 8 the hand sum
Gl - Gx + Go is about a seventh of Gl, so an error of about 2% of Gl in the
model's conductances moves the ratio by 13%, and the missing term was not
found. THD at 32 mV is 1.31 times the tanh model (1.06 before). The model
leaves the followers out, which now carry 8.3 nA into 1 pF against 10.6 nA
before, but that cause was not isolated either. The idd_8k count takes the
Vcm replica at the 2 Iref of its PMOS ratio, while it carries about 2.5 Iref
(section 1), which accounts for about 2.8 of the 4.9%.

The code-31 window is checked at both ends in section 3.

The planted faults of ``signoff/bandpass.toml`` are listed below. Their
outcomes are in section 5.

.. list-table::
   :header-rows: 1
   :widths: 25 45 20

   * - Fault
     - Patch
     - Must fail
   * - loop_mirror_halved
     - every unit of the Gm2 loop pair's tail (``bp_tail_loop2``) is half as
       wide
     - f0_high
   * - nr_pair_widened
     - the negative pair and every unit of its tail are twice as wide
     - stable
   * - unit_current_tripled
     - the three gate-line diodes have a third of their units, so every
       tail carries three times its unit current
     - f0_low

11. Run Time
============

The table below gives the time of each part of CI (``.ci/run`` on a clean
clone with an empty HOME) on commit ec3a7a9, pinned to two cores with
``taskset -c 0,1`` while the rest of the machine was idle, beside the
estimate of the plan's section 5.5. The parts are read from the times that
signoff prints for its checks and from the times at which the build and the
two sign-off outputs were written. The band-pass DRC, LVS and extraction of
the seven drawn subcells ran beside the rows, so their time is part of the
rows' wall time and not added to the total.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Part
     - Two cores
     - Plan estimate
   * - build (layouts, netlists, benches, gm/ID tables, merged netlists,
       area) and the primitive sign-off (39 cells, 4 faults)
     - 523 s
     - 400 s
   * - band-pass DRC, LVS and extraction of the seven subcells
     - 97 s (beside the rows)
     - 500 s
   * - band-pass rows (spec, 65 bench runs with the tail bench)
     - 736 s
     - 800 s
   * - band-pass faults (three rebuilds and their rows)
     - 661 s
     - 900 s
   * - unit tests (1319 cases)
     - 415 s
     - 300 s
   * - whole CI run
     - 2336 s
     - 2900 s

The whole run took 39 minutes, within the plan's 45 and CI's limit of 60.
The build and the primitive sign-off took 523 s against 823 s on commit
0896959, and the faults 661 s against 522 s there. The causes of both
differences were not isolated.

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
switches and the dummies are counted in their unit area.

The subcells listed as ``[[cell]]`` in ``signoff/bandpass.toml`` are drawn,
and Magic measures the bounding box of each one's GDS. Its box times its
instances in the schematic replaces the tile estimate of its devices, and it
is placed in the region where that estimate is largest. A drawn subcell holds
its own rings and wiring, so the top cell adds 15% of the drawn subcells for
placement and the wiring between them, while the tile estimates keep the 29%
share below. The drawn subcells of the tail and reference regions are
compared with the two regions' joint budget of 14000 um2. A subcell that is
listed but not measured, or measured but not listed, stops ``make area``
rather than falling back to its tiles. Each region row of the report names
its drawn subcells and the tiles that remain.

Guard rings, wiring and spacing are taken as 29% of the four device regions,
the proportion of the plan's own budget (9500 um2 against 33000 um2),
because no part of the block is placed yet. The tiles of the capacitor and
tail arrays already hold their dummies and rings, so the share covers the
rings of the reference and the signal core, the channels between the
regions and their spacing.

The table below gives each region with its drawn subcells and remaining
tiles, beside the plan's budget for the region, from ``make area`` on commit
219a685.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 38 22

   * - Region
     - Area
     - Plan
     - Derivation
     - Cells and tiles
   * - capacitor arrays of A and B
     - 11264 um2
     - 14000 um2
     - 12 units of 15 by 15 um on each node (8 floating, 4 grounded), at
       469.3 um2 a unit (5632 um2 over the tile's 12 units)
     - tile ``cap_node``
   * - tail arrays, gate-line diodes and switches
     - 12870 um2
     - 9000 um2
     - the drawn loop tails (1642 um2 each), input tail (568 um2), four
       common-mode tails (337 um2 each), loss tail (1454 um2) and product
       tail (6083 um2), and the follower tails' 12 units of 1/1 um at 11.06
       um2 a unit (133 um2)
     - drawn tails, tile ``arr_cm_tail``
   * - reference and its resistors
     - 8763 um2
     - 5000 um2
     - the drawn reference with R1, R2 and the three gate-line diodes
     - drawn ``bp_reference``
   * - pairs, loads, common-mode amplifiers and followers
     - 4753 um2
     - 5000 um2
     - loads and amplifier diode of A, 141 um2 of gate at 11.9% (1189 um2),
       of B, 64 um2 at 4.6% (1387 um2), and 553 um2 of NMOS pair gate at
       25.4% (2177 um2)
     - tiles ``mid_plvt_load_a``, ``mid_plvt_load_b``, ``pair_plvt_large``
   * - guard rings, wiring and spacing
     - 7908 um2
     - 9500 um2
     - 29% of the 16150 um2 still on tiles (4683 um2) and 15% of the 21501
       um2 of drawn subcells (3225 um2)
     - no tile
   * - total
     - 45559 um2
     - 42500 um2
     -
     -

The total of 45559 um2 is 3059 um2 above the target and 4441 um2 below the
limit of the area row. The drawn subcells of the bias region take 21501 um2
against the 14000 um2 of the tail and reference regions, 7501 um2 over, and
the reference alone is 3763 um2 over its region. The drawn product tail
takes 6083 um2 against 4085 um2 on its tile, because its two switches of
0.42/2 um stand in columns wider than its rows of units, and the drawn input
tail 568 um2 against 328 um2, while the other tails stay within 15% of
their tile estimates. The product tail and the reference grew by 2270 and
1625 um2 when the negative line's units went from 1/1 to 0.42/2 um for the
stability margin at 85 C (section 1), which took the budget from 41079 um2
(make area on commit 0896959) past the target. On the tiles alone,
before any subcell was drawn, the budget was 41497 um2 (make area on commit
9401fc4).

The schematic before the design change took 77196 um2 on the tiles of its own
units (make area on commit dfe6143): 26583 um2 of capacitor arrays, 20561
um2 of tails, 8765 um2 of reference and 3933 um2 of pairs and loads, with
17354 um2 of rings and wiring. The change used every lever of the plan's
section 5.2. The dense arrays and capacitor tiles come first. The node
capacitance fell from 9.1 to 4.15 pF with the same unit counts, by a larger
gate-line diode and a unit of twice the width (W = 2 um, L = 2 um), which
halved the count of every main-line array. The common-mode and follower
tails moved to a gate line of their own with short units that each carry
4.5 main units, which took them from 8515 to 1538 um2. The product tail
kept its 465 units of current, on 1/1 um units at the time and on 0.42/2 um
units since (section 1). The weights that set the stability margin over
mismatch at the lowest f0 codes (section 7) are drawn as stacked units of
four times the gate area: f0 bits 0 and 1 of the loss
tail (18 units more) and f0 bit 0 of the product tail (45 units more).

The budget still has these known gaps. The signal region (capacitor arrays,
pairs, loads, common-mode amplifiers and followers) is costed on tiles, the
follower tails at the common-mode tile's density, the pairs at the density
of a PMOS pair tile with its tail, ``pair_plvt_large``. The rings and wiring
of the tiles are the plan's proportion, and the placement of the drawn
subcells is 15% of them, not a placement. Drawn at the 57% plate density of
the 20 um tile ``cap_dense_20u``, the plate area would take 9405 um2 instead
of 11264 um2.

13. Layout of the Bias Region
=============================

The reference and the six tail cells are drawn from ``sizing/bandpass.sizes``
by ``layout/bandpass/build.tcl``, so a patch of the sizes file reaches the
layout. The tails are current arrays of the library's ``mirror_array``
generator: weighted outputs of unit devices behind their switches, with no
reference device, in their own substrate ring on vss. The loss tail's
stacked weights are drawn as slots of four fingers (vss, uk, dk, uk, vss),
and the product tail's weights as chains of two switches, MF above MQ. The
reference is drawn by its own strip router from kit units, with each strip
in its own n-well or substrate ring and the kit's res_xhigh_po_0p35 snakes
for R1 and R2. The rings are the only taps. Ports are labelled on metal in
the subcircuit's order, and so are the drains d0 to d4 of the tails and the
nets n1, n2, ns, diode, diodex and diodec of the reference, which the
benches probe.

The array's row ends and spare slots hold dummy units whose gate sits on the
gate line, so LVS keeps them as devices. The sizing script writes them into
the sizes file as MDUMMY rows with the counts that the generator draws (doc
sizing.rst), and the schematic holds them. Their channel carries no current,
because both diffusions sit on one net.

Each cell is a ``[[cell]]`` of ``signoff/bandpass.toml``, signed off in DRC
(the kit's KLayout deck and Magic's full rules), LVS and extraction against
its own subcircuit of the xschem netlist, and simulated on its merged
extraction from ``make merged``. The merge joins fingers whose drain and
source are exchanged, so the merged netlists hold about as many device lines
as the subcircuits. The table below gives the figures of ``signoff run
signoff/bandpass.toml --only drc,lvs,pex`` and ``make merged`` on commit
02d11de, and for bp_tail_negative and bp_reference, whose units changed
since, those of the sign-off run of section 5 and ``make merged`` on the
same tree.

.. list-table::
   :header-rows: 1
   :widths: 20 28 12 12 14 14

   * - Cell
     - Drawn with
     - Area
     - LVS devices
     - Extracted lines
     - Merged lines
   * - bp_tail_loop1, bp_tail_loop2
     - mirror_array, 8 rows
     - 1641 um2 each
     - 12
     - 197
     - 12
   * - bp_tail_input
     - mirror_array, 4 rows
     - 568 um2
     - 12
     - 53
     - 12
   * - bp_tail_loss
     - mirror_array, 6 rows, stacked weights 0 and 1
     - 1454 um2
     - 13
     - 149
     - 13
   * - bp_tail_cm
     - mirror_array, 4 rows
     - 336 um2
     - 12
     - 53
     - 12
   * - bp_tail_negative
     - mirror_array, 12 rows, grouped slots, switch columns
     - 6082 um2
     - 65
     - 616
     - 65
   * - bp_reference
     - strip router, kit resistors
     - 8762 um2
     - 23
     - 260
     - 24

The reference's merged netlist holds one line more than its subcircuit, the
pair of dummies tied to vss that LVS drops. The drawn cells of the bias region
take 21501 um2 against the 14000 um2 that the plan gives the tail arrays and
the reference, 7501 um2 over, and the reference alone is 3763 um2 over its
5000 um2 (``make area``, section 12).

The tail bench instantiates the reference with every tail cell on its own
gate line. One weight of each cell is switched on at a time, and a
high-gain source on the cell's output holds that weight's drain at the
drain voltage of its line's diode (diode, diodex or diodec). The unit
current of a line is that of one unit of the line's diode device on the same
gate, with its drain at the same voltage. Each weight's current over its
units times that unit current, less one, is printed as weight_CELL_TAG, and
its magnitude as tail_error (loop, input, loss and common-mode tails) or
product_error (product tail). A stacked weight counts each series pair as
half a unit. The table below gives the worst weight of each cell at each
corner, from the tail bench of the sign-off run of section 5 with every cell
on its merged extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Cell
     - tt
     - ss
     - ff
     - cold
     - hot
   * - loop tails
     - +0.14%
     - +0.14%
     - +0.16%
     - +0.13%
     - +1.18%
   * - input tail
     - +0.70%
     - +0.73%
     - +0.80%
     - +0.68%
     - +4.92%
   * - loss tail
     - +3.06%
     - +2.79%
     - +3.43%
     - -0.22%
     - +7.33%
   * - common-mode tail
     - +0.15%
     - +0.15%
     - +0.19%
     - +0.12%
     - +1.08%
   * - product tail
     - +19.6%
     - +22.2%
     - +18.6%
     - +17.8%
     - +72.5%
   * - unit current, main line
     - 316.5 pA
     - 269.2 pA
     - 381.9 pA
     - 249.4 pA
     - 380.9 pA

The worst weight is the least one everywhere but in the loss tail at cold
(weight 1). Two effects keep tail_error above its 1%, so the row is printed
and gates nothing until the tails change. The stacked pairs of the loss
tail's weights 0 and 1 carry about 3% more than half a unit at tt, ss and
ff, on the kit's models, so those weights run heavy by that much. At 85 C
the switches that are off leak into the output, and the junctions on the
drain of the weight that is on leak as well, which is 1 to 5% of a weight
of one to five units. ``make tail-study`` runs the bench on the schematic at
tt and 85 C with only the input tail's switches changed. On commit 56754dd its
least weight reads +4.66% with the drawn 0.42/1 um switches, +2.66% with
0.42/4 um, +2.18% with 0.42/8 um, and +1.04% with the four switches that
are off left out, so longer switches alone cannot meet the row at 85 C. The
product tail's least weights carry the leakage of the nineteen other switch
chains, and its stacked pairs of 0.42/2 um units carry about 5% more than
half a unit, which is why its row is a stretch row.

The same bench on the schematic (``--schematic``, on commit 0896959 with
the product tail's former 1/1 um units) gave every
weight figure within 0.16 percentage points of the extracted one at tt, ss,
ff and cold, and within 2.3 points at hot (product tail weight 00). The
unit currents differ by at most 1.1%. On the merged and on the unmerged
extraction of bp_reference and bp_tail_loop1 at tt, every printed current
agrees within 6e-8 of its value, and the runs took 36 s and 79 s on one
core.
