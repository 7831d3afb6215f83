* =============================================================================
* flat_bandpass.spice    Band-pass stand-in with a flat response
* =============================================================================

.subckt bandpass vdd vss inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0
Vhold  vcm   vss   {cm_level}
Eoutp  outp  vcm   inp inn 0.5
Eoutn  outn  vcm   inp inn -0.5
.ends
