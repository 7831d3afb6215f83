* =============================================================================
* means_reversed.spice    The fingers of means.spice in reverse order
* =============================================================================

.subckt means out ref vss
X3 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=2 l=2
X2 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0 ps=0 w=2 l=2
X1 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=37.12 ps=293.12 w=2 l=2
X0 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2
.ends means
