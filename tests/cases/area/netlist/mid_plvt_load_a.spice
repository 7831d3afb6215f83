* mid_plvt_load_a    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_plvt_load_a ref out vdd
XREF    ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=8 m=4
XOUT    out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=8 m=10
XDUMMY  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=8 m=2
.ends mid_plvt_load_a
