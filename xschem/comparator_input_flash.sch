v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=phe}
C {ipin.sym} -400 40 0 0 {name=p2 lab=phd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vinn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=gatep}
C {ipin.sym} -400 200 0 0 {name=p6 lab=gaten}
C {ipin.sym} -560 200 0 0 {name=pwellp lab=wellp}
C {ipin.sym} -560 240 0 0 {name=pwelln lab=welln}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=fine0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=fine1}
C {opin.sym} -400 400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 440 0 0 {name=p12 lab=outn}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=pheb}
C {lab_pin.sym} -20 0 2 0 {name=l16 sig_type=std_logic lab=phe}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {top plate reset drive} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 140 2 0 {name=l20 sig_type=std_logic lab=phe}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 20 140 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {} 70 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=phdb}
C {lab_pin.sym} -20 280 2 0 {name=l24 sig_type=std_logic lab=phd}
C {lab_pin.sym} 20 310 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l26 sig_type=std_logic lab=vss}
T {reference delay chain} 70 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 420 2 0 {name=l28 sig_type=std_logic lab=phd}
C {lab_pin.sym} 20 450 0 0 {name=l29 sig_type=std_logic lab=phdb}
C {lab_pin.sym} 20 420 0 0 {name=l30 sig_type=std_logic lab=vdda}
T {} 70 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 0 {name=l31 sig_type=std_logic lab=refpb}
C {lab_pin.sym} -20 560 2 0 {name=l32 sig_type=std_logic lab=phdb}
C {lab_pin.sym} 20 590 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l34 sig_type=std_logic lab=vss}
T {pmos after input opens} 70 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 700 2 0 {name=l36 sig_type=std_logic lab=phdb}
C {lab_pin.sym} 20 730 0 0 {name=l37 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 20 700 0 0 {name=l38 sig_type=std_logic lab=vdda}
T {} 70 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l39 sig_type=std_logic lab=refn}
C {lab_pin.sym} -20 840 2 0 {name=l40 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 20 870 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l42 sig_type=std_logic lab=vss}
T {nmos one stage later} 70 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 980 2 0 {name=l44 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 20 1010 0 0 {name=l45 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 980 0 0 {name=l46 sig_type=std_logic lab=vdda}
T {} 70 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 0 0 {name=l47 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 1120 2 0 {name=l48 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 20 1150 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=vdda}
T {reset to vrefp} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 0 {name=l51 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 1260 2 0 {name=l52 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 20 1290 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1260 0 0 {name=l54 sig_type=std_logic lab=vdda}
T {reset to vrefp} 70 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l55 sig_type=std_logic lab=pp}
C {lab_pin.sym} -20 1400 2 0 {name=l56 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 20 1430 0 0 {name=l57 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 1400 0 0 {name=l58 sig_type=std_logic lab=wellp}
T {slave, bulk to source, own p-well} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l59 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 380 0 2 0 {name=l60 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 420 30 0 0 {name=l61 sig_type=std_logic lab=pp}
C {lab_pin.sym} 420 0 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {to vrefp} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=C1
model=cap_cmim
w=1.14u
l=1.14u
m='7+2*j'
spiceprefix=X
}
C {lab_pin.sym} 400 110 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 170 0 0 {name=l64 sig_type=std_logic lab=pp}
T {7+2*j units of 2.1 fF} 450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 250 0 0 {name=l65 sig_type=std_logic lab=pn}
C {lab_pin.sym} 380 280 2 0 {name=l66 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 420 310 0 0 {name=l67 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 420 280 0 0 {name=l68 sig_type=std_logic lab=wellp}
T {slave, bulk to source, own p-well} 470 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 390 0 0 {name=l69 sig_type=std_logic lab=pn}
C {lab_pin.sym} 380 420 2 0 {name=l70 sig_type=std_logic lab=refn}
C {lab_pin.sym} 420 450 0 0 {name=l71 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 420 0 0 {name=l72 sig_type=std_logic lab=vss}
T {to vrefn} 470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 560 0 0 {name=C2
model=cap_cmim
w=1.14u
l=1.14u
m='8-2*j'
spiceprefix=X
}
C {lab_pin.sym} 400 530 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 590 0 0 {name=l74 sig_type=std_logic lab=pn}
T {8-2*j units of 2.1 fF} 450 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l75 sig_type=std_logic lab=np}
C {lab_pin.sym} 380 700 2 0 {name=l76 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 420 730 0 0 {name=l77 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 420 700 0 0 {name=l78 sig_type=std_logic lab=welln}
T {slave, bulk to source, own p-well} 470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 840 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 810 0 0 {name=l79 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 380 840 2 0 {name=l80 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 420 870 0 0 {name=l81 sig_type=std_logic lab=np}
C {lab_pin.sym} 420 840 0 0 {name=l82 sig_type=std_logic lab=vdda}
T {to vrefp} 470 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 980 0 0 {name=C3
model=cap_cmim
w=1.14u
l=1.14u
m='8-2*j'
spiceprefix=X
}
C {lab_pin.sym} 400 950 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 1010 0 0 {name=l84 sig_type=std_logic lab=np}
T {8-2*j units of 2.1 fF} 450 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1090 0 0 {name=l85 sig_type=std_logic lab=nn}
C {lab_pin.sym} 380 1120 2 0 {name=l86 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 420 1150 0 0 {name=l87 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 420 1120 0 0 {name=l88 sig_type=std_logic lab=welln}
T {slave, bulk to source, own p-well} 470 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1260 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 0 {name=l89 sig_type=std_logic lab=nn}
C {lab_pin.sym} 380 1260 2 0 {name=l90 sig_type=std_logic lab=refn}
C {lab_pin.sym} 420 1290 0 0 {name=l91 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 420 1260 0 0 {name=l92 sig_type=std_logic lab=vss}
T {to vrefn} 470 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C4
model=cap_cmim
w=1.14u
l=1.14u
m='6+2*j'
spiceprefix=X
}
C {lab_pin.sym} 400 1370 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 1430 0 0 {name=l94 sig_type=std_logic lab=nn}
T {6+2*j units of 2.1 fF} 450 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l95 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 780 0 2 0 {name=l96 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 820 30 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l98 sig_type=std_logic lab=vss}
T {fine0 decode} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=M20
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 110 0 0 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 140 2 0 {name=l100 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 820 170 0 0 {name=l101 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 820 140 0 0 {name=l102 sig_type=std_logic lab=vdda}
T {} 870 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 250 0 0 {name=l103 sig_type=std_logic lab=f0p}
C {lab_pin.sym} 780 280 2 0 {name=l104 sig_type=std_logic lab=phd}
C {lab_pin.sym} 820 310 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit to vrefn} 870 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 390 0 0 {name=l107 sig_type=std_logic lab=f0p}
C {lab_pin.sym} 780 420 2 0 {name=l108 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 820 450 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 420 0 0 {name=l110 sig_type=std_logic lab=vss}
T {} 870 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 530 0 0 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 560 2 0 {name=l112 sig_type=std_logic lab=phd}
C {lab_pin.sym} 820 590 0 0 {name=l113 sig_type=std_logic lab=f0p_s}
C {lab_pin.sym} 820 560 0 0 {name=l114 sig_type=std_logic lab=vdda}
T {} 870 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M24
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l115 sig_type=std_logic lab=f0p_s}
C {lab_pin.sym} 780 700 2 0 {name=l116 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 820 730 0 0 {name=l117 sig_type=std_logic lab=f0p}
C {lab_pin.sym} 820 700 0 0 {name=l118 sig_type=std_logic lab=vdda}
T {} 870 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 810 0 0 {name=l119 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 780 840 2 0 {name=l120 sig_type=std_logic lab=phd}
C {lab_pin.sym} 820 870 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 840 0 0 {name=l122 sig_type=std_logic lab=vss}
T {unit to vrefp} 870 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 950 0 0 {name=l123 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 780 980 2 0 {name=l124 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 820 1010 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 980 0 0 {name=l126 sig_type=std_logic lab=vss}
T {} 870 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1090 0 0 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 1120 2 0 {name=l128 sig_type=std_logic lab=phd}
C {lab_pin.sym} 820 1150 0 0 {name=l129 sig_type=std_logic lab=f0n_s}
C {lab_pin.sym} 820 1120 0 0 {name=l130 sig_type=std_logic lab=vdda}
T {} 870 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1260 0 0 {name=M28
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1230 0 0 {name=l131 sig_type=std_logic lab=f0n_s}
C {lab_pin.sym} 780 1260 2 0 {name=l132 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 820 1290 0 0 {name=l133 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 820 1260 0 0 {name=l134 sig_type=std_logic lab=vdda}
T {} 870 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M29
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 0 {name=l135 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 780 1400 2 0 {name=l136 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 820 1430 0 0 {name=l137 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 820 1400 0 0 {name=l138 sig_type=std_logic lab=wellp}
T {slave, bulk to source, own p-well} 870 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M30
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l139 sig_type=std_logic lab=f0nb}
C {lab_pin.sym} 1180 0 2 0 {name=l140 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 1220 30 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l142 sig_type=std_logic lab=vss}
T {} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=M31
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 110 0 0 {name=l143 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 140 2 0 {name=l144 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 1220 170 0 0 {name=l145 sig_type=std_logic lab=f0nb}
C {lab_pin.sym} 1220 140 0 0 {name=l146 sig_type=std_logic lab=vdda}
T {} 1270 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 250 0 0 {name=l147 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1180 280 2 0 {name=l148 sig_type=std_logic lab=f0nb}
C {lab_pin.sym} 1220 310 0 0 {name=l149 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1220 280 0 0 {name=l150 sig_type=std_logic lab=vdda}
T {} 1270 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 390 0 0 {name=l151 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1180 420 2 0 {name=l152 sig_type=std_logic lab=f0p}
C {lab_pin.sym} 1220 450 0 0 {name=l153 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 420 0 0 {name=l154 sig_type=std_logic lab=vss}
T {} 1270 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 560 0 0 {name=C5
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 530 0 0 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 590 0 0 {name=l156 sig_type=std_logic lab=sp0}
T {steered unit} 1250 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M34
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l157 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1180 700 2 0 {name=l158 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1220 730 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l160 sig_type=std_logic lab=vss}
T {fine1 decode} 1270 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=M35
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 810 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 840 2 0 {name=l162 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1220 870 0 0 {name=l163 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1220 840 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {} 1270 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=M36
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 950 0 0 {name=l165 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1180 980 2 0 {name=l166 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1220 1010 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 980 0 0 {name=l168 sig_type=std_logic lab=vss}
T {pair to vrefn} 1270 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M37
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1090 0 0 {name=l169 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1180 1120 2 0 {name=l170 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1220 1150 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1120 0 0 {name=l172 sig_type=std_logic lab=vss}
T {} 1270 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1260 0 0 {name=M38
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 0 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 1260 2 0 {name=l174 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1220 1290 0 0 {name=l175 sig_type=std_logic lab=f1p_s}
C {lab_pin.sym} 1220 1260 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {} 1270 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M39
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l177 sig_type=std_logic lab=f1p_s}
C {lab_pin.sym} 1180 1400 2 0 {name=l178 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1220 1430 0 0 {name=l179 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1220 1400 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {} 1270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M40
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l181 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1580 0 2 0 {name=l182 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1620 30 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l184 sig_type=std_logic lab=vss}
T {pair to vrefp} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=M41
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 110 0 0 {name=l185 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1580 140 2 0 {name=l186 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1620 170 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 140 0 0 {name=l188 sig_type=std_logic lab=vss}
T {} 1670 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=M42
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 250 0 0 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 280 2 0 {name=l190 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1620 310 0 0 {name=l191 sig_type=std_logic lab=f1n_s}
C {lab_pin.sym} 1620 280 0 0 {name=l192 sig_type=std_logic lab=vdda}
T {} 1670 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=M43
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 390 0 0 {name=l193 sig_type=std_logic lab=f1n_s}
C {lab_pin.sym} 1580 420 2 0 {name=l194 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1620 450 0 0 {name=l195 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1620 420 0 0 {name=l196 sig_type=std_logic lab=vdda}
T {} 1670 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=M44
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 530 0 0 {name=l197 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1580 560 2 0 {name=l198 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1620 590 0 0 {name=l199 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1620 560 0 0 {name=l200 sig_type=std_logic lab=welln}
T {slave, bulk to source, own p-well} 1670 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M45
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l201 sig_type=std_logic lab=f1nb}
C {lab_pin.sym} 1580 700 2 0 {name=l202 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1620 730 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l204 sig_type=std_logic lab=vss}
T {} 1670 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=M46
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 810 0 0 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 840 2 0 {name=l206 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1620 870 0 0 {name=l207 sig_type=std_logic lab=f1nb}
C {lab_pin.sym} 1620 840 0 0 {name=l208 sig_type=std_logic lab=vdda}
T {} 1670 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 980 0 0 {name=M47
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 950 0 0 {name=l209 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 980 2 0 {name=l210 sig_type=std_logic lab=f1nb}
C {lab_pin.sym} 1620 1010 0 0 {name=l211 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1620 980 0 0 {name=l212 sig_type=std_logic lab=vdda}
T {} 1670 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=M48
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1090 0 0 {name=l213 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1580 1120 2 0 {name=l214 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1620 1150 0 0 {name=l215 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1620 1120 0 0 {name=l216 sig_type=std_logic lab=vss}
T {} 1670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1260 0 0 {name=C6
model=cap_cmim
w=1.14u
l=1.14u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1600 1230 0 0 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 1290 0 0 {name=l218 sig_type=std_logic lab=sn1}
T {steered pair} 1650 1250 0 0 0.2 0.2 {}
