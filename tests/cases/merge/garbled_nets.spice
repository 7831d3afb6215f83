* =============================================================================
* garbled_nets.spice    A transistor with three nets
* =============================================================================

.subckt garbled d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X1 d g s sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
.ends garbled
