v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain booster for the NMOS cascodes of the OTA} -640 -640 0 0 0.35 0.35 {}
N -640 -520 -400 -520 {lab=vdda}
N -400 -520 0 -520 {lab=vdda}
N 0 -520 400 -520 {lab=vdda}
N -400 -520 -400 -490 {lab=vdda}
N 0 -520 0 -490 {lab=vdda}
N 400 -520 400 -490 {lab=vdda}
N -400 -460 -400 -490 {lab=vdda}
N 0 -460 0 -490 {lab=vdda}
N 400 -460 400 -490 {lab=vdda}
N 0 -430 0 -400 {lab=tail}
N -120 -400 0 -400 {lab=tail}
N 0 -400 120 -400 {lab=tail}
N -120 -400 -120 -360 {lab=tail}
N 120 -400 120 -360 {lab=tail}
N -120 -330 -120 -360 {lab=tail}
N 120 -330 120 -360 {lab=tail}
N -400 -430 -400 -390 {lab=pa}
N 400 -430 400 -390 {lab=pb}
N -400 -330 -400 -300 {lab=dio}
N -400 -300 -400 -270 {lab=dio}
N -400 -300 -200 -300 {lab=dio}
N -200 -300 -200 -100 {lab=dio}
N -360 -100 -200 -100 {lab=dio}
N -200 -100 360 -100 {lab=dio}
N 400 -330 400 -300 {lab=out}
N 400 -300 400 -270 {lab=out}
N 400 -300 900 -300 {lab=out}
N 900 -300 980 -300 {lab=out}
N 900 -300 900 -190 {lab=out}
N -400 -210 -400 -170 {lab=fa}
N -400 -170 -400 -130 {lab=fa}
N -400 -170 -120 -170 {lab=fa}
N -120 -300 -120 -170 {lab=fa}
N 400 -210 400 -170 {lab=fb}
N 400 -170 400 -130 {lab=fb}
N 120 -170 400 -170 {lab=fb}
N 120 -300 120 -170 {lab=fb}
N -400 -100 -400 -70 {lab=vss}
N 400 -100 400 -70 {lab=vss}
N -400 -70 -400 -30 {lab=vss}
N 400 -70 400 -30 {lab=vss}
N 900 -130 900 -30 {lab=vss}
N -640 -30 -400 -30 {lab=vss}
N -400 -30 400 -30 {lab=vss}
N 400 -30 900 -30 {lab=vss}
N -480 -460 -440 -460 {lab=vbp}
N -60 -460 -40 -460 {lab=vbp}
N 440 -460 480 -460 {lab=vbp}
N -480 -360 -440 -360 {lab=vbpc}
N 440 -360 480 -360 {lab=vbpc}
N -480 -240 -440 -240 {lab=vbnc}
N 440 -240 480 -240 {lab=vbnc}
N -400 -360 -300 -360 {lab=vdda}
N 400 -360 300 -360 {lab=vdda}
N -400 -240 -300 -240 {lab=vss}
N 400 -240 300 -240 {lab=vss}
N -220 -330 -160 -330 {lab=ref}
N 160 -330 220 -330 {lab=sense}
C {iopin.sym} -640 -520 0 1 {name=p1 lab=vdda}
C {iopin.sym} -640 -30 0 1 {name=p2 lab=vss}
C {ipin.sym} -220 -330 0 0 {name=p3 lab=ref}
C {ipin.sym} 220 -330 0 1 {name=p4 lab=sense}
C {opin.sym} 980 -300 0 0 {name=p5 lab=out}
C {ipin.sym} -480 -460 0 0 {name=p6 lab=vbp}
C {ipin.sym} -480 -240 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -480 -360 0 0 {name=p8 lab=vbpc}
C {lab_pin.sym} -60 -460 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -460 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -360 0 1 {name=l3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 480 -240 0 1 {name=l4 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -300 -360 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 -360 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -300 -240 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} -60 -400 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_wire.sym} -400 -410 0 0 {name=l10 sig_type=std_logic lab=pa}
C {lab_wire.sym} 400 -410 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_wire.sym} -360 -300 0 0 {name=l12 sig_type=std_logic lab=dio}
C {lab_wire.sym} -250 -170 0 0 {name=l13 sig_type=std_logic lab=fa}
C {lab_wire.sym} 250 -170 0 0 {name=l14 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -460 0 0 {name=MT
l=0.5u
w='4u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 4/0.5 x scale, 5 uA} 110 -468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -330 0 0 {name=M1
l=0.3u
w='5u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 5/0.3 x scale, 2.5 uA each} -80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -330 0 1 {name=M2
l=0.3u
w='5u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -100 0 1 {name=MS1
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/0.5 x scale, 5 uA, short for mirror pole} -520 -108 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=MS2
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/0.5 x scale, 5 uA, short for mirror pole} 520 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -240 0 0 {name=MC1
l=1u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/1 x scale, 2.5 uA} -560 -248 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -240 0 1 {name=MC2
l=1u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/1 x scale, 2.5 uA} 560 -248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -360 0 0 {name=MQ1
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 2.5 uA} -560 -368 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -360 0 1 {name=MQ2
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 2.5 uA} 560 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -460 0 0 {name=MP1
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 2.5 uA} -560 -468 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -460 0 1 {name=MP2
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 2.5 uA} 560 -468 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -160 0 0 {name=CC
model=cap_cmim
w='sqrt((25/1.5*scale)*1e-12)'
l='sqrt((25/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CC
25 fF x scale
booster loop PM} 920 -185 0 0 0.2 0.2 {}
