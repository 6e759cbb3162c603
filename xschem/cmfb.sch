v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -900 -800 0 0 0.35 0.35 {}
N -900 -660 -760 -660 {lab=outp}
N -760 -660 -460 -660 {lab=outp}
N -460 -660 -140 -660 {lab=outp}
N -760 -660 -760 -610 {lab=outp}
N -460 -660 -460 -610 {lab=outp}
N -140 -660 -140 -630 {lab=outp}
N 900 -660 760 -660 {lab=outn}
N 760 -660 460 -660 {lab=outn}
N 460 -660 140 -660 {lab=outn}
N 760 -660 760 -610 {lab=outn}
N 460 -660 460 -610 {lab=outn}
N 140 -660 140 -630 {lab=outn}
N -140 -570 -140 -540 {lab=vcmfb}
N -140 -540 -140 -460 {lab=vcmfb}
N 140 -570 140 -540 {lab=vcmfb}
N 140 -540 140 -460 {lab=vcmfb}
N -140 -540 0 -540 {lab=vcmfb}
N 0 -540 140 -540 {lab=vcmfb}
N 0 -540 0 -720 {lab=vcmfb}
N 0 -720 60 -720 {lab=vcmfb}
N -760 -550 -760 -500 {lab=ap}
N -460 -550 -460 -500 {lab=ap}
N -760 -500 -460 -500 {lab=ap}
N -460 -500 -300 -500 {lab=ap}
N -760 -500 -760 -450 {lab=ap}
N -460 -500 -460 -450 {lab=ap}
N 760 -550 760 -500 {lab=an}
N 460 -550 460 -500 {lab=an}
N 760 -500 460 -500 {lab=an}
N 460 -500 300 -500 {lab=an}
N 760 -500 760 -450 {lab=an}
N 460 -500 460 -450 {lab=an}
N -900 -340 -760 -340 {lab=vcm}
N -760 -390 -760 -340 {lab=vcm}
N -460 -390 -460 -340 {lab=vcm}
N -760 -340 -460 -340 {lab=vcm}
N 900 -340 760 -340 {lab=vcm}
N 760 -390 760 -340 {lab=vcm}
N 460 -390 460 -340 {lab=vcm}
N 760 -340 460 -340 {lab=vcm}
N -300 -440 -300 -400 {lab=bp}
N -300 -400 -300 -370 {lab=bp}
N -300 -400 -140 -400 {lab=bp}
N 300 -440 300 -400 {lab=bn}
N 300 -400 300 -370 {lab=bn}
N 300 -400 140 -400 {lab=bn}
N -300 -310 -300 -270 {lab=vbn}
N -360 -270 -300 -270 {lab=vbn}
N 300 -310 300 -270 {lab=vbn}
N 360 -270 300 -270 {lab=vbn}
N -840 -580 -800 -580 {lab=ph2}
N -420 -580 -380 -580 {lab=ph2b}
N -840 -420 -800 -420 {lab=ph1}
N -420 -420 -380 -420 {lab=ph1b}
N -360 -340 -340 -340 {lab=ph1}
N -200 -430 -180 -430 {lab=ph2}
N 840 -580 800 -580 {lab=ph2}
N 420 -580 380 -580 {lab=ph2b}
N 840 -420 800 -420 {lab=ph1}
N 420 -420 380 -420 {lab=ph1b}
N 360 -340 340 -340 {lab=ph1}
N 200 -430 180 -430 {lab=ph2}
N -760 -580 -680 -580 {lab=vss}
N -460 -580 -540 -580 {lab=vdda}
N -760 -420 -680 -420 {lab=vss}
N -460 -420 -540 -420 {lab=vdda}
N -300 -340 -220 -340 {lab=vss}
N -140 -430 -60 -430 {lab=vss}
N 760 -580 680 -580 {lab=vss}
N 460 -580 540 -580 {lab=vdda}
N 760 -420 680 -420 {lab=vss}
N 460 -420 540 -420 {lab=vdda}
N 300 -340 220 -340 {lab=vss}
N 140 -430 60 -430 {lab=vss}
C {iopin.sym} -900 -200 0 1 {name=p1 lab=vdda}
C {iopin.sym} -900 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -660 0 0 {name=p3 lab=outp}
C {ipin.sym} 900 -660 0 1 {name=p4 lab=outn}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=vcm}
C {ipin.sym} -360 -270 0 0 {name=p6 lab=vbn}
C {opin.sym} 60 -720 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -840 -420 0 0 {name=p8 lab=ph1}
C {ipin.sym} -380 -420 0 1 {name=p9 lab=ph1b}
C {ipin.sym} -840 -580 0 0 {name=p10 lab=ph2}
C {ipin.sym} -380 -580 0 1 {name=p11 lab=ph2b}
C {lab_pin.sym} 900 -340 0 1 {name=l1 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 -270 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 -580 0 1 {name=l3 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 380 -580 0 0 {name=l4 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 840 -420 0 1 {name=l5 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 380 -420 0 0 {name=l6 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -360 -340 0 0 {name=l7 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 360 -340 0 1 {name=l8 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -200 -430 0 0 {name=l9 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 200 -430 0 1 {name=l10 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -680 -580 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 -580 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -680 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 -420 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 -340 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -430 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -580 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -580 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -420 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -420 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -340 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -430 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} -380 -500 0 0 {name=l23 sig_type=std_logic lab=ap}
C {lab_wire.sym} 420 -500 0 0 {name=l24 sig_type=std_logic lab=an}
C {lab_wire.sym} -240 -400 0 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_wire.sym} 260 -400 0 0 {name=l26 sig_type=std_logic lab=bn}
C {sg13g2_pr/cap_cmim.sym} -140 -600 0 0 {name=CSp
model=cap_cmim
w='sqrt((20/1.5*scale)*1e-12)'
l='sqrt((20/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CSp
20 fF x scale
CM sense} -120 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -600 0 0 {name=CSn
model=cap_cmim
w='sqrt((20/1.5*scale)*1e-12)'
l='sqrt((20/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CSn
20 fF x scale
CM sense} 120 -625 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -470 0 0 {name=CRp
model=cap_cmim
w='sqrt((10/1.5*scale)*1e-12)'
l='sqrt((10/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CRp
10 fF x scale
refreshed to vcm - vbn} -280 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -470 0 0 {name=CRn
model=cap_cmim
w='sqrt((10/1.5*scale)*1e-12)'
l='sqrt((10/1.5*scale)*1e-12)'
m=1
spiceprefix=X
hide_texts=true
}
T {CRn
10 fF x scale
refreshed to vcm - vbn} 280 -495 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -580 0 0 {name=MAp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -580 2 0 {name=MAPp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {TG, 37 kohm at VCM, ss_cold} -700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -420 0 0 {name=MRp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -420 2 0 {name=MRPp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {TG, 37 kohm at VCM, ss_cold} -700 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -430 0 0 {name=MBp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {near 0.35 V, 2 kohm} -120 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -340 0 0 {name=MDp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {near 0.35 V, 2 kohm} -280 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -580 0 1 {name=MAn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -580 2 1 {name=MAPn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {TG, 37 kohm at VCM, ss_cold} 700 -640 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -420 0 1 {name=MRn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -420 2 1 {name=MRPn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {TG, 37 kohm at VCM, ss_cold} 700 -370 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -430 0 1 {name=MBn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {near 0.35 V, 2 kohm} 120 -385 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -340 0 1 {name=MDn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {near 0.35 V, 2 kohm} 280 -295 0 1 0.2 0.2 {}
