* arr_cm_tail    stand-in tile netlist for the area tests
.subckt arr_cm_tail out gate vss f4 f3 f2 f1 f0
XT0     n0 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
XS0     out f0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 m=1
XT1     n1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
XS1     out f1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 m=1
XT2     n2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=4
XS2     out f2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 m=1
XT3     n3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=8
XS3     out f3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 m=1
XT4     n4 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=16
XS4     out f4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 m=1
XDUMMY0 n0 gate n0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
XDUMMY  vss gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=16
.ends arr_cm_tail
