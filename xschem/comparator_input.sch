v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator input: sampling capacitors and switches, threshold set by k} -1400 -500 0 0 0.35 0.35 {}
T {phase drivers} -1400 -440 0 0 0.3 0.3 {}
T {outn sampling half} 0 -440 0 0 0.3 0.3 {}
T {outp sampling half} 1200 -440 0 0 0.3 0.3 {}
T {top plate reset drive} -1340 -370 0 0 0.2 0.2 {}
T {reference delay chain} -1040 -370 0 0 0.2 0.2 {}
T {pmos after input opens} -740 -370 0 0 0.2 0.2 {}
T {nmos one stage later} -440 -370 0 0 0.2 0.2 {}
N -1400 -320 -1280 -320 {lab=vdda}
N -1280 -320 -980 -320 {lab=vdda}
N -980 -320 -680 -320 {lab=vdda}
N -680 -320 -380 -320 {lab=vdda}
N -1400 160 -1280 160 {lab=vss}
N -1280 160 -980 160 {lab=vss}
N -980 160 -680 160 {lab=vss}
N -680 160 -380 160 {lab=vss}
N -1400 -80 -1340 -80 {lab=phe}
N -1340 -160 -1340 -80 {lab=phe}
N -1340 -80 -1340 0 {lab=phe}
N -1340 -160 -1320 -160 {lab=phe}
N -1340 0 -1320 0 {lab=phe}
N -1280 -320 -1280 -220 {lab=vdda}
N -1280 -220 -1280 -190 {lab=vdda}
N -1280 -160 -1250 -160 {lab=vdda}
N -1250 -160 -1250 -220 {lab=vdda}
N -1250 -220 -1280 -220 {lab=vdda}
N -1280 -130 -1280 -80 {lab=pheb}
N -1280 -80 -1280 -30 {lab=pheb}
N -1280 -80 -1200 -80 {lab=pheb}
N -1280 30 -1280 60 {lab=vss}
N -1280 60 -1280 160 {lab=vss}
N -1280 0 -1250 0 {lab=vss}
N -1250 0 -1250 60 {lab=vss}
N -1250 60 -1280 60 {lab=vss}
N -1080 -80 -1040 -80 {lab=phd}
N -1040 -160 -1040 -80 {lab=phd}
N -1040 -80 -1040 0 {lab=phd}
N -1040 -160 -1020 -160 {lab=phd}
N -1040 0 -1020 0 {lab=phd}
N -980 -320 -980 -220 {lab=vdda}
N -980 -220 -980 -190 {lab=vdda}
N -980 -160 -950 -160 {lab=vdda}
N -950 -160 -950 -220 {lab=vdda}
N -950 -220 -980 -220 {lab=vdda}
N -980 -130 -980 -80 {lab=phdb}
N -980 -80 -980 -30 {lab=phdb}
N -980 -80 -740 -80 {lab=phdb}
N -980 30 -980 60 {lab=vss}
N -980 60 -980 160 {lab=vss}
N -980 0 -950 0 {lab=vss}
N -950 0 -950 60 {lab=vss}
N -950 60 -980 60 {lab=vss}
N -740 -160 -740 -80 {lab=phdb}
N -740 -80 -740 0 {lab=phdb}
N -740 -160 -720 -160 {lab=phdb}
N -740 0 -720 0 {lab=phdb}
N -680 -320 -680 -220 {lab=vdda}
N -680 -220 -680 -190 {lab=vdda}
N -680 -160 -650 -160 {lab=vdda}
N -650 -160 -650 -220 {lab=vdda}
N -650 -220 -680 -220 {lab=vdda}
N -680 -130 -680 -80 {lab=refpb}
N -680 -80 -680 -30 {lab=refpb}
N -680 -80 -440 -80 {lab=refpb}
N -680 30 -680 60 {lab=vss}
N -680 60 -680 160 {lab=vss}
N -680 0 -650 0 {lab=vss}
N -650 0 -650 60 {lab=vss}
N -650 60 -680 60 {lab=vss}
N -440 -160 -440 -80 {lab=refpb}
N -440 -80 -440 0 {lab=refpb}
N -440 -160 -420 -160 {lab=refpb}
N -440 0 -420 0 {lab=refpb}
N -380 -320 -380 -220 {lab=vdda}
N -380 -220 -380 -190 {lab=vdda}
N -380 -160 -350 -160 {lab=vdda}
N -350 -160 -350 -220 {lab=vdda}
N -350 -220 -380 -220 {lab=vdda}
N -380 -130 -380 -80 {lab=refn}
N -380 -80 -380 -30 {lab=refn}
N -380 -80 -300 -80 {lab=refn}
N -380 30 -380 60 {lab=vss}
N -380 60 -380 160 {lab=vss}
N -380 0 -350 0 {lab=vss}
N -350 0 -350 60 {lab=vss}
N -350 60 -380 60 {lab=vss}
N 0 -160 120 -160 {lab=outn}
N 120 -160 400 -160 {lab=outn}
N 400 -160 680 -160 {lab=outn}
N 120 -160 120 -130 {lab=outn}
N 680 -160 680 -130 {lab=outn}
N 400 -230 400 -160 {lab=outn}
N 400 -290 400 -320 {lab=vrefp}
N 400 -320 440 -320 {lab=vrefp}
N 300 -260 360 -260 {lab=pheb}
N 400 -260 460 -260 {lab=vdda}
N 120 -70 120 -20 {lab=pp}
N 20 -20 120 -20 {lab=pp}
N 120 -20 220 -20 {lab=pp}
N 20 -20 20 10 {lab=pp}
N 220 -20 220 10 {lab=pp}
N -80 40 -20 40 {lab=gatep}
N 20 40 60 40 {lab=wellp}
N 20 70 20 100 {lab=vinp}
N 20 100 -20 100 {lab=vinp}
N 260 40 320 40 {lab=refpb}
N 220 40 180 40 {lab=vdda}
N 220 70 220 100 {lab=vrefp}
N 220 100 260 100 {lab=vrefp}
N 680 -70 680 -20 {lab=pn}
N 580 -20 680 -20 {lab=pn}
N 680 -20 780 -20 {lab=pn}
N 580 -20 580 10 {lab=pn}
N 780 -20 780 10 {lab=pn}
N 480 40 540 40 {lab=gatep}
N 580 40 620 40 {lab=wellp}
N 580 70 580 100 {lab=vinp}
N 580 100 540 100 {lab=vinp}
N 820 40 880 40 {lab=refn}
N 780 40 740 40 {lab=vss}
N 780 70 780 100 {lab=vrefn}
N 780 100 820 100 {lab=vrefn}
N 1320 -160 1600 -160 {lab=outp}
N 1600 -160 1880 -160 {lab=outp}
N 1880 -160 2000 -160 {lab=outp}
N 1320 -160 1320 -130 {lab=outp}
N 1880 -160 1880 -130 {lab=outp}
N 1600 -230 1600 -160 {lab=outp}
N 1600 -290 1600 -320 {lab=vrefp}
N 1600 -320 1640 -320 {lab=vrefp}
N 1500 -260 1560 -260 {lab=pheb}
N 1600 -260 1660 -260 {lab=vdda}
N 1320 -70 1320 -20 {lab=np}
N 1220 -20 1320 -20 {lab=np}
N 1320 -20 1420 -20 {lab=np}
N 1220 -20 1220 10 {lab=np}
N 1420 -20 1420 10 {lab=np}
N 1120 40 1180 40 {lab=gaten}
N 1220 40 1260 40 {lab=welln}
N 1220 70 1220 100 {lab=vinn}
N 1220 100 1180 100 {lab=vinn}
N 1460 40 1520 40 {lab=refpb}
N 1420 40 1380 40 {lab=vdda}
N 1420 70 1420 100 {lab=vrefp}
N 1420 100 1460 100 {lab=vrefp}
N 1880 -70 1880 -20 {lab=nn}
N 1780 -20 1880 -20 {lab=nn}
N 1880 -20 1980 -20 {lab=nn}
N 1780 -20 1780 10 {lab=nn}
N 1980 -20 1980 10 {lab=nn}
N 1680 40 1740 40 {lab=gaten}
N 1780 40 1820 40 {lab=welln}
N 1780 70 1780 100 {lab=vinn}
N 1780 100 1740 100 {lab=vinn}
N 2020 40 2080 40 {lab=refn}
N 1980 40 1940 40 {lab=vss}
N 1980 70 1980 100 {lab=vrefn}
N 1980 100 2020 100 {lab=vrefn}
C {ipin.sym} -1400 -80 0 0 {name=p1 lab=phe}
C {ipin.sym} -1080 -80 0 0 {name=p2 lab=phd}
C {ipin.sym} -1400 300 0 0 {name=p3 lab=vinp}
C {ipin.sym} -1400 330 0 0 {name=p4 lab=vinn}
C {ipin.sym} -1400 360 0 0 {name=p5 lab=gatep}
C {ipin.sym} -1400 390 0 0 {name=p6 lab=gaten}
C {ipin.sym} -1400 420 0 0 {name=pwellp lab=wellp}
C {ipin.sym} -1400 450 0 0 {name=pwelln lab=welln}
C {ipin.sym} -1400 480 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -1400 510 0 0 {name=p8 lab=vrefn}
C {opin.sym} 2000 -160 0 0 {name=p9 lab=outp}
C {opin.sym} 0 -160 0 1 {name=p10 lab=outn}
C {iopin.sym} -1400 -320 0 1 {name=p11 lab=vdda}
C {iopin.sym} -1400 160 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 0 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -160 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -160 0 0 {name=M4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -160 0 0 {name=M6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=M8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -260 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {reset to vrefp} 420 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -260 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {reset to vrefp} 1620 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, own p-well on wellp} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 40 2 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {to vrefp} 200 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=C1
model=cap_cmim
w=1.14u
l=1.14u
m='8+k'
spiceprefix=X
hide_texts=true
}
T {C1
8+k units of 2.1 fF} 140 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, own p-well on wellp} 500 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 1 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {to vrefn} 760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C2
model=cap_cmim
w=1.14u
l=1.14u
m='8-k'
spiceprefix=X
hide_texts=true
}
T {C2
8-k units of 2.1 fF} 700 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, own p-well on welln} 1140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 40 2 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {to vrefp} 1400 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -100 0 0 {name=C3
model=cap_cmim
w=1.14u
l=1.14u
m='8-k'
spiceprefix=X
hide_texts=true
}
T {C3
8-k units of 2.1 fF} 1340 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 40 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, own p-well on welln} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 1 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {to vrefn} 1960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 -100 0 0 {name=C4
model=cap_cmim
w=1.14u
l=1.14u
m='8+k'
spiceprefix=X
hide_texts=true
}
T {C4
8+k units of 2.1 fF} 1900 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 -80 0 1 {name=l1 sig_type=std_logic lab=pheb}
C {lab_wire.sym} -560 -80 0 0 {name=l2 sig_type=std_logic lab=refpb}
C {lab_pin.sym} -300 -80 0 1 {name=l3 sig_type=std_logic lab=refn}
C {lab_wire.sym} -880 -80 0 0 {name=l4 sig_type=std_logic lab=phdb}
C {lab_pin.sym} 440 -320 0 1 {name=l5 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 300 -260 0 0 {name=l6 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 460 -260 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 40 0 0 {name=l8 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 60 40 0 1 {name=l9 sig_type=std_logic lab=wellp}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 320 40 0 1 {name=l11 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 180 40 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 260 100 0 1 {name=l13 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 40 0 0 {name=l14 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 620 40 0 1 {name=l15 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 540 100 0 0 {name=l16 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 880 40 0 1 {name=l17 sig_type=std_logic lab=refn}
C {lab_pin.sym} 740 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1640 -320 0 1 {name=l20 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1500 -260 0 0 {name=l21 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 1660 -260 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 40 0 0 {name=l23 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1260 40 0 1 {name=l24 sig_type=std_logic lab=welln}
C {lab_pin.sym} 1180 100 0 0 {name=l25 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1520 40 0 1 {name=l26 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 1380 40 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1460 100 0 1 {name=l28 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1680 40 0 0 {name=l29 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1820 40 0 1 {name=l30 sig_type=std_logic lab=welln}
C {lab_pin.sym} 1740 100 0 0 {name=l31 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2080 40 0 1 {name=l32 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1940 40 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l34 sig_type=std_logic lab=vrefn}
C {lab_wire.sym} 80 -20 0 0 {name=l35 sig_type=std_logic lab=pp}
C {lab_wire.sym} 640 -20 0 0 {name=l36 sig_type=std_logic lab=pn}
C {lab_wire.sym} 1280 -20 0 0 {name=l37 sig_type=std_logic lab=np}
C {lab_wire.sym} 1840 -20 0 0 {name=l38 sig_type=std_logic lab=nn}
