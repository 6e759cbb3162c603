v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdda dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ibias1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ibias2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ibias3 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ibias4 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=ibias5 dir=inout}
T {vdda} -55 -46 0 0 0.15 0.15 {}
T {vss} -55 -26 0 0 0.15 0.15 {}
T {ibias1} 55 -46 0 1 0.15 0.15 {}
T {ibias2} 55 -26 0 1 0.15 0.15 {}
T {ibias3} 55 -6 0 1 0.15 0.15 {}
T {ibias4} 55 14 0 1 0.15 0.15 {}
T {ibias5} 55 34 0 1 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
