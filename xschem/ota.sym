v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale"
template="name=x1 scale=1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 150 80 150 {}
L 4 -80 -130 -80 150 {}
L 4 80 -130 80 150 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdda dir=inout}
T {vdda} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
T {vss} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
T {inp} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
T {inn} -75 -56 0 0 0.15 0.15 {}
L 4 100 -110 80 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outp dir=out}
T {outp} 75 -116 0 1 0.15 0.15 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outn dir=out}
T {outn} 75 -96 0 1 0.15 0.15 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ibias dir=inout}
T {ibias} 75 -76 0 1 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcmfb dir=in}
T {vcmfb} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gnp dir=in}
T {gnp} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=gnn dir=in}
T {gnn} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=gpp dir=in}
T {gpp} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=gpn dir=in}
T {gpn} -75 44 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=xp dir=out}
T {xp} 75 -56 0 1 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=xn dir=out}
T {xn} 75 -36 0 1 0.15 0.15 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=yp dir=out}
T {yp} 75 -16 0 1 0.15 0.15 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=yn dir=out}
T {yn} 75 4 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vbn dir=out}
T {vbn} 75 24 0 1 0.15 0.15 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vbnc dir=out}
T {vbnc} 75 44 0 1 0.15 0.15 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vbpc dir=out}
T {vbpc} 75 64 0 1 0.15 0.15 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vrefn dir=out}
T {vrefn} 75 84 0 1 0.15 0.15 {}
L 4 100 110 80 110 {}
B 5 97.5 107.5 102.5 112.5 {name=vrefp dir=out}
T {vrefp} 75 104 0 1 0.15 0.15 {}
L 4 100 130 80 130 {}
B 5 97.5 127.5 102.5 132.5 {name=vcmfb_ref dir=out}
T {vcmfb_ref} 75 124 0 1 0.15 0.15 {}
T {@symname} -40 155 0 0 0.2 0.2 {}
T {@name} -40 -150 0 0 0.2 0.2 {}
