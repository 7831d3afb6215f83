* arr_negative_tail    stand-in tile netlist for the area tests
.subckt arr_negative_tail out gate vss f6 f5 f4 f3 f2 f1 f0
XT0     n0 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
XS0     out f0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT1     n1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=4
XS1     out f1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT2     n2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=8
XS2     out f2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT3     n3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=16
XS3     out f3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT4     n4 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=32
XS4     out f4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT5     n5 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=64
XS5     out f5 n5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XT6     n6 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=128
XS6     out f6 n6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
XDUMMY  vss gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=26
.ends arr_negative_tail
