==========================
gm/ID Tables, sky130A
==========================

1. Design
=========

The band-pass devices are sized from gm/ID tables of the three kit devices
that the library draws. ``sizing/gmid.tcl`` runs ngspice DC sweeps of each
device at several lengths and at every corner of the specification, reads the
operating point that ngspice reports for every device (id, gm, gds, vth and
cgg), and writes one table per device, length and corner. The same file holds
the queries that turn a current and a gm/ID target into a width.

Each corner is one ngspice session. Its deck loads the kit from
``libs.tech/combined/sky130.lib.spice`` under ``PDK_ROOT`` and holds every
device and length on one gate source, which is swept from -0.6 V to 1.0 V in
5 mV steps. The body is on the source, and the drain is held at a fixed VDS
of 0.3 V. For the PMOS the gate and drain are mirrored about vdd, so the sweep
voltage is VSG. At most two sessions run at a time. ``make sizing`` writes the
full set under ``build/gmid``, and options restrict the run for tests.

======================================= ===========================================
Command                                 Result
======================================= ===========================================
``tclsh sizing/gmid.tcl OUTDIR``        every device, length and corner
``-devices "nlvt plvt"``                only these device types
``-lengths "1 4"``                      only these lengths, for every selected type
``-corners "tt cold"``                  only these corners
``-vds 0.5``                            another drain voltage (V)
======================================= ===========================================

VDS of 0.3 V lies in the middle of the 0.15 to 0.5 V at which the pairs and
tails of the band-pass sit. It is above 4 UT at every corner (123 mV at
85 C), so gds is set by channel-length modulation and DIBL and not by the
exp(-VDS/UT) term of a device near the linear region. Near the top of the rail
the devices leave saturation at this VDS, so gds/ID in the last rows describes
the linear region. No band-pass device is biased there.

2. Devices and Corners
======================

The devices are swept at one width each, inside one bin of the kit's model.
The native device's model bins end at about 0.9 um and the project allows it
from 0.5 to 0.9 um, so it is swept at those two lengths only. Its threshold is
near -0.19 V at L = 0.5 um, so its table starts at VGS = -0.6 V, where it is
in weak inversion. The lvt tables cover the rail, VGS (VSG) from 0 to 1.0 V.

======== ============================= ======= =================== ================ ======
Type     Kit device                    W (um)  L (um)              Gate (V)         Rows
======== ============================= ======= =================== ================ ======
nlvt     sky130_fd_pr__nfet_01v8_lvt   4       0.35, 1, 2, 4, 8    VGS 0 to 1.0     201
plvt     sky130_fd_pr__pfet_01v8_lvt   4       0.35, 1, 2, 4, 8    VSG 0 to 1.0     201
nnative  sky130_fd_pr__nfet_03v3_nvt   5       0.5, 0.9            VGS -0.6 to 1.0  321
======== ============================= ======= =================== ================ ======

The corners are those of the band-pass specification, all at VDD = 1.0 V.

====== ======= ============
Corner Process Temperature
====== ======= ============
tt     tt      27 C
ss     ss      27 C
ff     ff      27 C
cold   tt      -40 C
hot    tt      85 C
====== ======= ============

3. Table Format
===============

A table is a text file ``OUTDIR/CORNER/TYPE_lL.tab``, with the point of L
written as ``p`` (``build/gmid/tt/nlvt_l0p35.tab``). Its first line is
``# gm/ID table written by sizing/gmid.tcl``. Header lines of the form
``# key value`` follow, then one row per gate voltage, and the file ends with
the line ``# end``. The header keys are listed below.

======== =========================================================
Key      Value
======== =========================================================
device   type (nlvt, plvt, nnative)
model    kit device
l        length (um)
w        width of the swept device (um)
vds      drain voltage, VSD for the PMOS (V)
corner   corner name
process  model corner loaded from the kit
temp     temperature (C)
vdd      rail (V)
rows     number of rows
columns  column names
units    column units
======== =========================================================

The columns of a row are given per unit width where that applies.

======== ======= ===========================================================
Column   Unit    Quantity
======== ======= ===========================================================
vgs      V       gate voltage, named vsg in a PMOS table
id_w     A/um    drain current over W
gm_id    1/V     gm over ID
gds_id   1/V     gds over ID, the inverse of the Early voltage
vth      V       threshold that ngspice reports, positive for the PMOS
cgg_w    F/um    total gate capacitance over W
======== ======= ===========================================================

The script stops with a non-zero exit on an ngspice error, a missing vector,
a non-finite value or a non-positive current, gm, gds or cgg. Every table is
read back with the loader before the script ends.

4. Queries
==========

The procedures below are sourced from ``sizing/gmid.tcl`` without running
the sweep. A library is every table of one corner in one folder.

===================================================== ==========================================================
Procedure                                             Result
===================================================== ==========================================================
``gmid::load PATH``                                   one table, checked
``gmid::library FOLDER``                              every table of the folder, by type and L
``gmid::width LIBRARY TYPE L ID GMID``                W (um), gate voltage, gm, gds, Early voltage, vth and cgg
``gmid::density LIBRARY TYPE L ID_W``                 a row interpolated at a current density
``gmid::smallest LIBRARY TYPE L ID GMID WIDTHS``      the smallest of the candidate widths that meets the gm/ID target
===================================================== ==========================================================

``gmid::width`` searches from the row of largest gm/ID, the weak-inversion
plateau, to the last row, where gm/ID falls monotonically. It interpolates
linearly in gm/ID and in the logarithm of ID/W, and W is ID over the
interpolated ID/W. Every failure carries the error code ``GMID`` and a kind.

=========== ==================================================================
Kind        Cause
=========== ==================================================================
MISSING     no table file, or no table in the folder
HEADER      a first line from another writer, a missing, unknown or repeated key, or a bad value
GARBLED     a row that does not hold six numbers, or a header line among the rows
TRUNCATED   no ``# end`` line, or fewer rows than the header gives
FINITE      a value that is not finite
MONOTONIC   gate voltage or ID/W not rising, or gm/ID rising above its peak
VALUE       a non-positive ID/W, gm/ID, gds/ID or cgg/W
DEVICE      an unknown device, or one without a table in the library
LENGTH      no table at that L
RANGE       gm/ID above the plateau or below the strong-inversion end, or ID/W outside the table
CANDIDATE   no candidate width, or none that meets the target
ARGUMENT    a current, width or target that is not a positive number
=========== ==================================================================

5. Key Figures at tt
====================

The figures in this section and the next were read from the tables that
``make sizing`` wrote (``tclsh sizing/gmid.tcl build/gmid``) on the work tree
on top of commit 9db295d. The Early voltage is read at 2 nA/um, the density
of a loop pair device at the 8 kHz setting (32.5 nA in the 16 um of a
16/4 um pair). The plateau is the largest gm/ID of the table, which lies in
its first row for every device.

======== ======== ============ ============== ============== ============
Type     L (um)   Plateau      gm/ID at       Gate voltage   Early
                  gm/ID (1/V)  1 nA/um (1/V)  at 1 nA/um (V) voltage (V)
======== ======== ============ ============== ============== ============
nlvt     0.35     28.0         27.5           0.269          1.71
nlvt     1        30.2         29.0           0.265          2.15
nlvt     2        31.4         29.5           0.271          3.17
nlvt     4        32.7         29.7           0.280          4.04
nlvt     8        32.7         28.8           0.299          4.17
plvt     0.35     24.7         24.2           0.027          0.47
plvt     1        25.6         22.8           0.217          1.55
plvt     2        27.1         22.0           0.254          3.25
plvt     4        27.2         20.9           0.293          6.67
plvt     8        27.2         19.9           0.339          11.55
nnative  0.5      25.3         25.1           -0.452         0.31
nnative  0.9      34.1         32.6           -0.209         0.59
======== ======== ============ ============== ============== ============

The nlvt figures agree with the plan's gm/ID of about 28 /V at the pairs'
bias. The plvt leaves its plateau at much lower densities than the nlvt. At
1 nA/um and L of 1 um or more, a plvt runs at 73 to 89% of its plateau
gm/ID, against 88 to 96% for the nlvt. At L = 0.35 um
the plvt already carries 0.5 nA/um at VSG = 0. The native device at
L = 0.5 um has an Early voltage of only 0.31 V at this VDS, and 0.59 V at
0.9 um, so the follower's output conductance is far from negligible.

The corner spread at L = 4 um and 2 nA/um is given below. ss and ff move the
gate voltage but barely change gm/ID or the Early voltage, and temperature
moves both.

======== ====== ============= ============
Type     Corner gm/ID (1/V)   Early (V)
======== ====== ============= ============
nlvt     tt     28.8          4.04
nlvt     ss     28.8          4.04
nlvt     ff     28.8          4.04
nlvt     cold   34.4          3.25
nlvt     hot    24.8          4.69
plvt     tt     19.9          6.67
plvt     ss     20.0          6.61
plvt     ff     19.7          6.74
plvt     cold   21.8          5.85
plvt     hot    18.3          7.20
======== ====== ============= ============

6. Early Voltage Against the Plan
=================================

The plan gives Early voltages at nanoampere bias for the Q law. The table
below compares them with the tables at 2 nA/um and with a second run at
VDS = 0.5 V, made on the same work tree by
``tclsh sizing/gmid.tcl build/gmid_vds0p5 -corners tt -devices "nlvt plvt" -lengths "1 4" -vds 0.5``.

======== ======== ========== ================ ================
Type     L (um)   Plan (V)   VDS 0.3 V (V)    VDS 0.5 V (V)
======== ======== ========== ================ ================
nlvt     1        2.7        2.15             2.44
nlvt     4        5.5        4.04             4.38
plvt     1        2.2        1.55             2.02
plvt     4        8.0        6.67             9.18
======== ======== ========== ================ ================

At the tables' VDS every Early voltage is 17 to 30% below the plan's, so the
drain conductance on the band-pass nodes is 1.2 to 1.4 times what the plan's
figures give. The Early voltage rises with VDS. At 0.5 V the plvt at 4 um
exceeds the plan's figure, while the nlvt at 4 um stays 20% below it, so the
nlvt at L = 4 um is the real difference and not only a matter of bias. The
figures change little between 1 and 2 nA/um. The top Q code is placed from
simulated Q, which holds the real drain conductance.

7. Checks
=========

The tables are checked by two test files that ``tclsh tests/run.tcl`` runs.
``tests/gmid.test`` needs no ngspice. It reads the fixture
``tests/cases/gmid/nlvt_l1.tab``, which the script itself wrote, and covers
every error kind, a case just past each limit of the width query and the
smallest-width query with its candidates in both orders.
``tests/gmid_sim.test`` runs the script for nlvt at L = 1 um and tt, then a
second ngspice session on the same device at W = 4 um. It sweeps VGS by 1 mV
each way at 2.5, 10 and 40 nA, and VDS by 5 mV each way at 10 nA. The hand
calculation takes n from the slope of ln ID over VGS in the fixture (n of
1.332 at VGS = 0.265 V). Both files print the figures listed below.

=================================================== ========== ===========================
Check                                               Tolerance  Result
=================================================== ========== ===========================
gm/ID against 1/(n UT) at 1 nA/um                   5%         29.020 against 29.019 /V
gm against a difference of ID at 2.5, 10 and 40 nA  2%         within 0.02%
Early voltage against the slope of ID at 10 nA      10%        2.149 against 2.149 V
=================================================== ========== ===========================

8. Limits
=========

The tables hold one width per device, and a query scales them to other
widths. The threshold moves with W across the model bins, so the gate voltage
and vth that a query returns hold for the table's W only. A sized device far
from that width, above all in another bin, must be confirmed by simulation.

The body is on the source in every table. The band-pass ties every NMOS body
to vss, so the pairs, whose sources sit on the tail node, and the native
follower see a source-body voltage that the tables leave out. Their threshold
is higher than the tables' and their n slightly lower.

The default ngspice reltol leaves errors of a few 1e-4 in ID along a sweep,
which a difference over a few millivolts turns into percent, so the decks
tighten it to 1e-6.

9. Block Sizes
==============

``sizing/bandpass.tcl`` writes ``sizing/bandpass.sizes`` (``make sizes``).
It takes the loop tail current at f0 code 31 from the target f0 of 13.4 kHz,
the node capacitance and the tt table's gm/ID of a 16/4 um loop device at
that current, found in a few fixed-point steps. The node capacitance of
4.15 pF is worked out from the kit's area and perimeter coefficients for 8
floating MIM units of 15 by 15 um and 2 grounded units on each line. The
loop tail then carries 47.9 nA at code 31, or 1.545 nA a code, which is 5
units of 0.309 nA.

The tail arrays and their gate-line diodes are counted in copies of one unit
device for each gate line, because the threshold moves with the total width
across the model bins, as section 8 describes. The units are listed below.
Before the change every line used one unit of 1/2 um, and a 1/2 um unit and
a 57-unit diode carried the same current to 1%, while a 3.3/4 um device
under a 19/4 um diode carried 26% less than the width ratio.

=========== ========= ========================== =================
Gate line   Unit      Tails                      Diode
=========== ========= ========================== =================
main        2/2 um    loop, loss and input pairs 54 units, Iref
negative    0.42/2 um negative pair, 465 units   169 units, Iref/2
common mode 1/1 um    amplifiers and followers   3 units, Iref/4
=========== ========= ========================== =================

A common-mode unit carries 4.5 main units. Its line is fed by a quarter of
Iref, so its diode takes 3 units at the design point's Iref of 18 nA. The
main diode is then rounded to 18 units for each common-mode unit, 54 units,
so that the common-mode diode holds whole units, and Iref becomes the main
diode's current, 16.7 nA. The negative pair's line is fed by half of Iref,
and its units carry 0.80/15 of the loss tail's least weight, so its diode
takes 169 units. A negative unit of 0.42/2 um carries that current at
nearly the current density of a main unit of 2/2 um, so the two lines sit
at nearly one VGS and their diodes at nearly one VDS at every corner. The
negative pair's switches are 0.42/2 um, twice the length of the other
tails' switches, to halve the leakage of its chains that are off. The line currents of the two nodes with Gx at 0.75 Gl set
the common-mode amplifiers' diodes, 4 units of 1.26/8 um on node A against
5 load units and 9 units of 0.42/8 um on node B against 5. The weights of
the f0 bits listed as stacked (bits 0 and 1 of the loss tail, bit 0 of the
negative pair's tail) are written as twice their units as MT over as many
as MU, each pair in series, which carries the current of one unit. In the
tail bench such pairs of 2/2 um units carry about 3% more than half a unit
at tt, ss and ff, so the stacked weights of the loss tail run that much
heavy (band-pass datasheet, section 13).

The tail cells are drawn as current arrays whose row ends and spare slots
hold dummy units with their gate on the gate line, which LVS keeps as
devices. The sizing script therefore writes them into the sizes file as
MDUMMY rows (both diffusions on vss) and MDUMMYk rows (both diffusions on the
drain of weight k, beside its odd unit), with the counts that the array
generator draws for the arrangement of ``layout/bandpass/arrays.tcl``. A
change of unit counts or rows then changes the dummy rows with them.

R1 is set from UT ln(K)/R times 1.098, the ratio that the reference gave on
the schematic at tt with its earlier 19/4 um NMOS devices, and comes out at
479.4 um (3.54 MOhm). With the 9.5/4 um devices the reference carries
17.0 nA at tt, 2% above the script's 16.7 nA, and f0 at code 31 is
13.64 kHz at tt (signoff run signoff/bandpass.toml on commit 9401fc4,
schematic), against the target of 13.4 kHz and inside the
window of 12.8 to 14.0 kHz. R2 (812.2 um) is set for a drop of 0.2 V at
twice Iref, the current for which the replica's mirror copy MP4 (38/4 um) is
sized. MP4 carries 2.5 times Iref at tt, so the drop is 0.25 V. These
currents are from the operating point of the band-pass datasheet, section 4.
In the bias testbench the loop tail at f0 code 31 carries 0.312 nA a unit at
tt, 1.0% above the script's 0.309 nA (``make bias`` on a working tree after
commit 7721ca2).

``sizing/sizes.tcl`` holds the xschem netlist to the sizes file. Every
device of either side must be in the other, with the same model, W and L
(the resistor's L) within 1%, and the same nf and multiplier. A garbled or
missing file is an error.
