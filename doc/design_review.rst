====================
Design Review Table
====================

1. Scope
========

This table follows every finding against the plan to its fix and to the test
or run that covers it. The findings R1 to R12 of the plan's own review are
not entered yet; they come with the capacitor array and sizing work. The
cases of the second review of the plan are entered as they are taken up.

2. Second Review of the Plan
============================

The cases below were raised by reading the plan, and each is answered by the
shortest simulation that would show it once the block it concerns exists.

===== ============================================ ======== ================================================ ==========================================
Case  Failing case                                 Severity Fix                                              Covered by
===== ============================================ ======== ================================================ ==========================================
S1    One f0 bit's share of the negative pair's    breaks   At the highest Q code the ringdown and match     Not built yet. The rows stable and
      tail 25% strong (7.5 mV of VT between its    stable   benches also run f0 codes 2, 4, 8 and 16 and     stable_mc stay in signoff/pending with this
      unlike device sizes) sets r = 1.10 at f0     rows     report the worst, and the phase is required to   rule in their reason. The benches come with
      code 4, past 1 + Go/Gl = 1.07. The benches            fall through f0 at every f0 code and corner.     the band-pass schematic step of the plan.
      as planned run only codes 1, 2, 19 and 31,
      so the oscillation goes unseen.
===== ============================================ ======== ================================================ ==========================================
