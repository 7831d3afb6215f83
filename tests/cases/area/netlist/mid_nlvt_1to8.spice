* mid_nlvt_1to8    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_nlvt_1to8 ref out vss
XREF    ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=4 m=2
XOUT    out ref vss vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=4 m=16
XDUMMY  vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=4 m=4
.ends mid_nlvt_1to8
