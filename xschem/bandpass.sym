v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -60 -80 {}
T {vdd} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 4 -80 -60 -60 -60 {}
T {vss} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outp dir=out}
L 4 -80 0 -60 0 {}
T {outp} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=out}
L 4 -80 20 -60 20 {}
T {outn} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=out}
L 4 -80 40 -60 40 {}
T {vcm} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=f[4] dir=in}
L 4 -80 60 -60 60 {}
T {f[4]} -55 56 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=f[3] dir=in}
L 4 80 -80 60 -80 {}
T {f[3]} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=f[2] dir=in}
L 4 80 -60 60 -60 {}
T {f[2]} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=f[1] dir=in}
L 4 80 -40 60 -40 {}
T {f[1]} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=f[0] dir=in}
L 4 80 -20 60 -20 {}
T {f[0]} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=q[3] dir=in}
L 4 80 0 60 0 {}
T {q[3]} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=q[2] dir=in}
L 4 80 20 60 20 {}
T {q[2]} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=q[1] dir=in}
L 4 80 40 60 40 {}
T {q[1]} 55 36 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=q[0] dir=in}
L 4 80 60 60 60 {}
T {q[0]} 55 56 0 1 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.3 0.3 {}
T {@name} -55 95 0 0 0.25 0.25 {}
T {Gyrator-C band-pass filter} -55 115 0 0 0.2 0.2 {}
