v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded-cascode OTA with gain-boosting hooks, and its bias} -3300 -920 0 0 0.35 0.35 {}
T {bias} -3300 -860 0 0 0.3 0.3 {}
T {amplifier} -1040 -860 0 0 0.3 0.3 {}
T {CMFB reference replica} 1440 -860 0 0 0.3 0.3 {}
N -3300 -800 -3200 -800 {lab=vdda}
N -3200 -800 -2840 -800 {lab=vdda}
N -2840 -800 -2480 -800 {lab=vdda}
N -2480 -800 -2120 -800 {lab=vdda}
N -2120 -800 -1760 -800 {lab=vdda}
N -1760 -800 -1440 -800 {lab=vdda}
N -1440 -800 -700 -800 {lab=vdda}
N -700 -800 0 -800 {lab=vdda}
N 0 -800 700 -800 {lab=vdda}
N 700 -800 1500 -800 {lab=vdda}
N 1500 -800 2000 -800 {lab=vdda}
N -3200 -800 -3200 -770 {lab=vdda}
N -2840 -800 -2840 -770 {lab=vdda}
N -2480 -800 -2480 -770 {lab=vdda}
N -2120 -800 -2120 -770 {lab=vdda}
N -1760 -800 -1760 -770 {lab=vdda}
N -1440 -800 -1440 -770 {lab=vdda}
N -700 -800 -700 -770 {lab=vdda}
N 0 -800 0 -770 {lab=vdda}
N 700 -800 700 -770 {lab=vdda}
N -3200 -740 -3200 -770 {lab=vdda}
N -2840 -740 -2840 -770 {lab=vdda}
N -2480 -740 -2480 -770 {lab=vdda}
N -2120 -740 -2120 -770 {lab=vdda}
N -1760 -740 -1760 -770 {lab=vdda}
N -700 -740 -700 -770 {lab=vdda}
N 0 -740 0 -770 {lab=vdda}
N 700 -740 700 -770 {lab=vdda}
N -3300 -230 -2840 -230 {lab=vss}
N -2840 -230 -2480 -230 {lab=vss}
N -2480 -230 -2120 -230 {lab=vss}
N -2120 -230 -1760 -230 {lab=vss}
N -1760 -230 -1440 -230 {lab=vss}
N -1440 -230 -960 -230 {lab=vss}
N -960 -230 -700 -230 {lab=vss}
N -700 -230 700 -230 {lab=vss}
N 700 -230 960 -230 {lab=vss}
N 960 -230 2000 -230 {lab=vss}
N 2000 -230 2300 -230 {lab=vss}
N 2300 -230 2490 -230 {lab=vss}
N -2840 -410 -2840 -230 {lab=vss}
N -2480 -530 -2480 -230 {lab=vss}
N -2120 -530 -2120 -230 {lab=vss}
N -1760 -530 -1760 -230 {lab=vss}
N -1440 -470 -1440 -230 {lab=vss}
N -960 -290 -960 -230 {lab=vss}
N -700 -290 -700 -230 {lab=vss}
N 700 -290 700 -230 {lab=vss}
N 960 -290 960 -230 {lab=vss}
N -2840 -440 -2840 -410 {lab=vss}
N -2480 -560 -2480 -530 {lab=vss}
N -2120 -560 -2120 -530 {lab=vss}
N -1440 -500 -1440 -470 {lab=vss}
N -960 -320 -960 -290 {lab=vss}
N -700 -320 -700 -290 {lab=vss}
N 700 -320 700 -290 {lab=vss}
N 960 -320 960 -290 {lab=vss}
N -2840 -560 -2750 -560 {lab=vss}
N -1440 -620 -1340 -620 {lab=vss}
N -700 -480 -600 -480 {lab=vss}
N 700 -480 600 -480 {lab=vss}
N -700 -620 -600 -620 {lab=vdda}
N 700 -620 600 -620 {lab=vdda}
N -3300 -680 -3200 -680 {lab=ibias}
N -3200 -710 -3200 -680 {lab=ibias}
N -3200 -680 -3100 -680 {lab=ibias}
N -3100 -680 -3100 -740 {lab=ibias}
N -3160 -740 -3100 -740 {lab=ibias}
N -3100 -740 -2880 -740 {lab=ibias}
N -2560 -740 -2520 -740 {lab=ibias}
N -1820 -740 -1800 -740 {lab=ibias}
N -780 -740 -740 -740 {lab=ibias}
N -60 -740 -40 -740 {lab=ibias}
N 780 -740 740 -740 {lab=ibias}
N -2840 -710 -2840 -650 {lab=vbn}
N -2840 -650 -2840 -590 {lab=vbn}
N -2840 -650 -2690 -650 {lab=vbn}
N -2690 -650 -2640 -650 {lab=vbn}
N -2690 -650 -2690 -440 {lab=vbn}
N -2800 -440 -2690 -440 {lab=vbn}
N -2180 -560 -2160 -560 {lab=vbn}
N -1500 -500 -1480 -500 {lab=vbn}
N -780 -320 -740 -320 {lab=vbn}
N 780 -320 740 -320 {lab=vbn}
N -2840 -530 -2840 -470 {lab=nrep}
N -2900 -560 -2880 -560 {lab=vbnc}
N -2480 -710 -2480 -640 {lab=vbnc}
N -2480 -640 -2480 -590 {lab=vbnc}
N -2480 -640 -2560 -640 {lab=vbnc}
N -2560 -640 -2560 -560 {lab=vbnc}
N -2560 -560 -2520 -560 {lab=vbnc}
N -2480 -640 -2380 -640 {lab=vbnc}
N -1500 -620 -1480 -620 {lab=vbnc}
N -2120 -710 -2120 -680 {lab=vbpc}
N -2120 -680 -2200 -680 {lab=vbpc}
N -2200 -680 -2200 -740 {lab=vbpc}
N -2200 -740 -2160 -740 {lab=vbpc}
N -2120 -680 -2120 -640 {lab=vbpc}
N -2120 -640 -2120 -590 {lab=vbpc}
N -2120 -640 -2020 -640 {lab=vbpc}
N -1760 -710 -1760 -650 {lab=vrefn}
N -1760 -650 -1760 -590 {lab=vrefn}
N -1760 -650 -1660 -650 {lab=vrefn}
N -1440 -710 -1440 -680 {lab=vrefp}
N -1440 -680 -1440 -650 {lab=vrefp}
N -1440 -680 -1340 -680 {lab=vrefp}
N -1440 -590 -1440 -530 {lab=nrefp}
N 0 -710 0 -680 {lab=tail}
N -200 -680 0 -680 {lab=tail}
N 0 -680 200 -680 {lab=tail}
N -200 -680 -200 -630 {lab=tail}
N 200 -680 200 -630 {lab=tail}
N -200 -600 -200 -630 {lab=tail}
N 200 -600 200 -630 {lab=tail}
N -300 -600 -240 -600 {lab=inp}
N 240 -600 300 -600 {lab=inn}
N -700 -710 -700 -680 {lab=yn}
N -700 -680 -700 -650 {lab=yn}
N -1040 -680 -700 -680 {lab=yn}
N 700 -710 700 -680 {lab=yp}
N 700 -680 700 -650 {lab=yp}
N 700 -680 1040 -680 {lab=yp}
N -780 -620 -740 -620 {lab=gpn}
N 780 -620 740 -620 {lab=gpp}
N -700 -590 -700 -540 {lab=outn}
N -700 -540 -700 -510 {lab=outn}
N -1040 -540 -700 -540 {lab=outn}
N 700 -590 700 -540 {lab=outp}
N 700 -540 700 -510 {lab=outp}
N 700 -540 1040 -540 {lab=outp}
N -780 -480 -740 -480 {lab=gnn}
N 780 -480 740 -480 {lab=gnp}
N -700 -450 -700 -400 {lab=xn}
N -700 -400 -700 -350 {lab=xn}
N -960 -400 -700 -400 {lab=xn}
N -1040 -400 -960 -400 {lab=xn}
N -960 -400 -960 -350 {lab=xn}
N -700 -400 -200 -400 {lab=xn}
N -200 -570 -200 -400 {lab=xn}
N 700 -450 700 -400 {lab=xp}
N 700 -400 700 -350 {lab=xp}
N 700 -400 960 -400 {lab=xp}
N 960 -400 1040 -400 {lab=xp}
N 960 -400 960 -350 {lab=xp}
N 200 -400 700 -400 {lab=xp}
N 200 -570 200 -400 {lab=xp}
N -1040 -320 -1000 -320 {lab=vcmfb}
N 1040 -320 1000 -320 {lab=vcmfb}
C {iopin.sym} -3300 -800 0 1 {name=p1 lab=vdda}
C {iopin.sym} -3300 -230 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -600 0 1 {name=p4 lab=inn}
C {opin.sym} 1040 -540 0 0 {name=p5 lab=outp}
C {opin.sym} -1040 -540 0 1 {name=p6 lab=outn}
C {iopin.sym} -3300 -680 0 1 {name=p7 lab=ibias}
C {ipin.sym} -1040 -320 0 0 {name=p8 lab=vcmfb}
C {ipin.sym} 780 -480 0 1 {name=p9 lab=gnp}
C {ipin.sym} -780 -480 0 0 {name=p10 lab=gnn}
C {ipin.sym} 780 -620 0 1 {name=p11 lab=gpp}
C {ipin.sym} -780 -620 0 0 {name=p12 lab=gpn}
C {opin.sym} 1040 -400 0 0 {name=p13 lab=xp}
C {opin.sym} -1040 -400 0 1 {name=p14 lab=xn}
C {opin.sym} 1040 -680 0 0 {name=p15 lab=yp}
C {opin.sym} -1040 -680 0 1 {name=p16 lab=yn}
C {opin.sym} -2640 -650 0 0 {name=p17 lab=vbn}
C {opin.sym} -2380 -640 0 0 {name=p18 lab=vbnc}
C {opin.sym} -2020 -640 0 0 {name=p19 lab=vbpc}
C {opin.sym} -1660 -650 0 0 {name=p20 lab=vrefn}
C {opin.sym} -1340 -680 0 0 {name=p21 lab=vrefp}
C {lab_pin.sym} -2560 -740 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1820 -740 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 -740 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 -740 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 -740 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2180 -560 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1500 -500 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -780 -320 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -320 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -2900 -560 0 0 {name=l10 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -1500 -620 0 0 {name=l11 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1040 -320 0 1 {name=l12 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -2750 -560 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 -620 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -480 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -480 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -620 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -620 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_wire.sym} -2840 -500 0 0 {name=l19 sig_type=std_logic lab=nrep}
C {lab_wire.sym} -1440 -560 0 0 {name=l20 sig_type=std_logic lab=nrefp}
C {lab_wire.sym} -100 -680 0 0 {name=l21 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -3180 -740 0 1 {name=MB0
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 16/0.5, input diode, 20 uA} -3300 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2860 -740 0 0 {name=MB1
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 8/0.5, 10 uA to sink replica} -2830 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2860 -560 0 0 {name=MB2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 4/0.5, holds replica Vds
near folding node} -2950 -580 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2820 -440 0 1 {name=MB3
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 6/1.5, sink density, 10 uA} -2830 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2500 -740 0 0 {name=MB4
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 8/0.5, 10 uA} -2470 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2500 -560 0 0 {name=MB5
l=1.2u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 0.7/1.2, 10 uA,
strong inversion} -2470 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2140 -560 0 0 {name=MB6
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 6/1.5, 10 uA} -2110 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2140 -740 0 0 {name=MB7
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/1, 10 uA,
strong inversion} -2110 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1780 -740 0 0 {name=MB8
l=0.5u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 8/0.5, 10 uA into RREFN} -1750 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1760 -560 0 0 {name=RREFN
w=0.5e-6
l=28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
hide_texts=true
}
T {RREFN, rppd W/L 0.5/28
10 uA, folding node level} -1745 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 -500 0 0 {name=MB9
l=1.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 6/1.5, 10 uA from RREFP} -1430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 -620 0 0 {name=MB10
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 4/0.5, cascode, holds 10 uA} -1425 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1440 -740 0 0 {name=RREFP
w=0.5e-6
l=28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
hide_texts=true
}
T {RREFP, rppd W/L 0.5/28
10 uA, PMOS source level} -1425 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -740 0 0 {name=MT
l=0.5u
w='44.8u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 44.8/0.5 x scale, 56 uA} 130 -748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -600 0 0 {name=M1
l=0.13u
w='28u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -600 0 1 {name=M2
l=0.13u
w='28u*scale'
ng='4*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 28/0.13 x scale, 28 uA each
gm/Id 18, bulk to tail} -150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -740 0 0 {name=MPn
l=0.5u
w='33.6u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 33.6/0.5 x scale, 42 uA, covers
tail/2 slewing, 5.6 um fingers as MPr} -860 -760 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -740 0 1 {name=MPp
l=0.5u
w='33.6u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 33.6/0.5 x scale, 42 uA, covers
tail/2 slewing, 5.6 um fingers as MPr} 860 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -620 0 0 {name=MQn
l=0.3u
w='36u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 36/0.3 x scale, 42 uA,
gate from booster_p} -860 -640 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -620 0 1 {name=MQp
l=0.3u
w='36u*scale'
ng='6*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 36/0.3 x scale, 42 uA,
gate from booster_p} 860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -480 0 0 {name=MCn
l=0.5u
w='16u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 16/0.5 x scale, 42 uA,
gate from booster_n} -860 -500 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 1 {name=MCp
l=0.5u
w='16u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 16/0.5 x scale, 42 uA,
gate from booster_n} 860 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -320 0 0 {name=MSn
l=1.5u
w='30.599999999999998u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 30.6/1.5 x scale,
51 uA fixed part} -480 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -320 0 1 {name=MSp
l=1.5u
w='30.599999999999998u*scale'
ng='4*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 30.6/1.5 x scale,
51 uA fixed part} 480 -340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 -320 0 0 {name=MFn
l=1.5u
w='6.0u*scale'
ng='2*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 6/1.5 x scale, 10 uA CMFB part,
3 um fingers as MFr} -940 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -320 0 1 {name=MFp
l=1.5u
w='6.0u*scale'
ng='2*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 6/1.5 x scale, 10 uA CMFB part,
3 um fingers as MFr} 940 -275 0 1 0.2 0.2 {}
N 1500 -800 1500 -770 {lab=vdda}
N 1500 -740 1500 -770 {lab=vdda}
N 1440 -740 1460 -740 {lab=ibias}
N 1500 -710 1500 -630 {lab=rt}
N 1500 -600 1500 -630 {lab=rt}
N 1440 -600 1460 -600 {lab=vss}
N 1500 -570 1500 -400 {lab=xr}
N 1500 -400 1900 -400 {lab=xr}
N 1900 -400 2000 -400 {lab=xr}
N 2000 -400 2100 -400 {lab=xr}
N 2100 -400 2300 -400 {lab=xr}
N 2000 -800 2000 -770 {lab=vdda}
N 2000 -740 2000 -770 {lab=vdda}
N 1940 -740 1960 -740 {lab=ibias}
N 2000 -710 2000 -680 {lab=yr}
N 1900 -680 2000 -680 {lab=yr}
N 2000 -680 2100 -680 {lab=yr}
N 1900 -680 1900 -650 {lab=yr}
N 2100 -680 2100 -650 {lab=yr}
N 1900 -620 1960 -620 {lab=vdda}
N 2100 -620 2040 -620 {lab=vdda}
N 1840 -620 1860 -620 {lab=gpn}
N 2140 -620 2160 -620 {lab=gpp}
N 1900 -590 1900 -540 {lab=vcmfb_ref}
N 2100 -590 2100 -540 {lab=vcmfb_ref}
N 1900 -540 2100 -540 {lab=vcmfb_ref}
N 2100 -540 2440 -540 {lab=vcmfb_ref}
N 2440 -540 2490 -540 {lab=vcmfb_ref}
N 2490 -540 2540 -540 {lab=vcmfb_ref}
N 2490 -540 2490 -460 {lab=vcmfb_ref}
N 2490 -400 2490 -230 {lab=vss}
N 2440 -540 2440 -320 {lab=vcmfb_ref}
N 2340 -320 2440 -320 {lab=vcmfb_ref}
N 1900 -540 1900 -510 {lab=vcmfb_ref}
N 2100 -540 2100 -510 {lab=vcmfb_ref}
N 1900 -480 1960 -480 {lab=vss}
N 2100 -480 2040 -480 {lab=vss}
N 1840 -480 1860 -480 {lab=gnn}
N 2140 -480 2160 -480 {lab=gnp}
N 1900 -450 1900 -400 {lab=xr}
N 2100 -450 2100 -400 {lab=xr}
N 2000 -400 2000 -350 {lab=xr}
N 2000 -320 2000 -290 {lab=vss}
N 2000 -290 2000 -230 {lab=vss}
N 1940 -320 1960 -320 {lab=vbn}
N 2300 -400 2300 -350 {lab=xr}
N 2300 -320 2300 -290 {lab=vss}
N 2300 -290 2300 -230 {lab=vss}
C {opin.sym} 2540 -540 0 0 {name=p22 lab=vcmfb_ref}
C {lab_pin.sym} 1440 -740 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1940 -740 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1440 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -620 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2040 -620 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 -620 0 0 {name=l27 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 2160 -620 0 1 {name=l28 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1960 -480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -480 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -480 0 0 {name=l31 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 2160 -480 0 1 {name=l32 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1940 -320 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1500 -670 0 0 {name=l34 sig_type=std_logic lab=rt}
C {lab_wire.sym} 1960 -680 0 0 {name=l35 sig_type=std_logic lab=yr}
C {lab_wire.sym} 1700 -400 0 0 {name=l36 sig_type=std_logic lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -740 0 0 {name=MTr
l=0.5u
w=10.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 10.4/0.5, half a tail half,
narrowed for its drain 0.29 V
below the core's tail} 1530 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -600 0 0 {name=M1r
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 14/0.13, M1 density,
gate at vss, bulk to source} 1515 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -740 0 0 {name=MPr
l=0.5u
w=16.8u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 16.8/0.5, half of MP
at scale 1, 5.6 um fingers} 2030 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -620 0 0 {name=MQrn
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -620 0 1 {name=MQrp
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 9/0.3 each, MQ density,
one on each booster output
so that yr sits at yp, yn} 2190 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -480 0 0 {name=MCrn
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -480 0 1 {name=MCrp
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 4/0.5 each, MC density,
holds xr at xp, xn} 2190 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -320 0 0 {name=MSr
l=1.5u
w=15.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 15.3/1.5, two MS fingers} 2025 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -320 0 1 {name=MFr
l=1.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 3/1.5, one MF finger, diode
through MCr, sets vcmfb_ref} 2330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2490 -430 0 0 {name=CREF
model=cap_cmim
w='sqrt((100/1.5*scale)*1e-12)'
l='sqrt((100/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CREF 100 fF x scale, five times
the CMFB's refresh capacitors, so
their kicks barely move vcmfb_ref} 2510 -475 0 0 0.2 0.2 {}
