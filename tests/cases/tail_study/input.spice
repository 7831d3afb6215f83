* tail study case: a two-weight input tail between two other cells
.subckt bp_tail_loop1 out gate vss f1 f0
XMS1 out f1 d1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1
XMS0 out f0 d0 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1
.ends
.subckt bp_tail_input out gate vss f1 f0
XMT1 d1 gate vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1
+ mult=2 m=2
XMS1 out f1 d1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1
+ mult=1 m=1
XMT0 d0 gate vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1
+ mult=1 m=1
XMS0 out f0 d0 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1
+ mult=1 m=1
.ends
.subckt bp_tail_cm out gate vss f0
XMS0 out f0 d0 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1
.ends
