v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p_in lab=in}
C {devices/iopin.sym} -400 60 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p_gate lab=gate}
T {Native source follower with its tail} -400 -80 0 0 0.4 0.4 {}
T {Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MF
L=0.9
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MT
L=1
W=1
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
