v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_linep lab=linep}
C {devices/iopin.sym} -400 60 0 0 {name=p_linen lab=linen}
C {devices/iopin.sym} -400 80 0 0 {name=p_vcm lab=vcm}
C {devices/iopin.sym} -400 100 0 0 {name=p_pg lab=pg}
C {devices/iopin.sym} -400 120 0 0 {name=p_tailp lab=tailp}
C {devices/iopin.sym} -400 140 0 0 {name=p_tailn lab=tailn}
T {Common-mode amplifier of one node} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=linep}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=linen}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP
L=8
W=1.26
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
