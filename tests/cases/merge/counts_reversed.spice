* =============================================================================
* counts_reversed.spice    The fingers of counts.spice in reverse order
* =============================================================================

.subckt counts out ref vss
X5 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
X4 ref ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
X3 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
X1 ref ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
X0 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=1 l=2
.ends counts
