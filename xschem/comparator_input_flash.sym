v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname j=@j"
template="name=x1 j=0"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 260 100 260 {}
L 4 -100 -20 -100 260 {}
L 4 100 -20 100 260 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdda dir=inout}
L 7 -140 10 -100 10 {}
T {vdda} -95 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=vss dir=inout}
L 7 -140 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=phe dir=in}
L 7 -140 50 -100 50 {}
T {phe} -95 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=phd dir=in}
L 7 -140 70 -100 70 {}
T {phd} -95 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=vinp dir=in}
L 7 -140 90 -100 90 {}
T {vinp} -95 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=vinn dir=in}
L 7 -140 110 -100 110 {}
T {vinn} -95 104 0 0 0.2 0.2 {}
B 5 -142.5 127.5 -137.5 132.5 {name=gatep dir=in}
L 7 -140 130 -100 130 {}
T {gatep} -95 124 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=gaten dir=in}
B 5 -142.5 247.5 -137.5 252.5 {name=wellp dir=in}
B 5 -142.5 267.5 -137.5 272.5 {name=welln dir=in}
L 7 -140 150 -100 150 {}
T {gaten} -95 144 0 0 0.2 0.2 {}
B 5 -142.5 167.5 -137.5 172.5 {name=vrefp dir=in}
L 7 -140 170 -100 170 {}
T {vrefp} -95 164 0 0 0.2 0.2 {}
B 5 -142.5 187.5 -137.5 192.5 {name=vrefn dir=in}
L 7 -140 190 -100 190 {}
T {vrefn} -95 184 0 0 0.2 0.2 {}
B 5 -142.5 207.5 -137.5 212.5 {name=fine0 dir=in}
L 7 -140 210 -100 210 {}
T {fine0} -95 204 0 0 0.2 0.2 {}
B 5 -142.5 227.5 -137.5 232.5 {name=fine1 dir=in}
L 7 -140 230 -100 230 {}
T {fine1} -95 224 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=outp dir=out}
L 7 100 10 140 10 {}
T {outp} 95 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=outn dir=out}
L 7 100 30 140 30 {}
T {outn} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {j=@j} 20 -40 0 0 0.2 0.2 {}
T {threshold j/4 Vref - fine Vref/16, j from -2 to 3; connect outp to inp, outn to inn} -100 300 0 0 0.2 0.2 {}
