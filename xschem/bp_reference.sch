v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} -400 60 0 0 {name=p_gatex lab=gatex}
C {devices/iopin.sym} -400 80 0 0 {name=p_gatec lab=gatec}
C {devices/iopin.sym} -400 100 0 0 {name=p_vcm lab=vcm}
T {Constant-gm reference, gate line and Vcm} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
L=4
W=9.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN2
L=4
W=9.5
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 0 0 0 {name=R1 model=res_xhigh_po_0p35 L=479.4 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP1
L=8
W=38
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP2
L=8
W=38
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MS1
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l20 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MS2
L=0.35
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l24 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MS3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 230 0 1 {name=l28 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l29 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 280 170 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MP3
L=8
W=38
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 230 0 1 {name=l32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 500 200 0 0 {name=l33 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MC
L=4
W=11.15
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
C {devices/lab_pin.sym} 800 170 0 1 {name=l36 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 200 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 230 0 1 {name=l38 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 800 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MS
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
C {devices/lab_pin.sym} 1060 170 0 1 {name=l40 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l42 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MD
L=2
W=2
nf=1
mult=54
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l44 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP5
L=8
W=19
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l48 sig_type=std_logic lab=gatex}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 400 0 0 {name=MCX
L=4
W=5.574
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
C {devices/lab_pin.sym} 280 370 0 1 {name=l52 sig_type=std_logic lab=gatex}
C {devices/lab_pin.sym} 240 400 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 430 0 1 {name=l54 sig_type=std_logic lab=cascodex}
C {devices/lab_pin.sym} 280 400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MSX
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
C {devices/lab_pin.sym} 540 370 0 1 {name=l56 sig_type=std_logic lab=cascodex}
C {devices/lab_pin.sym} 500 400 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 430 0 1 {name=l58 sig_type=std_logic lab=diodex}
C {devices/lab_pin.sym} 540 400 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=MDX
L=2
W=0.42
nf=1
mult=169
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 0 1 {name=l60 sig_type=std_logic lab=diodex}
C {devices/lab_pin.sym} 760 400 0 0 {name=l61 sig_type=std_logic lab=gatex}
C {devices/lab_pin.sym} 800 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=MP6
L=8
W=9.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l64 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l65 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MCC
L=4
W=0.7742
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
C {devices/lab_pin.sym} 1320 370 0 1 {name=l68 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l70 sig_type=std_logic lab=cascodec}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSC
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l72 sig_type=std_logic lab=cascodec}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=diodec}
C {devices/lab_pin.sym} 20 600 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 0 0 {name=MDC
L=1
W=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 570 0 1 {name=l76 sig_type=std_logic lab=diodec}
C {devices/lab_pin.sym} 240 600 0 0 {name=l77 sig_type=std_logic lab=gatec}
C {devices/lab_pin.sym} 280 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=MP4
L=4
W=38
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 630 0 1 {name=l80 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 600 0 0 {name=l81 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MR
L=4
W=22.3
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
C {devices/lab_pin.sym} 800 570 0 1 {name=l84 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 760 600 0 0 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 630 0 1 {name=l86 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 800 600 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 600 0 0 {name=R2 model=res_xhigh_po_0p35 L=812.2 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l88 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=vss}
