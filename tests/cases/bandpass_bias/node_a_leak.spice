* =============================================================================
* node_a_leak.spice    Leak across node A of the schematic filter
* =============================================================================

* A current of 200 pA from ap to an, as mismatch leakage can give. With every
* tail off at f0 code 0 the lines drift some 120 mV apart on it, and at f0
* code 1 the loop holds them within 0.1 mV. The testbench instance is x1.

Ileak x1.ap x1.an 200p
