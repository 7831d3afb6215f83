=================================
Layout Primitive Library, sky130A
=================================

1. Design
=========

The library draws analog building blocks on sky130A from a parameter
dictionary. It is Tcl sourced into Magic with the sky130A technology
(``layout/primitives/primitives.tcl``). Each generator checks every parameter,
then draws one cell and returns its ports. A bad request stops with an error
whose message starts with the parameter's name, and nothing is drawn.

Every cell is built the same way. Unit transistors come from the kit's Magic
device generators with their own guard ring turned off and gate contacts on
top only. The units are placed in rows on a fixed pitch in the order given by
a placement pattern. Each gate contact is taken up on metal1 to a metal2
track above its row, and each source and drain stripe down to a metal2 track
below it. The tracks of one net are joined by a vertical metal1 bus at the
left edge, which carries the net's port label. Dummies have gate, source and
drain on the rail. The rail tracks run through to a closed tap ring around
the whole cell, which is the only body tap of the devices inside. NMOS cells
sit in a p+ substrate ring on ``vss``, PMOS cells in an n+ ring in n-well on
``vdd``.

The SPICE netlist of each cell is written by ``prim::netlist::spice`` from the
same parameters. It counts the fingers of each net from the parameters alone,
not from the pattern or the drawn geometry, so LVS compares two independent
views. Each finger is one device of width ``w``, and a net's fingers are one
instance line with ``m`` equal to their count.

2. Devices and Common Parameters
================================

The device types below are accepted. The length limits are the project's
own, and ``w`` must lie in a bin of the kit's model at the given ``l``. The
bins are read from the kit's ``combined/continuous/models_fet.spice``.

======== ============================= ================= ==========================
Type     Kit device                    L (um)            Use
======== ============================= ================= ==========================
nlvt     sky130_fd_pr__nfet_01v8_lvt   0.35 to 20.2      mirrors, pairs, tails
plvt     sky130_fd_pr__pfet_01v8_lvt   0.35 to 20.2      mirrors, pairs, loads
nnative  sky130_fd_pr__nfet_03v3_nvt   0.5 to 0.9        followers (device only)
======== ============================= ================= ==========================

The parameters shared by the transistor generators are listed below. Sizes
must lie on the 0.005 um grid.

=========== ======================================= =========== =======
Key         Meaning                                 Range       Default
=========== ======================================= =========== =======
type        device type                             see above   none
w           width of one finger (um)                model bins  none
l           length (um)                             see above   none
nf          fingers per unit                        1 to 64     none
ring_width  width of the tap ring (um)              0.41 to 5   0.5
=========== ======================================= =========== =======

3. Generators
=============

3.1 device
----------

One unit transistor of ``nf`` fingers inside the ring of its kind. The ports
are ``d``, ``g``, ``s`` and ``b``; the ring is ``b``, so the source is free.
This is the only generator that accepts ``nnative``.

3.2 mirror_interdigitated
-------------------------

Reference (R) and output (O) units in one row, with ``dummies`` dummy units
(1 to 8, default 1) at each end. ``ratio`` is ``{reference output}`` in units
(1 to 64 each). The row is a palindrome, so both nets share its centre, and
the minority net is spread evenly, for example ``D O O R O O D`` for 1:4 and
``D O R O R O D`` for 2:3. Two odd counts have no palindrome, so each unit is
then split into two units of ``nf/2`` fingers, which needs an even ``nf``
(1:3 with ``nf`` 2 is drawn as 2:6 units of one finger). The ports are
``ref`` (drain and gates), ``out`` and the rail.

3.3 mirror_centroid
-------------------

A two-dimensional common-centroid array of ``rows`` rows (1 to 16) with a
ring of dummy units ``dummies`` deep (1 to 4, default 1) around it. ``rows``
must divide the unit count. The array is point-symmetric about its centre,
so every net's centroid is the centre. A net with an odd count needs the
centre unit, which exists only when rows and columns are both odd, so an odd
count in an even array is refused. For 1:8 in 3 rows the array is::

    D D D D D
    D O O O D
    D O R O D
    D O O O D
    D D D D D

3.4 pair
--------

A differential pair in ABBA order, ``units`` units per side (an even number
from 2 to 32, default 2), ``dummies`` at each end. With ``tail`` 1 the tail
device is drawn in the same row as ``tail_units`` units (even) of ``tail_nf``
fingers, half at each end between the dummies and the pair, for example
``D T A B B A T D``. The ports are ``ina``, ``inb``, ``outa``, ``outb``,
``tail`` (the common source), ``vbias`` with a tail, and the rail.

3.5 ring_substrate and ring_nwell
---------------------------------

A closed tap ring around an inner box of ``inner`` ``{width height}`` (0.5 to
500 um each) with ``width`` 0.41 to 5 um, on tap diffusion, local
interconnect and metal1, labelled ``net`` on metal1. The n-well ring also
draws the n-well over its whole area. Contact strips stop at the inner
corners so that no contact array turns a corner. The optional ``probe`` is a
device dictionary. The probe is drawn inside the ring with its body on the
ring's net and ports ``d``, ``g`` and ``s``, and the ring grows to hold it.
The sweep's ring cells carry a probe because a cell with no device has
nothing for LVS to compare. Every other generator draws its ring with the
same code.

4. Sweep
========

The sweep cells are listed once, in ``layout/sweep.tcl``. ``make`` draws them
with ``layout/build.tcl``, and ``layout/config.tcl`` writes the cell list of
``signoff/primitives.toml`` from the same list. The table gives each cell's
area as reported by ``signoff run signoff/primitives.toml`` on commit 6f0f831.

================= ===================== ================================================ ===========
Cell              Generator             Parameters                                       Area (um2)
================= ===================== ================================================ ===========
dev_nlvt_min      device                nlvt, w 0.42, l 0.35, nf 1                         32.8
dev_plvt_large    device                plvt, w 5, l 4, nf 4                              232.2
dev_nnative_min   device                nnative, w 0.42, l 0.5, nf 1                       33.6
dev_nnative_wide  device                nnative, w 2, l 0.9, nf 2                          54.6
mid_nlvt_2to2     mirror_interdigitated nlvt, w 1, l 0.5, nf 2, 2:2                       135.1
mid_nlvt_1to4     mirror_interdigitated nlvt, w 2, l 1, nf 2, 1:4                         233.2
mid_plvt_2to3     mirror_interdigitated plvt, w 2, l 4, nf 1, 2:3                         342.7
mid_nlvt_1to3     mirror_interdigitated nlvt, w 0.42, l 0.35, nf 2, 1:3 (split)           125.3
mcc_nlvt_2x2      mirror_centroid       nlvt, w 1, l 1, nf 1, 2:2, 2 rows                 241.7
mcc_nlvt_1to3     mirror_centroid       nlvt, w 2, l 2, nf 2, 2:6, 2 rows                 867.7
mcc_plvt_1to8     mirror_centroid       plvt, w 1, l 4, nf 1, 1:8, 3 rows                 721.3
pair_nlvt_min     pair                  nlvt, w 0.42, l 0.35, nf 1, no tail               122.6
pair_nlvt_tail    pair                  nlvt, w 2, l 1, nf 2, tail 2 units of nf 4        415.4
pair_plvt_large   pair                  plvt, w 5, l 4, nf 4, 4 units, tail 2 of nf 2    2834.8
ring_sub_small    ring_substrate        1 x 1, width 0.41, vss, nlvt probe                 30.8
ring_sub_wide     ring_substrate        20 x 8, width 1, vss, nnative probe               228.1
ring_sub_tall     ring_substrate        3 x 30, width 0.5, gnd, nlvt probe                244.4
ring_nw_small     ring_nwell            1 x 1, width 0.41, vdd, plvt probe                 32.3
ring_nw_wide      ring_nwell            20 x 8, width 1, vdd, plvt probe                  231.7
ring_nw_tall      ring_nwell            3 x 30, width 0.5, vpwr, plvt probe               217.3
================= ===================== ================================================ ===========

5. Sign-off Results
===================

The results below are from ``signoff run signoff/primitives.toml`` on commit
6f0f831, whose verdict was ``SIGNOFF OPEN``. The open items are the pair and
capacitor rows of the specification, whose benches are not written yet.

============= =============================================================
Check         Result
============= =============================================================
drc           20 of 20 cells clean in the KLayout deck and Magic's full rules
lvs           20 of 20 cells match
pex           20 of 20 cells extracted
mirror_ratio  met at tt, ss and ff, worst 1.2e-10 against at most 0.01
pair_balance  open, no pair bench yet
capacitor     open, no capacitor array yet
faults        1 of 1 caught (mirror_output_longer, by mirror_ratio)
============= =============================================================

The mirror bench (``benches/mirror.tcl``) drives each mirror's reference with
100 nA and 1 uA per unit and holds the output at the reference voltage with
a unity VCVS. It prints ``ratio_error`` once per cell and current. On the
extracted netlists without mismatch every unit is identical and sees the same
voltages, so the error is at the level of the solver's tolerance. The stretch
rows mirror_sigma and pair_offset are not measured yet.

The planted fault ``tests/faults/mirror_output_longer.patch`` draws and
netlists every mirror's output units 0.05 um longer than its reference
units. LVS still matches, and the mirror bench must see the error. In the
same run it was caught with a worst ratio error of 0.17 at ss.
