* cap_node    stand-in tile netlist for the area tests
.subckt cap_node ap an vss
XA      ap an sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
XA_T    an ap sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
XB      ap vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
XC      an vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2
XSTRIPX vss vss sky130_fd_pr__cap_mim_m3_1 w=16 l=1 m=6
XSTRIPY vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=16 m=8
.ends cap_node
