v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain booster for the PMOS cascodes of the OTA} -640 -620 0 0 0.35 0.35 {}
N -640 -520 -400 -520 {lab=vdda}
N -400 -520 400 -520 {lab=vdda}
N -400 -520 -400 -480 {lab=vdda}
N 400 -520 400 -480 {lab=vdda}
N -400 -450 -400 -480 {lab=vdda}
N 400 -450 400 -480 {lab=vdda}
N -360 -450 -260 -450 {lab=dio}
N -260 -450 360 -450 {lab=dio}
N -400 -280 -400 -250 {lab=dio}
N -400 -250 -400 -220 {lab=dio}
N -400 -250 -260 -250 {lab=dio}
N -260 -250 -260 -450 {lab=dio}
N -400 -420 -400 -380 {lab=fa}
N -400 -380 -400 -340 {lab=fa}
N -400 -380 -140 -380 {lab=fa}
N -140 -380 -140 -250 {lab=fa}
N 400 -420 400 -380 {lab=fb}
N 400 -380 400 -340 {lab=fb}
N 140 -380 400 -380 {lab=fb}
N 140 -380 140 -250 {lab=fb}
N 400 -280 400 -250 {lab=out}
N 400 -250 400 -220 {lab=out}
N 400 -250 640 -250 {lab=out}
N -400 -160 -400 -120 {lab=na}
N 400 -160 400 -120 {lab=nb}
N 0 -130 0 -160 {lab=tail}
N -140 -160 0 -160 {lab=tail}
N 0 -160 140 -160 {lab=tail}
N -140 -160 -140 -190 {lab=tail}
N 140 -160 140 -190 {lab=tail}
N -400 -90 -400 -60 {lab=vss}
N 400 -90 400 -60 {lab=vss}
N 0 -100 0 -70 {lab=vss}
N -400 -60 -400 -30 {lab=vss}
N 0 -70 0 -30 {lab=vss}
N 400 -60 400 -30 {lab=vss}
N -640 -30 -400 -30 {lab=vss}
N -400 -30 0 -30 {lab=vss}
N 0 -30 400 -30 {lab=vss}
N -400 -310 -320 -310 {lab=vdda}
N 400 -310 320 -310 {lab=vdda}
N -400 -190 -320 -190 {lab=vss}
N 400 -190 320 -190 {lab=vss}
N -140 -220 -60 -220 {lab=vss}
N 140 -220 60 -220 {lab=vss}
N -480 -310 -440 -310 {lab=vbpc}
N 440 -310 480 -310 {lab=vbpc}
N -480 -190 -440 -190 {lab=vbnc}
N 440 -190 480 -190 {lab=vbnc}
N -480 -90 -440 -90 {lab=vbn}
N 440 -90 480 -90 {lab=vbn}
N -60 -100 -40 -100 {lab=vbn}
N -200 -220 -180 -220 {lab=ref}
N 180 -220 200 -220 {lab=sense}
C {iopin.sym} -640 -520 0 1 {name=p1 lab=vdda}
C {iopin.sym} -640 -30 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=ref}
C {ipin.sym} 200 -220 0 1 {name=p4 lab=sense}
C {opin.sym} 640 -250 0 0 {name=p5 lab=out}
C {ipin.sym} -480 -90 0 0 {name=p6 lab=vbn}
C {ipin.sym} -480 -190 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -480 -310 0 0 {name=p8 lab=vbpc}
C {lab_pin.sym} 480 -310 0 1 {name=l1 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 480 -190 0 1 {name=l2 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 480 -90 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -60 -100 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -320 -310 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -310 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -190 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -220 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} -80 -160 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_wire.sym} -340 -380 0 0 {name=l12 sig_type=std_logic lab=fa}
C {lab_wire.sym} 300 -380 0 0 {name=l13 sig_type=std_logic lab=fb}
C {lab_wire.sym} -340 -250 0 0 {name=l14 sig_type=std_logic lab=dio}
C {lab_wire.sym} -400 -140 0 0 {name=l15 sig_type=std_logic lab=na}
C {lab_wire.sym} 400 -140 0 0 {name=l16 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=MT
l=1.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 2/1.5 x scale, 3.3 uA} 110 -108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -220 0 0 {name=M1
l=0.3u
w='1.5u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -220 0 1 {name=M2
l=0.3u
w='1.5u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1.5/0.3 x scale, 1.7 uA each} -100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -450 0 1 {name=MS1
l=0.3u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.3 x scale, 3.3 uA, short for mirror pole} -520 -458 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -450 0 0 {name=MS2
l=0.3u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.3 x scale, 3.3 uA, short for mirror pole} 520 -458 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -310 0 0 {name=MC1
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 1.7 uA} -560 -318 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -310 0 1 {name=MC2
l=0.5u
w='2u*scale'
ng='1*scale'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W/L 2/0.5 x scale, 1.7 uA} 560 -318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -190 0 0 {name=MQ1
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/0.5 x scale, 1.7 uA} -560 -198 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -190 0 1 {name=MQ2
l=0.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/0.5 x scale, 1.7 uA} 560 -198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -90 0 0 {name=MN1
l=1.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/1.5 x scale, 1.7 uA} -560 -98 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -90 0 1 {name=MN2
l=1.5u
w='1u*scale'
ng='1*scale'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W/L 1/1.5 x scale, 1.7 uA} 560 -98 0 0 0.2 0.2 {}
