v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {One half of a split DAC capacitor: VREFP while en and t, VREFN while en and not t} -800 -860 0 0 0.3 0.3 {}
T {nand: VREFP gate} -800 -800 0 0 0.2 0.2 {}
T {nor: VREFN gate} -800 -390 0 0 0.2 0.2 {}
T {reference switches} -160 -640 0 0 0.2 0.2 {}
N -800 -760 -600 -760 {lab=vdda}
N -600 -760 -340 -760 {lab=vdda}
N -600 -760 -600 -730 {lab=vdda}
N -340 -760 -340 -730 {lab=vdda}
N -600 -700 -600 -730 {lab=vdda}
N -340 -700 -340 -730 {lab=vdda}
N -600 -330 -600 -350 {lab=vdda}
N -600 -350 -560 -350 {lab=vdda}
N -600 -300 -600 -330 {lab=vdda}
N -600 -180 -520 -180 {lab=vdda}
N -100 -500 -20 -500 {lab=vdda}
N -800 0 -600 0 {lab=vss}
N -600 0 -400 0 {lab=vss}
N -600 -30 -600 0 {lab=vss}
N -400 -30 -400 0 {lab=vss}
N -600 -60 -600 -30 {lab=vss}
N -400 -60 -400 -30 {lab=vss}
N -600 -580 -520 -580 {lab=vss}
N -600 -430 -600 -410 {lab=vss}
N -600 -410 -560 -410 {lab=vss}
N -600 -460 -600 -430 {lab=vss}
N -100 -320 -20 -320 {lab=vss}
N -600 -670 -600 -640 {lab=gp}
N -340 -670 -340 -640 {lab=gp}
N -600 -640 -340 -640 {lab=gp}
N -600 -640 -600 -610 {lab=gp}
N -340 -640 -180 -640 {lab=gp}
N -180 -640 -180 -500 {lab=gp}
N -180 -500 -140 -500 {lab=gp}
N -600 -550 -600 -490 {lab=stack}
N -600 -270 -600 -210 {lab=series}
N -600 -150 -600 -120 {lab=gn}
N -600 -120 -600 -90 {lab=gn}
N -600 -120 -400 -120 {lab=gn}
N -400 -120 -400 -90 {lab=gn}
N -400 -120 -180 -120 {lab=gn}
N -180 -120 -180 -320 {lab=gn}
N -180 -320 -140 -320 {lab=gn}
N -100 -530 -100 -580 {lab=vrefp}
N -100 -580 40 -580 {lab=vrefp}
N -100 -470 -100 -410 {lab=out}
N -100 -410 -100 -350 {lab=out}
N -100 -410 40 -410 {lab=out}
N -100 -290 -100 -240 {lab=vrefn}
N -100 -240 40 -240 {lab=vrefn}
N -680 -700 -640 -700 {lab=en}
N -680 -580 -640 -580 {lab=en}
N -420 -700 -380 -700 {lab=t}
N -680 -460 -640 -460 {lab=t}
N -680 -180 -640 -180 {lab=t}
N -460 -60 -440 -60 {lab=t}
N -680 -300 -640 -300 {lab=enb}
N -680 -60 -640 -60 {lab=enb}
C {iopin.sym} -800 -760 0 1 {name=p1 lab=vdda}
C {iopin.sym} -800 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -700 0 0 {name=p3 lab=en}
C {ipin.sym} -680 -300 0 0 {name=p4 lab=enb}
C {ipin.sym} -420 -700 0 0 {name=p5 lab=t}
C {iopin.sym} 40 -580 0 0 {name=p6 lab=vrefp}
C {iopin.sym} 40 -240 0 0 {name=p7 lab=vrefn}
C {iopin.sym} 40 -410 0 0 {name=p8 lab=out}
C {lab_pin.sym} -680 -580 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -460 0 0 {name=l2 sig_type=std_logic lab=t}
C {lab_pin.sym} -680 -180 0 0 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} -460 -60 0 0 {name=l4 sig_type=std_logic lab=t}
C {lab_pin.sym} -680 -60 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -560 -350 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -180 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -500 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -580 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -410 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} -260 -640 0 0 {name=l12 sig_type=std_logic lab=gp}
C {lab_wire.sym} -300 -120 0 0 {name=l13 sig_type=std_logic lab=gn}
C {lab_wire.sym} -600 -520 0 0 {name=l14 sig_type=std_logic lab=stack}
C {lab_wire.sym} -600 -240 0 0 {name=l15 sig_type=std_logic lab=series}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -700 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit} -535 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -700 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit} -275 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -580 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -460 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, 2x unit} -590 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -300 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -180 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x unit} -590 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -60 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit} -525 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -60 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit} -325 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -500 0 0 {name=MSP l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron near 0.5 k at VREFP, ss_cold} 40 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -320 0 0 {name=MSN l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron near 0.5 k at VREFN, ss_cold} 40 -335 0 0 0.2 0.2 {}
