v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ibias2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ibias3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ibias4}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ibias5}
T {Beta-multiplier reference with start-up} -200 -700 0 0 0.3 0.3 {}
T {Mpull holds st high until nb rises, and Mkick then starts the loop by pulling pb down.} -200 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 8/2, 20 uA near weak inversion} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mwide
l=2u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4 x Mref} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rref
w=1u
l=19u
body=vss
model=rppd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {about 5 kohm, 20 uA at tt} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mmirror
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 300 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 300 0 0 {name=l14 sig_type=std_logic lab=vdda}
T {W/L 8/2, long for output resistance} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mfeed
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 300 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 300 0 0 {name=l18 sig_type=std_logic lab=vdda}
T {W/L 8/2, matches Mmirror} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mpull
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} 420 300 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {weak pull-up, under 1 uA} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Msense
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 580 300 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {clears st once running} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mkick
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 300 0 1 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pulls pb while st is high} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mout1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} -20 600 0 1 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {20 uA sink, copy of Mref} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mout2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l35 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 180 600 0 1 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 630 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {20 uA sink, copy of Mref} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mout3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l39 sig_type=std_logic lab=ibias3}
C {lab_pin.sym} 380 600 0 1 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {20 uA sink, copy of Mref} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mout4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l43 sig_type=std_logic lab=ibias4}
C {lab_pin.sym} 580 600 0 1 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 630 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {20 uA sink, copy of Mref} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mout5
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l47 sig_type=std_logic lab=ibias5}
C {lab_pin.sym} 780 600 0 1 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {20 uA sink, copy of Mref} 740 650 0 0 0.2 0.2 {}
