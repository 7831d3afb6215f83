v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out dir=in}
L 4 -80 -40 -60 -40 {}
T {out} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate dir=in}
L 4 -80 -20 -60 -20 {}
T {gate} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vss} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=f4 dir=in}
L 4 -80 20 -60 20 {}
T {f4} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=f3 dir=in}
L 4 80 -40 60 -40 {}
T {f3} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=f2 dir=in}
L 4 80 -20 60 -20 {}
T {f2} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=f1 dir=in}
L 4 80 0 60 0 {}
T {f1} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=f0 dir=in}
L 4 80 20 60 20 {}
T {f0} 55 16 0 1 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.3 0.3 {}
T {@name} -55 55 0 0 0.25 0.25 {}
T {Gm2 loop pair tail, binary weighted} -55 75 0 0 0.2 0.2 {}
