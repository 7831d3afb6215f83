* cap_node_a    stand-in tile netlist for the area tests
.subckt cap_node_a ap an vss
XA      ap an sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=16
XA_T    an ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=16
XB      ap an sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=16
XB_T    an ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=16
XGP     ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9
XGN     an vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9
XDUMMY  vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=36
.ends cap_node_a
