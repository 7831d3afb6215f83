====================
Design Review Table
====================

1. Scope
========

This table follows every finding against the band-pass plan to its fix and to
the test or run that covers it. A finding whose test does not exist yet names
the step of the plan's delivery order that adds it. The steps are numbered as
in the plan.

====== ==========================================================================
Step   Contents
====== ==========================================================================
1      library core, CI and sign-off of the primitive sweep
2      capacitor arrays, the primitives' benches and the gm/ID sizing script
3      band-pass schematic and benches, signed off on the schematic
4      band-pass layout, the ring check and the three planted faults
5      crossing study and datasheet
6      single-slope ADC, after its own review
====== ==========================================================================

2. Findings Before Design
=========================

The twelve findings below were raised against the plan before design work
started. Step 2 covers the Early voltages of R3, the bottom-plate orientation
of R4, the capacitor array of R9 and the run time of R11. Step 3 covers every
row on the schematic (doc/bandpass.rst), and the crossing study of step 5 has
run on the schematic (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every nfet body on vss the K device's source step is UT ln(K), not
       n UT ln(K), the tails sit at a lower VDS than the gate-line diode, and
       f0 at code 31 falls to 7.0 to 8.0 kHz at ss.
     - breaks f0_high
     - R and the unit ratio are taken from a simulated reference, the diode is
       held at the tails' VDS, and code 31 is placed at 12.8 to 14.0 kHz at tt.
     - The tune bench at all five corners on the schematic (doc/bandpass.rst,
       section 5): f0 at code 31 is 13.42 kHz at tt and 10.12 kHz at ss.
       tests/bandpass_sim.test holds Iref within 0 to 25% above UT ln(K)/R at
       tt, ss and cold (1.099, 1.076 and 1.107) and at tt within 3% of the
       factor that sizing/bandpass.tcl uses. The gate-line diode sits in a
       stack that holds its VDS at the tails' drain voltage. The
       loop_mirror_halved fault is in doc/bandpass.rst, section 10, and the
       crossing of ss, -40 C and 0.95 V with high passives gives 9.32 kHz at
       code 31 (doc/crossings.rst).
   * - R2
     - The negative pair's tail followed the Q code alone, so Q changed tenfold
       between the 1 kHz and 8 kHz settings.
     - breaks q_high, stable
     - The negative pair's tail is the product of both codes, with two series
       switches per fraction, and is off at f0 code 0.
     - The tune bench prints q_spread, the largest over the smallest Q at Q
       code 15 over f0 codes 1 to 31 (1.09 at tt). The ringdown bench runs
       f0 codes 1, 2, 4, 8, 16 and 31 at Q code 15 at every corner.
   * - R3
     - The Q law left out drain conductance. At L = 1 um the Early voltages of
       2.2 to 2.7 V hold Q at code 15 near 5.
     - breaks q_high at short L
     - Q = sqrt(Gm1 Gm2)/(Gl - Gx + Go), loop, loss and negative pairs and the
       loads at L of at least 4 um, and the top r placed from simulated Q.
     - Early voltages of all three device types at L from the smallest to 8 um
       and at all five corners, from the gm/ID tables of ``sizing/gmid.tcl``,
       with one point held to a separate VDS sweep by tests/gmid_sim.test.
       Q on the schematic at the five corners with the tune bench.
       tests/bandpass_sim.test holds the tune Q at tt to Gm/(Gl - Gx + Go)
       from operating-point gm and gds (1.046 at the 8 kHz setting and Q of
       5 code, 1.096 at codes 31 and 15) and to the ringdown's q_ring
       (1.001).
   * - R4
     - The common-mode loops had no compensation, and bottom plates on one line
       convert common mode into a differential signal.
     - risks cm_quiet, stable
     - Grounded MIM of 0.5 to 1 pF per line, the amplifier's tail switched with
       the f0 code, and half of each node's MIM units turned each way.
     - The ``both`` option of ``capacitor_array`` draws half of each
       capacitor's units turned the other way, with centroid tests in
       tests/capacitor.test. The capacitor bench prints each such array's
       ``plate_imbalance`` after extraction (doc/primitives.rst). cm_quiet
       is met on the schematic at the five corners. The cmloop bench breaks
       each loop at the load gates in a copy of the netlist and measures T by
       double injection at f0 codes 1 and 31 and Q codes 15 and 0. The first
       amplifier gave 40.2 to 48.2 degrees. With the amplifier's tails at three
       times the current and 9 grounded MIM units on each line of A, the row
       cm_margin is met at every corner, 67.3 degrees at ff being the least
       (doc/bandpass.rst, section 9). tests/bandpass_cmloop.test compares the
       margin with a step response of the same loop.
   * - R5
     - The reference's mismatch is common to every tail and was left out of
       sigma of f0, which reached 5.8% at code 2 with 18 um2 devices.
     - breaks f0_sigma_1k
     - The gate-line diode is drawn at about 75 um2, the K device at about
       600 um2, and the reference's PMOS mirror alike.
     - The bias testbench (30 copies of the reference and gate-line diode
       with mismatch, ``make bias``) gave a common term of 4.5% with the
       reference's PMOS mirror at 19/4 um, because the pfet's mismatch
       coefficient is twice the nfet's. The mirror is now 38/8 um, and the
       common term is 3.0% on the changed design. In ``signoff run
       signoff/bandpass.toml`` on commit 9401fc4 the match bench over 30
       samples at tt gives sigma over mean of f0 of 3.32% at the 1 kHz
       setting and 2.49% at the 8 kHz setting, so f0_sigma_1k and
       f0_sigma_8k are met on the schematic (band-pass datasheet, section 7).
       Over 300 samples of ``signoff sim signoff/bandpass.toml match
       --schematic --samples 300`` on the same design they are 3.5% and
       2.9%.
   * - R6
     - The lowest f0 code pointed at code 0, the off state.
     - breaks f0_low, stable
     - Code 0 is off and the lowest f0 code is 1. Benches print the codes they
       used.
     - tests/bandpass_views.test reads the codes that the tune, ringdown and
       supply benches printed in the last sign-off run. The planted fault
       unit_current_tripled (a third of both gate-line diodes) must fail
       f0_low.
   * - R7
     - An off pfet_01v8_lvt passes 1.2 nA per square at ff and 85 C, so a wide
       load lifts a line to vdd at f0 code 1.
     - breaks rows at ff and 85 C
     - Loads of W/L at most 1.
     - Loads of W/L 0.79 (node A) and 0.26 (node B). Tune and ringdown at
       code 1 at hot and ff are met on the schematic. At the ff, 85 C, 0.95 V
       crossing with low passives the lines sit within 20 mV of vcm at f0
       code 1, and the least load VSD is 0.37 V (doc/crossings.rst).
   * - R8
     - A THD grid ending at 80 mV does not bracket 1%.
     - breaks thd_1k, thd_8k
     - At most four amplitudes from 10 to 320 mV, interpolation in log
       amplitude and log THD, and 320 mV printed as a lower bound.
     - The thd bench runs 10, 32, 100 and 320 mV and interpolates the 1%
       level in log amplitude and log THD. The level lies between grid
       points at every corner, 59.9 to 88.2 mV at the 1 kHz setting and
       71.0 to 103 mV at the 8 kHz setting on the schematic, in ``signoff run
       signoff/bandpass.toml`` on commit 9401fc4. tests/thd_measure.test
       holds the interpolation and the bound on a stand-in with a known
       cubic law.
   * - R9
     - The area budget counted MIM plate area only, so full dummy units and
       wide units push the block toward the area limit.
     - risks area
     - Units of 7 to 10 um with narrow dummy strips, the negative pair's tail as
       weighted devices, and at least 15% margin.
     - The ``strip`` dummies of ``capacitor_array`` and the sweep's arrays with
       both dummy kinds, whose areas signoff reports (doc/primitives.rst).
       The arrays spend about 260 um2 per 8 um unit, so two 9 pF nodes would
       take 24000 to 26000 um2 against the budget's 15000 um2, and the budget
       is still at risk. The grounded units added for the common-mode loops
       bring the MIM units from 140 to 158 (13% more capacitor area), and the
       common-mode amplifiers' tail arrays are three times their first size,
       so the risk has grown. The block's area comes with step 4.
   * - R10
     - At 85 C, 4 UT is 123 mV against a tail VDS of 150 mV.
     - minor
     - Vcm = VGS + 0.2 V.
     - The supply bench's tail_headroom is 7.38 to 8.56 UT on the schematic
       at the five corners. Vcm is the replica's VGS plus a PTAT drop of
       about 0.2 V on a res_xhigh_po_0p35 resistor. At the four crossings the
       least loop-tail VDS is 6.8 UT or more (doc/crossings.rst).
   * - R11
     - One ngspice start takes 9 to 12 s, and the whole CI run was estimated at
       45 to 55 minutes on 2 cores.
     - risks the CI limit
     - One ngspice session a bench, loops bounded by count, and the run time
       under two cores measured whenever benches are added.
     - The time printed at the end of every CI log. The run under two cores
       with the benches of step 2 is given in doc/primitives.rst, and with
       the band-pass benches in doc/bandpass.rst, section 11.
   * - R12
     - The supply table understated the loss and negative pairs at 62 nA.
     - minor
     - The table was corrected.
     - The supply bench gives idd_8k of 0.47 to 0.68 uA on the schematic at
       the five corners, with the common-mode amplifiers at three times
       their first current.

3. Feasibility Run
==================

The three findings below came from the transistor-level run of the signal
core after the first landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Drain conductance came to 0.023 Gm, so r = 0.88 gave Q of 11.4.
     - shifts the Q code
     - The top r is placed near 0.86 from simulated Q.
     - The top r is 0.88 from simulated Q. Tune at the five corners gives Q
       at code 15 of 11.9 (ss) to 13.9 (hot), and ringdown's q_ring agrees
       with the tune Q at tt. The negative pair's gate-line diode is held at
       the tails' VDS like the main one, without which Q at code 15 fell to
       7.8 at -40 C.
   * - F2
     - With a real common-mode loop the tails keep about 95 mV at -40 C
       against 4 UT of 80 mV.
     - risks every row at cold
     - Amplifier offset below 10 mV, Vcm from the replica, and the own row
       tail_headroom of at least 4 UT.
     - The project row tail_headroom, met on the schematic at the five
       corners (7.38 UT at ss is the least). The supply bench prints both
       common-mode amplifiers' offsets, -4.2 and -5.2 mV at tt, and at most
       6.7 mV at the five corners. At the ss, -40 C, 0.95 V crossing the least
       loop-tail VDS is 6.8 UT (doc/crossings.rst).
   * - F3
     - The input pair compresses by 1 dB near 30 mV, long before 1% THD.
     - none for the rows
     - The datasheet gives the 1 dB point beside the THD level.
     - The thd bench prints the gain at f0 at each amplitude and the 1 dB
       compression level, about 29 and 31 mV at tt against 1% THD at 82 and
       91 mV (doc/bandpass.rst, section 6).

4. Review of the Schematic Steps
================================

The five findings below were raised against the work items of steps 3 and 4
and the sign-off command's manual.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Narrowing the stable row's pending key would leave stable_mc uncovered.
     - sign-off fails
     - The key is split into stable and stable_mc.
     - signoff/pending holds ``bandpass:spec:stable`` and
       ``bandpass:spec:stable_mc*``, and the schematic step ends in SIGNOFF
       OPEN.
   * - N2
     - The locked pending list admits no new row for the missing layout or a
       crossing miss.
     - lock fails
     - The bandpass drc, lvs and pex rows are dropped while there is no
       layout, and crossing misses go into the study's row.
     - The lock check of every configuration, run in CI from step 1 on.
   * - N3
     - An own common-mode margin row could be neither pending nor measured.
     - sign-off fails
     - ``bandpass:spec:cm_margin*`` is in the locked pending list, and the loop
       gain is measured by a command bench on a copy of the netlist.
     - The own row cm_margin (at least 60 degrees) is in
       signoff/bandpass.toml, measured by the command bench cmloop, and met
       on the schematic at every corner. Its extracted item stands in
       signoff/pending as ``bandpass:spec:cm_margin``.
   * - N4
     - q_step cannot be measured from three Q codes.
     - breaks q_step
     - The tune bench runs all 16 Q codes at the 1 kHz and 8 kHz settings.
     - The tune bench runs all 16 Q codes at both settings.
       tests/bench_measure.test holds its settings and Q figures on a
       synthetic resonator.
   * - N5
     - At the top of the old code-31 window the loop_mirror_halved fault left
       f0 at 8.1 kHz at ss, so it passed.
     - fault not caught
     - The window is 12.8 to 14.0 kHz at tt.
     - f0 at code 31 is 13.42 kHz at tt and 10.12 kHz at ss on the
       schematic. The loop_mirror_halved fault gives 7.39 kHz at ss, and the
       crossing of ss, -40 C and 0.95 V with high passives gives 9.32 kHz
       (doc/crossings.rst). The crossing study has run on the schematic, and
       its extracted run comes with the layout. After the design change of
       step 4 f0 at code 31 is 13.64 kHz at tt and 10.33 kHz at ss, the
       fault gives 6.84 kHz at ss, and the crossing gives 9.65 kHz, or about
       9.1 kHz with the 6.0% parasitic share of the node tile's extraction
       (band-pass datasheet, section 3).

5. Second Review of the Plan
============================

The case below was raised by reading the plan, and it is answered by the
shortest simulation that would show it once the block exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One f0 bit's share of the negative pair's tail 25% strong (7.5 mV of VT
       between its unlike device sizes) sets r = 1.10 at f0 code 4, past
       1 + Go/Gl = 1.07. The benches as planned run only codes 1, 2, 19 and
       31, so the oscillation goes unseen.
     - breaks stable, stable_mc
     - At the highest Q code the ringdown and match benches also run f0 codes
       2, 4, 8 and 16 and report the worst, and the phase is required to fall
       through f0 at every f0 code and corner.
     - The ringdown bench runs f0 codes 1, 2, 4, 8, 16 and 31 at Q code 15
       and prints the worst growth. The match bench tests the phase at Q code
       15 at every f0 code from 1 to 31 in each of 30 mismatch samples at tt,
       and every sample is stable, so stable_mc is met on the schematic. The
       least damping is 0.0524 (sample 2, f0 code 4) in ``signoff run
       signoff/bandpass.toml`` on commit 9401fc4, and 0.028 (sample 208, f0
       code 1) over the 300 samples of ``signoff sim signoff/bandpass.toml
       match --schematic --samples 300`` on the same design. tests/match_measure.test holds the
       test on stand-ins that grow at one code only.

6. Review of the Layout Plan
============================

The findings L1 to L5 below were raised against the plan's block layout
(its section 5) before the layout work of step 4 began, and A1 was raised by
the area budget of the first part. Step 4 follows the order of the plan's
section 5.6. Its first part (tiles and budget, with the dense arrays and the
merged extraction of the tail tiles) and its second part (the design change
that fits the budget, signed off again on the schematic) cover L4 and A1,
and L1, L2 and L5 in part. The rest waits for the block layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The supply bench reads x1.xtail1.d0 to d4 and the lines bench
       x1.xreference.n1, n2 and ns, which exist in the flat extracted netlist
       only under the schematic's instance names and as named nets. The
       cmloop bench edits the instance lines xcore and xcma, which a flat
       netlist does not have.
     - breaks idd_8k, cm_margin
     - Layout instance names are the schematic's, every probed net is
       labelled in the top cell, the merged netlist starts from the netlist
       of ``signoff extract``, a unit test holds every bench probe to it, and
       the loop bench finds the loads by their nets.
     - Step 4, block layout: the probe test, and idd_8k and cm_margin after
       extraction at every corner. The merged extraction of the loop tail
       tile in the first part starts from the netlist of ``signoff
       extract``, which carries the schematic's names.
   * - L2
     - The band-pass faults patch only the sizes file, so sign-off would
       compare an unpatched merged netlist with the patched schematic and
       report an error, which is no catch.
     - faults check fails
     - Every band-pass fault's build rebuilds the layout, the extraction and
       the merge, the layout takes every count from the sizes file, the two
       loop tails get rows of their own there, and the four rebuilds are
       counted in the CI time.
     - Step 4, block layout: the layout script reading every count from the
       sizes file, the faults check of the first sign-off after extraction
       and the CI time on two cores. In the first part the tiles' counts
       are still written into the sweep list, and each primitive fault's
       build makes the merged netlist again, which the faults check of
       ``signoff run signoff/primitives.toml`` needs. In the second part the
       two loop tails became the cells ``bp_tail_loop1`` and
       ``bp_tail_loop2`` with rows of their own in the sizes file, and
       loop_mirror_halved is a patch of the sizes file alone, caught on the
       schematic with f0 at code 31 at 6.84 kHz at ss.
   * - L3
     - Sign-off refuses a command bench that never reads $SIGNOFF_NETLIST,
       and no locked pending row covers a rings row before the top cell
       exists.
     - the row errors, guard_ring_deleted is not caught
     - The ring check also reads the netlist and requires its transistor
       count (m counted) to agree with the GDS, and the row comes with the
       top cell.
     - Step 4, block layout: the row rings and the guard_ring_deleted fault.
   * - L4
     - Dense arrays alone leave the block near 60000 um2, and scaling the
       currents by cutting unit counts would take f0_sigma_1k to 4.6 to 4.9%
       and the stability margin from 3.1 to about 2.3 sigma.
     - risks f0_sigma_1k, stable_mc
     - Lever 2 lowers the unit current through a longer R or a larger diode
       and keeps the unit counts, its area is budgeted, and f0_sigma and the
       least damping are run again over 300 samples before the layout uses
       the change.
     - Step 4, first part: ``make area`` gives the budget from drawn tiles,
       77196 um2 against the target of 42500 um2 (band-pass datasheet,
       section 12), so the design change is needed. Second part: the unit
       counts of the loop, loss and input tails stayed, and f0_sigma_1k is
       3.5% at the 1 kHz setting over the 300 samples of ``signoff sim
       signoff/bandpass.toml match --schematic --samples 300``, which put
       the least damping at Q code 15 at 5.0 sigma from oscillation (mean
       0.0838, sigma 0.0167), against 3.1 before (band-pass datasheet,
       section 7).
   * - L5
     - The mirror generators draw a diode-connected reference, while the
       gate-line diode sits under its cascode in the reference cell, so an
       array of both matches no subcircuit. MIM mismatch scales with mf, not
       mult.
     - risks subcell LVS and the tails' accuracy
     - The block's current arrays hold weighted outputs only, the diode stays
       in the reference cell, and the merge joins transistors only.
     - Step 4, first part: the dense array tiles ``arr_loop_tail`` and
       ``arr_cm_tail`` hold the weighted units behind their switches and no
       reference device, and the merged extraction joins transistors only.
       Step 4, block layout: LVS of each subcell and the bias testbench on
       the extracted reference and loop tail.
   * - A1
     - The schematic of step 3 (2727 tail and diode units of 1/2 um, 158 MIM
       units of 8 um) needed 77196 um2 on the drawn tiles, two to three times
       what the area row allows and 34696 um2 over the budget target.
     - breaks area
     - The plan's levers of its section 5.2 in order: dense arrays and
       capacitor tiles, node capacitance from 9.1 to 4.15 pF with the unit
       counts kept and a larger gate-line diode, W = 2 um units on the main
       gate line, the common-mode and follower tails on their own gate line
       of short units, the product tail on 1/1 um units, and a smaller
       reference NMOS pair. The loss tail's least weight is drawn as stacks
       of two units, and r at Q code 15 fell from 0.88 to 0.82, to keep the
       stability margin over mismatch.
     - ``make area`` gives 40965 um2 against the target of 42500 um2 (band-pass
       datasheet, section 12). Every row and project row is met on the
       schematic at the five corners and over 30 samples, and the three
       band-pass faults are caught (CI on commit 9401fc4). The least damping
       over 300 samples lies 5.0 sigma from oscillation. The stretch row
       q_top is missed, and the ringdown growth at the crossing of ff, 85 C
       and 0.95 V is 0.483 against the limit of 0.5 (doc/crossings.rst).
   * - A2
     - At ff, 85 C and 0.95 V one of 30 mismatch samples oscillated at Q
       code 15.
     - breaks stable
     - Product units of 0.42/2 um at the main line's density, 0.42/2 um
       switches, Gx at 0.80 Gl.
     - ``make crossings``, 30 of 30 samples stable (doc/crossings.rst).

7. Review of the Subcell and Top-Cell Plan
==========================================

The findings L6 to L10 below were raised against the plan's block layout
after the design change, before the subcells were drawn. Step 4 draws the
block in three parts after the design change: the bias region (the
reference and the tail cells), the signal region (bp_caps, bp_core, the
common-mode amplifiers and the followers) and the top cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L6
     - The loads are interdigitated and Magic writes about half their fingers
       with drain and source exchanged, so a common-mode loop bench that
       moves only the devices with the drain on a line leaves the other half
       on pga or pgb, and the loop stays closed around the break.
     - cm_margin fails wrongly after extraction
     - The bench moves every PMOS with the gate on pga or pgb and one
       diffusion on a line of that node and the other on vdd, in either
       order, and fails unless the moved units equal MA1 and MA2 (or MB1 and
       MB2) of the sizes file.
     - Step 4, signal region: a unit case on bp_core's merged netlist with
       exchanged fingers, and cm_margin after extraction at every corner.
   * - L7
     - The schematic writer looks sizes up by cell and device, and the area
       rules match only bp_core's capacitors, so moving them into bp_caps
       leaves a row missing or outside every region.
     - CI fails before sign-off
     - The sizing script writes bp_caps rows, and the schematic writer, the
       sizes check and the area rules follow. Every fault patch is checked to
       apply and to be caught.
     - Step 4, signal region: ``make area``, the sizes check and the faults
       check of the commit that moves the capacitors.
   * - L8
     - Sign-off hands back the named netlist for a cell that names one, so
       extracting a cell whose ``extracted`` points at its merged netlist
       returns that netlist (missing on a clean clone, unpatched in a fault's
       copy), and the merge refuses it or merges it again.
     - every fault errors, a clean build makes no netlist
     - Each merged cell names its netlist through a variable, and ``make``
       and every fault build extract it with the variable set empty before
       the merge, as the primitive sweep does.
     - Step 4, bias region: ``make merged`` extracts each of the seven bias
       cells with its variable set empty and merges the result, the cells
       are signed off and simulated on those netlists, and the band-pass
       faults' builds draw, extract and merge them again (band-pass
       datasheet, section 13). Top cell: the clean-clone CI run and the
       faults check after extraction.
   * - L9
     - A capacitor lever that fires with less than 5000 um2 left fires only
       above 45000 um2 of drawn cells. Six 20 um units a node give 3.67 pF,
       f0 at code 31 near 15.2 kHz at tt, and a halved loop tail near
       8.4 kHz at ss, so loop_mirror_halved would pass.
     - risks area and the fault
     - The lever fires when the drawn subcells exceed 36000 um2, keeps C
       within 2% or rescales R1 or the gate-line diode so that f0 stays, and
       is signed off again on the schematic with the code-31 window and the
       fault.
     - Step 4, signal region: ``make area`` from the drawn subcells and the
       loop_mirror_halved fault.
   * - L10
     - The last two-core CI time in the plan left 420 s, and a merged netlist
       with exchanged fingers kept apart has 1.3 to 1.7 times the schematic's
       device lines, which adds 850 to 1200 s to the benches before the
       rebuilds, DRC, LVS and extraction of the block.
     - risks the 60-minute limit
     - The merge joins exchanged fingers, the tune bench has a CI form that
       finds its settings by bisection, the area tiles leave the sweep once
       the subcells are signed off, and every step reports a two-core time
       by part against the plan's estimate.
     - Step 4, bias region: the merge joins exchanged fingers
       (tests/merge.test, cases merge-7.1 to 7.4), so the merged netlists of
       the bias cells hold as many device lines as their subcircuits, and
       one more for the reference's tied dummies (band-pass datasheet,
       section 13), and the step's two-core CI table. Signal region: the
       tune bench's CI form and the retired tiles, with their two-core
       table.
