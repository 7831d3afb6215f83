* mid_plvt_2to3    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_plvt_2to3 ref out vdd
XREF    ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2
XOUT    out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=3
XDUMMY  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2
.ends mid_plvt_2to3
