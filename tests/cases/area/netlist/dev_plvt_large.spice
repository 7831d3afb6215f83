* dev_plvt_large    written by layout/primitives/netlist.tcl from its parameters
.subckt dev_plvt_large d g s b
XM      d g s b sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=4
.ends dev_plvt_large
