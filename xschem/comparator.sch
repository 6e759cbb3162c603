v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Double-tail latched comparator with an SR output latch} -160 -580 0 0 0.35 0.35 {}
T {strobe inverter} -120 -470 0 0 0.3 0.3 {}
T {preamplifier} 340 -470 0 0 0.3 0.3 {}
T {latch} 1060 -470 0 0 0.3 0.3 {}
T {output NOR latch} 2060 -470 0 0 0.3 0.3 {}
N -160 -400 20 -400 {lab=vdda}
N 20 -400 260 -400 {lab=vdda}
N 260 -400 540 -400 {lab=vdda}
N 540 -400 1100 -400 {lab=vdda}
N 1100 -400 1820 -400 {lab=vdda}
N 1820 -400 2640 -400 {lab=vdda}
N -160 400 20 400 {lab=vss}
N 20 400 400 400 {lab=vss}
N 400 400 720 400 {lab=vss}
N 720 400 960 400 {lab=vss}
N 960 400 1240 400 {lab=vss}
N 1240 400 1440 400 {lab=vss}
N 1440 400 1820 400 {lab=vss}
N 1820 400 2040 400 {lab=vss}
N 2040 400 2420 400 {lab=vss}
N 2420 400 2640 400 {lab=vss}
N -160 -20 -60 -20 {lab=stb}
N -60 -100 -60 -20 {lab=stb}
N -60 -20 -60 60 {lab=stb}
N -60 -100 -20 -100 {lab=stb}
N -60 60 -20 60 {lab=stb}
N 20 -400 20 -160 {lab=vdda}
N 20 -160 20 -130 {lab=vdda}
N 20 -100 50 -100 {lab=vdda}
N 50 -100 50 -160 {lab=vdda}
N 50 -160 20 -160 {lab=vdda}
N 20 -70 20 -20 {lab=stbb}
N 20 -20 20 30 {lab=stbb}
N 20 -20 100 -20 {lab=stbb}
N 20 90 20 120 {lab=vss}
N 20 120 20 400 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 120 {lab=vss}
N 50 120 20 120 {lab=vss}
N 260 -400 260 -310 {lab=vdda}
N 260 -310 260 -280 {lab=vdda}
N 260 -250 290 -250 {lab=vdda}
N 290 -250 290 -310 {lab=vdda}
N 290 -310 260 -310 {lab=vdda}
N 540 -400 540 -310 {lab=vdda}
N 540 -310 540 -280 {lab=vdda}
N 540 -250 510 -250 {lab=vdda}
N 510 -250 510 -310 {lab=vdda}
N 510 -310 540 -310 {lab=vdda}
N 160 -250 220 -250 {lab=stb}
N 580 -250 640 -250 {lab=stb}
N 260 -220 260 -150 {lab=fn}
N 260 -150 260 -80 {lab=fn}
N 180 -150 260 -150 {lab=fn}
N 540 -220 540 -150 {lab=fp}
N 540 -150 540 -80 {lab=fp}
N 540 -150 620 -150 {lab=fp}
N 140 -50 220 -50 {lab=inp}
N 580 -50 660 -50 {lab=inn}
N 260 -50 320 -50 {lab=vss}
N 540 -50 480 -50 {lab=vss}
N 260 -20 260 20 {lab=tail}
N 540 -20 540 20 {lab=tail}
N 260 20 400 20 {lab=tail}
N 400 20 540 20 {lab=tail}
N 400 20 400 70 {lab=tail}
N 300 100 360 100 {lab=stb}
N 400 130 400 160 {lab=vss}
N 400 160 400 400 {lab=vss}
N 400 100 430 100 {lab=vss}
N 430 100 430 160 {lab=vss}
N 430 160 400 160 {lab=vss}
N 1100 -400 1100 -360 {lab=vdda}
N 1100 -360 1100 -330 {lab=vdda}
N 1100 -300 1130 -300 {lab=vdda}
N 1130 -300 1130 -360 {lab=vdda}
N 1130 -360 1100 -360 {lab=vdda}
N 1000 -300 1060 -300 {lab=stbb}
N 1100 -270 1100 -240 {lab=ltail}
N 960 -240 1100 -240 {lab=ltail}
N 1100 -240 1240 -240 {lab=ltail}
N 960 -240 960 -210 {lab=ltail}
N 1240 -240 1240 -210 {lab=ltail}
N 960 -150 960 -120 {lab=lp}
N 960 -120 960 -90 {lab=lp}
N 960 -90 960 -30 {lab=lp}
N 720 -120 960 -120 {lab=lp}
N 720 -120 720 -30 {lab=lp}
N 960 -90 1180 -90 {lab=lp}
N 1180 -180 1180 -90 {lab=lp}
N 1180 -90 1180 0 {lab=lp}
N 1180 -180 1200 -180 {lab=lp}
N 1180 0 1200 0 {lab=lp}
N 1240 -150 1240 -120 {lab=ln}
N 1240 -120 1240 -60 {lab=ln}
N 1240 -60 1240 -30 {lab=ln}
N 1240 -120 1440 -120 {lab=ln}
N 1440 -120 1440 -30 {lab=ln}
N 1020 -60 1240 -60 {lab=ln}
N 1020 -180 1020 -60 {lab=ln}
N 1020 -60 1020 0 {lab=ln}
N 1000 -180 1020 -180 {lab=ln}
N 1000 0 1020 0 {lab=ln}
N 960 -180 900 -180 {lab=vdda}
N 1240 -180 1300 -180 {lab=vdda}
N 960 0 930 0 {lab=vss}
N 930 0 930 60 {lab=vss}
N 930 60 960 60 {lab=vss}
N 1240 0 1270 0 {lab=vss}
N 1270 0 1270 60 {lab=vss}
N 1270 60 1240 60 {lab=vss}
N 720 0 750 0 {lab=vss}
N 750 0 750 60 {lab=vss}
N 750 60 720 60 {lab=vss}
N 1440 0 1410 0 {lab=vss}
N 1410 0 1410 60 {lab=vss}
N 1410 60 1440 60 {lab=vss}
N 620 0 680 0 {lab=fn}
N 1480 0 1540 0 {lab=fp}
N 960 30 960 60 {lab=vss}
N 960 60 960 400 {lab=vss}
N 1240 30 1240 60 {lab=vss}
N 1240 60 1240 400 {lab=vss}
N 720 30 720 60 {lab=vss}
N 720 60 720 400 {lab=vss}
N 1440 30 1440 60 {lab=vss}
N 1440 60 1440 400 {lab=vss}
N 1820 -400 1820 -360 {lab=vdda}
N 1820 -360 1820 -330 {lab=vdda}
N 1820 -300 1850 -300 {lab=vdda}
N 1850 -300 1850 -360 {lab=vdda}
N 1850 -360 1820 -360 {lab=vdda}
N 1820 -270 1820 -210 {lab=sp}
N 1820 -180 1880 -180 {lab=vdda}
N 1820 -150 1820 -60 {lab=outp}
N 1820 -60 1820 -30 {lab=outp}
N 1820 -60 2040 -60 {lab=outp}
N 2040 -60 2040 -30 {lab=outp}
N 2040 -60 2140 -60 {lab=outp}
N 1820 30 1820 60 {lab=vss}
N 1820 60 1820 400 {lab=vss}
N 1820 0 1850 0 {lab=vss}
N 1850 0 1850 60 {lab=vss}
N 1850 60 1820 60 {lab=vss}
N 2040 30 2040 60 {lab=vss}
N 2040 60 2040 400 {lab=vss}
N 2040 0 2010 0 {lab=vss}
N 2010 0 2010 60 {lab=vss}
N 2010 60 2040 60 {lab=vss}
N 1720 -300 1780 -300 {lab=ln}
N 1720 -180 1780 -180 {lab=outn}
N 1720 0 1780 0 {lab=ln}
N 2080 0 2140 0 {lab=outn}
N 2640 -400 2640 -360 {lab=vdda}
N 2640 -360 2640 -330 {lab=vdda}
N 2640 -300 2610 -300 {lab=vdda}
N 2610 -300 2610 -360 {lab=vdda}
N 2610 -360 2640 -360 {lab=vdda}
N 2640 -270 2640 -210 {lab=sn}
N 2640 -180 2580 -180 {lab=vdda}
N 2640 -150 2640 -60 {lab=outn}
N 2640 -60 2640 -30 {lab=outn}
N 2420 -60 2640 -60 {lab=outn}
N 2420 -60 2420 -30 {lab=outn}
N 2320 -60 2420 -60 {lab=outn}
N 2640 30 2640 60 {lab=vss}
N 2640 60 2640 400 {lab=vss}
N 2640 0 2610 0 {lab=vss}
N 2610 0 2610 60 {lab=vss}
N 2610 60 2640 60 {lab=vss}
N 2420 30 2420 60 {lab=vss}
N 2420 60 2420 400 {lab=vss}
N 2420 0 2450 0 {lab=vss}
N 2450 0 2450 60 {lab=vss}
N 2450 60 2420 60 {lab=vss}
N 2680 -300 2740 -300 {lab=lp}
N 2680 -180 2740 -180 {lab=outp}
N 2680 0 2740 0 {lab=lp}
N 2320 0 2380 0 {lab=outp}
C {ipin.sym} -160 -20 0 0 {name=p1 lab=stb}
C {ipin.sym} 140 -50 0 0 {name=p2 lab=inp}
C {ipin.sym} 660 -50 0 1 {name=p3 lab=inn}
C {opin.sym} 2140 -60 0 0 {name=p4 lab=outp}
C {opin.sym} 2320 -60 0 1 {name=p5 lab=outn}
C {iopin.sym} -160 -400 0 1 {name=p6 lab=vdda}
C {iopin.sym} -160 400 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=M1
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak tail, input gm/Id high} 180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -50 0 0 {name=M2
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 8/0.26 for offset} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -50 0 1 {name=M3
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 8/0.26 for offset} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {precharge} 110 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -250 0 1 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {precharge} 620 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=M8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch tail} 1160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -180 0 1 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch pmos} 700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -180 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {latch pmos} 1320 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 1 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch nmos} 760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch nmos} 1260 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M13
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 2/0.26, offset after gain} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 1 {name=M14
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 2/0.26, offset after gain} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output NOR, 20 fF load} 1740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 1 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M17
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=M18
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 1 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {output NOR, 20 fF load} 2560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -300 0 1 {name=M21
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -180 0 1 {name=M22
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -20 0 1 {name=l1 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 160 -250 0 0 {name=l2 sig_type=std_logic lab=stb}
C {lab_pin.sym} 640 -250 0 1 {name=l3 sig_type=std_logic lab=stb}
C {lab_pin.sym} 180 -150 0 0 {name=l4 sig_type=std_logic lab=fn}
C {lab_pin.sym} 620 -150 0 1 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 320 -50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -50 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l8 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1000 -300 0 0 {name=l9 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 900 -180 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 -180 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1540 0 0 1 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1880 -180 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 -300 0 0 {name=l19 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1720 -180 0 0 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 0 0 0 {name=l21 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2140 0 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 -180 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2740 -300 0 1 {name=l24 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2740 -180 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2740 0 0 1 {name=l26 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2320 0 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_wire.sym} 330 20 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1030 -240 0 0 {name=l29 sig_type=std_logic lab=ltail}
C {lab_wire.sym} 760 -120 0 0 {name=l30 sig_type=std_logic lab=lp}
C {lab_wire.sym} 1340 -120 0 0 {name=l31 sig_type=std_logic lab=ln}
C {lab_wire.sym} 1820 -240 0 1 {name=l32 sig_type=std_logic lab=sp}
C {lab_wire.sym} 2640 -240 0 1 {name=l33 sig_type=std_logic lab=sn}
