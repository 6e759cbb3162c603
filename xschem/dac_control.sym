v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -90 60 -90 60 90 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdda dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ph1 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ph2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ph1d dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=cal_en dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=en dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=enb dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=cal_enb dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ph1db dir=out}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
