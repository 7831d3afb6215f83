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
T {Loss pair tail, binary weighted} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT4
L=2
W=2
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MS4
L=1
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MT3
L=2
W=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MS3
L=1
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MT2
L=2
W=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MS2
L=1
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
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MT1
L=2
W=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MU1
L=2
W=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MS1
L=1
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
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MT0
L=2
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MU0
L=2
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MS0
L=1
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
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MDUMMY
L=2
W=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
