v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gate dir=in}
L 4 -80 10 -60 10 {}
T {gate} -55 6 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=gatex dir=in}
L 4 80 -30 60 -30 {}
T {gatex} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=gatec dir=in}
L 4 80 -10 60 -10 {}
T {gatec} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vcm dir=out}
L 4 80 10 60 10 {}
T {vcm} 55 6 0 1 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.3 0.3 {}
T {@name} -55 45 0 0 0.25 0.25 {}
T {Constant-gm reference, gate line and Vcm} -55 65 0 0 0.2 0.2 {}
