v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=stb}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 2 0 {name=l9 sig_type=std_logic lab=stb}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {weak tail, input gm/Id high} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 0 {name=l12 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 140 2 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 140 0 0 {name=l15 sig_type=std_logic lab=vss}
T {W/L 8/0.26 for offset} 70 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 280 2 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 310 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 280 0 0 {name=l19 sig_type=std_logic lab=vss}
T {W/L 8/0.26 for offset} 70 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 420 2 0 {name=l21 sig_type=std_logic lab=stb}
C {lab_pin.sym} 20 450 0 0 {name=l22 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 420 0 0 {name=l23 sig_type=std_logic lab=vdda}
T {precharge} 70 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 560 2 0 {name=l25 sig_type=std_logic lab=stb}
C {lab_pin.sym} 20 590 0 0 {name=l26 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 560 0 0 {name=l27 sig_type=std_logic lab=vdda}
T {precharge} 70 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l28 sig_type=std_logic lab=stbb}
C {lab_pin.sym} -20 700 2 0 {name=l29 sig_type=std_logic lab=stb}
C {lab_pin.sym} 20 730 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l31 sig_type=std_logic lab=vss}
T {strobe inverter} 70 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 840 2 0 {name=l33 sig_type=std_logic lab=stb}
C {lab_pin.sym} 20 870 0 0 {name=l34 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 20 840 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {} 70 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 980 2 0 {name=l37 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 20 1010 0 0 {name=l38 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 20 980 0 0 {name=l39 sig_type=std_logic lab=vdda}
T {latch tail} 70 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 0 0 {name=l40 sig_type=std_logic lab=ltail}
C {lab_pin.sym} -20 1120 2 0 {name=l41 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1150 0 0 {name=l42 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1120 0 0 {name=l43 sig_type=std_logic lab=vdda}
T {latch pmos} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 0 {name=l44 sig_type=std_logic lab=ltail}
C {lab_pin.sym} -20 1260 2 0 {name=l45 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1290 0 0 {name=l46 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1260 0 0 {name=l47 sig_type=std_logic lab=vdda}
T {latch pmos} 70 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l48 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 1400 2 0 {name=l49 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {latch nmos} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l52 sig_type=std_logic lab=ln}
C {lab_pin.sym} 380 0 2 0 {name=l53 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 30 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l55 sig_type=std_logic lab=vss}
T {latch nmos} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M13
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 110 0 0 {name=l56 sig_type=std_logic lab=lp}
C {lab_pin.sym} 380 140 2 0 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 420 170 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l59 sig_type=std_logic lab=vss}
T {W/L 2/0.26, offset after gain} 470 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M14
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 250 0 0 {name=l60 sig_type=std_logic lab=ln}
C {lab_pin.sym} 380 280 2 0 {name=l61 sig_type=std_logic lab=fp}
C {lab_pin.sym} 420 310 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 280 0 0 {name=l63 sig_type=std_logic lab=vss}
T {W/L 2/0.26, offset after gain} 470 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 390 0 0 {name=l64 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 420 2 0 {name=l65 sig_type=std_logic lab=ln}
C {lab_pin.sym} 420 450 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l67 sig_type=std_logic lab=vss}
T {output NOR, 20 fF load} 470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 530 0 0 {name=l68 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 560 2 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 590 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l71 sig_type=std_logic lab=vss}
T {} 470 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M17
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 700 2 0 {name=l73 sig_type=std_logic lab=ln}
C {lab_pin.sym} 420 730 0 0 {name=l74 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 700 0 0 {name=l75 sig_type=std_logic lab=vdda}
T {} 470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 840 0 0 {name=M18
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 810 0 0 {name=l76 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 840 2 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 870 0 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 840 0 0 {name=l79 sig_type=std_logic lab=vdda}
T {} 470 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 950 0 0 {name=l80 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 980 2 0 {name=l81 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 1010 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=l83 sig_type=std_logic lab=vss}
T {output NOR, 20 fF load} 470 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1090 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1120 2 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1150 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1120 0 0 {name=l87 sig_type=std_logic lab=vss}
T {} 470 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1260 0 0 {name=M21
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1260 2 0 {name=l89 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 1290 0 0 {name=l90 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 1260 0 0 {name=l91 sig_type=std_logic lab=vdda}
T {} 470 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M22
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l92 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 1400 2 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1430 0 0 {name=l94 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1400 0 0 {name=l95 sig_type=std_logic lab=vdda}
T {} 470 1390 0 0 0.2 0.2 {}
