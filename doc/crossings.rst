=========================================
Corner Crossings of ``bandpass``, sky130A
=========================================

1. Study
========

The five sign-off corners of ``bandpass`` hold the supply at 1.0 V and move
process, passives and temperature one at a time. The crossing study runs the
tune and ringdown testbenches once more at four combinations that those
corners leave out, where the worst cases of two of them meet, and adds the
lines testbench, which reads the bias of the signal lines. At ff_hot, where
Q at Q code 15 rises most, it also runs the match testbench over 30 mismatch
samples. The study runs outside CI and is judged by its own writer, not by
``signoff run``.

The crossings are listed below. Every crossing holds the resistor and MIM
corners together, as the sign-off corners do.

============ ======= ============== ======= =========== ==============================================
Corner       Process Resistors, MIM VDD     Temperature Checks
============ ======= ============== ======= =========== ==============================================
ss_cold      ss      high           0.95 V  -40 C       f0 at code 31 above 8 kHz, reference headroom
ff_hot       ff      low            0.95 V  85 C        f0 at code 1, load leakage lifting the lines
ss_rc_low    ss      low            1.0 V   27 C        slow devices with fast passives
ff_rc_high   ff      high           1.0 V   27 C        fast devices with slow passives
============ ======= ============== ======= =========== ==============================================

At ff_hot an off pfet_01v8_lvt leaks about 1 nA per square, which could
pull the lines of a node toward vdd at f0 code 1, where the line currents
are smallest. The loop tails need a VDS of at least 4 UT, which is 123 mV at
85 C. Both are read by the lines testbench at every crossing.

2. Testbenches
==============

The configuration ``signoff/crossings.toml`` holds the same cell and
schematic netlist as the sign-off configuration, the four testbenches below
and a typical corner beside the four crossings, because an analog
configuration needs one. It does not include the locked limits file, whose
corners would add up with the crossings, and it holds no row. ``signoff
sim`` prints every figure of every testbench.

========= ======================================================== ===================================================
Bench     Analysis                                                 Figures read
========= ======================================================== ===================================================
tune      AC over f0 codes 1 to 31 and the Q codes                 f0_lowest_hz, f0_highest_hz, q_lowest, q_highest, q_step, code_1k, code_8k, code_q5
ringdown  transient after an input pulse and a 10 mV step on vdd   growth, cm_ripple, q_ring
lines     operating point at f0 codes 1 and 31, Q codes 15 and 0   line common mode, load VSD, tail VDS, reference VDS
match     AC at f0 codes 1 to 31, Q code 15, 30 mismatch samples   stable, damping_least, at ff_hot only
========= ======================================================== ===================================================

The lines testbench (``xschem/lines_tb.sch`` with ``benches/lines.ctl``)
holds the inputs at vcm without a signal. At each of the four pairs of codes
it prints the common mode of the lines of A (``ap``, ``an``) and of B
(``bp``, ``bn``) less vcm, the least source-drain voltage of the four PMOS
loads, and the least drain voltage of the loop tails' weights that are on,
in volts and over UT. It also prints the least drain-source voltage of the
reference's K device and PMOS mirror outputs. The replica loop devices over
the gate-line diodes are left out of that figure, because their drains sit
on the gate lines, a few tens of mV above their sources. UT is taken from
the simulator's temperature, which a behavioural source in the control file
reads, because the testbench has no temperature node.

The match testbench is the one of the sign-off configuration
(``benches/match.ctl``). For each sample it reads the signed damping 1/Q of
node A's response at every f0 code from 1 to 31 at Q code 15, and prints
``stable = 1`` only when the phase falls through f0 at all of them, with the
least damping of the sample. signoff draws mismatch samples only for a row
that asks for them, so ``signoff/crossings.toml`` holds two rows at ff_hot:
``stable_mc``, which every one of the 30 samples must meet, and the stretch
row ``damping_mc``, which prints the mean of the least damping.

3. Judgement
============

``doc/crossings.tcl`` reads the output of each crossing and compares every
binding row that tune and ringdown feed with its limit in the specification
table: f0_low, f0_high, q_low, q_high, q_step, stable and cm_quiet. It also
holds the least tail VDS over UT at f0 codes 1 and 31 to the bound of the
project's tail_headroom row. A figure that meets a lone maximum only by
being negative is a miss, as in signoff. A figure that was not printed, is
no number, or comes from a failed run or from another corner is reported as
missing and fails the study, and so does a missing output.

The mismatch run is judged by signoff's verdict on ``stable_mc``, read from
its output with the share of stable samples, the mean of ``damping_mc`` and
the least damping of all samples with its sigma. The run fails the study
when the row is missed, or when the verdict, the mean or the least damping
was not read, was read at another corner or over another number of samples.

The lines and reference figures carry no limit of the specification and are
given as measured. The budgets of the plan (section 3.6) give a PMOS load
100 mV of VSD.

4. Running
==========

The study is run by ``make crossings``. It builds the schematic netlist and
the four testbenches and copies them to ``build/crossings``, so that every
crossing runs on the same circuit while the schematic may be netlisted again.
Each crossing is then run with the command below::

    signoff sim signoff/crossings.toml tune ringdown lines --corner NAME -j 1
        -D netlist=build/crossings/bandpass.spice -D decks=build/crossings/bench
        --out build/crossings/NAME

Two crossings run at a time, and the output of each is written to
``build/crossings/NAME.txt`` with its run time. The mismatch run follows on
two cores and is written to ``build/crossings/mismatch.txt``::

    signoff sim signoff/crossings.toml match -j 2
        -D netlist=build/crossings/bandpass.spice -D decks=build/crossings/bench
        --out build/crossings/mismatch

The target then writes ``crossings_results.rst`` with ``doc/crossings.tcl``,
which names the commit and the first digits of the netlist's MD5 sum. The target fails when a
figure misses its limit or is missing, and writes the results in both cases.

5. Results on the Schematic
===========================

The tables below were written by ``doc/crossings.tcl`` from the run that
their first line names. Every figure was simulated by ``signoff sim`` on the
copy of the schematic netlist that the run names, with the kit's models at
the crossing.

.. include:: crossings_results.rst

6. Coverage
===========

The study covers the four crossings on the schematic netlist, without
parasitics, and 30 mismatch samples of the match testbench at ff_hot. The layout of ``bandpass`` is not drawn yet, so the extracted
netlist does not exist, and the study's run on it comes with the layout. A
miss found then is mended in the circuit and kept as a case, or written into
the reason of the study's row in the pending list, because the locked list of
rows admits no new row.

The following were not run at the crossings: the typical corner of the
configuration (the sign-off run covers it), the supply, thd, noise and
cmloop testbenches, the match testbench at the other three crossings,
mismatch samples of the tune, ringdown and lines testbenches, and any supply
other than the one given for each crossing.
