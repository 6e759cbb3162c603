v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier reference with start-up} -100 -520 0 0 0.35 0.35 {}
T {Mpull holds st high until nb rises, and Mkick then starts the loop by pulling pb down.} -100 -470 0 0 0.25 0.25 {}
T {reference} 60 -380 0 0 0.3 0.3 {}
T {start-up} 520 -380 0 0 0.3 0.3 {}
T {bias outputs} 940 -380 0 0 0.3 0.3 {}
N -100 -300 100 -300 {lab=vdda}
N 100 -300 300 -300 {lab=vdda}
N 300 -300 740 -300 {lab=vdda}
N 100 -300 100 -260 {lab=vdda}
N 100 -260 100 -230 {lab=vdda}
N 100 -200 70 -200 {lab=vdda}
N 70 -200 70 -260 {lab=vdda}
N 70 -260 100 -260 {lab=vdda}
N 300 -300 300 -260 {lab=vdda}
N 300 -260 300 -230 {lab=vdda}
N 300 -200 330 -200 {lab=vdda}
N 330 -200 330 -260 {lab=vdda}
N 330 -260 300 -260 {lab=vdda}
N 140 -200 200 -200 {lab=pb}
N 200 -200 260 -200 {lab=pb}
N 200 -200 200 -130 {lab=pb}
N 200 -130 300 -130 {lab=pb}
N 300 -170 300 -130 {lab=pb}
N 300 -130 300 70 {lab=pb}
N 300 -130 540 -130 {lab=pb}
N 540 -130 540 70 {lab=pb}
N 100 -170 100 30 {lab=nb}
N 100 30 100 70 {lab=nb}
N 100 30 200 30 {lab=nb}
N 200 30 200 100 {lab=nb}
N 140 100 200 100 {lab=nb}
N 200 100 260 100 {lab=nb}
N 100 130 100 160 {lab=vss}
N 100 160 100 300 {lab=vss}
N 100 100 70 100 {lab=vss}
N 70 100 70 160 {lab=vss}
N 70 160 100 160 {lab=vss}
N 300 100 360 100 {lab=vss}
N 300 130 300 190 {lab=rs}
N 300 250 300 300 {lab=vss}
N -100 300 100 300 {lab=vss}
N 100 300 300 300 {lab=vss}
N 300 300 540 300 {lab=vss}
N 540 300 740 300 {lab=vss}
N 740 300 1020 300 {lab=vss}
N 1020 300 1300 300 {lab=vss}
N 1300 300 1580 300 {lab=vss}
N 1580 300 1860 300 {lab=vss}
N 1860 300 2140 300 {lab=vss}
N 740 -300 740 -260 {lab=vdda}
N 740 -260 740 -230 {lab=vdda}
N 740 -200 770 -200 {lab=vdda}
N 770 -200 770 -260 {lab=vdda}
N 770 -260 740 -260 {lab=vdda}
N 640 -200 700 -200 {lab=vss}
N 740 -170 740 -100 {lab=st}
N 740 -100 740 70 {lab=st}
N 620 -100 740 -100 {lab=st}
N 620 -100 620 100 {lab=st}
N 580 100 620 100 {lab=st}
N 540 130 540 160 {lab=vss}
N 540 160 540 300 {lab=vss}
N 540 100 510 100 {lab=vss}
N 510 100 510 160 {lab=vss}
N 510 160 540 160 {lab=vss}
N 740 130 740 160 {lab=vss}
N 740 160 740 300 {lab=vss}
N 740 100 710 100 {lab=vss}
N 710 100 710 160 {lab=vss}
N 710 160 740 160 {lab=vss}
N 780 100 840 100 {lab=nb}
N 900 -40 960 -40 {lab=nb}
N 960 -40 1240 -40 {lab=nb}
N 1240 -40 1520 -40 {lab=nb}
N 1520 -40 1800 -40 {lab=nb}
N 1800 -40 2080 -40 {lab=nb}
N 960 -40 960 100 {lab=nb}
N 960 100 980 100 {lab=nb}
N 1020 70 1020 20 {lab=ibias1}
N 1020 20 1120 20 {lab=ibias1}
N 1020 130 1020 160 {lab=vss}
N 1020 160 1020 300 {lab=vss}
N 1020 100 1050 100 {lab=vss}
N 1050 100 1050 160 {lab=vss}
N 1050 160 1020 160 {lab=vss}
N 1240 -40 1240 100 {lab=nb}
N 1240 100 1260 100 {lab=nb}
N 1300 70 1300 20 {lab=ibias2}
N 1300 20 1400 20 {lab=ibias2}
N 1300 130 1300 160 {lab=vss}
N 1300 160 1300 300 {lab=vss}
N 1300 100 1330 100 {lab=vss}
N 1330 100 1330 160 {lab=vss}
N 1330 160 1300 160 {lab=vss}
N 1520 -40 1520 100 {lab=nb}
N 1520 100 1540 100 {lab=nb}
N 1580 70 1580 20 {lab=ibias3}
N 1580 20 1680 20 {lab=ibias3}
N 1580 130 1580 160 {lab=vss}
N 1580 160 1580 300 {lab=vss}
N 1580 100 1610 100 {lab=vss}
N 1610 100 1610 160 {lab=vss}
N 1610 160 1580 160 {lab=vss}
N 1800 -40 1800 100 {lab=nb}
N 1800 100 1820 100 {lab=nb}
N 1860 70 1860 20 {lab=ibias4}
N 1860 20 1960 20 {lab=ibias4}
N 1860 130 1860 160 {lab=vss}
N 1860 160 1860 300 {lab=vss}
N 1860 100 1890 100 {lab=vss}
N 1890 100 1890 160 {lab=vss}
N 1890 160 1860 160 {lab=vss}
N 2080 -40 2080 100 {lab=nb}
N 2080 100 2100 100 {lab=nb}
N 2140 70 2140 20 {lab=ibias5}
N 2140 20 2240 20 {lab=ibias5}
N 2140 130 2140 160 {lab=vss}
N 2140 160 2140 300 {lab=vss}
N 2140 100 2170 100 {lab=vss}
N 2170 100 2170 160 {lab=vss}
N 2170 160 2140 160 {lab=vss}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vdda}
C {iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {iopin.sym} 1120 20 0 0 {name=p3 lab=ibias1}
C {iopin.sym} 1400 20 0 0 {name=p4 lab=ibias2}
C {iopin.sym} 1680 20 0 0 {name=p5 lab=ibias3}
C {iopin.sym} 1960 20 0 0 {name=p6 lab=ibias4}
C {iopin.sym} 2240 20 0 0 {name=p7 lab=ibias5}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 1 {name=Mref
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 8/2, 20 uA near weak inversion} -120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=Mwide
l=2u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
T {4 x Mref} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=Rref
w=1u
l=19u
body=vss
model=rppd
spiceprefix=X
b=0
m=1
hide_texts=true
}
T {Rref
rppd 1u x 19u
about 5 kohm, 20 uA at tt} 320 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=Mmirror
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 8/2, long for output resistance} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 1 {name=Mfeed
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 8/2, matches Mmirror} -120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=Mpull
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak pull-up, under 1 uA} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 1 {name=Msense
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {clears st once running} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 1 {name=Mkick
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pulls pb while st is high} 370 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mout1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 uA sink, copy of Mref} 1030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=Mout2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 uA sink, copy of Mref} 1310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=Mout3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 uA sink, copy of Mref} 1590 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 100 0 0 {name=Mout4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 uA sink, copy of Mref} 1870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 100 0 0 {name=Mout5
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 uA sink, copy of Mref} 2150 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 100 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 -40 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_wire.sym} 160 30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_wire.sym} 250 -130 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_wire.sym} 300 160 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_wire.sym} 680 -100 0 0 {name=l8 sig_type=std_logic lab=st}
