v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -400 20 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 60 0 0 {name=p_f4 lab=f4}
C {devices/iopin.sym} -400 80 0 0 {name=p_f3 lab=f3}
C {devices/iopin.sym} -400 100 0 0 {name=p_f2 lab=f2}
C {devices/iopin.sym} -400 120 0 0 {name=p_f1 lab=f1}
C {devices/iopin.sym} -400 140 0 0 {name=p_f0 lab=f0}
C {devices/iopin.sym} -400 160 0 0 {name=p_q3 lab=q3}
C {devices/iopin.sym} -400 180 0 0 {name=p_q2 lab=q2}
C {devices/iopin.sym} -400 200 0 0 {name=p_q1 lab=q1}
C {devices/iopin.sym} -400 220 0 0 {name=p_q0 lab=q0}
T {Negative pair tail, f0 code times Q code} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT43
L=2
W=0.42
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a43}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MF43
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=b43}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=a43}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MQ43
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=b43}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MT42
L=2
W=0.42
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=a42}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MF42
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=b42}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=a42}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MQ42
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=b42}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MT41
L=2
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=a41}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MF41
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=b41}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=a41}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MQ41
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=b41}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MT40
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=a40}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MF40
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=b40}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=a40}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MQ40
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=b40}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MT33
L=2
W=0.42
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=a33}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 400 0 0 {name=MF33
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=b33}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=a33}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MQ33
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=b33}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=MT32
L=2
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=a32}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MF32
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=b32}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=a32}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MQ32
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=b32}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MT31
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=a31}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 0 0 {name=MF31
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=b31}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=a31}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MQ31
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=b31}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MT30
L=2
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=a30}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MF30
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l89 sig_type=std_logic lab=b30}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l91 sig_type=std_logic lab=a30}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MQ30
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l95 sig_type=std_logic lab=b30}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MT23
L=2
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=a23}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 800 0 0 {name=MF23
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 770 0 1 {name=l101 sig_type=std_logic lab=b23}
C {devices/lab_pin.sym} 240 800 0 0 {name=l102 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 280 830 0 1 {name=l103 sig_type=std_logic lab=a23}
C {devices/lab_pin.sym} 280 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MQ23
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 770 0 1 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 800 0 0 {name=l106 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 540 830 0 1 {name=l107 sig_type=std_logic lab=b23}
C {devices/lab_pin.sym} 540 800 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 800 0 0 {name=MT22
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 770 0 1 {name=l109 sig_type=std_logic lab=a22}
C {devices/lab_pin.sym} 760 800 0 0 {name=l110 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 800 0 0 {name=MF22
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l113 sig_type=std_logic lab=b22}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l114 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l115 sig_type=std_logic lab=a22}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 800 0 0 {name=MQ22
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l118 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l119 sig_type=std_logic lab=b22}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MT21
L=2
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 sig_type=std_logic lab=a21}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1000 0 0 {name=MF21
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 970 0 1 {name=l125 sig_type=std_logic lab=b21}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l126 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l127 sig_type=std_logic lab=a21}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=MQ21
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 970 0 1 {name=l129 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l130 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l131 sig_type=std_logic lab=b21}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1000 0 0 {name=MT20
L=2
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 970 0 1 {name=l133 sig_type=std_logic lab=a20}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l134 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=MF20
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l137 sig_type=std_logic lab=b20}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l138 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l139 sig_type=std_logic lab=a20}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1000 0 0 {name=MQ20
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l141 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l142 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l143 sig_type=std_logic lab=b20}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MT13
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 sig_type=std_logic lab=a13}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1200 0 0 {name=MF13
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l149 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l150 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l151 sig_type=std_logic lab=a13}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MQ13
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l154 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l155 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1200 0 0 {name=MT12
L=2
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l157 sig_type=std_logic lab=a12}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l158 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=MF12
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l161 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l162 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l163 sig_type=std_logic lab=a12}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MQ12
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l165 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l166 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l167 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MT11
L=2
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1400 0 0 {name=MF11
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l173 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l174 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l175 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1400 0 0 {name=MQ11
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l177 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l178 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l179 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1400 0 0 {name=MT10
L=2
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l181 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l182 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1400 0 0 {name=MF10
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l185 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l186 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l187 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1400 0 0 {name=MQ10
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l189 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l190 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l191 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MT03
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 sig_type=std_logic lab=a03}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 sig_type=std_logic lab=u03}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1600 0 0 {name=MU03
L=2
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l197 sig_type=std_logic lab=u03}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l198 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1600 0 0 {name=MF03
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l201 sig_type=std_logic lab=b03}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l202 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l203 sig_type=std_logic lab=a03}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1600 0 0 {name=MQ03
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l205 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l206 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l207 sig_type=std_logic lab=b03}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=MT02
L=2
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l209 sig_type=std_logic lab=a02}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l210 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l211 sig_type=std_logic lab=u02}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1600 0 0 {name=MU02
L=2
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l213 sig_type=std_logic lab=u02}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l214 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MF02
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 sig_type=std_logic lab=b02}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 sig_type=std_logic lab=a02}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1800 0 0 {name=MQ02
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l221 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l222 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l223 sig_type=std_logic lab=b02}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1800 0 0 {name=MT01
L=2
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l225 sig_type=std_logic lab=a01}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l226 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l227 sig_type=std_logic lab=u01}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1800 0 0 {name=MU01
L=2
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l229 sig_type=std_logic lab=u01}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l230 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1800 0 0 {name=MF01
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l233 sig_type=std_logic lab=b01}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l234 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l235 sig_type=std_logic lab=a01}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1800 0 0 {name=MQ01
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l237 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l238 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l239 sig_type=std_logic lab=b01}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MT00
L=2
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l241 sig_type=std_logic lab=a00}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l242 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l243 sig_type=std_logic lab=u00}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2000 0 0 {name=MU00
L=2
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1970 0 1 {name=l245 sig_type=std_logic lab=u00}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l246 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2000 0 0 {name=MF00
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l249 sig_type=std_logic lab=b00}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l250 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l251 sig_type=std_logic lab=a00}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2000 0 0 {name=MQ00
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l253 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l254 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l255 sig_type=std_logic lab=b00}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2000 0 0 {name=MDUMMY
L=2
W=0.42
nf=1
mult=66
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l258 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l260 sig_type=std_logic lab=vss}
