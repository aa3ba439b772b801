v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {inp} -55 -36 0 0 0.15 0.15 {}
T {inn} -55 -16 0 0 0.15 0.15 {}
T {ibias} -55 24 0 0 0.15 0.15 {}
T {outp} 55 -26 0 1 0.15 0.15 {}
T {outn} 55 14 0 1 0.15 0.15 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
