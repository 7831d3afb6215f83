* mid_plvt_load_b    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_plvt_load_b ref out vdd
XREF    ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=9
XOUT    out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=10
XDUMMY  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=2
.ends mid_plvt_load_b
