* =============================================================================
* garbled_exchanged.spice    An exchanged finger with a garbled source term
* =============================================================================

.subckt garbled d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.5q8 ps=4.58 w=2 l=2
.ends garbled
