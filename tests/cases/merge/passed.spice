* =============================================================================
* passed.spice    Capacitors, a resistor and continued lines
* =============================================================================

.subckt passed
+ top bottom
+ d vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=8 w=1
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 d vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X4 d vss vss
+ vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.29 ps=2.29 w=2 l=2
Cw0 top bottom 5.12608e-15
Cw1 top
+ vss 8.00749f $ **FLOATING
Rsubstrate vss 0 1m
.ends passed
