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
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdda dir=inout}
L 7 -140 10 -100 10 {}
T {vdda} -95 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=vss dir=inout}
L 7 -140 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=clk dir=in}
L 7 -140 50 -100 50 {}
T {clk} -95 44 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=ph1 dir=out}
L 7 100 10 140 10 {}
T {ph1} 95 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=ph1b dir=out}
L 7 100 30 140 30 {}
T {ph1b} 95 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=ph1e dir=out}
L 7 100 50 140 50 {}
T {ph1e} 95 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=ph1d dir=out}
L 7 100 70 140 70 {}
T {ph1d} 95 64 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=ph2 dir=out}
L 7 100 90 140 90 {}
T {ph2} 95 84 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=ph2b dir=out}
L 7 100 110 140 110 {}
T {ph2b} 95 104 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=ph2e dir=out}
L 7 100 130 140 130 {}
T {ph2e} 95 124 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=ph2d dir=out}
L 7 100 150 140 150 {}
T {ph2d} 95 144 0 1 0.2 0.2 {}
B 5 137.5 167.5 142.5 172.5 {name=stb1 dir=out}
L 7 100 170 140 170 {}
T {stb1} 95 164 0 1 0.2 0.2 {}
B 5 137.5 187.5 142.5 192.5 {name=stb2 dir=out}
L 7 100 190 140 190 {}
T {stb2} 95 184 0 1 0.2 0.2 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
