* mid_plvt_2to4    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_plvt_2to4 ref out vdd
XREF    ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=8 m=8
XOUT    out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=8 m=16
XDUMMY  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=8 m=8
.ends mid_plvt_2to4
