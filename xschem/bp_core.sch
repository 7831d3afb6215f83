v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_inp lab=inp}
C {devices/iopin.sym} -400 60 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p_ap lab=ap}
C {devices/iopin.sym} -400 100 0 0 {name=p_an lab=an}
C {devices/iopin.sym} -400 120 0 0 {name=p_bp lab=bp}
C {devices/iopin.sym} -400 140 0 0 {name=p_bn lab=bn}
C {devices/iopin.sym} -400 160 0 0 {name=p_t1 lab=t1}
C {devices/iopin.sym} -400 180 0 0 {name=p_t2 lab=t2}
C {devices/iopin.sym} -400 200 0 0 {name=p_tin lab=tin}
C {devices/iopin.sym} -400 220 0 0 {name=p_tl lab=tl}
C {devices/iopin.sym} -400 240 0 0 {name=p_tx lab=tx}
C {devices/iopin.sym} -400 260 0 0 {name=p_pga lab=pga}
C {devices/iopin.sym} -400 280 0 0 {name=p_pgb lab=pgb}
T {Gyrator core, capacitors and line loads} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M21
L=4
W=16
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M22
L=4
W=16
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M11
L=4
W=16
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M12
L=4
W=16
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MI1
L=4
W=4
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MI2
L=4
W=4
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=ML1
L=4
W=8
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=ML2
L=4
W=8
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
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MX1
L=4
W=8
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
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MX2
L=4
W=8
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
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MA1
L=8
W=1.26
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MA2
L=8
W=1.26
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=pga}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MB1
L=8
W=0.42
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MB2
L=8
W=0.42
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 430 0 1 {name=l53 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 280 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CA1 model=cap_mim_m3_1 W=15 L=15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l57 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 520 430 0 0 {name=l58 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=CA2 model=cap_mim_m3_1 W=15 L=15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 0 {name=l59 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 780 430 0 0 {name=l60 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CB1 model=cap_mim_m3_1 W=15 L=15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l62 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CB2 model=cap_mim_m3_1 W=15 L=15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l63 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l64 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CA3 model=cap_mim_m3_1 W=15 L=15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l65 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 0 630 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CA4 model=cap_mim_m3_1 W=15 L=15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l67 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 260 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CB3 model=cap_mim_m3_1 W=15 L=15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l69 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 520 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=CB4 model=cap_mim_m3_1 W=15 L=15 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l71 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 780 630 0 0 {name=l72 sig_type=std_logic lab=vss}
