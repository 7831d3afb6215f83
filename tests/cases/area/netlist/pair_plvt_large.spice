* pair_plvt_large    written by layout/primitives/netlist.tcl from its parameters
.subckt pair_plvt_large ina inb outa outb tail vbias vdd
XA      outa ina tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16
XB      outb inb tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=16
XDUMMY  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8
XTAIL   tail vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=4
.ends pair_plvt_large
