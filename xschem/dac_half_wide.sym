v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=4u wn=2u"
}
V {}
S {}
E {}
P 4 5 -60 -130 60 -130 60 130 -60 130 -60 -130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vdda dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vss dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=en dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=enb dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tlow dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=tlowb dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=tmid dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=thigh dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=thighb dir=in}
B 5 77.5 -112.5 82.5 -107.5 {name=vrefp dir=inout}
B 5 77.5 -92.5 82.5 -87.5 {name=vrefn dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=out dir=inout}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.2 0.2 {}
