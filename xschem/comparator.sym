v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdda dir=inout}
L 7 -140 10 -100 10 {}
T {vdda} -95 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=vss dir=inout}
L 7 -140 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=stb dir=in}
L 7 -140 50 -100 50 {}
T {stb} -95 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=inp dir=in}
L 7 -140 70 -100 70 {}
T {inp} -95 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=inn dir=in}
L 7 -140 90 -100 90 {}
T {inn} -95 84 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=outp dir=out}
L 7 100 10 140 10 {}
T {outp} 95 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=outn dir=out}
L 7 100 30 140 30 {}
T {outn} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {outp high when inp above inn at stb rise} -100 160 0 0 0.2 0.2 {}
