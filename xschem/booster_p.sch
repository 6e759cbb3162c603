v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sense}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT
l=1.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 2/1.5 x scale, 3.3 uA} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1
l=0.3u
w='1.5u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=fa}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {W/L 1.5/0.3 x scale, 1.7 uA, reference side} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2
l=0.3u
w='1.5u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=sense}
C {lab_pin.sym} 660 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L 1.5/0.3 x scale, 1.7 uA, sense side} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MS1
l=0.3u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 0 0 0 {name=l20 sig_type=std_logic lab=dio}
C {lab_pin.sym} 880 30 0 0 {name=l21 sig_type=std_logic lab=fa}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {W/L 2/0.3 x scale, 3.3 uA, short for mirror pole} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MS2
l=0.3u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 0 0 0 {name=l26 sig_type=std_logic lab=dio}
C {lab_pin.sym} 1100 30 0 0 {name=l27 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1100 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {W/L 2/0.3 x scale, 3.3 uA, short for mirror pole} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MC1
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l31 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1280 0 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1320 30 0 0 {name=l33 sig_type=std_logic lab=dio}
C {lab_pin.sym} 1320 0 0 0 {name=l34 sig_type=std_logic lab=vdda}
T {W/L 2/0.5 x scale, 1.7 uA} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MC2
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=fb}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {W/L 2/0.5 x scale, 1.7 uA} 160 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=MQ1
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 130 0 0 {name=l43 sig_type=std_logic lab=dio}
C {lab_pin.sym} 400 160 0 0 {name=l44 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 440 190 0 0 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} 440 160 0 0 {name=l46 sig_type=std_logic lab=vss}
T {W/L 1/0.5 x scale, 1.7 uA} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=MQ2
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 130 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 160 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 660 190 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 160 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W/L 1/0.5 x scale, 1.7 uA} 600 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=MN1
l=1.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 130 0 0 {name=l55 sig_type=std_logic lab=na}
C {lab_pin.sym} 840 160 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 190 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l58 sig_type=std_logic lab=vss}
T {W/L 1/1.5 x scale, 1.7 uA} 820 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MN2
l=1.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 130 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 160 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 190 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l64 sig_type=std_logic lab=vss}
T {W/L 1/1.5 x scale, 1.7 uA} 1040 205 0 0 0.2 0.2 {}
