v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 110 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdda dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=cal_en dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cal_enb dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sel dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=selb dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=comp dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=cal1 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=cal2 dir=in}
B 5 77.5 -92.5 82.5 -87.5 {name=t dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=tb dir=out}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
