v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 160 0 0 {name=p5 lab=outp}
C {opin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vcmfb}
C {ipin.sym} -200 320 0 0 {name=p9 lab=gnp}
C {ipin.sym} -200 360 0 0 {name=p10 lab=gnn}
C {ipin.sym} -200 400 0 0 {name=p11 lab=gpp}
C {ipin.sym} -200 440 0 0 {name=p12 lab=gpn}
C {opin.sym} -200 480 0 0 {name=p13 lab=xp}
C {opin.sym} -200 520 0 0 {name=p14 lab=xn}
C {opin.sym} -200 560 0 0 {name=p15 lab=yp}
C {opin.sym} -200 600 0 0 {name=p16 lab=yn}
C {opin.sym} -200 640 0 0 {name=p17 lab=vbn}
C {opin.sym} -200 680 0 0 {name=p18 lab=vbnc}
C {opin.sym} -200 720 0 0 {name=p19 lab=vbpc}
C {opin.sym} -200 760 0 0 {name=p20 lab=vrefn}
C {opin.sym} -200 800 0 0 {name=p21 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB0
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {W/L 16/0.5, input diode, 20 uA} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MB1
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=vdda}
T {W/L 8/0.5, 10 uA to sink replica} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MB2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 660 30 0 0 {name=l15 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L 4/0.5, holds replica Vds near folding node} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MB3
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 0 {name=l19 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 840 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {W/L 6/1.5, sink density, 10 uA} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MB4
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 30 0 0 {name=l27 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1100 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {W/L 8/0.5, 10 uA} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MB5
l=1.2u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l31 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1280 0 0 0 {name=l32 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {W/L 0.7/1.2, 10 uA, strong inversion} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MB6
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {W/L 6/1.5, 10 uA} 160 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=MB7
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 130 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 160 0 0 {name=l44 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 190 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 160 0 0 {name=l46 sig_type=std_logic lab=vdda}
T {W/L 2/1, 10 uA, strong inversion} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 160 0 0 {name=MB8
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 130 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 160 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 190 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 660 160 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {W/L 8/0.5, 10 uA into Rrefn} 600 205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 160 0 0 {name=RREFN
w=0.5e-6
l=28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 130 0 0 {name=l55 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 860 190 0 0 {name=l56 sig_type=std_logic lab=vss}
T {10 uA, folding node level} 820 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MB9
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 130 0 0 {name=l59 sig_type=std_logic lab=nrefp}
C {lab_pin.sym} 1060 160 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 190 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l62 sig_type=std_logic lab=vss}
T {W/L 6/1.5, 10 uA from Rrefp} 1040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MB10
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 130 0 0 {name=l65 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1280 160 0 0 {name=l66 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 190 0 0 {name=l67 sig_type=std_logic lab=nrefp}
C {lab_pin.sym} 1320 160 0 0 {name=l68 sig_type=std_logic lab=vss}
T {W/L 4/0.5, cascode, holds 10 uA} 1260 205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RREFP
w=0.5e-6
l=28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 290 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 200 350 0 0 {name=l72 sig_type=std_logic lab=vrefp}
T {10 uA, PMOS source level} 160 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MT
l=0.5u
w='44.8u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 290 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 320 0 0 {name=l76 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 350 0 0 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 320 0 0 {name=l78 sig_type=std_logic lab=vdda}
T {W/L 44.8/0.5 x scale, 56 uA} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=M1
l=0.13u
w='28u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 290 0 0 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 320 0 0 {name=l82 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 350 0 0 {name=l83 sig_type=std_logic lab=xn}
C {lab_pin.sym} 660 320 0 0 {name=l84 sig_type=std_logic lab=tail}
T {W/L 28/0.13 x scale, 28 uA, gm/Id 18, bulk to tail} 600 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=M2
l=0.13u
w='28u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 290 0 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 320 0 0 {name=l88 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 350 0 0 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 320 0 0 {name=l90 sig_type=std_logic lab=tail}
T {W/L 28/0.13 x scale, 28 uA, gm/Id 18, bulk to tail} 820 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MSp
l=1.5u
w='30.599999999999998u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 290 0 0 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1060 320 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l96 sig_type=std_logic lab=vss}
T {W/L 30.6/1.5 x scale, 51 uA fixed part} 1040 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MFp
l=1.5u
w='6.0u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 290 0 0 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1280 320 0 0 {name=l100 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1320 350 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 0 {name=l102 sig_type=std_logic lab=vss}
T {W/L 6/1.5 x scale, 10 uA CMFB part} 1260 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MCp
l=0.5u
w='16u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 480 0 0 {name=l106 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 220 510 0 0 {name=l107 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 480 0 0 {name=l108 sig_type=std_logic lab=vss}
T {W/L 16/0.5 x scale, 42 uA, gate from booster_n} 160 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 480 0 0 {name=MQp
l=0.3u
w='36u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 450 0 0 {name=l111 sig_type=std_logic lab=yp}
C {lab_pin.sym} 400 480 0 0 {name=l112 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 440 510 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 480 0 0 {name=l114 sig_type=std_logic lab=vdda}
T {W/L 36/0.3 x scale, 42 uA, gate from booster_p} 380 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPp
l=0.5u
w='33.6u*scale'
ng='3*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 450 0 0 {name=l117 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 480 0 0 {name=l118 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 510 0 0 {name=l119 sig_type=std_logic lab=yp}
C {lab_pin.sym} 660 480 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {W/L 33.6/0.5 x scale, 42 uA, covers tail/2 slewing} 600 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 480 0 0 {name=MSn
l=1.5u
w='30.599999999999998u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 450 0 0 {name=l123 sig_type=std_logic lab=xn}
C {lab_pin.sym} 840 480 0 0 {name=l124 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 510 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 480 0 0 {name=l126 sig_type=std_logic lab=vss}
T {W/L 30.6/1.5 x scale, 51 uA fixed part} 820 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=MFn
l=1.5u
w='6.0u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 450 0 0 {name=l129 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 480 0 0 {name=l130 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1100 510 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l132 sig_type=std_logic lab=vss}
T {W/L 6/1.5 x scale, 10 uA CMFB part} 1040 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MCn
l=0.5u
w='16u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 450 0 0 {name=l135 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 480 0 0 {name=l136 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1320 510 0 0 {name=l137 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1320 480 0 0 {name=l138 sig_type=std_logic lab=vss}
T {W/L 16/0.5 x scale, 42 uA, gate from booster_n} 1260 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MQn
l=0.3u
w='36u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 610 0 0 {name=l141 sig_type=std_logic lab=yn}
C {lab_pin.sym} 180 640 0 0 {name=l142 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 220 670 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 640 0 0 {name=l144 sig_type=std_logic lab=vdda}
T {W/L 36/0.3 x scale, 42 uA, gate from booster_p} 160 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MPn
l=0.5u
w='33.6u*scale'
ng='3*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 610 0 0 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 640 0 0 {name=l148 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 670 0 0 {name=l149 sig_type=std_logic lab=yn}
C {lab_pin.sym} 440 640 0 0 {name=l150 sig_type=std_logic lab=vdda}
T {W/L 33.6/0.5 x scale, 42 uA, covers tail/2 slewing} 380 685 0 0 0.2 0.2 {}
