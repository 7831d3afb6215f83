* =============================================================================
* exchanged_reversed.spice    The fingers of exchanged.spice in reverse order
* =============================================================================

.subckt exchanged out ref vss
X5 vss ref out out sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X4 ref out vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X3 vss ref out vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=1.45 ps=10.58 w=2 l=2
X2 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.725 ps=5.29 w=2 l=2
X1 vss ref out vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=9.16 as=0.87 ps=6.87 w=2 l=2
X0 out ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2
.ends exchanged
