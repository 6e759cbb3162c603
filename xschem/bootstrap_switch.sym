v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w wslave=@wslave"
template="name=x1 w=12u wslave=0"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdda dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=in dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=gate dir=out}
B 5 77.5 27.5 82.5 32.5 {name=well dir=out}
T {vdda} -55 -36 0 0 0.15 0.15 {}
T {vss} -55 -16 0 0 0.15 0.15 {}
T {clk} -55 4 0 0 0.15 0.15 {}
T {en} -55 24 0 0 0.15 0.15 {}
T {in} 55 -36 0 1 0.15 0.15 {}
T {out} 55 -16 0 1 0.15 0.15 {}
T {gate} 55 4 0 1 0.15 0.15 {}
T {well} 55 24 0 1 0.15 0.15 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
