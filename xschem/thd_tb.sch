v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Distortion testbench} -400 -80 0 0 0.4 0.4 {}
C {bandpass.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 0 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -80 20 0 0 {name=l6 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -80 40 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -80 60 0 0 {name=l8 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l9 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l10 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l11 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l12 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l13 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 80 20 0 1 {name=l14 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 80 40 0 1 {name=l15 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 80 60 0 1 {name=l16 sig_type=std_logic lab=q0}
C {devices/vsource.sym} 0 400 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=supply}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 400 0 0 {name=Vdd value="0" savecurrent=false}
C {devices/lab_pin.sym} 260 370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 430 0 0 {name=l20 sig_type=std_logic lab=supply}
C {devices/capa.sym} 520 400 0 0 {name=C1 value=1p m=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 430 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/capa.sym} 780 400 0 0 {name=C2 value=1p m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 430 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 1040 460 0 0 {name=stimulus only_toplevel=false value="
* thd: distortion at f0 over the input amplitude
Vinp inp vcm dc 0 ac 0.5 sin(0 0 1k)
Vinn inn vcm dc 0 ac -0.5 sin(0 0 1k)
.include benches/settings.ctl
.include benches/thd.ctl
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
Vq3 q3 0 0
Vq2 q2 0 0
Vq1 q1 0 0
Vq0 q0 0 0
"}
