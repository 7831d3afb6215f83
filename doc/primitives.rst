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
instance line with ``m`` equal to their count. The units of one capacitor
that face one way are likewise one line, with the top plate first.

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

Four tiles stand for the mirrors of the band-pass block in its area budget,
as listed below. The gate area is the fingers of every unit times W by L,
and the cell area is the figure CELL.area_um2 of the sign-off run of the
tile change (section 6).
The two load tiles were added after that run, so their areas have not yet
been through a sign-off run.

=============== ===== ============ ============ ======= ==========================================
Cell            Ratio Gate (um2)   Area (um2)   Density Stands for
=============== ===== ============ ============ ======= ==========================================
mid_plvt_2to4   2:4   1824         4465         40.9%   PMOS mirror of the reference
mid_nlvt_1to8   1:8   684          1714         39.9%   NMOS pair of the reference
mid_plvt_load_a 4:10  141          1189         11.9%   line loads and amplifier diode of node A
mid_plvt_load_b 9:10  63.8         1387         4.6%    line loads and amplifier diode of node B
=============== ===== ============ ============ ======= ==========================================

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

3.6 capacitor_array
-------------------

An array of cap_mim_m3_1 units of one size, ``unit`` ``{w l}`` from 2 to
30 um per side (7 to 10 um for matching), drawn by the kit's generator. The
array holds the capacitors listed in ``caps``, each a dictionary of ``top``
and ``bottom`` nets and ``units``. With ``both`` 1 half of a capacitor's units
are turned the other way, with the top plate on its ``bottom`` net, so that
both plates of a floating capacitor see the same bottom-plate parasitic. The
map is point-symmetric about the centre of its ``rows`` rows, so every
capacitor's centroid lies at the centre, and units of one capacitor are kept
from touching where the counts allow. Inner cells left over are dummies. For
the floating pair of 8 units a side and for 1:2:4 in three rows the maps
are::

    A B a b          D D D D D
    B A b a          D C D C D
    a b A B          D B A B D
    b a B A          D C D C D
                     D D D D D

Upper-case letters have their top plate on ``top``, lower-case letters are
turned, and ``D`` is a dummy. A unit name with an odd count cannot be
point-symmetric on its own. Two names with the same odd count are paired, and
their odd units take the mirror pair of cells nearest the centre, one each.
Their centroids then lie on either side of the centre, each off by that
cell's distance over its count, and are point mirrors of each other, so the
pair's joint centroid stays at the centre. A single odd count left over takes
the centre cell, which needs an odd number of rows and columns. Odd counts
that no other name matches are refused when more than one is left. ``dummy`` selects a ring of full dummy units
(``unit``, the default) or narrow MIM strips of the 1 um minimum width along
the edges (``strip``), which save area. Dummy plates sit on ``dummy_net``
(default ``vss``), which also carries the substrate tap ring around the
array.

A grounded capacitor has its bottom plate on ``dummy_net``, beside the
dummies, and its top plate on its own net. A top plate on the dummy net is
refused, which also refuses a grounded capacitor turned both ways.

Rows are stacked in pairs around a shared channel of metal3 tracks, so an
array of R rows has R/2 channels, and one more for an odd R. Every unit has
the same two metal4 stubs, one from its top plate and one from its
bottom-plate contact. The lower row of a pair sends them up across the
channel and the upper row sends them down, and each stub drops onto its own
net's track. Wiring capacitance therefore scales with the unit count.
Alternate columns are mirrored, so a top plate never faces a neighbour's
bottom contact. The two rows of a pair are mirrored the other way round and
top plate stubs leave from the middle of the plate, so the stubs of the two
rows never meet. Rows that face each other across the 1.2 um gap between
pairs are mirrored alike.

The tracks of a channel are ordered from the bottom as follows:

============ ==========================================================
Position     Tracks
============ ==========================================================
edge         dummy net
lower edge   nets that several capacitors share, then the dummy net
middle       nets of one bus side, dummy net, nets of the other side
upper edge   dummy net, then the shared nets in reverse
edge         dummy net
============ ==========================================================

Stubs of a shared net or of the dummy net stop on the first track of their
net on their own row's side, so they cross no other capacitor's track. All
other stubs cross the whole channel. The two nets of a floating capacitor
have their buses on opposite sides, and dummy-net tracks shield the groups
of tracks. Grounded plates need no bus, because the dummy-net tracks end on
the tap ring at both sides. Bottom plates keep 1.2 um to each other and to
every metal3 of another net. Tracks are 0.4 um wide on a 0.7 um pitch. The
rail line along the top and bottom strips touches their plates, which are on
the same net. The ports are the capacitor nets in order of first appearance,
then the dummy net.

The plate density is the drawn MIM area of the capacitor units, dummies not
counted, over the cell's bounding box with the tap ring. The table below
takes each box from the figure CELL.area_um2 of ``signoff run
signoff/primitives.toml`` in the CI run of commit dfe6143, and that of
cap_node from the sign-off run of the tile change (section 6). The figures
before the change are from the area table of the sign-off run of commit
680ac2d, on the routing with one channel a row.

============== ============ ============ ============ ===========
Cell           Units (um2)  Area (um2)   Density      Before
============== ============ ============ ============ ===========
cap_ab_8u      1024         3314.1       30.9%        24.6%
cap_124_10u    700          5635.4       12.4%        11.5%
cap_min_2u     64           1560.3       4.1%         3.1%
cap_max_30u    2700         5088.8       53.1%        52.7%
cap_rect_7x9   504          1869.4       27.0%        23.4%
cap_node_a     5248         13794        38.0%        new
cap_dense_20u  6400         11145        57.4%        new
cap_node       2700         5630         48.0%        new
============== ============ ============ ============ ===========

Units of 20 um reach 55% in a 4 x 4 array. Units of 16 um need about 32
units (55.3% in 4 x 8, measured on the drawn box in Magic), and units of
12 um stay near 47% in 4 x 8, because the kit's unit carries a 1.86 um
contact column and every row half a channel. The block's node capacitor
(cap_node) holds 12 units of 15 um in four rows and reaches 48.0%. The
earlier node capacitor cap_node_a stays in the sweep because
``tests/capacitor_bench.test`` uses it.

3.7 mirror_array
----------------

A weighted current array of NMOS units, each weight behind its own NMOS
switches in series, as the tails of the band-pass block are built. ``weights``
lists the outputs (1 to 32 weights, 4096 units in all), ``rows`` is an even
row count (2 to 32), ``switch`` is ``{w l}`` of the switches (default 0.42 by
1 um), and ``dummies`` (1 to 4, default 1) is the number of dummy fingers at
each row end. ``deal`` (``spread`` or ``grouped``, default ``spread``) sets
how the slots are dealt over the rows, and ``chains`` (``row`` or
``column``, default ``row``) how the switches of a weight stand. Only
``nlvt`` is accepted, and each unit is one finger of
width ``w``. The array holds outputs only: the gate-line diode belongs to the
cell that biases it, so that every array matches its own subcircuit in LVS.

Each weight is a unit count, or a dictionary ``{units N ?stacked 0|1?
?gates {NET ...}?}``. A stacked weight has N units ``MTk`` (drain ``dk``,
source ``uk``) in series over N units ``MUk`` (drain ``uk``, source ``vss``),
so it carries about the current of N/2 plain units; N must be even.
``gates`` names the switches from the weight's drain to ``out``, nearest the
drain first, by their gate nets (1 to 4 switches); the default is one switch
on ``f``\ *k*, *k* being the weight's place in the list, so a list of unit
counts is the old form. Gate nets are lower-case names other than ``out``,
``gate``, ``vss`` and the array's own nets ``d``\ *k*, ``u``\ *k* and
``s``\ *k*\ ``_``\ *j* (the nets between switches). Several switches may
share a gate net, which is then one port. The ports are ``out``, ``gate``,
``vss`` and the gate nets: those of the first switches by falling name, then
those of the second ones, so that one switch a weight gives ``f``\ *n-1* to
``f0`` in the order of the block's tail subcircuits, and the product tail's
two switches give ``f4`` to ``f0`` and ``q3`` to ``q0``. Every key is checked
in ``plan`` before anything is drawn, and a bad weight is refused by the name
``weights`` with its place in the list.

Each row is one device of the kit's generator whose fingers share their
diffusion. Stripes alternate between source (``vss``) and drain, so each drain
stripe (a slot) carries two units of one weight. A stacked slot is four
fingers with the stripes ``vss``, ``uk``, ``dk``, ``uk``, ``vss``, and holds
two pairs. Rows come in pairs that share one line of gate contacts on local
interconnect: the upper row of a pair is the mirror image of the lower one.
Every source stripe lies at the same x in every row and runs through the
whole array as a metal1 column up to the ring, so stacked and plain slots
cannot share a column: the stacked weights are mapped apart into stacked
columns set in the middle of the plain ones (section below). Each drain and
stack stripe drops a via onto a metal2 track of its own row, laid over the
row's diffusion and away from the gate line, and the tracks end on metal1
buses at the left, so all ``uk`` stripes of a weight are one net. Each drain
bus runs down to its first switch below the array. With ``chains row`` the
switches of one weight stand side by side, each drain joined to the next
one's source on metal1, and the last drains join on the ``out`` track. A gate net of one
switch is a pin on its gate contact; a gate net shared by several switches
is a metal2 track between the switches and the array, with its pin on the
track. A row of single switches starts below the middle of the array, as the
tiles signed off before were drawn; a row of chains moves left as far as it
must to end with the array.

With ``chains column`` each weight has at most two switches, and the second
stands in a second row of switches below the first, turned upside down and
moved right by one stripe pitch, so that the first switch's drain drops
straight onto its source. The ``out`` track and the drain tracks lie
between the two rows, where the three stripes of every chain cross them on
metal1. The chains sit on a pitch of 2.98 um, against the 4.58 um of two
switches side by side. The gate tracks of the first switches lie above them
as before, and those of the second switches below the second row, so a gate
net may drive switches of one row only. The default ``row`` keeps every
tile drawn before unchanged.

The kit's gate contact of a switch of L = 0.35 um has 0.071 um2 of metal1,
below the 0.083 um2 of met1.6, so the generator raises the contact's metal1
to 0.09 um2 wherever the kit's is smaller (``arr_short_switch``).

An array whose n-diffusion would lie 14 um or more from the ring's contacts
(the latch-up rule LU.2 allows 15 um) gets a substrate tap strip in the middle
of every gap between two row pairs, widened for it where needed, and one below
the lowest row, each tied to the source columns. The product tail needs them;
no tile drawn before does, so their geometry is unchanged.

The block's three tail tiles reach the gate density below, taken from the
figure CELL.area_um2 of the sign-off run of the tile change (section 6), and
for arr_negative_tail of the sign-off run of its 0.42 by 2 um units (on a
working tree after commit fbf36ea). The area includes the switches, the
buses and the ring. The common-mode tile holds only 31 units, so these take
most of its area.

================= ====== ============ ============ ============
Cell              Units  Gate (um2)   Area (um2)   Per unit
================= ====== ============ ============ ============
arr_loop_tail     155    620          1641         10.6 um2 (37.8% gate)
arr_cm_tail       31     31           343          11.1 um2 (9.0% gate)
arr_negative_tail 254    213          2034         8.01 um2 (10.5% gate)
================= ====== ============ ============ ============

The negative pair's product tail in the block is built from 20 weights of
2\ :sup:`i+j` units, each behind two switches in series, its f0 weights
stacked. arr_negative_tail stands for it with the binary weights 2 to 128
behind one switch each, and arr_product_tail with a 3 by 3 corner of it at
twice the block's units, stacked f0 weights and two switches each. Both
draw the block's units of 0.42 by 2 um, behind switches of 0.42 by 1 um
against the block's 0.42 by 2 um. At the array bench's 3 nA a unit the
128-unit weight read 1.25% at ss through a 0.42 by 2 um switch, and row
chains of that switch overlap in DRC, which the block's column chains do
not. The block's single-unit weight is left out of both tiles, because it
failed array_ratio in the array bench. arr_loss_tail is the block's loss tail,
with its two least weights stacked. arr_cm_tail draws its switches 0.42 by
1.5 um against the block's 0.42 by 1 um, for the reason given in section 7.
The switches sit on a fixed pitch of 2.6 um, so the longer switch does not
add to the area.

A stacked weight prints its bench error as ``array_stacked_error`` against
half its unit count, under the stretch row array_stacked_ratio, and not as
``array_error``: two units in series carry more than half a unit, 2.5 to
3.5% more for the 2 by 2 um units of arr_loss_tail and 4.4 to 5.2% for the
0.42 by 2 um units of arr_product_tail, at tt, ss and ff and 0.3 and 3 nA a
unit (``signoff run signoff/primitives.toml`` on a working tree after commit
fbf36ea). That is the device's doing and not the layout's, but the band-pass
sizing counts a stacked pair as exactly half a unit, so the loss tail's two
least weights are about 3% heavy and the product tail's weights of f0 bit 0
about 5%.

Each row carries a track for every drain and stack net it holds, so the space
between pairs of rows grows with the weights a row holds. With ``deal
spread`` the slots are dealt along every row, so in the block's product tail
each row held 14 to 17 tracks in 8 rows, which took most of the area. With
``deal grouped`` each weight takes one run of cells in row order, and in
12 rows the product tail's rows carry 3 to 7 tracks. The product tail
bp_tail_negative is drawn grouped, with its switches in columns and 12
rows. The following table gives its figure CELL.area_um2 from ``signoff run
signoff/bandpass.toml --only drc,lvs,pex -v -j 2``.

=============================== ====== ============ ============
Drawing                         Rows   Area (um2)   Wiring (fF)
=============================== ====== ============ ============
spread, chains in a row         8      7546         1702
grouped, chains in columns      12     3812         857
=============================== ====== ============ ============

Grouped and in columns, 10 rows drew 4273 um2, 14 rows 3911 um2 and 16 rows
4221 um2 (bounding box of the GDS). From 14 rows up the row of chains sets
the width. The 12 rows hold 66 dummy fingers against 34 in 8 rows, because
the 15 stacked slots take two stacked columns and leave 9 of their slots
spare, four dummy fingers each.

The slots are placed in pairs mirrored through the array's centre and dealt
out in proportion along the rows, or in runs when grouped, so a weight with an
even slot count has its centroid at the centre either way. A grouped weight
is not spread over the array, so it cancels a linear gradient but not a
curved one, and the small weights of the product tail lie in the outer rows.
Odd slots left over are paired with spare slots or with each other next to
the centre. A weight with an odd unit count puts its
last unit at a row end of a middle row, where the outer fingers become dummies
shorted on that weight's drain, and every row then has one stripe more at
each end. Spare slots and end fingers are dummies on ``vss``. The dummies
keep their gates on the gate line and are written into the netlist, because
their source and drain are one net but their gate is not.

Stacked weights are mapped the same way on a grid of their own, with no half
slots; a spare stacked slot is four dummy fingers on ``vss``. The stacked
columns sit in the middle of the plain ones, and when both column counts are
odd the plain grid takes one column more, so that both grids are mirrored
through the array's centre. A stacked and a plain weight therefore share the
centroid, but not the columns.

4. Sweep
========

The sweep cells are listed once, in ``layout/sweep.tcl``. ``make`` draws them
with ``layout/build.tcl``, and ``layout/config.tcl`` writes the cell list of
``signoff/primitives.toml`` from the same list. The areas of every cell are
given in section 6.

================= ===================== ================================================
Cell              Generator             Parameters
================= ===================== ================================================
dev_nlvt_min      device                nlvt, w 0.42, l 0.35, nf 1
dev_plvt_large    device                plvt, w 5, l 4, nf 4
dev_nnative_min   device                nnative, w 0.42, l 0.5, nf 1
dev_nnative_wide  device                nnative, w 2, l 0.9, nf 2
mid_nlvt_2to2     mirror_interdigitated nlvt, w 1, l 0.5, nf 2, 2:2
mid_nlvt_1to4     mirror_interdigitated nlvt, w 2, l 1, nf 2, 1:4
mid_plvt_2to3     mirror_interdigitated plvt, w 2, l 4, nf 1, 2:3
mid_nlvt_1to3     mirror_interdigitated nlvt, w 0.42, l 0.35, nf 2, 1:3 (split)
mcc_nlvt_2x2      mirror_centroid       nlvt, w 1, l 1, nf 1, 2:2, 2 rows
mcc_nlvt_1to3     mirror_centroid       nlvt, w 2, l 2, nf 2, 2:6, 2 rows
mcc_plvt_1to8     mirror_centroid       plvt, w 1, l 4, nf 1, 1:8, 3 rows
mid_plvt_2to4     mirror_interdigitated plvt, w 9.5, l 8, nf 4, 2:4 (reference PMOS)
mid_nlvt_1to8     mirror_interdigitated nlvt, w 9.5, l 4, nf 2, 1:8 (reference NMOS)
mid_plvt_load_a   mirror_interdigitated plvt, w 1.26, l 8, nf 1, 4:10 (loads of node A)
mid_plvt_load_b   mirror_interdigitated plvt, w 0.42, l 8, nf 1, 9:10 (loads of node B)
pair_nlvt_min     pair                  nlvt, w 0.42, l 0.35, nf 1, no tail
pair_nlvt_tail    pair                  nlvt, w 2, l 1, nf 2, tail 2 units of nf 4
pair_plvt_large   pair                  plvt, w 5, l 4, nf 4, 4 units, tail 2 of nf 2
ring_sub_small    ring_substrate        1 x 1, width 0.41, vss, nlvt probe
ring_sub_wide     ring_substrate        20 x 8, width 1, vss, nnative probe
ring_sub_tall     ring_substrate        3 x 30, width 0.5, gnd, nlvt probe
ring_nw_small     ring_nwell            1 x 1, width 0.41, vdd, plvt probe
ring_nw_wide      ring_nwell            20 x 8, width 1, vdd, plvt probe
ring_nw_tall      ring_nwell            3 x 30, width 0.5, vpwr, plvt probe
cap_ab_8u         capacitor_array       8 x 8, 4 rows, strips, ap/an 8 and bp/bn 8 both ways
cap_124_10u       capacitor_array       10 x 10, 3 rows, dummy units, 1:2:4 on com
cap_min_2u        capacitor_array       2 x 2, 4 rows, dummy units, 8 and 8 both ways
cap_max_30u       capacitor_array       30 x 30, 1 row, strips, 1:2 on com
cap_rect_7x9      capacitor_array       7 x 9, 2 rows, strips, 2:6 on com
cap_node_a        capacitor_array       8 x 8, 6 rows, strips, ap/an 64 both ways, ap and an 9 each to vss
cap_dense_20u     capacitor_array       20 x 20, 4 rows, strips, ap/an 8 and bp/bn 8 both ways
cap_node          capacitor_array       15 x 15, 4 rows, strips, ap/an 8 both ways, ap and an 2 each to vss
arr_loop_tail     mirror_array          nlvt, w 2, l 2, 5:10:20:40:80, 8 rows (loop tail)
arr_cm_tail       mirror_array          nlvt, w 1, l 1, 1:2:4:8:16, 4 rows, switches 0.42 x 1.5 (common-mode tail)
arr_negative_tail mirror_array          nlvt, w 0.42, l 2, 2:4:8:16:32:64:128, 10 rows (product tail)
arr_odd_min       mirror_array          nlvt, w 0.42, l 0.5, 1:2:3, 2 rows, 2 dummies
arr_loss_tail     mirror_array          nlvt, w 2, l 2, 6s:12s:12:24:48, 6 rows (loss tail; s stacked)
arr_product_tail  mirror_array          nlvt, w 0.42, l 2, 9 weights 2^(f+q+1), f, q 0 to 2, f0 stacked, two switches on f and q, 4 rows
arr_short_switch  mirror_array          nlvt, w 2, l 2, 8:16, 2 rows, switches 0.42 x 0.35
================= ===================== ================================================

5. Benches
==========

Each bench writer in ``benches/`` makes one ngspice deck from the sweep, and
signoff runs it on the extracted netlists at tt, ss and ff and over 30
mismatch samples at tt. Bench sources are ideal, the cells are not. The
benches and their figures are listed below.

=========== ============================================================ ==================================
Bench       Setup                                                        Figures
=========== ============================================================ ==================================
mirror      reference from a current source, 100 nA and 1 uA per unit,   ``ratio_error`` per cell and
            output held at the reference voltage by a unity VCVS         current, ``ratio`` of one cell
array       gate line from a 16-unit diode at 0.3 and 3 nA per unit,     ``array_error`` per output and
            one weight switched on at a time, its drains held at the     current, ``arrayN_ratio`` of the
            diode's voltage by a high-gain source on the output          least weight of array N
pair        50 nA per finger and side, gates at 0.6 vdd (NMOS) or        ``balance`` per cell, ``offset``
            0.3 vdd (PMOS), drains held at 0.9 or 0.1 vdd, a cell's      of one cell
            own tail biased by a one-finger diode in the bench
capacitor   AC at 1 MHz, one net driven and every other net held at      ``capacitance`` and ``ratio_error``
            AC ground, the current into the other plate's net sensed     per capacitor, ``plate_imbalance``,
                                                                         ``grounded_error``
=========== ============================================================ ==================================

The offset is the differential input at which both drain currents are equal,
found by a DC sweep of the input from -100 to 100 mV in 0.5 mV steps. The
plate imbalance of a capacitor drawn both ways is the difference of its two
nets' capacitances to the dummy net over its floating capacitance. A
grounded capacitor is read into the dummy net, so it also reads every
parasitic of its top net to the substrate and the dummies. Its ratio error is
therefore taken against the array's first grounded capacitor only, like with
like, and floating capacitors are compared with the first floating one. The
grounded error is a grounded capacitor's capacitance over its unit count
times the measured unit of the array's first floating capacitor, less one.
No limit judges it. A
mismatch row takes one value a sample, so the mirror and pair benches print
``ratio`` and ``offset`` for the one cell that the parameter ``mirror_cell``
or ``pair_cell`` chooses. The locked rows mirror_sigma and pair_offset take
the first cell, and the project's rows mirror_sigma_cells and
pair_offset_cells of ``signoff/primitives.toml`` take the others.

A current array has no reference of its own, so the array bench feeds its
gate line from a diode of 16 units, given as one instance whose ``mult``
scales its mismatch like 16 units. It steps through the weights, switching
one on at a time, and drives the output from a source of gain 1000 that holds
the drains of that weight (``d0`` and up, probed inside the cell) at the
diode's voltage, so the switch's drop does not enter the ratio. The arrays
run at 0.3 and 3 nA per unit, near the unit currents of the band-pass
block's main and common-mode lines (0.32 and 1.39 nA in section 4 of the
band-pass datasheet), because a 0.42 by 1 um switch cannot pass the largest
weight at the mirrors' 1 uA per unit. The leakage of the switches that are
off stays in the figure, as it does in the block. The project's row
array_ratio holds every output within 1% of its weight at tt, ss and ff, the
limit of mirror_ratio, and the stretch rows array_sigma_CELL print the sigma
over mean of each array's least weight over 30 samples at tt.

Each figure that the benches print was checked against a known result.
``tests/bench_sim.test`` plants 1 mV in series with one gate of a pair and
reads an offset of -1 mV and a balance of half gm/ID times 1 mV, and plants a
fifth output unit in a 1:4 mirror and reads a ratio error of 0.25. It also
plants a sixth unit in the least weight of ``arr_loop_tail`` (5 units) and
reads an array error of 0.2 on that output at both currents and below 0.1%
on the others.
``tests/capacitor_bench.test`` plants a fifth unit in the four-unit capacitor
of the 1:2:4 array and reads a ratio error of 0.25, and plants 10 fF from one
plate to the dummy net and reads it as its share of the capacitor. Both run
on the schematic netlists. ``tests/capacitance.test`` holds the extracted capacitance of ``cap_ab_8u``
within 8% of 8 units of 2 fF/um2 and 0.19 fF/um.

5.1 Merged extraction
---------------------

Magic's extraction writes every finger as a device of its own, and a bench
on such a netlist runs far longer than on the schematic. The cells listed in
``merged`` in ``layout/sweep.tcl`` (``mid_plvt_2to4``, ``mid_nlvt_1to8``,
``arr_loop_tail``, ``arr_cm_tail`` and ``arr_negative_tail``) are therefore
simulated on a merged netlist, named as ``extracted`` in their ``[[cell]]``
of ``signoff/primitives.toml``. ``make merged`` runs ``signoff
extract`` on the cell with that entry set empty, so that Magic extracts it,
and ``layout/merge.tcl`` joins the transistors that share model, W, L and all
four nets into one device with ``m`` and ``mult`` set to the count and AD,
AS, PD and PS set to the mean. Magic writes about half the fingers of an
interdigitated cell with drain and source exchanged. The kit's transistors
are symmetric, so such fingers join the group of their first finger, with
their AD and AS, and PD and PS, exchanged before the mean. MIM devices, capacitors and resistors pass
through unchanged, and a line that cannot be read stops the script with
nothing written. ``m`` scales the current and the junction charge, and the
kit divides the mismatch sigma by the square root of ``l w mult``, so a merged
group keeps the sigma of its fingers. Magic's own ``ext2spice merge`` writes
``M`` without ``mult`` and keeps the first finger's junction terms before
multiplying them, so it is not used. Every fault's build makes the merged
netlist again, because signoff compares it with the patched schematic. The
loop tail of the earlier sweep (1 by 2 um units, weights 10 to 160) went
from 345 devices to 16. In the present sweep arr_loop_tail goes from 197
extracted devices to 12, arr_cm_tail from 53 to 12, arr_negative_tail from
287 to 15, and mid_plvt_2to4 and mid_nlvt_1to8 from 32 and 22 to 3 each
(``make merged`` on a working tree after commit dfc1d59). Before fingers with
drain and source exchanged were joined, the counts were 17, 16, 22 and 5.
The band-pass subcells listed in ``signoff/bandpass.toml`` are merged by the
same target, and the loop tail ``bp_tail_loop1`` goes from 197 extracted
devices to 12, as many as the device lines of its subcircuit.

The two mirror tiles and arr_cm_tail are merged for bench run time only. An
array bench run took 13.0 s with arr_cm_tail unmerged against 9.2 s merged,
and merging the mirror tiles cut a mirror bench run by about 25%.

The merged netlist was compared once with Magic's own extraction of the same
cell, with ``signoff sim signoff/primitives.toml BENCH --corner tt --samples
30`` and the same command with ``-D merged_CELL=`` on a working tree of
the change before commit dfe6143, with only the loop tail merged. On that
loop tail the array bench gave every nominal output error and ratio within
5.5e-8 of the unmerged run, and a sigma over mean of the least weight of
0.153 against 0.151 over 30 samples, while the 31 runs
took 2 min 48 s against 6 min 07 s. On ``mcc_nlvt_1to3`` merged as a trial,
the mirror bench gave the same output currents within 1e-10, and the sigma
of the ratio over 300 samples was 5.7% lower merged, about one standard
error. These runs took the diode of the array bench with ``m`` alone; the
diode now also carries ``mult``.

6. Sign-off Results
===================

A whole ``signoff run signoff/primitives.toml`` checks DRC, LVS and
extraction of every cell, runs the three benches, and plants each fault of
the table below in a copy of the project, where it must fail its row. Each
fault is a patch in ``tests/faults/`` that changes the drawing and the
netlist alike, so LVS still matches and only the bench can see it.

===================== ================================================ ===============
Fault                 Patch                                            Must fail
===================== ================================================ ===============
mirror_output_longer  mirror output units 0.05 um longer               mirror_ratio
pair_side_longer      B side of every pair 0.05 um longer              pair_balance
capacitor_unit_wider  second capacitor's units 0.2 um wider            capacitor_ratio
array_slot_moved      one slot of a current array's first weight of    array_ratio
                      four units or more moved to the next weight
===================== ================================================ ===============

The tables below are written by ``doc/datasheet.tcl`` (``make datasheet``)
from the bench logs, ``values.csv`` and ``report.json`` of such a run.

.. include:: primitives_results.rst

In the CI run of commit dfe6143 the sigma over mean of each mirror's ratio
times the square root of its reference's gate area lay between 0.13 and
0.21 um for all seven mirror cells, from 0.29 um2 (mid_nlvt_1to3) to 16 um2
(mid_plvt_2to3 and mcc_nlvt_1to3), so mismatch follows the area law. In
the CI run of commit 9401fc4 the same figure for the four mirror tiles of
the block is 0.148 um for mid_nlvt_1to8 and 0.077 to 0.108 um for the three
PMOS tiles of L = 8 um (mid_plvt_load_b, mid_plvt_load_a, mid_plvt_2to4),
below the range of the shorter devices.

The figures of the block's tiles in sections 3 and 7 are from the sign-off
run of the tile change, one ``signoff run signoff/primitives.toml -j 2`` on
a working tree after commit 7721ca2, before the two load tiles were added.
Its verdict was ``SIGNOFF PASS`` with 34 cells. On a loaded machine it took
586 s against 431 s for the sweep before the change, and its CPU time rose
from 851 s to 1076 s, about 26%.

Under ``taskset -c 0,1`` on an otherwise idle machine, ``signoff run
signoff/primitives.toml`` took 270 s on commit 0aa4704 (30 cells, spec group
230 s, four faults 38 s) and 247 s on commit 4c152f1 (25 cells, 217 s and
28 s), so the five new cells and the array bench add about 23 s. In the whole
CI run of commit 0aa4704 on the same two cores (``bash .ci/run`` on a clean
clone with an empty HOME, 2385 s in all) the primitives' spec group took
286 s and its faults 53 s.

7. Limits
=========

The stretch rows array_sigma_CELL gave the sigma over mean below for the
least weight of each current array, over the 16-unit diode of the array
bench, in 30 samples at tt in the sign-off run of the tile change, and for
arr_negative_tail in the sign-off run of its 0.42 by 2 um units (on a
working tree after commit fbf36ea).

================= =========== ============ ==========
Cell              Unit (um)   Least weight Sigma/mean
================= =========== ============ ==========
arr_loop_tail     2 by 2      5 units      4.3%
arr_cm_tail       1 by 1      1 unit       19.1%
arr_negative_tail 0.42 by 2   2 units      15.7%
arr_odd_min       0.42 by 0.5 1 unit       31.9%
================= =========== ============ ==========

Only the loop tail meets the project's goal of 5%. The earlier loop and
common-mode tails, with least weights of 10 and 9 units of 1 by 2 um, read
4.84% and 5.21% in the CI run of commit dfe6143, which fits a unit sigma of
about 12% for a 1 by 2 um unit at 0.3 nA, times the square root of
1/n + 1/16 for a least weight of n units. Scaled by the area law, that unit
sigma gives 4.3% for arr_loop_tail, 17.5% for arr_cm_tail and 13.9% for
arr_negative_tail. The sigma of 30 samples is itself uncertain by about 13%.

The worst output of the array bench is the single-unit weight of
arr_cm_tail at ff, at 0.90% against the 1% of array_ratio. Each switch that
is off leaks about 0.6 pA into the output at ff, 0.2% of a 1 by 1 um unit at
0.3 nA. With the block's 0.42 by 1 um switches that weight read 1.04% at ff,
so the tile draws its switches 1.5 um long. The block keeps its 1 um
switches and the single-unit weight of its product tail, so these two are
not covered by array_ratio as the block's schematic has them. The block
also runs its product tail at 0.051 nA a unit (section 4 of the band-pass
datasheet), below the currents of the array bench.

The test cell ``arr_odd_min`` read 0.73% to 0.80% of output error at its
single-unit weight at 0.3 nA a unit in the CI run of commit dfe6143, about
2 pA too much current. On its schematic at tt the error fell only from 0.76%
to 0.67% with the two switches that are off driven to -0.3 V, so their
subthreshold leakage is not the main part at tt, and the cause was not
found.

Without mismatch every unit of a mirror or pair is identical and sees the
same voltages, so mirror_ratio and pair_balance show only systematic errors,
such as the planted fault, and read near the solver's tolerance otherwise.
The mismatch figures of the smallest cells miss the stretch goals, as their
area predicts.

The routing of a centroid mirror gives every row its own tracks with the
buses on the left, so ref and out are not wired alike. This has no effect at
DC and has not been characterised in AC.

Magic counts the metal4 over metal3 overlap inside each MIM unit as wiring
capacitance, about 6 fF beside the 133 fF of an 8 um unit, so extracted
arrays read about 4% above the kit model. Ratios are not affected. The
band-pass loses the same share of f0 after extraction.

With channels shared by two rows, an array spends about 170 um2 per 8 um
unit (cap_node_a, 13794 um2 for 82 units), against about 100 um2 in the
plan's area budget. cap_node, which the block's area budget now takes,
spends about 469 um2 per 15 um unit (5630 um2 for 12 units).

The dummy strips are drawn by the library at the 1 um minimum width, because
the kit's generator stops at 2 um. A two-row array with both orientations
cannot balance its edge, so its plate imbalance is large (2.7% at 2 um
units), and the sweep draws such arrays in four rows. Capacitors that share
nets in a chain (a-b, b-c, c-d) get wiring coupling that does not scale with
the unit count, and no sweep cell covers that case.

In cap_node_a each grounded capacitor reads 16% above nine floating units
at tt (14% at ss, 18% at ff, ``grounded_error`` of ``signoff run
signoff/primitives.toml`` in the CI run of commit dfe6143). The excess,
about 200 fF, is the parasitic of ap or an to the substrate, mostly from the
bottom plates of the 32 turned units on that net. The two grounded
capacitors match within 0.03% at every corner, because 14 columns make the
array nearly point-symmetric with ap and an swapped. With 11 columns in 8
rows they differed by 0.42% at ff.

In cap_node, the block's node capacitor, the two grounded capacitors match
within 0.26% at ff, the worst capacitor_ratio of the sign-off run of the
tile change. Its grounded capacitors read 5.1 to 6.8% above two floating
units at tt, ss and ff (``signoff run signoff/primitives.toml`` on a working
tree after commit 7721ca2, with the two load tiles). The same kind of
parasitic of ap and an to the substrate loads both nodes of the band-pass.

The swaps of the placement map stop in a local minimum for cap_node_a, whose
map keeps 8 pairs of like side neighbours.
