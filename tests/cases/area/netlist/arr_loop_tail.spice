* arr_loop_tail    stand-in tile netlist for the area tests
.subckt arr_loop_tail out gate vss f4 f3 f2 f1 f0
XT0     n0 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=5
XS0     out f0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT1     n1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=10
XS1     out f1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT2     n2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=20
XS2     out f2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT3     n3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=40
XS3     out f3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT4     n4 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=80
XS4     out f4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XDUMMY0 n0 gate n0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
XDUMMY  vss gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=36
.ends arr_loop_tail
