* cap_dense_20u    stand-in tile netlist for the area tests
.subckt cap_dense_20u ap an bp bn vss
XA      ap an sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
XA_T    an ap sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
XB      bp bn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
XB_T    bn bp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
XSTRIPX vss vss sky130_fd_pr__cap_mim_m3_1 w=20 l=1 m=8
.ends cap_dense_20u
